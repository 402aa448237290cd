# ==============================================================================
# test_moscap.py   C(V) tables of shorted MOS capacitors
# ==============================================================================

import json
import math
import re
import subprocess
import sys

import numpy as np
import pytest

from tams import kit, lut, moscap, ngspice

# AC cross-check frequency, low enough that the gate resistance does not tell
FREQUENCY = 1e3


def tams(*arguments):
    return subprocess.run([sys.executable, "-m", "tams.cli", *arguments], capture_output=True, text=True)


@pytest.fixture(scope="module")
def small(tmp_path_factory):
    folder = tmp_path_factory.mktemp("moscap")
    moscap.build(["sg13_hv_pmos", "sg13_hv_nmos"], ["typ"], "0:3.3", folder, workers=2, step=0.1,
                 echo=lambda line: None)
    return folder


def ac_capacitance(folder, device, corner, temp, vgs, w, l, ng):
    """Gate capacitance of the shorted device from the AC gate current: |i| / (2 pi f v)."""
    sign = kit.device(device).polarity
    deck = [f"* AC gate current of a shorted {device}", f".lib cornerMOShv.lib {kit.corner(corner)}",
            f".temp {temp:g}", f"Vg g 0 dc {sign * vgs:.9g} ac 1",
            f"X1 0 g 0 0 {device} w={w:g}u l={l:g}u ng={ng}",
            ".control", "set num_threads = 1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
            "let gate_current = i(vg)", "print mag(gate_current) real(gate_current)", ".endc", ".end"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ac.sp").write_text("\n".join(deck) + "\n")
    ngspice.run(folder, "ac.sp")
    log = (folder / "ac.log").read_text()
    magnitude = float(re.search(r"(?m)^mag\(gate_current\)\s*=\s*(\S+)", log)[1])
    real = float(re.search(r"(?m)^real\(gate_current\)\s*=\s*(\S+)", log)[1])
    assert abs(real) < 1e-3 * magnitude
    return magnitude / (2 * math.pi * FREQUENCY * 1.0)


# ------------------------------------------------------------------------------
# Builder and lookup
# ------------------------------------------------------------------------------

def test_small_table_holds_single_precision_parts(small):
    arrays, meta = lut.read_table(moscap.table_path(small, "sg13_hv_pmos", "typ"))
    assert meta["device"] == "sg13_hv_pmos"
    for name in moscap.PARTS:
        assert arrays[name].dtype == np.float32
        assert arrays[name].shape == (3, 34)
    assert not list((small / "run").rglob("*.raw"))


def test_fit_holds_the_shapes_in_inversion(small):
    arrays, _ = lut.read_table(moscap.table_path(small, "sg13_hv_pmos", "typ"))
    table = moscap.MosCap(moscap.table_path(small, "sg13_hv_pmos", "typ"))
    gate = int(np.argmin(abs(arrays["vgs"] - 2.0)))
    for index, (w, l) in enumerate(moscap.SHAPES):
        assert table.capacitance(2.0, w, l, 27) == pytest.approx(float(arrays["shapes"][index, 1, gate]), rel=0.005)


def test_capacitance_by_hand_from_the_parts(small):
    table = moscap.MosCap(moscap.table_path(small, "sg13_hv_pmos", "typ"))
    part = table.per_unit(2.0, 27)
    expected = part["area"] * 200 + part["width_edge"] * 40 + part["length_edge"] * 40
    assert table.capacitance(2.0, 20, 10, 27, ng=2) == pytest.approx(expected, rel=1e-12)

    # In strong inversion the part per area lies a little below eps_ox / tox of
    # the model card (tox 6.945 nm), less inversion-layer and poly depletion.
    oxide = 3.9 * 8.854e-12 / 6.945e-9 * 1e-12
    assert 0.8 < part["area"] / oxide < 1.0


def test_both_polarities_reach_inversion_at_a_positive_normalised_gate(small):
    for device in ("sg13_hv_pmos", "sg13_hv_nmos"):
        table = moscap.MosCap(moscap.table_path(small, device, "typ"))
        assert table.capacitance(3.0, 10, 10, 27) > 1.5 * table.capacitance(0.3, 10, 10, 27)


@pytest.mark.parametrize("vgs, temp, shown", [
    (3.4, 27, "vgs = 3.4 V"), (-0.1, 27, "vgs = -0.1 V"), (1.0, 130, "temp = 130 C"), (1.0, -41, "temp = -41 C"),
])
def test_point_outside_the_grid_is_an_error(small, vgs, temp, shown):
    table = moscap.MosCap(moscap.table_path(small, "sg13_hv_pmos", "typ"))
    with pytest.raises(lut.TableError, match=shown):
        table.capacitance(vgs, 10, 10, temp)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("arguments, words", [
    (("sg13_hv_pmos", "--vgs", "0:3.5"), "3.3 V rating"),
    (("sg13_hv_pmos", "--vgs=-3.4:0"), "3.3 V rating"),
    (("sg13_hv_pmos", "--vgs", "0-3.3"), "not a range"),
    (("sg13_hv_pmos", "--vgs", "3:1"), "must rise"),
    (("sg13_hv_pmos", "--vgs", "0:1", "--step", "0.3"), "does not divide"),
    (("sg13_hv_xmos", "--vgs", "0:3.3"), "unknown device"),
    (("sg13_hv_pmos", "--vgs", "0:3.3", "--corners", "nokit"), "unknown corner 'nokit'"),
])
def test_bad_input_is_one_error_line(tmp_path, arguments, words):
    result = tams("moscap", *arguments, "--out", str(tmp_path))
    assert result.returncode != 0
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and words in lines[0], result.stderr
    assert not list(tmp_path.glob("*.npz"))


def test_missing_truncated_or_foreign_table_is_an_error(small, tmp_path):
    with pytest.raises(lut.TableError, match="no such C\\(V\\) table"):
        moscap.MosCap(tmp_path / "none.npz")
    blob = moscap.table_path(small, "sg13_hv_pmos", "typ").read_bytes()
    (tmp_path / "cut.npz").write_bytes(blob[:-200])
    with pytest.raises(lut.TableError, match="damaged or truncated"):
        moscap.MosCap(tmp_path / "cut.npz")
    with np.load(moscap.table_path(small, "sg13_hv_pmos", "typ")) as archive:
        arrays = {name: archive[name] for name in archive.files}
    arrays["meta"] = np.array(json.dumps(json.loads(str(arrays["meta"])) | {"format": lut.FORMAT - 1}))
    with open(tmp_path / "old.npz", "wb") as handle:
        np.savez(handle, **arrays)
    with pytest.raises(lut.TableError, match="built by tams"):
        moscap.MosCap(tmp_path / "old.npz")


# ------------------------------------------------------------------------------
# Built tables against an AC simulation
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("corner, temp, vgs, w, l, ng, tolerance", [
    ("typ", 27.0, -1.2, 20.0, 10.0, 2, 0.005),   # M11 in accumulation, bias on a mark
    ("typ", 27.0, 2.3, 20.0, 10.0, 2, 0.005),    # M11's size in inversion
    ("ss", 125.0, 2.3, 20.0, 10.0, 2, 0.005),
    ("typ", 27.0, 0.75, 3.3, 0.7, 1, 0.02),      # just above threshold, where the fit is weakest
])
def test_table_against_an_ac_simulation(tmp_path, corner, temp, vgs, w, l, ng, tolerance):
    expected = ac_capacitance(tmp_path, "sg13_hv_pmos", corner, temp, vgs, w, l, ng)
    found = moscap.load("sg13_hv_pmos", corner).capacitance(vgs, w, l, temp, ng)
    print(f"\n{w:g} by {l:g} um, {ng} fingers, {corner} {temp:g} C, {vgs:g} V: table {found * 1e15:.2f} fF, "
          f"AC {expected * 1e15:.2f} fF, {(found / expected - 1) * 100:+.3f} %")
    assert found == pytest.approx(expected, rel=tolerance)


def test_built_tables_cover_every_corner():
    for corner in kit.CORNERS:
        table = moscap.load("sg13_hv_pmos", corner)
        assert table.vgs[0] <= -3.3 + 1e-9 and table.vgs[-1] >= 3.3 - 1e-9
        assert list(table.temp) == [-40.0, 27.0, 125.0]
