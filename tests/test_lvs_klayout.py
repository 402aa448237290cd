# ==============================================================================
# test_lvs_klayout.py   kit KLayout LVS stand-in on the driver
# ==============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from tams.lvs_klayout import LvsError, for_deck

ROOT     = Path(__file__).resolve().parents[1]
BUILD    = ROOT / "build"
DECK     = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"
CELL     = "askdemod_driver"


# ------------------------------------------------------------------------------
# Netlist translation
# ------------------------------------------------------------------------------

def test_kit_calls_become_devices():
    text = (
        ".subckt top a b vdd vss\n"
        "XM1 a b vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1\n"
        "Xleaf a b vdd vss leaf\n"
        ".ends\n"
        ".subckt leaf a b vdd vss\n"
        "XMP2 a b vdd\n+ vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1\n"
        ".ends\n"
    )

    lines = for_deck(text, "top").splitlines()

    assert "MM1 a b vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1" in lines
    assert "Xleaf a b vdd vss leaf" in lines
    assert "MMP2 a b vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1" in lines


def test_unknown_call_is_refused():
    text = ".subckt top a b\nXR1 a b vss rppd w=0.5u l=2u\n.ends\n"

    with pytest.raises(LvsError, match="XR1 calls rppd"):
        for_deck(text, "top")


def test_missing_top_is_refused():
    with pytest.raises(LvsError, match="no subcircuit top"):
        for_deck(".subckt other a\n.ends\n", "top")


# ------------------------------------------------------------------------------
# Deck runs
# ------------------------------------------------------------------------------

def run_deck(spice, out):
    if not os.environ.get("PYTHON_EXE"):
        pytest.fail("PYTHON_EXE must name a Python with the klayout module")
    for path in (DECK, BUILD / "gds" / f"{CELL}.gds"):
        if not path.is_file():
            pytest.fail(f"{path} is missing")
    command = [
        sys.executable, "-m", "tams.lvs_klayout", "--deck", str(DECK),
        "--gds", str(BUILD / "gds"), "--spice", str(spice), "--out", str(out), CELL,
    ]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT, timeout=900)


def test_driver_matches(tmp_path):
    result = run_deck(BUILD / "spice", tmp_path / "out")

    assert result.returncode == 0, result.stdout + result.stderr
    assert f"lvs-klayout: {CELL} match" in result.stdout


def test_driver_width_change_fails(tmp_path):
    spice = tmp_path / "spice"
    spice.mkdir()
    text, count = re.subn(r"(?m)^(XMN3 .* )w=0.5u ", r"\1w=0.6u ", (BUILD / "spice" / f"{CELL}.spice").read_text())
    assert count == 1
    (spice / f"{CELL}.spice").write_text(text)

    result = run_deck(spice, tmp_path / "out")

    assert result.returncode == 1
    assert f"lvs-klayout: {CELL} FAIL, netlists do not match" in result.stdout
    assert re.search(r"device \S+ / MN3: MatchWithWarning \(W=0\.5 / W=0\.6\)", result.stdout), result.stdout


def test_missing_netlist_fails(tmp_path):
    spice = tmp_path / "spice"
    spice.mkdir()

    result = run_deck(spice, tmp_path / "out")

    assert result.returncode == 1
    assert f"lvs-klayout: {CELL} FAIL" in result.stdout
