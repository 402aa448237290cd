# ==============================================================================
# test_thresholds.py   shaper_thresholds bench, its rows and its fault
# ==============================================================================

import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from tams import kit, sizes
from tams.size import askdemod, spec, sweep
from test_equation4 import TOLERANCE

ROOT     = Path(__file__).resolve().parents[1]
CONFIG   = ROOT / "signoff" / "askdemod.toml"
SPEC     = ROOT / "specs" / "askdemod.toml"
PATCH    = ROOT / "tests" / "faults" / "m3_cut_to_m4_width.patch"
SHAPER   = ROOT / "build" / "extracted" / "askdemod_shaper.spice"
FINGER   = 0.15      # um, narrowest finger of the kit's Magic generator
SECOND   = 10.0      # mV, dV of the extracted shaper against the schematic

FIGURES = "".join(f"figure {name} {value}\n" for name, value in
                  zip(sweep.FIGURES, (1.7361, 1.68, 1.03, 1.6448, 0.0913, 0.012, 1.6449, 1.7359)))


def corner(name):
    return {corner.name: corner for corner in askdemod.locked_corners()}[name]


# ------------------------------------------------------------------------------
# Recorded mark levels
# ------------------------------------------------------------------------------

def test_levels_belong_to_the_committed_sizes():
    record = sweep.read_record()
    assert record.sizes == sweep.sizes_hash(), (
        "designs/askdemod/benches/envelope_levels.toml was made on another sizes.toml; "
        "run designs/askdemod/benches/envelope_levels.sh extracted")


def test_levels_are_simulated_on_the_extracted_cell_at_every_locked_corner():
    record = sweep.read_record()
    assert record.netlist == "extracted"
    assert list(record.marks) == [corner.name for corner in askdemod.locked_corners()]


@pytest.mark.parametrize("text, shown", [
    (None, "no envelope levels"),
    ("netlist = 'extracted'\nsizes = 'abc'\n[typ\n", "envelope_levels.toml"),
    ("netlist = 'extracted'\n[typ]\nmark = 1.7\n", "no sizes"),
    ("sizes = 'abc'\n[typ]\nmark = 1.7\n", "no netlist"),
    ("netlist = 'extracted'\nsizes = 'abc'\n", "holds no corner"),
    ("netlist = 'extracted'\nsizes = 'abc'\n[typ]\nspace = 1.5\n", r"\[typ\] has no mark level"),
    ("netlist = 'extracted'\nsizes = 'abc'\n[typ]\nmark = '1.7'\n", r"\[typ\] has no mark level"),
    ("netlist = 'extracted'\nsizes = 'abc'\n[typ]\nmark = 1736\n", r"\[typ\] has no mark level"),
])
def test_bad_record_is_an_error(tmp_path, text, shown):
    path = tmp_path / "envelope_levels.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(sweep.SweepError, match=shown):
        sweep.read_record(path)


# ------------------------------------------------------------------------------
# Rows against the window of the sizer
# ------------------------------------------------------------------------------

def window_faults(config_text, spec_path=SPEC):
    """Differences between the threshold rows of a configuration and the sizer's window."""
    rows = {row["name"]: row for row in tomllib.loads(config_text).get("spec", [])}
    targets = spec.read(spec_path).targets
    faults = []
    for name, key, bound in (("shaper_hysteresis_min", "min", "hysteresis_min"),
                             ("shaper_hysteresis_max", "max", "hysteresis_max")):
        row = rows.get(name)
        if row is None:
            faults.append(f"no row {name}")
            continue
        wanted = {"figure": "shaper_thresholds.dv_mv", key: pytest.approx(targets[bound] * 1e3), "unit": "mV"}
        found = {field: row.get(field) for field in wanted}
        if found != wanted:
            faults.append(f"{name}: {found} against {wanted}")
        if set(row) & {"corners", "samples", "at", "stretch"}:
            faults.append(f"{name} is not held at every locked corner alone")
    return faults


def test_rows_equal_the_window_of_the_sizer():
    assert window_faults(CONFIG.read_text()) == []


@pytest.mark.parametrize("old, new", [
    ("min    = 50\n", "min    = 51\n"),
    ("max    = 150\n", "max    = 149\n"),
])
def test_row_moved_alone_is_found(old, new):
    text = CONFIG.read_text()
    assert text.count(old) == 1
    assert len(window_faults(text.replace(old, new))) == 1


def test_window_moved_alone_is_found(tmp_path):
    path = tmp_path / "askdemod.toml"
    text = SPEC.read_text()
    old = 'hysteresis_max  = {value = 150,   unit = "mV"}'
    assert text.count(old) == 1
    path.write_text(text.replace(old, old.replace("150", "160")))
    assert len(window_faults(CONFIG.read_text(), path)) == 1


# ------------------------------------------------------------------------------
# Post
# ------------------------------------------------------------------------------

def test_post_prints_millivolts(tmp_path):
    (tmp_path / "figures.txt").write_text(FIGURES)
    assert sweep.post(tmp_path) == {"vh_mv": pytest.approx(1736.1), "vl_mv": pytest.approx(1644.8),
                                    "dv_mv": pytest.approx(91.3)}


@pytest.mark.parametrize("text, shown", [
    (None, "figures.txt: no figures; the sweep did not finish"),
    ("", "figures.txt: no vh"),
    (FIGURES.replace("figure dv 0.0913\n", ""), "figures.txt: no dv"),
    (FIGURES.replace("figure vl 1.6448", "figure vl"), "figures.txt: garbled line 'figure vl'"),
    (FIGURES.replace("figure vl 1.6448", "figure vl 1.6448 V"), "figures.txt: garbled line"),
    (FIGURES.replace("figure vh 1.7361", "figure vh -nan"), "figures.txt: vh is not a number"),
])
def test_bad_figures_file_fails_with_its_name(tmp_path, text, shown):
    if text is not None:
        (tmp_path / "figures.txt").write_text(text)
    with pytest.raises(sweep.SweepError, match=shown):
        sweep.post(tmp_path)


def test_bench_outside_signoff_exits_with_one_error(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert sweep.main(["--signoff"]) == 1
    error = capsys.readouterr().err
    assert "SIGNOFF_DIR" in error and len(error.strip().splitlines()) == 1


# ------------------------------------------------------------------------------
# Bench input
# ------------------------------------------------------------------------------

def environment(folder, netlist, name="typ"):
    """What signoff sets for a command bench, with a header of the corner's models."""
    found = {corner.name: corner for corner in askdemod.locked_corners()}.get(name, corner("typ"))
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f".lib cornerMOShv.lib {kit.corner(found.process)}\n.temp {found.temp:g}\n"
                      f".param vdd={found.vdd:g}\n")
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_HEADER": str(header),
            "SIGNOFF_CORNER": name}


def test_unknown_corner_is_an_error(tmp_path):
    with pytest.raises(sweep.SweepError, match="no mark level for corner nokit_hot"):
        sweep.bench(environment(tmp_path, tmp_path / "cells.spice", "nokit_hot"))


def test_missing_netlist_of_the_bench_is_an_error(tmp_path):
    with pytest.raises(sweep.SweepError, match="cells.spice: no shaper netlist"):
        sweep.bench(environment(tmp_path, tmp_path / "cells.spice"))


@pytest.mark.parametrize("key", ["SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_CORNER"])
def test_bench_outside_signoff_is_an_error(tmp_path, key):
    with pytest.raises(sweep.SweepError, match=f"{key} not set"):
        sweep.bench(environment(tmp_path, tmp_path / "cells.spice") | {key: ""})


# ------------------------------------------------------------------------------
# M3 in a netlist
# ------------------------------------------------------------------------------

SCHEMATIC = """.subckt askdemod_shaper env shaper vdd vss
XM3 shaper bias env env sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XM5 bias bias shaper env sg13_hv_pmos w=0.6u l=0.5u ng=1 m=1
.ends
"""

# Drain and source of M3 come the other way round, on pieces of their nets
EXTRACTED = """.subckt askdemod_shaper env shaper vdd vss
X0 vss__label2xt8 bias__label0xt3 loop__label3xt1 vss__label2xt7 sg13_hv_nmos w=0.3u l=20u
X3 shaper__label5xt1 bias__label0xt1 bias__label0xt2 env__label1xt0 sg13_hv_pmos w=0.6u l=0.5u
X7 env__label1xt1 bias__label0xt1
+ shaper__label5xt2 env__label1xt0 sg13_hv_pmos w=2u l=0.5u
.ends
"""


@pytest.mark.parametrize("text, probe", [
    (SCHEMATIC, "@n.xshaper.xm3.nsg13_hv_pmos[vth]"),
    (EXTRACTED, "@n.xshaper.x7.nsg13_hv_pmos[vth]"),
])
def test_m3_is_found_by_its_terminals(text, probe):
    assert sweep.m3_probe(text) == probe


@pytest.mark.parametrize("text", [
    SCHEMATIC.replace("XM3 shaper bias env env", "XM3 shaper bias env vdd"),
    SCHEMATIC.replace("XM3 shaper bias env env", "XM3 shaper env bias env"),
    SCHEMATIC.replace("XM3 shaper bias env env sg13_hv_pmos", "XM3 shaper bias env env sg13_hv_nmos"),
    SCHEMATIC.replace("XM3 shaper bias env env", "XM3 shaper bias loop env"),
])
def test_netlist_without_m3_is_an_error(text):
    with pytest.raises(sweep.SweepError, match="no M3, a sg13_hv_pmos from env to shaper with its gate on bias"):
        sweep.m3_probe(text)


# ------------------------------------------------------------------------------
# Extracted shaper against the schematic
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def extracted():
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not installed, so the shaper cannot be extracted")
    done = subprocess.run(["signoff", "extract", "signoff/askdemod.toml", "askdemod_shaper"], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0 and SHAPER.is_file(), done.stdout + done.stderr
    return SHAPER


def test_extracted_hysteresis_against_the_schematic(extracted, tmp_path):
    mark = sweep.read_record().marks["typ"]
    bench = sweep.bench(environment(tmp_path / "bench", extracted))
    schematic = sweep.run(tmp_path / "schematic", corner=corner("typ"), sweep=sweep.Sweep(mark=mark))
    print(f"\ntyp: dV {bench['dv_mv']:.2f} mV extracted, {schematic['dv'] * 1e3:.2f} mV schematic")
    assert bench["vh_mv"] == pytest.approx(mark * 1e3)
    assert bench["dv_mv"] == pytest.approx(schematic["dv"] * 1e3, abs=SECOND)
    assert bench["vl_mv"] == pytest.approx(schematic["vl"] * 1e3, abs=SECOND)


# ------------------------------------------------------------------------------
# Fault m3_cut_to_m4_width
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def faulted(tmp_path_factory):
    copy = tmp_path_factory.mktemp("fault")
    target = copy / "designs" / "askdemod" / "sizes.toml"
    target.parent.mkdir(parents=True)
    shutil.copy(askdemod.SIZES, target)
    done = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch", "-i", str(PATCH)], cwd=copy,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return target


def test_patch_says_it_is_a_test_bug():
    assert PATCH.read_text().splitlines()[0].startswith("Deliberate test bug")


def test_patch_gives_m3_the_width_and_fingers_of_m4(faulted):
    before = sizes.read(askdemod.SIZES)["askdemod_shaper"]
    after = sizes.read(faulted)["askdemod_shaper"]
    assert (after["M3"]["w"], after["M3"]["ng"]) == (after["M4"]["w"], after["M4"]["ng"])
    assert after["M3"] != before["M3"]
    assert {name: device for name, device in after.items() if name != "M3"} == \
        {name: device for name, device in before.items() if name != "M3"}


def test_patch_keeps_every_finger_drawable(faulted):
    narrow = [f"{cell}.{name}" for cell, devices in sizes.read(faulted).items()
              for name, device in devices.items() if device["w"] / device["ng"] < FINGER - 1e-9]
    assert narrow == []


def test_faulted_hysteresis_clears_the_window(faulted, tmp_path):
    """Equation (4) puts the faulted shaper above the window, with its error, at one corner at least."""
    top = spec.read(SPEC).targets["hysteresis_max"]
    marks = sweep.read_record().marks
    predicted = {name: askdemod.thresholds(askdemod.shaper_devices(faulted), corner(name), mark).dv
                 for name, mark in marks.items()}
    print("\n" + ", ".join(f"{name} {value * 1e3:.1f} mV" for name, value in predicted.items()))
    assert max(predicted.values()) > top + TOLERANCE

    # The sweep of the faulted shaper at typ is the second simulation of the prediction
    change = {"M3": sizes.read(faulted)["askdemod_shaper"]["M3"]}
    swept = sweep.run(tmp_path, change, corner("typ"), sweep.Sweep(mark=marks["typ"]))
    print(f"typ: faulted dV {predicted['typ'] * 1e3:.1f} mV from equation (4), {swept['dv'] * 1e3:.1f} mV swept")
    assert predicted["typ"] == pytest.approx(swept["dv"], abs=TOLERANCE)


# ------------------------------------------------------------------------------
# Convergence of the bench
# ------------------------------------------------------------------------------

def test_convergence_without_run_folders_fails(tmp_path):
    with pytest.raises(sweep.SweepError, match="cells.spice: no shaper netlist"):
        sweep.converge_runs(tmp_path / "runs", ["typ"], tmp_path / "out")


def test_convergence_at_an_unknown_corner_fails(tmp_path):
    with pytest.raises(sweep.SweepError, match="no mark level for corner nokit_cold"):
        sweep.converge_runs(tmp_path / "runs", ["typ", "nokit_cold"], tmp_path / "out")
