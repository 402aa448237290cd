# ==============================================================================
# test_bench.py   link decks and the post script against .meas
# ==============================================================================

import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from tams import bench, link, stress
from tams.prbs import PatternError, read_pattern

ROOT    = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "spice" / "askdemod.spice"
KIT     = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


# ------------------------------------------------------------------------------
# Generated decks
# ------------------------------------------------------------------------------

def test_committed_decks_match_generator():
    assert bench.main(["--check"]) == 0


def test_envelope_steps_at_changed_bits_only():
    period = 4e-6
    points = bench.amplitude([1, 1, 0, 0, 1], period, 2.8, 2.5)
    assert points == [(0.0, 2.8), (2 * period, 2.8), (2 * period + 100e-9, 2.5),
                      (4 * period, 2.5), (4 * period + 100e-9, 2.8)]


# A latency of up to a bit still leaves the last decision inside the run.
@pytest.mark.parametrize("name", list(bench.LINKS))
def test_deck_runs_one_and_a_half_bits_past_the_last_bit(name):
    link = bench.LINKS[name]
    count = len(read_pattern(ROOT / link.pattern))
    deck = (ROOT / "designs/askdemod/benches" / f"{name}.sp").read_text()
    stop = float(re.search(r"(?m)^\.tran \S+ (\S+)", deck)[1])
    assert stop == pytest.approx((count + 1.5) / link.rate, rel=1e-9)
    assert stop == pytest.approx(bench.stop_time(name), rel=1e-9)


@pytest.mark.parametrize("name, stop", [
    ("prbs240k",    272.9166667e-6),
    ("prbs1m",      65.5e-6),
    ("prbs1m2",     54.58333333e-6),
    ("carrier40m",  272.9166667e-6),
    ("idle_space",  318.75e-6),
    ("start_mark3", 72.91666667e-6),
])
def test_stop_time_by_hand(name, stop):
    assert bench.stop_time(name) == pytest.approx(stop, rel=1e-9)


# The 40.68 MHz carrier gets a third of the 13.56 MHz reference step.
def test_reference_step_follows_the_carrier():
    assert bench.reference("prbs1m2").step == bench.REFERENCE.step
    assert bench.reference("carrier40m").step == pytest.approx(0.333e-9)


def test_stress_is_judged_after_the_decks_ramp():
    config = tomllib.loads((ROOT / "signoff/askdemod.toml").read_text())
    posts = {entry["name"]: entry["post"] for entry in config["bench"] if "tams.stress" in entry.get("post", "")}
    assert "prbs240k" in posts
    assert set(posts) <= {name for name, link in bench.LINKS.items() if link.stress}
    for post in posts.values():
        assert float(re.search(r"tams\.stress .*--after (\S+)", post)[1]) == bench.RAMP_TIME


def test_unknown_bench_fails(capsys):
    assert bench.main(["nokit"]) == 1
    assert "no bench 'nokit'" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Post script against .meas in the same run
# ------------------------------------------------------------------------------

def run_deck(name, folder, section="mos_tt", temperature=None, measures=()):
    """Run a bench deck on the xschem netlist in folder, at a process section and temperature.

    measures are extra control lines, placed after the deck's own.
    """
    if not NETLIST.exists():
        pytest.fail(f"{NETLIST} is missing: run make netlists first")
    deck = (ROOT / f"designs/askdemod/benches/{name}.sp").read_text()
    deck = re.sub(r"(?m)^\.include .*askdemod\.spice$", f".include {NETLIST}", deck)
    deck = deck.replace(".endc", "\n".join([*measures, ".endc"]))
    corner = f".lib cornerMOShv.lib {section}" + (f"\n.temp {temperature}" if temperature is not None else "")
    (folder / f"{name}.sp").write_text(deck.replace(".lib cornerMOShv.lib mos_tt", corner))
    shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    # The deck's shell command runs python3, which must be the one running these tests.
    path = f"{Path(sys.executable).parent}{os.pathsep}{os.environ.get('PATH', '')}"
    environment = os.environ | {"PDK": "ihp-sg13g2", "PDK_ROOT": str(KIT.parent), "PATH": path}
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=900)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    assert not re.search(r"(?m)^\s*Error", done.stdout + done.stderr), done.stdout[-2000:] + done.stderr[-2000:]
    return done


# |VGS| of the rectifier's input device M1 (gate on IN, source on rect), after
# the supply ramp, measured by ngspice itself
M1_VGS = ("let m1_vgs = abs(v(in) - v(xdut.xrectifier.rect))",
          "meas tran m1_vgs_meas max m1_vgs from=1u")
MEASURES = ("idd_meas", "width_meas", "m1_vgs_meas")


@pytest.fixture(scope="module")
def typical_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("prbs240k")
    done = run_deck("prbs240k", folder, measures=M1_VGS)
    measured = {name: float(value) for name, value in
                re.findall(rf"(?m)^({'|'.join(MEASURES)})\s*=\s*(\S+)", done.stdout)}
    assert set(measured) == set(MEASURES), done.stdout[-2000:]
    return folder, measured


def test_mean_current_matches_meas(typical_run):
    folder, measured = typical_run
    time, out, vdd, idd, iin = link.read_data(folder / "link.txt")
    figures = link.figures(time, out, vdd, idd, iin, read_pattern(ROOT / "tests/fixtures/prbs64.txt"), 240e3)
    assert figures["idd_ua"] == pytest.approx(-measured["idd_meas"] * 1e6, rel=5e-3)


def test_pulse_width_matches_meas(typical_run):
    # The deck measures the pulse of the first mark run after bit 4, bit 14 alone.
    folder, measured = typical_run
    first, last = bench.width_bits(read_pattern(ROOT / "tests/fixtures/prbs64.txt"))
    assert (first, last) == (14, 14)
    time, out, vdd, idd, iin = link.read_data(folder / "link.txt")
    cross_time, rising = link.crossings(time, out - 1.65)
    begin = (first - 1.5) / 240e3
    rise = cross_time[rising & (cross_time > begin)][0]
    fall = cross_time[~rising & (cross_time > begin)][0]
    assert fall - rise == pytest.approx(measured["width_meas"], rel=1e-2)
    assert fall - rise == pytest.approx(1 / 240e3, abs=0.25 / 240e3)


def test_input_device_voltage_matches_meas(typical_run):
    folder, measured = typical_run
    devices = stress.read_devices(folder / "stress_devices.txt")
    junctions, voltages = stress.items(devices, stress.read_raw(folder / "stress.raw"), bench.RAMP_TIME)
    found = [item.value for item in voltages
             if item.device == "n.xdut.xrectifier.xm1.nsg13_hv_pmos" and item.what == "|VGS|"]
    assert len(found) == 1
    assert found[0] == pytest.approx(measured["m1_vgs_meas"], abs=1e-3)
    assert 2.0 < found[0] < 3.3


def test_width_run_after_bit_4():
    assert bench.width_bits([1, 1, 1, 1, 0, 1, 1, 0]) == (6, 7)
    assert bench.width_bits([0, 0, 0, 0, 0, 0, 1, 0]) == (7, 7)
    with pytest.raises(PatternError):
        bench.width_bits([1, 1, 1, 1, 1, 0, 0, 1])


# ------------------------------------------------------------------------------
# Long space run at a hot, fast crossing
# ------------------------------------------------------------------------------

# bias still droops through M9 here, but shaper stays below the driver's
# upper threshold for the 60 spaces of the case.
def test_idle_space_ff_hot(tmp_path):
    run_deck("idle_space", tmp_path, "mos_ff", 125)
    time, out, vdd, idd, iin = link.read_data(tmp_path / "link.txt")
    figures = link.figures(time, out, vdd, idd, iin, read_pattern(ROOT / "tests/cases/idle_space.txt"), 240e3)
    assert figures["bit_errors"] == 0
