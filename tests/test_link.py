# ==============================================================================
# test_link.py   link figures on hand-built waveforms
# ==============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from tams.link import FIGURES, LinkError, count_transistors, fom, main, read_area

CASES = Path(__file__).parent / "cases" / "link"

# Every case runs 16 bits at 250 kb/s (T = 4 us) on a 3.3 V supply, with OUT at
# 0.1 V (space) and 3.2 V (mark) and each OUT edge 300 ns after its bit edge
# unless its pattern file says otherwise.
RATE = 250e3
VOL  = 0.1 / 3.3 * 100
VOH  = 3.2 / 3.3 * 100


def figures_of(case, capsys, *extra):
    code = main(["--pattern", str(CASES / f"{case}.bits"), "--rate", str(RATE),
                 "--data", str(CASES / f"{case}.txt"), *extra])
    captured = capsys.readouterr()
    assert code == 0, captured.err
    values = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def run_link(*arguments, environment=None):
    return subprocess.run([sys.executable, "-m", "tams.link", *arguments],
                          capture_output=True, text=True, env=environment)


# ------------------------------------------------------------------------------
# Clean run
# ------------------------------------------------------------------------------

def test_clean(capsys):
    values = figures_of("clean", capsys)

    assert list(values) == list(FIGURES[:-1])
    assert values["bit_errors"] == 0
    assert values["idd_ua"] == pytest.approx(30)
    assert values["vol_pct"] == pytest.approx(VOL)
    assert values["voh_pct"] == pytest.approx(VOH)
    assert values["width_error_pct"] == pytest.approx(0, abs=1e-6)
    assert values["first_valid_bit"] == 1
    assert values["latency_ns"] == pytest.approx(300)
    assert values["iin_peak_ua"] == pytest.approx(4)


def test_printed_format():
    result = run_link("--pattern", str(CASES / "clean.bits"), "--rate", "250e3",
                      "--data", str(CASES / "clean.txt"))

    assert result.returncode == 0
    assert result.stderr == ""
    assert result.stdout.splitlines()[0] == "bit_errors = 0"
    assert result.stdout.splitlines()[5] == "first_valid_bit = 1"
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] == list(FIGURES[:-1])


def test_default_data_path(tmp_path):
    shutil.copy(CASES / "clean.txt", tmp_path / "link.txt")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))

    result = run_link("--pattern", str(CASES / "clean.bits"), "--rate", "250e3",
                      environment=environment)

    assert result.returncode == 0, result.stderr
    assert "latency_ns = 300" in result.stdout


def test_supply_mean_is_time_weighted(capsys):
    # 20 uA then 40 uA for 26 us each, with rows five times denser at 20 uA
    # (a plain row mean gives 23.6 uA)
    assert figures_of("idd_step", capsys)["idd_ua"] == pytest.approx(30)


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

def test_width_error_just_over(capsys):
    values = figures_of("width_over", capsys)

    assert values["width_error_pct"] == pytest.approx(25.5)
    assert values["width_error_pct"] > 25
    assert values["bit_errors"] == 0
    assert values["first_valid_bit"] == 14


def test_width_error_just_under(capsys):
    values = figures_of("width_under", capsys)

    assert values["width_error_pct"] == pytest.approx(24.5)
    assert values["bit_errors"] == 0
    assert values["first_valid_bit"] == 1


def test_pulse_just_under_half_bit(capsys):
    values = figures_of("pulse_under", capsys)

    assert values["bit_errors"] == 1
    assert values["width_error_pct"] == pytest.approx(124.75)
    assert values["first_valid_bit"] == 14


def test_pulse_just_over_half_bit(capsys):
    values = figures_of("pulse_over", capsys)

    assert values["bit_errors"] == 0
    assert values["width_error_pct"] == pytest.approx(125.25)
    assert values["first_valid_bit"] == 14


def test_vol_just_over(capsys):
    values = figures_of("vol_over", capsys)

    assert values["vol_pct"] == pytest.approx(10.2)
    assert values["vol_pct"] > 10


def test_vol_just_under(capsys):
    assert figures_of("vol_under", capsys)["vol_pct"] == pytest.approx(9.8)


# ------------------------------------------------------------------------------
# Start-up and run ends
# ------------------------------------------------------------------------------

def test_late_first_rise_passes(capsys):
    # The opening run is judged from bit 2, where the late rise is clipped.
    values = figures_of("late_rise", capsys)

    assert values["bit_errors"] == 0
    assert values["first_valid_bit"] == 2
    assert values["width_error_pct"] == pytest.approx(0, abs=1e-6)
    assert values["latency_ns"] == pytest.approx(300)


def test_short_pulse_after_bit_4_fails(capsys):
    # The 0.8 us pulse starts 0.5 us after the bit 6 edge, so the low piece
    # before it is short as well.
    values = figures_of("short_after4", capsys)

    assert values["bit_errors"] == 2
    assert values["width_error_pct"] == pytest.approx(32.5)
    assert values["first_valid_bit"] == 7


def test_pulse_open_at_end(capsys):
    values = figures_of("open_end", capsys)

    assert values["bit_errors"] == 0
    assert values["width_error_pct"] == pytest.approx(0, abs=1e-6)
    assert values["first_valid_bit"] == 1
    assert values["iin_peak_ua"] == pytest.approx(7)


def test_slow_bit_4_edge_is_no_short_pulse(capsys):
    # Falls take 700 ns and rises 300 ns, so the bit 4 fall lands 200 ns after
    # the span start at the 500 ns median latency.
    values = figures_of("slow_fall", capsys)

    assert values["latency_ns"] == pytest.approx(500)
    assert values["bit_errors"] == 0
    assert values["width_error_pct"] == pytest.approx(10)
    assert values["first_valid_bit"] == 2


def test_right_from_bit_2(capsys):
    values = figures_of("right_from_bit2", capsys)

    assert values["bit_errors"] == 0
    assert values["first_valid_bit"] == 2


def test_opening_marks_with_rise_at_1_5_us(capsys):
    # Judged from bit 1, the low piece before the rise is a short pulse and
    # the opening run is 30 % of a bit short.
    values = figures_of("opening_rise", capsys)

    assert values["bit_errors"] == 0
    assert values["width_error_pct"] == pytest.approx(0, abs=1e-6)
    assert values["first_valid_bit"] == 2


def test_wrong_at_bit_4_only(capsys):
    # The late rise is both a wrong decision and a short pulse, in bit 4 only.
    values = figures_of("wrong_at_bit4", capsys)

    assert values["bit_errors"] == 2
    assert values["first_valid_bit"] == 5
    assert values["first_valid_bit"] > 4


def test_out_never_crossing(capsys):
    values = figures_of("stuck_low", capsys)

    assert values["latency_ns"] == 0
    assert values["bit_errors"] == 7
    assert values["voh_pct"] == pytest.approx(VOL)
    assert values["width_error_pct"] == pytest.approx(1200)
    assert values["first_valid_bit"] == 17


# ------------------------------------------------------------------------------
# Worst-value picks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["order_ab", "order_ba"])
def test_worst_values_in_both_orders(case, capsys):
    values = figures_of(case, capsys)

    assert values["vol_pct"] == pytest.approx(0.3 / 3.3 * 100)
    assert values["voh_pct"] == pytest.approx(3.0 / 3.3 * 100)
    assert values["width_error_pct"] == pytest.approx(20)
    assert values["iin_peak_ua"] == pytest.approx(9)
    assert values["bit_errors"] == 0
    assert values["latency_ns"] == pytest.approx(300)


# ------------------------------------------------------------------------------
# Figure of merit
# ------------------------------------------------------------------------------

def test_fom_hand_calculation():
    power_mw = 30e-3 * 3.3
    expected = 240 / (15 * power_mw * 2000)

    assert expected == pytest.approx(0.0808080808, rel=1e-9)
    assert fom(240e3, 15, 30, 3.3, 2000) == pytest.approx(expected, rel=1e-9)


def test_fom_printed(capsys):
    values = figures_of("clean", capsys, "--netlist", str(CASES / "fom.spice"),
                        "--area", str(CASES / "fom_area.txt"))

    assert list(values) == list(FIGURES)
    assert values["fom"] == pytest.approx(250 / (15 * 30e-3 * 3.3 * 2000), rel=1e-9)


def test_fom_needs_both_files(capsys):
    values = figures_of("clean", capsys, "--netlist", str(CASES / "fom.spice"))

    assert "fom" not in values


def test_transistor_count():
    assert count_transistors(CASES / "fom.spice") == 15


def test_netlist_without_hv_devices():
    with pytest.raises(LinkError, match="none.spice"):
        count_transistors(CASES / "none.spice")


def test_area():
    assert read_area(CASES / "fom_area.txt") == 2000


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("data, message", [
    ("missing.txt",         "missing.txt: no such data file"),
    ("empty.txt",           "empty.txt: data file is empty"),
    ("truncated_row.txt",   "truncated_row.txt:8: last row is cut short"),
    ("truncated_early.txt", "truncated_early.txt: data ends at 4e-05 s"),
    ("garbled.txt",         "garbled.txt:5: non-numeric field"),
    ("columns.txt",         "columns.txt:6: 4 fields, header has 5"),
    ("nocolumn.txt",        "nocolumn.txt: no column i(vin)"),
    ("nan.txt",             "nan.txt:7: v(out) is nan"),
    ("backwards.txt",       "backwards.txt:7: time does not increase"),
])
def test_bad_data_fails(data, message):
    result = run_link("--pattern", str(CASES / "clean.bits"), "--rate", "250e3",
                      "--data", str(CASES / data))

    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert message in result.stderr


@pytest.mark.parametrize("extra, message", [
    (["--netlist", str(CASES / "none.spice")],       "none.spice: no sg13_hv_nmos"),
    (["--netlist", str(CASES / "absent.spice")],     "absent.spice: no such netlist file"),
    (["--area", str(CASES / "garbled_area.txt")],    "garbled_area.txt: expected one line"),
    (["--area", str(CASES / "absent_area.txt")],     "absent_area.txt: no such area file"),
])
def test_bad_fom_input_fails(extra, message):
    result = run_link("--pattern", str(CASES / "clean.bits"), "--rate", "250e3",
                      "--data", str(CASES / "clean.txt"), *extra)

    assert result.returncode == 1
    assert result.stdout == ""
    assert message in result.stderr


def test_data_starting_after_bit_1_fails():
    result = run_link("--pattern", str(CASES / "late_start.bits"), "--rate", "250e3",
                      "--data", str(CASES / "late_start.txt"))

    assert result.returncode == 1
    assert "late_start.txt: data starts at 1e-06 s, after bit 1 begins" in result.stderr


def test_pattern_without_space_fails():
    result = run_link("--pattern", str(CASES / "marks_only.bits"), "--rate", "250e3",
                      "--data", str(CASES / "clean.txt"))

    assert result.returncode == 1
    assert "marks_only.bits: pattern has no space from bit 4 on" in result.stderr


def test_no_data_path_fails():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}

    result = run_link("--pattern", str(CASES / "clean.bits"), "--rate", "250e3",
                      environment=environment)

    assert result.returncode == 1
    assert "SIGNOFF_DIR is not set" in result.stderr
