# ==============================================================================
# test_converge.py   pass rule and decks of the convergence test
# ==============================================================================

import json
from pathlib import Path

import pytest

import rawfile
from tams import bench
from tams.converge import ConvergeError, compare, deck, main, parse_trial, row, run_figures, simulate

CASES = Path(__file__).parent / "cases" / "converge"

REFERENCE = {
    "bit_errors":      0,
    "first_valid_bit": 2,
    "idd_ua":          10.0,
    "latency_ns":      200.0,
    "iin_peak_ua":     100.0,
    "vol_pct":         1.0,
    "voh_pct":         99.0,
    "width_error_pct": 2.0,
}


def moved(name, value):
    return REFERENCE | {name: value}


# ------------------------------------------------------------------------------
# Pass rule
# ------------------------------------------------------------------------------

def test_equal_figures_pass():
    assert compare(REFERENCE, dict(REFERENCE)) == []


@pytest.mark.parametrize("name, inside, outside", [
    ("idd_ua",          10.19,  10.21),
    ("idd_ua",          9.81,   9.79),
    ("latency_ns",      203.9,  204.1),
    ("latency_ns",      196.1,  195.9),
    ("iin_peak_ua",     104.9,  105.1),
    ("iin_peak_ua",     95.1,   94.9),
    ("vol_pct",         1.19,   1.21),
    ("vol_pct",         0.81,   0.79),
    ("voh_pct",         98.81,  98.79),
    ("voh_pct",         99.19,  99.21),
    ("width_error_pct", 2.49,   2.51),
    ("width_error_pct", 1.51,   1.49),
])
def test_bounds_in_both_directions(name, inside, outside):
    assert compare(REFERENCE, moved(name, inside)) == []
    faults = compare(REFERENCE, moved(name, outside))
    assert len(faults) == 1 and faults[0].startswith(name)


@pytest.mark.parametrize("name", ["forward_bias_v", "device_voltage_v"])
def test_stress_figures_within_5_mv(name):
    reference = REFERENCE | {name: 3.0}
    assert compare(reference, reference | {name: 3.0049}) == []
    assert compare(reference, reference | {name: 2.9951}) == []
    for outside in (3.0051, 2.9949):
        faults = compare(reference, reference | {name: outside})
        assert len(faults) == 1 and faults[0].startswith(name)


@pytest.mark.parametrize("name", ["vh_mv", "vl_mv", "dv_mv"])
def test_threshold_figures_within_1_mv(name):
    reference = {name: 91.0}
    assert compare(reference, {name: 91.99}) == [] and compare(reference, {name: 90.01}) == []
    for outside in (92.01, 89.99):
        faults = compare(reference, {name: outside})
        assert len(faults) == 1 and faults[0].startswith(name)


def test_relative_bound_scales_with_the_reference_not_the_trial():
    # 10.0 to 10.204 is 2.04 % of the reference; 10.204 to 10.0 is 2.0 % of the trial
    assert len(compare(moved("idd_ua", 10.0), moved("idd_ua", 10.204))) == 1
    assert compare(moved("idd_ua", 10.204), moved("idd_ua", 10.0)) == []


@pytest.mark.parametrize("name", ["bit_errors", "first_valid_bit"])
def test_counts_must_be_equal(name):
    assert len(compare(REFERENCE, moved(name, REFERENCE[name] + 1))) == 1
    assert len(compare(moved(name, REFERENCE[name] + 1), REFERENCE)) == 1


def test_figure_missing_from_one_run_fails():
    shorter = {name: value for name, value in REFERENCE.items() if name != "latency_ns"}
    assert compare(REFERENCE, shorter) == ["latency_ns printed by only one of the two runs"]
    assert compare(shorter, REFERENCE) == ["latency_ns printed by only one of the two runs"]


def test_figure_without_rule_is_an_error():
    with pytest.raises(ConvergeError, match="no convergence rule for figure fom"):
        compare(REFERENCE | {"fom": 1.0}, REFERENCE | {"fom": 1.0})


def test_zero_reference_of_relative_figure_is_an_error():
    with pytest.raises(ConvergeError, match="idd_ua is 0 in the reference"):
        compare(moved("idd_ua", 0.0), moved("idd_ua", 0.0))


# ------------------------------------------------------------------------------
# Real runs of prbs240k
# ------------------------------------------------------------------------------

def real_run(name):
    """Reference and trial figures of one corner, copied from the result.json files of a tams.converge call."""
    record = json.loads((CASES / f"{name}.json").read_text())
    return record["reference"], record["trial"]


def test_device_voltage_invented_by_the_step_is_caught():
    # 5 ns with ngspice's own damping at ff_cold: every count and the supply
    # current agree and the latency is 1.8 % short, but device_voltage_v reads
    # 3.508 V (|VDS| of extracted X25) against 3.175 V in the reference
    reference, trial = real_run("xmu05_ff_cold")
    faults = compare(reference, trial)
    assert [fault.split()[0] for fault in faults] == ["device_voltage_v", "iin_peak_ua"]
    assert "0.3326 apart" in faults[0]
    for name in ("bit_errors", "first_valid_bit"):
        assert trial[name] == reference[name]


def test_real_run_fails_in_both_orders():
    reference, trial = real_run("xmu05_ff_cold")
    assert [fault.split()[0] for fault in compare(trial, reference)] == ["device_voltage_v", "iin_peak_ua"]


@pytest.mark.xfail(strict=False, reason="the committed prbs240k settings (2.5 ns, xmu 0.3, chgtol 5e-13, trtol 1) "
                   "read device_voltage_v 8.5 mV under the reference at fs_hot, 8.1 mV at ss_hot at 3.3 V and "
                   "5.2 mV at sf_cold, and width_error_pct 0.72 % of a bit over it at sf_cold at 3.3 V; no setting "
                   "tried at the same cost or less agreed (Bench times, section 5)")
@pytest.mark.parametrize("name", ["bench_fs_hot", "bench_ss_hot_vdd_3v3", "bench_sf_cold", "bench_sf_cold_vdd_3v3"])
def test_committed_prbs240k_settings_against_the_reference(name):
    assert compare(*real_run(name)) == []


# ------------------------------------------------------------------------------
# Decks and settings
# ------------------------------------------------------------------------------

def test_deck_takes_the_run_section_of_the_trial():
    text = deck(CASES / "typ", "prbs240k", bench.Integration(step=7.5e-9, chgtol=1e-13))
    lines = text.splitlines()

    assert lines[0].startswith("* run at tt")
    assert ".include cells.spice" in lines
    assert ".option chgtol=1e-13" in lines
    assert not any(line.startswith(".option xmu") for line in lines)
    assert [line for line in lines if line.startswith(".tran")] == [".tran 7.5e-09 0.0002729166667"]
    assert lines[lines.index("run") + 1] == "rusage all"
    assert lines[-2:] == [".param vdd=3.3", ".end"]


def test_reference_deck():
    lines = deck(CASES / "typ", "prbs240k", bench.REFERENCE).splitlines()

    assert ".option reltol=0.0001" in lines
    assert ".option xmu=0.3" in lines
    assert not any(line.startswith(".option chgtol") for line in lines)
    assert [line for line in lines if line.startswith(".tran")] == [".tran 1e-09 0.0002729166667"]


def test_deck_without_run_section_fails():
    with pytest.raises(ConvergeError, match="no run section"):
        deck(CASES / "norun", "prbs240k", bench.REFERENCE)


def test_missing_deck_fails():
    with pytest.raises(ConvergeError, match="no signoff deck"):
        deck(CASES / "absent", "prbs240k", bench.REFERENCE)


def test_trial_settings():
    assert parse_trial("step=7.5e-9,xmu=0.3,chgtol=1e-12") == bench.Integration(step=7.5e-9, xmu=0.3, chgtol=1e-12)
    assert parse_trial("step=5e-9,method=gear") == bench.Integration(step=5e-9, method="gear")


@pytest.mark.parametrize("text, message", [
    ("xmu=0.3",            "a trial needs step="),
    ("step=5n",            "is not a number"),
    ("step=5e-9,gmin=1e-12", "is not step, xmu, chgtol, reltol or trtol"),
    ("step=5e-9,chgtol",   "is not step, xmu, chgtol, reltol or trtol"),
    ("step=5e-9,method=euler", "is not step, xmu, chgtol, reltol or trtol"),
])
def test_garbled_trial_fails(text, message):
    with pytest.raises(ConvergeError, match=message):
        parse_trial(text)


def test_unknown_bench_fails(capsys):
    assert main(["nokit", "--runs", str(CASES)]) == 1
    assert "no bench 'nokit'" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path, capsys):
    assert main(["prbs240k", "--runs", str(CASES), "--corners", "typ", "--out", str(tmp_path)]) == 1
    assert "no extracted netlist cells.spice" in capsys.readouterr().err


def test_missing_runs_fail(tmp_path, capsys):
    assert main(["prbs240k", "--runs", str(tmp_path), "--corners", "typ", "--out", str(tmp_path / "out")]) == 1
    assert "no signoff deck" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Runs that must fail
# ------------------------------------------------------------------------------

def test_run_past_its_time_out_fails(tmp_path):
    text = "* waits\n.control\nshell sleep 20\n.endc\n.end\n"
    with pytest.raises(ConvergeError, match="did not finish in 0.02 minutes"):
        simulate(tmp_path, text, 0.02)


def test_run_with_an_error_fails(tmp_path):
    text = "* broken\nX1 a 0 nokit\n.tran 1n 10n\n.control\nrun\n.endc\n.end\n"
    with pytest.raises(ConvergeError, match="ngspice failed"):
        simulate(tmp_path, text, 1)


def test_run_without_time_point_counts_fails(tmp_path):
    text = "* quiet\nV1 a 0 1\nR1 a 0 1k\n.tran 1n 10n\n.control\nrun\n.endc\n.end\n"
    with pytest.raises(ConvergeError, match="no 'Accepted timepoints' line"):
        simulate(tmp_path, text, 1)


# ------------------------------------------------------------------------------
# Figures of one run
# ------------------------------------------------------------------------------

LINK_CASES = Path(__file__).parent / "cases" / "link"
STRESS_CASE = Path(__file__).parent / "cases" / "stress" / "devices.txt"


@pytest.fixture
def case_benches(monkeypatch):
    """The link case clean as a bench, once with and once without stress figures."""
    clean = bench.Link(str(LINK_CASES / "clean.bits"), 250e3)
    monkeypatch.setitem(bench.LINKS, "clean", clean)
    monkeypatch.setitem(bench.LINKS, "clean_stress", bench.Link(clean.pattern, clean.rate, stress=True))


def stress_run(folder):
    (folder / "link.txt").write_text((LINK_CASES / "clean.txt").read_text())
    (folder / "stress_devices.txt").write_text(STRESS_CASE.read_text())
    time = [0.0, 1e-6, 2e-6]
    levels = {"nd": 1.0, "ng": 2.9, "ns": 0.0, "nb": 0.0, "pd": 2.0, "pg": 2.0, "ps": 3.3, "pb": 3.25}
    rawfile.write_raw(folder / "stress.raw", time, {node: [level] * 3 for node, level in levels.items()})


def test_run_figures_with_stress(tmp_path, case_benches):
    stress_run(tmp_path)
    figures = run_figures(tmp_path, "clean_stress")
    assert figures["bit_errors"] == 0
    assert figures["forward_bias_v"] == pytest.approx(0.05)
    assert figures["device_voltage_v"] == pytest.approx(2.9)
    assert "vdd_v" not in figures


def test_run_figures_without_stress(tmp_path, case_benches):
    (tmp_path / "link.txt").write_text((LINK_CASES / "clean.txt").read_text())
    figures = run_figures(tmp_path, "clean")
    assert "device_voltage_v" not in figures and "forward_bias_v" not in figures


def test_run_figures_without_stress_data_fail(tmp_path, case_benches):
    stress_run(tmp_path)
    (tmp_path / "stress.raw").unlink()
    with pytest.raises(ConvergeError, match="no such raw file"):
        run_figures(tmp_path, "clean_stress")


def test_table_row_of_a_bench_without_stress():
    line = row("typ", "bench", {"cpu_s": 7.5, "points": 100, "rejected": 0}, REFERENCE)
    assert line.startswith("| typ | bench | 7.5 | 100 | 0 | 0 | 2 | 10 |")
    assert line.endswith("| 2 | - | - |")
