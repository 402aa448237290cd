# ==============================================================================
# test_size_spec.py   reading the sizer targets
# ==============================================================================

import re

import pytest

from tams.size import askdemod, search, spec

SPEC = askdemod.ROOT / "specs" / "askdemod.toml"


def edited(tmp_path, pattern, replacement):
    text, count = re.subn(pattern, replacement, SPEC.read_text(), count=1, flags=re.MULTILINE)
    assert count == 1, pattern
    path = tmp_path / "askdemod.toml"
    path.write_text(text)
    return path


def test_committed_spec_reads():
    wanted = spec.read(SPEC)
    assert wanted.design == "askdemod"
    assert wanted.targets["mismatch_margin"] == pytest.approx(0.060)
    assert wanted.targets["slew_max"] == pytest.approx(0.23e6)
    assert wanted.start["M11"] == {"w": 20.0, "l": 10.0, "ng": 2}
    assert wanted.targets["carrier"] == pytest.approx(13.56e6)
    assert wanted.targets["data_rate"] == pytest.approx(240e3)
    assert wanted.targets["current_max"] == pytest.approx(20e-6)
    assert wanted.envelope["ff_cold"].space == pytest.approx(1.571)
    assert sorted(wanted.bounds) == sorted((*askdemod.NODES, askdemod.CAPACITOR))


def test_envelope_corners_are_the_locked_corners():
    corners = askdemod.locked_corners()
    problem = search.Problem(spec.read(SPEC), corners)
    assert [corner.name for corner in problem.corners] == list(spec.read(SPEC).envelope)


def test_missing_envelope_corner_fails(tmp_path):
    path = edited(tmp_path, r"^\[envelope\.fs_hot\]\n.*\n.*\n", "")
    with pytest.raises(search.SearchError, match="exactly the locked corners"):
        search.Problem(spec.read(path), askdemod.locked_corners())


@pytest.mark.parametrize("pattern, replacement, message", [
    (r"^mismatch_margin .*$", "", "no mismatch_margin"),
    (r'^mismatch_margin = \{value = 60,    unit = "mV"\}', 'mismatch_margin = {value = 60, unit = "uA"}',
     "mismatch_margin is in 'uA'"),
    (r'^ripple_max      = \{value = 0.01', 'ripple_max = {value = "small"', "ripple_max has no numeric value"),
    (r"^current_max     = .*$", "current_max = 20", "current_max must be {value"),
    (r"^data_rate", "bit_rate = {value = 1, unit = \"kb/s\"}\ndata_rate", "unknown target bit_rate"),
    (r"^hysteresis_max  = \{value = 150", "hysteresis_max  = {value = 40", "hysteresis_min must lie below"),
    (r"^\[envelope\.typ\]\nmark  = \{value = 1.758", "[envelope.typ]\nmark  = {value = 1.5", "space at or above"),
    (r"^seed .*$", "seed = 1.5", "search.seed must be a whole number"),
    (r"^generations .*$", "", "[search] needs exactly"),
    (r"^M4  = \{model = \"sg13_hv_nmos\", w = \[0.3, 2.0\]", 'M4  = {model = "sg13_hv_nmos", w = [2.0, 0.3]',
     "w must be [low, high]"),
    (r"^M9  = \{model = \"sg13_hv_nmos\"", 'M9  = {model = "nokit_nmos"', "model 'nokit_nmos'"),
    (r"^M1  = \{model = \"sg13_hv_pmos\", w = 20.0", 'M1  = {model = "sg13_hv_pmos", w = -20.0',
     "w must be a positive number"),
    (r"^design = \"askdemod\"", "", "no design name"),
    (r"^\[targets\]", "[targets", "askdemod.toml"),
    (r"^M3  = \{w = 2.0,", "M3  = {w = 9.0,", "w must be a number of um inside its bounds"),
    (r"^M11 = \{w = 20.0, l = 10.0, ng = 2\}", "M11 = {w = 20.0, l = 10.0, ng = 3}", "ng must be one of"),
    (r"^M4  = \{w = 0.3,  l = 4.0,  ng = 1\}\n", "", "[start] must size exactly"),
])
def test_bad_spec_is_an_error(tmp_path, pattern, replacement, message):
    with pytest.raises(spec.SpecError, match=re.escape(message)):
        spec.read(edited(tmp_path, pattern, replacement))


def test_missing_spec_file_is_an_error(tmp_path):
    with pytest.raises(spec.SpecError, match="no such spec file"):
        spec.read(tmp_path / "none.toml")


def test_bounds_must_name_every_shaper_device(tmp_path):
    text = re.sub(r"(?m)^M10 = .*\n", "", SPEC.read_text())
    path = tmp_path / "askdemod.toml"
    path.write_text(text)
    with pytest.raises(search.SearchError, match=r"\[bounds\] must hold exactly"):
        search.Problem(spec.read(path), askdemod.locked_corners())


def test_missing_spec_is_one_line_on_the_command(capsys):
    assert askdemod.main(["--spec", "none.toml"]) == 1
    error = capsys.readouterr().err
    assert "none.toml: no such spec file" in error and len(error.strip().splitlines()) == 1
