# ==============================================================================
# test_link_rate.py   link figures at 1.2 Mb/s with late OUT
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

from tams import bench
from tams.link import FIGURES, WIDTH_LIMIT, read_data

ROOT      = Path(__file__).resolve().parents[1]
CASES     = ROOT / "tests" / "cases" / "link_rate"
BENCH     = "prbs1m2"
PATTERN   = ROOT / bench.LINKS[BENCH].pattern
RATE      = bench.LINKS[BENCH].rate
PERIOD    = 1 / RATE
BITS      = 64
JUDGED    = BITS - 3
VOL       = 0.1 / 3.3 * 100
VOH       = 3.2 / 3.3 * 100
RECORDS   = ("latency_0.6", "latency_1.1", "latency_1.6", "rise_0.6_fall_1.1", "rise_1.1_fall_0.6",
             "end_inside", "end_past", "chatter")


def run_link(case):
    return subprocess.run([sys.executable, "-m", "tams.link", "--pattern", str(PATTERN),
                           "--rate", f"{RATE:g}", "--data", str(CASES / f"{case}.txt")],
                          capture_output=True, text=True)


def figures_of(case):
    result = run_link(case)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    assert list(values) == list(FIGURES[:-1])
    return values


def failure_of(case):
    result = run_link(case)
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    return result.stderr


def ends_message(case, latency):
    """The stop check's message for a record that ends at the bench's stop time."""
    last = float(f"{bench.stop_time(BENCH):.10g}")
    return f"{case}.txt: data ends at {last:.6g} s, before N T + latency = {BITS * PERIOD + latency:.6g} s"


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def test_pattern_length():
    assert bench.stop_time(BENCH) == pytest.approx((BITS + 1.5) * PERIOD, rel=1e-12)


@pytest.mark.parametrize("case", RECORDS)
def test_record_spans_the_bench_run(case):
    # The deck writes its last row at its .tran stop, which holds 10 digits.
    time = read_data(CASES / f"{case}.txt")[0]

    assert time[0] == 0
    assert time[-1] == float(f"{bench.stop_time(BENCH):.10g}")
    assert time[-1] == pytest.approx(bench.stop_time(BENCH), rel=1e-9)


def test_records_match_generator(tmp_path):
    done = subprocess.run([sys.executable, str(CASES / "generate.py"), str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr

    written = sorted(path.name for path in tmp_path.glob("*.txt"))
    assert written == sorted(f"{case}.txt" for case in RECORDS)
    for name in written:
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name


# ------------------------------------------------------------------------------
# Latency within the run
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, bits", [("latency_0.6", 0.6), ("latency_1.1", 1.1)])
def test_late_out_decoded(case, bits):
    values = figures_of(case)

    assert values["latency_ns"] == pytest.approx(bits * PERIOD * 1e9, rel=1e-6)
    assert values["bit_errors"] == 0
    assert values["width_error_pct"] == pytest.approx(0, abs=1e-6)
    assert values["first_valid_bit"] == 1
    assert values["vol_pct"] == pytest.approx(VOL)
    assert values["voh_pct"] == pytest.approx(VOH)
    assert values["idd_ua"] == pytest.approx(30)
    assert values["iin_peak_ua"] == pytest.approx(4)


def test_latency_past_the_run_fails():
    message = failure_of("latency_1.6")

    assert ends_message("latency_1.6", 1.6 * PERIOD) in message


# ------------------------------------------------------------------------------
# Stop check boundary
# ------------------------------------------------------------------------------

def test_latency_ending_just_inside_passes():
    # N T + latency lands 1 ns before the last row.
    values = figures_of("end_inside")

    assert values["latency_ns"] == pytest.approx(1.5 * PERIOD * 1e9 - 1, abs=1e-3)
    assert values["bit_errors"] == 0
    assert values["width_error_pct"] == pytest.approx(0, abs=1e-6)
    assert values["first_valid_bit"] == 1


def test_latency_ending_just_past_fails():
    message = failure_of("end_past")

    assert ends_message("end_past", 1.5 * PERIOD + 1e-9) in message


# ------------------------------------------------------------------------------
# Unequal rise and fall
# ------------------------------------------------------------------------------

# prbs64 has 14 falling and 13 rising edges from bit 4 on, so the median
# latency is the fall delay in both orders. A lone bit of the level that starts
# late is then half a bit wide and is decided on its closing edge. bit_errors
# is not checked here, because that pulse and that decision sit exactly on
# their thresholds and tip on the last digit of the crossing times.
@pytest.mark.parametrize("case, fall, level", [("rise_0.6_fall_1.1", 1.1, "vol_pct"),
                                                ("rise_1.1_fall_0.6", 0.6, "voh_pct")])
def test_unequal_rise_and_fall_fail_on_width(case, fall, level):
    values = figures_of(case)

    assert values["latency_ns"] == pytest.approx(fall * PERIOD * 1e9, rel=1e-6)
    assert values["width_error_pct"] == pytest.approx(50)
    assert values["width_error_pct"] > WIDTH_LIMIT
    assert values[level] == pytest.approx(50)
    assert values["first_valid_bit"] > 4


# ------------------------------------------------------------------------------
# OUT that never settles
# ------------------------------------------------------------------------------

# The record is complete and well formed, so tams.link prints figures rather
# than refusing it, and the figures must fail. Every chatter pulse is shorter
# than half a bit and counts as a wrong bit, so bit_errors exceeds the 61 bits
# judged, and no run of bits has a pulse of its own width.
def test_chatter_fails_on_errors_and_width():
    values = figures_of("chatter")

    assert values["bit_errors"] > JUDGED
    assert values["width_error_pct"] > WIDTH_LIMIT
    assert values["first_valid_bit"] == BITS + 1
