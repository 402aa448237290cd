# ==============================================================================
# test_attempt_tables.py   window tables of the start-up preset study
# ==============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "designs" / "askdemod" / "benches" / "attempts" / "tables.py"
SPEC   = importlib.util.spec_from_file_location("attempt_tables", SCRIPT)
tables = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(tables)

# fs_hot at 0.95 V, as printed in reports/attempts/start_space_held_preset.txt
HELD = (
    "held_start_space fs_hot preset=0.95: idd_meas=-3.5655e-06, width_meas=-2.0715e-05, bias_200ns_v=0.95, "
    "bias_3us_v=0.94992, nb_3us_v=0.93752, bias_bit4_v=0.92629, bit_errors=3, idd_ua=3.5653, vol_pct=100, "
    "voh_pct=100, width_error_pct=300, first_valid_bit=8, latency_ns=295.39, iin_peak_ua=55.205\n"
    "held_start_mark3 fs_hot preset=0.95: idd_meas=-3.9573e-06, width_meas=4.2842e-06, bias_200ns_v=0.95, "
    "bias_3us_v=0.95063, nb_3us_v=0.93458, bias_bit4_v=1.0681, bit_errors=0, idd_ua=3.9572, vol_pct=9.8332e-06, "
    "voh_pct=100, width_error_pct=3.476, first_valid_bit=2, latency_ns=236.23, iin_peak_ua=55.208\n"
    "held_prbs16 fs_hot preset=0.95: idd_meas=-3.4192e-06, width_meas=4.3108e-06, bias_200ns_v=0.95, "
    "bias_3us_v=0.95063, nb_3us_v=0.93458, bias_bit4_v=1.068, bit_errors=0, idd_ua=3.4191, vol_pct=0.00012737, "
    "voh_pct=100, width_error_pct=3.4592, first_valid_bit=2, latency_ns=296.22, iin_peak_ua=55.205\n"
)


def study(corner, preset, start_space="bit_errors=0, first_valid_bit=1"):
    lines = [f"held_start_space {corner} preset={preset}: {start_space}"]
    lines += [f"held_{name} {corner} preset={preset}: bit_errors=0, first_valid_bit=2"
              for name in ("start_mark3", "prbs16")]
    return "\n".join(lines) + "\n"


def window(tmp_path, capsys, text):
    printout = tmp_path / "printout.txt"
    printout.write_text(text)
    assert tables.main([str(printout), "--window"]) == 0
    rows = [row.strip("| ").split(" | ") for row in capsys.readouterr().out.splitlines()[2:]]
    return {cells[0]: cells[1:] for cells in rows}


# ------------------------------------------------------------------------------
# Pass rule
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("figures, cell", [
    ("bit_errors=0, first_valid_bit=4", "pass"),
    ("bit_errors=0, first_valid_bit=5", "start_space (0, 5)"),
    ("bit_errors=1, first_valid_bit=2", "start_space (1, 2)"),
])
def test_limits_of_the_pass_rule(tmp_path, capsys, figures, cell):
    assert window(tmp_path, capsys, study("typ", 1.0, figures))["1.000"][0] == cell


# ------------------------------------------------------------------------------
# Order of presets and corners
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_rows_and_columns_keep_their_order(tmp_path, capsys, order):
    runs = [study("fs_hot", 1.0, "bit_errors=2, first_valid_bit=8"), study("typ", 1.0),
            study("fs_hot", 0.95), study("typ", 0.95, "bit_errors=3, first_valid_bit=17")]
    rows = window(tmp_path, capsys, "".join(runs[::order]))
    assert list(rows) == ["0.950", "1.000"]
    assert rows["0.950"][0] == "start_space (3, 17)" and rows["0.950"][-1] == "pass"
    assert rows["1.000"][0] == "pass" and rows["1.000"][-1] == "start_space (2, 8)"


# ------------------------------------------------------------------------------
# Unusable printouts
# ------------------------------------------------------------------------------

def test_missing_printout_fails(tmp_path):
    with pytest.raises(OSError):
        tables.main([str(tmp_path / "absent.txt"), "--window"])


def test_printout_without_study_lines_fails(tmp_path, capsys):
    printout = tmp_path / "printout.txt"
    printout.write_text("Not a sign-off. Schematic of askdemod\n")
    assert tables.main([str(printout), "--window"]) == 1
    assert "no study figures" in capsys.readouterr().err


@pytest.mark.parametrize("figures", ["bit_errors=abc, first_valid_bit=1", "bit_errors=0, first_valid_bit=x"])
def test_garbled_figures_are_never_a_pass(tmp_path, capsys, figures):
    printout = tmp_path / "printout.txt"
    printout.write_text(study("typ", 1.0, figures))
    assert tables.main([str(printout), "--window"]) == 1
    output = capsys.readouterr()
    assert "is not a number" in output.err and "pass" not in output.out


# ------------------------------------------------------------------------------
# Committed record
# ------------------------------------------------------------------------------

def test_real_lines_match_the_record(tmp_path, capsys):
    record = (ROOT / "reports" / "attempts" / "start_space_held_preset.md").read_text()
    row = next(line for line in record.splitlines() if line.startswith("| 0.950 |"))
    cell = window(tmp_path, capsys, HELD)["0.950"][tables.CORNERS.index("fs_hot")]
    assert cell == row.strip("| ").split(" | ")[-1] == "start_space (3, 8)"
