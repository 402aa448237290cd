# ==============================================================================
# test_ngspice.py   batch runs and their failures
# ==============================================================================

import numpy as np
import pytest

import rawfile
from tams import ngspice


def run_deck(folder, text):
    (folder / "run.sp").write_text(text)
    return ngspice.run(folder, "run.sp")


def test_a_good_deck_runs_and_reports_its_cost(tmp_path):
    usage = run_deck(tmp_path, "* divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n")
    assert "v(b) = 5.000000e-01" in (tmp_path / "run.log").read_text()
    assert usage.cpu_s >= 0 and usage.memory_kb > 0


def test_a_process_above_4_gb_fails(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="can't allocate"):
        run_deck(tmp_path, "* 4.8 GB vector\n.control\nlet big = vector(600000000)\nprint length(big)\n.endc\n.end\n")


def test_an_error_line_fails_the_run(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="run.sp: .*mos_none"):
        run_deck(tmp_path, "* missing section\n.lib cornerMOShv.lib mos_none\nV1 a 0 1\n.control\nop\n.endc\n.end\n")


def test_raw_file_with_another_sweep_is_refused(tmp_path):
    rawfile.write_raw(tmp_path / "run.raw", np.array([0.0, 1.0]), {"a": [0.0, 1.0]})
    assert set(ngspice.read_raw(tmp_path / "run.raw")) == {"time", "v(a)"}
    with pytest.raises(ngspice.NgspiceError, match="first variable is time, not v\\(v-sweep\\)"):
        ngspice.read_raw(tmp_path / "run.raw", sweep="v(v-sweep)")
