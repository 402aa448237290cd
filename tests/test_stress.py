# ==============================================================================
# test_stress.py   junction and device-voltage figures on built waveforms
# ==============================================================================

import tomllib
from pathlib import Path

import numpy as np
import pytest

import rawfile
from tams import stress

ROOT    = Path(__file__).resolve().parents[1]
LISTING = ROOT / "tests" / "cases" / "stress" / "devices.txt"
LIMITS  = {row["name"]: row for row in
           tomllib.loads((ROOT / "signoff" / "askdemod.limits.toml").read_text())["spec"]}
FORWARD_LIMIT = LIMITS["junction_forward_bias"]["max"]
VOLTAGE_LIMIT = LIMITS["device_voltage"]["max"]

TIME = np.array([0.0, 0.5e-6, 1.0e-6, 1.5e-6, 2.0e-6])

# every device well inside its ratings: forward bias 0 V, device voltage 1.3 V
QUIET = {"nd": 1.0, "ng": 1.0, "ns": 0.0, "nb": 0.0, "pd": 2.0, "pg": 2.0, "ps": 3.3, "pb": 3.3}


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def waveforms(**changes):
    """QUIET levels, with each change given as {node: value} applied at t = 1.5 us."""
    columns = {node: np.full(TIME.size, level) for node, level in QUIET.items()}
    for node, value in changes.items():
        columns[node][3] = value
    return columns


def write_raw(path, columns):
    rawfile.write_raw(path, TIME, columns)


def run(tmp_path, columns, listing=LISTING, after="1e-6"):
    write_raw(tmp_path / "stress.raw", columns)
    return stress.main(["--listing", str(listing), "--data", str(tmp_path / "stress.raw"), "--after", after])


def printed(capsys):
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}


def figures(tmp_path, capsys, **changes):
    assert run(tmp_path, waveforms(**changes)) == 0
    return printed(capsys)


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

def test_quiet_devices(tmp_path, capsys):
    found = figures(tmp_path, capsys)
    assert found["forward_bias_v"] == pytest.approx(0.0, abs=1e-12)
    assert found["device_voltage_v"] == pytest.approx(1.3)


@pytest.mark.parametrize("changes, worst, expected", [
    ({"ns": -0.301}, "worst junction: source-bulk junction of n.x1", 0.301),
    ({"nd": -0.301}, "worst junction: drain-bulk junction of n.x1", 0.301),
    ({"pd": 3.601}, "worst junction: drain-bulk junction of n.x2", 0.301),
    ({"ps": 3.601}, "worst junction: source-bulk junction of n.x2", 0.301),
    ({"pd": -0.301, "pg": -0.301, "ps": -0.301, "pb": -0.301},
     "worst junction: well-substrate junction of n.x2", 0.301),
    ({"ng": 3.301, "nb": 0.1}, "worst device voltage: |VGS| of n.x1", 3.301),
    ({"ng": 3.0, "nb": -0.301}, "worst device voltage: |VGB| of n.x1", 3.301),
    ({"nd": 3.301, "ng": 1.301}, "worst device voltage: |VDS| of n.x1", 3.301),
    ({"pg": -0.001, "pb": 3.2}, "worst device voltage: |VGS| of n.x2", 3.301),
    ({"pg": 0.0, "ps": 3.0, "pd": 3.0, "pb": 3.301}, "worst device voltage: |VGB| of n.x2", 3.301),
    ({"pd": 0.0, "pg": 3.301}, "worst device voltage: |VGD| of n.x2", 3.301),
])
def test_just_past_limit(tmp_path, capsys, changes, worst, expected):
    assert run(tmp_path, waveforms(**changes)) == 0
    out = capsys.readouterr().out
    assert worst in out
    figure, limit = (("forward_bias_v", FORWARD_LIMIT) if worst.startswith("worst junction")
                     else ("device_voltage_v", VOLTAGE_LIMIT))
    value = float(out.split(f"{figure} = ")[1].split()[0])
    assert value == pytest.approx(expected)
    assert value > limit


def test_forward_bias_just_under_limit(tmp_path, capsys):
    found = figures(tmp_path, capsys, ns=-0.299)
    assert found["forward_bias_v"] == pytest.approx(0.299)
    assert found["forward_bias_v"] <= FORWARD_LIMIT


def test_device_voltage_just_under_limit(tmp_path, capsys):
    found = figures(tmp_path, capsys, ng=3.299)
    assert found["device_voltage_v"] == pytest.approx(3.299)
    assert found["device_voltage_v"] <= VOLTAGE_LIMIT


def test_supply_ramp_is_not_judged(tmp_path, capsys):
    columns = waveforms()
    columns["ng"][1] = 5.0
    columns["ns"][1] = -1.0
    assert run(tmp_path, columns) == 0
    found = printed(capsys)
    assert found["device_voltage_v"] == pytest.approx(1.3)
    assert found["forward_bias_v"] == pytest.approx(0.0, abs=1e-12)


# ------------------------------------------------------------------------------
# Largest of several
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(0.2, 0.25), (0.25, 0.2)])
def test_largest_forward_bias_of_two_devices(tmp_path, capsys, first, second):
    assert run(tmp_path, waveforms(ns=-first, pd=3.3 + second)) == 0
    out = capsys.readouterr().out
    assert float(out.split("forward_bias_v = ")[1].split()[0]) == pytest.approx(0.25)
    assert ("of n.x1" if first > second else "of n.x2") in out.split("worst junction:")[1].splitlines()[0]


@pytest.mark.parametrize("early, late", [(3.1, 3.2), (3.2, 3.1)])
def test_largest_device_voltage_over_time(tmp_path, capsys, early, late):
    columns = waveforms()
    columns["ng"][3] = early
    columns["ng"][4] = late
    assert run(tmp_path, columns) == 0
    out = capsys.readouterr().out
    assert float(out.split("device_voltage_v = ")[1].split()[0]) == pytest.approx(3.2)
    assert ("at 1.5000 us" if early > late else "at 2.0000 us") in out


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_node_not_saved_fails(tmp_path, capsys):
    columns = waveforms()
    del columns["pg"]
    assert run(tmp_path, columns) == 1
    assert "node pg of device n.x2.nsg13_hv_pmos was not saved" in capsys.readouterr().err


def test_garbled_listing_line_fails(tmp_path, capsys):
    listing = tmp_path / "devices.txt"
    listing.write_text(LISTING.read_text().replace("     8 : n.x2", "     8 n.x2"))
    assert run(tmp_path, waveforms(), listing=listing) == 1
    assert "not a line of 'listing expand'" in capsys.readouterr().err


@pytest.mark.parametrize("edit, message", [
    (("     5 : r1 nd vdd 1k", "     5 : d1 nd vdd dmodel"), "no stress rule for element d1"),
    (("x2:sg13g2_hv_pmos_psp w=", "x2:other_model w="), "names no model of the listing"),
    (("n.x1.nsg13_hv_nmos nd ng ns nb", "n.x1.nsg13_hv_nmos nd ng ns"), "has 3 nodes"),
    (("psp103va type=-1", "psp103va level=103"), "has no type=+1 or type=-1"),
])
def test_listing_faults_fail(tmp_path, capsys, edit, message):
    listing = tmp_path / "devices.txt"
    text = LISTING.read_text()
    assert edit[0] in text
    listing.write_text(text.replace(edit[0], edit[1]))
    assert run(tmp_path, waveforms(), listing=listing) == 1
    assert message in capsys.readouterr().err


def test_missing_listing_fails(tmp_path, capsys):
    assert run(tmp_path, waveforms(), listing=tmp_path / "none.txt") == 1
    assert "no such listing file" in capsys.readouterr().err


@pytest.mark.parametrize("damage, message", [
    (lambda blob: blob[:-8], "bytes of data"),
    (lambda blob: blob.replace(b"Binary:\n", b"Values:\n"), "no 'Binary:' line"),
    (lambda blob: blob.replace(b"No. Points: 5", b"No. Points: x"), "not a number"),
    (lambda blob: b"", "no 'Binary:' line"),
])
def test_damaged_raw_file_fails(tmp_path, capsys, damage, message):
    write_raw(tmp_path / "stress.raw", waveforms())
    path = tmp_path / "stress.raw"
    path.write_bytes(damage(path.read_bytes()))
    assert stress.main(["--listing", str(LISTING), "--data", str(path), "--after", "1e-6"]) == 1
    assert message in capsys.readouterr().err


def test_value_not_finite_fails(tmp_path, capsys):
    assert run(tmp_path, waveforms(ng=float("nan"))) == 1
    assert "not finite" in capsys.readouterr().err


def test_missing_raw_file_fails(tmp_path, capsys):
    assert stress.main(["--listing", str(LISTING), "--data", str(tmp_path / "none.raw"), "--after", "1e-6"]) == 1
    assert "no such raw file" in capsys.readouterr().err


def test_span_after_the_data_fails(tmp_path, capsys):
    assert run(tmp_path, waveforms(), after="3e-6") == 1
    assert "no time point" in capsys.readouterr().err


def test_missing_ramp_end_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert stress.main(["--listing", str(LISTING)]) == 1
    assert "--after" in capsys.readouterr().err


def test_signoff_folder_is_the_default(tmp_path, capsys, monkeypatch):
    (tmp_path / "stress_devices.txt").write_text(LISTING.read_text())
    write_raw(tmp_path / "stress.raw", waveforms(ng=2.5))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stress.main(["--after", "1e-6"]) == 0
    assert printed(capsys)["device_voltage_v"] == pytest.approx(2.5)


# ------------------------------------------------------------------------------
# Save list
# ------------------------------------------------------------------------------

def test_save_list_names_every_terminal_once(tmp_path):
    listing = tmp_path / "devices.txt"
    listing.write_text(LISTING.read_text().replace("pd pg ps pb", "pd pg ps 0"))
    saves = tmp_path / "saves.cir"
    assert stress.main(["--listing", str(listing), "--saves", str(saves)]) == 0
    line = [line for line in saves.read_text().splitlines() if line.startswith("set stress_nodes")][0]
    assert line == "set stress_nodes = ( v(nd) v(ng) v(ns) v(nb) v(pd) v(pg) v(ps) )"


def test_save_list_of_a_bad_listing_leaves_no_file(tmp_path, capsys):
    saves = tmp_path / "saves.cir"
    saves.write_text("stale\n")
    listing = tmp_path / "devices.txt"
    listing.write_text(LISTING.read_text().replace("     7 : n.x1", "     7 n.x1"))
    assert stress.main(["--listing", str(listing), "--saves", str(saves)]) == 1
    assert not saves.exists()
    assert "not a line" in capsys.readouterr().err
