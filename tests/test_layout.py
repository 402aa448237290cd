# ==============================================================================
# test_layout.py   layout scripts against sizes.toml and the area bar
# ==============================================================================

import re
import tomllib
from pathlib import Path

import pytest

from tams import sizes

ROOT   = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "askdemod"
LAYOUT = DESIGN / "layout"
SIZES  = sizes.read(DESIGN / "sizes.toml")
LIMITS = tomllib.loads((ROOT / "signoff" / "askdemod.limits.toml").read_text())
AREA   = ROOT / "build" / "layout" / "askdemod.area"

LEAVES = ["askdemod_rectifier", "askdemod_shaper", "askdemod_driver"]
CELLS  = [*LEAVES, "askdemod"]


def placed(cell):
    text = (LAYOUT / f"{cell}.tcl").read_text()
    return re.findall(r"(?m)^\s*device\s+(\S+)", text)


def area_bar(name):
    return next(row["max"] for row in LIMITS["spec"] if row["name"] == name)


# ------------------------------------------------------------------------------
# Scripts
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cell", LEAVES)
def test_every_device_placed_once(cell):
    devices = placed(cell)

    assert sorted(devices) == sorted(SIZES[cell])


def test_top_places_no_device():
    assert placed("askdemod") == []


@pytest.mark.parametrize("cell", CELLS)
def test_script_writes_its_cell(cell):
    text = (LAYOUT / f"{cell}.tcl").read_text()

    assert re.search(rf"(?m)^cell_begin {cell}$", text)
    assert re.search(r"(?m)^cell_end$|^set \w+ \[cell_end\]$", text)


@pytest.mark.parametrize("cell", CELLS)
def test_no_size_typed(cell):
    text = (LAYOUT / f"{cell}.tcl").read_text()

    assert not re.search(r"\b[wl]\s+[\d.]+\b", text)


# ------------------------------------------------------------------------------
# Built layout
# ------------------------------------------------------------------------------

def test_area_file():
    if not AREA.exists():
        pytest.skip("make layout has not run")
    lines = AREA.read_text().splitlines()

    assert len(lines) == 1
    match = re.fullmatch(r"area_um2 = (\d+(?:\.\d+)?)", lines[0])
    assert match
    assert 0 < float(match[1]) <= area_bar("cell_area")
