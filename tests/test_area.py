# ==============================================================================
# test_area.py   area estimate against the drawn cells
# ==============================================================================

import copy
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from tams import area, sizes

ROOT    = Path(__file__).resolve().parents[1]
DESIGN  = ROOT / "designs" / "askdemod"
LAYOUT  = DESIGN / "layout"
GDS     = ROOT / "build" / "gds"
SIZES   = sizes.read(DESIGN / "sizes.toml")
KIT     = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MAGICRC = KIT / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
CELLS   = [*SIZES, "askdemod"]

# Largest error on area, in percent, that the estimate may show against a
# drawn cell
TOLERANCE = 1.0


def resized(changes):
    cells = copy.deepcopy(SIZES)
    for (cell, name), values in changes.items():
        cells[cell][name].update(values)
    return cells


def estimate(changes=None):
    return area.estimate(resized(changes or {}))


def compare(estimated, drawn):
    rows = []
    for name in estimated:
        error = area.error_percent(estimated[name].area, drawn[name].area)
        rows.append((name, estimated[name].area, drawn[name].area, error))
        print(f"{name:<20} estimate {estimated[name].width:7.3f} x {estimated[name].height:6.3f} um"
              f" {estimated[name].area:8.2f} um2, drawn {drawn[name].width:7.3f} x {drawn[name].height:6.3f} um"
              f" {drawn[name].area:8.2f} um2, error {error:+.2f} %")
    return rows


# ------------------------------------------------------------------------------
# Drawn cells
# ------------------------------------------------------------------------------

@pytest.fixture(scope="session")
def drawn_boxes():
    sources = [*LAYOUT.glob("*.tcl"), DESIGN / "sizes.toml"]
    newest = max(path.stat().st_mtime for path in sources)
    targets = [GDS / f"{name}.gds" for name in CELLS]
    if any(not path.is_file() or path.stat().st_mtime < newest for path in targets):
        done = subprocess.run(["make", "layout"], cwd=ROOT, capture_output=True, text=True, timeout=900)
        if done.returncode != 0:
            pytest.fail(f"make layout failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return area.drawn(GDS, CELLS)


@pytest.mark.parametrize("cell", CELLS)
def test_estimate_matches_drawn_cell(cell, drawn_boxes):
    estimated = area.estimate(SIZES)[cell]
    drawn = drawn_boxes[cell]
    error = area.error_percent(estimated.area, drawn.area)
    print(f"{cell}: estimate {estimated.width:.3f} x {estimated.height:.3f} um, "
          f"drawn {drawn.width:.3f} x {drawn.height:.3f} um, error {error:+.2f} %")

    assert abs(error) <= TOLERANCE


OTHER = {
    ("askdemod_rectifier", "M1"):  {"w": 30.0, "l": 6.0, "ng": 4},
    ("askdemod_rectifier", "M13"): {"w": 17.0, "l": 3.0},
    ("askdemod_rectifier", "M14"): {"w": 24.0, "l": 12.0},
    ("askdemod_rectifier", "M12"): {"l": 14.0},
    ("askdemod_shaper", "M11"):    {"w": 30.0, "l": 7.0, "ng": 4},
    ("askdemod_shaper", "M3"):     {"w": 3.0, "l": 0.8},
    ("askdemod_shaper", "M5"):     {"l": 0.8},
    ("askdemod_shaper", "M10"):    {"l": 15.0},
    ("askdemod_driver", "MN1"):    {"w": 2.0},
    ("askdemod_driver", "MP1"):    {"l": 2.2},
}


def test_other_sizing_matches_drawn_cells(tmp_path):
    """A second sizing, mostly between grid points, drawn in Magic from a copy of the scripts."""
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    cells = resized(OTHER)
    layout = tmp_path / "designs" / "askdemod" / "layout"
    build = tmp_path / "build"
    layout.mkdir(parents=True)
    (build / "layout").mkdir(parents=True)
    for script in LAYOUT.glob("*.tcl"):
        shutil.copy(script, layout)
    (build / "layout" / "sizes.tcl").write_text(sizes.tcl(cells))

    for name in CELLS:
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(layout / f"{name}.tcl")],
                              stdin=subprocess.DEVNULL, capture_output=True, text=True, cwd=tmp_path, timeout=300)
        assert (build / "gds" / f"{name}.gds").is_file(), done.stdout[-2000:] + done.stderr[-2000:]

    rows = compare(area.estimate(cells), area.drawn(build / "gds", CELLS))

    assert all(abs(error) <= TOLERANCE for *_, error in rows)
    assert rows[-1][1] != pytest.approx(area.estimate(SIZES)["askdemod"].area)


# ------------------------------------------------------------------------------
# Footprint grid
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("change, message", [
    ({"l": 25.0}, "l outside"),
    ({"w": 50.0}, "w outside"),
    ({"ng": 3}, "ng outside"),
    ({"w": 0.5, "ng": 2}, "w outside"),
    ({"m": 2}, "m = 1 only"),
])
def test_size_outside_grid_fails(change, message):
    with pytest.raises(area.AreaError, match=message) as caught:
        estimate({("askdemod_shaper", "M4"): change})

    assert "askdemod_shaper M4" in str(caught.value)


def test_grid_edges_are_inside():
    table = area.Footprints()

    table.lookup("sg13_hv_nmos", 0.3, 0.45, 1)
    table.lookup("sg13_hv_pmos", 40.0, 20.0, 4)
    with pytest.raises(area.AreaError, match="l outside"):
        table.lookup("sg13_hv_nmos", 1.0, 0.4, 1)


def test_new_sizing_changes_estimate():
    base = estimate()["askdemod_rectifier"]
    longer = estimate({("askdemod_rectifier", "M14"): {"l": 12.0}})["askdemod_rectifier"]

    assert longer.width > base.width


# ------------------------------------------------------------------------------
# Largest of two, in both orders
# ------------------------------------------------------------------------------

# The rectifier's substrate tie sits above the wider of M13 and M14.
@pytest.mark.parametrize("wide, narrow", [("M13", "M14"), ("M14", "M13")])
def test_rectifier_height_follows_wider_capacitor(wide, narrow):
    def height(wide_w, narrow_w):
        return estimate({("askdemod_rectifier", wide): {"w": wide_w},
                         ("askdemod_rectifier", narrow): {"w": narrow_w}})["askdemod_rectifier"].height

    assert height(24.0, 16.0) == pytest.approx(height(24.0, 20.0))
    assert height(26.0, 16.0) > height(24.0, 16.0)


# The shaper's ring is set by the longer of the M10 row and the M11 well.
@pytest.mark.parametrize("long, short, lengths", [
    ("M10", "M11", {"M10": (18.0, 20.0), "M11": (1.0, 1.5)}),
    ("M11", "M10", {"M11": (10.0, 12.0), "M10": (2.0, 4.0)}),
])
def test_shaper_width_follows_longer_row(long, short, lengths):
    def width(long_l, short_l):
        return estimate({("askdemod_shaper", long): {"l": long_l},
                         ("askdemod_shaper", short): {"l": short_l}})["askdemod_shaper"].width

    low, high = lengths[long]
    first, second = lengths[short]

    assert width(high, first) == pytest.approx(width(high, second))
    assert width(high, first) > width(low, first)


# ------------------------------------------------------------------------------
# Constants against the kit and the scripts
# ------------------------------------------------------------------------------

def test_thick_oxide_matches_kit():
    text = (KIT / "libs.tech" / "magic" / "ihp-sg13g2-cifout.tech").read_text()
    block = re.search(r"(?ms)^\s*layer THKOX .*?calma\s+44 0", text)[0]

    assert re.search(r"bloat-or alldiffhv\S* \* (\d+)", block)[1] == f"{area.TGO_GROW * 1000:.0f}"
    assert re.search(r"grow-min (\d+)", block)[1] == f"{area.TGO_WIDTH * 1000:.0f}"
    assert re.search(r"(?m)^set tgo_edge\s+([\d.]+)", (LAYOUT / "askdemod.tcl").read_text())[1] == \
        f"{area.TGO_GROW:g}"


def test_unknown_layer_fails(tmp_path):
    layout = tmp_path / "askdemod" / "layout"
    layout.mkdir(parents=True)
    for script in LAYOUT.glob("*.tcl"):
        shutil.copy(script, layout)
    shaper = layout / "askdemod_shaper.tcl"
    shaper.write_text(shaper.read_text().replace("cell_end\n", "rect hvnwell 0 0 1 1\ncell_end\n"))

    with pytest.raises(area.AreaError, match="paint on hvnwell"):
        area.estimate(SIZES, layout=layout)


# ------------------------------------------------------------------------------
# Footprint file
# ------------------------------------------------------------------------------

def garble(text, kind):
    lines = text.splitlines()
    row = next(index for index, line in enumerate(lines) if line.startswith("sg13_hv"))
    if kind == "truncated row":
        lines[row] = lines[row].rsplit(",", 2)[0]
    elif kind == "word for a number":
        lines[row] = lines[row].replace(",0.850,", ",wide,", 1)
    elif kind == "column line":
        lines[row - 1] = lines[row - 1].replace("pitch", "spacing")
    elif kind == "ruleset line":
        lines = [line for line in lines if not line.startswith("# ruleset")]
    elif kind == "hole in the grid":
        del lines[row + 5]
    elif kind == "empty":
        lines = []
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("kind, message", [
    ("missing", "No such file"),
    ("truncated row", "14 fields, 16 expected"),
    ("word for a number", "'wide' is not a number"),
    ("column line", "column line"),
    ("ruleset line", "ruleset line"),
    ("hole in the grid", "no full grid"),
    ("empty", "no column line"),
])
def test_bad_footprint_file_fails(tmp_path, kind, message):
    path = tmp_path / "footprints.csv"
    if kind != "missing":
        path.write_text(garble(area.FOOTPRINTS.read_text(), kind))

    with pytest.raises(area.AreaError, match=message):
        area.estimate(SIZES, footprints=path)

    done = subprocess.run([sys.executable, "-m", "tams.area", str(DESIGN / "sizes.toml"), "--footprints", str(path)],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stderr.startswith("tams.area: ") and str(path) in done.stderr


# ------------------------------------------------------------------------------
# The estimate bench
# ------------------------------------------------------------------------------

def extracted(cells):
    """Netlist lines as Magic extracts them: one device a finger, w of the finger."""
    lines, number = [".subckt askdemod in out vdd vss"], 0
    for devices in cells.values():
        for device in devices.values():
            for _ in range(device["ng"] * device["m"]):
                lines.append(f"X{number} a b c d {device['model']} ad=0.1p w={device['w'] / device['ng']:g}u "
                             f"l={device['l']:g}u pre_layout=0")
                number += 1
    return "\n".join(lines + [".ends"]) + "\n"


def test_netlist_with_the_sized_devices_passes(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(extracted(SIZES))
    area.check_netlist(SIZES, path)


@pytest.mark.parametrize("change, shown", [
    ({("askdemod_shaper", "M3"): {"w": 0.3}}, "sg13_hv_pmos"),
    ({("askdemod_shaper", "M11"): {"ng": 4}}, "differ"),
])
def test_netlist_of_other_sizes_fails(tmp_path, change, shown):
    path = tmp_path / "cells.spice"
    path.write_text(extracted(resized(change)))
    with pytest.raises(area.AreaError, match=shown):
        area.check_netlist(SIZES, path)


@pytest.mark.parametrize("text, shown", [
    (None, "cannot read the netlist"),
    ("* nothing\n", "holds no sg13_hv device"),
    ("X1 a b c d sg13_hv_nmos w=abc l=1u\n", "without a w and l"),
])
def test_missing_or_garbled_netlist_fails(tmp_path, text, shown):
    path = tmp_path / "cells.spice"
    if text is not None:
        path.write_text(text)
    with pytest.raises(area.AreaError, match=shown):
        area.check_netlist(SIZES, path)


@pytest.mark.parametrize("scale", [1.1, 1 / 1.1])
def test_error_figure_by_hand(capsys, monkeypatch, scale):
    boxes = area.estimate(SIZES)
    top = boxes["askdemod"]
    drawn = dict(boxes, askdemod=area.Box(0.0, 0.0, top.width * scale, top.height))
    monkeypatch.setattr(area, "drawn", lambda folder, names: drawn)
    assert area.main([str(DESIGN / "sizes.toml"), "--drawn", "build/gds", "--figure", "askdemod"]) == 0
    printed = capsys.readouterr().out.strip()
    assert printed == f"error_pct = {abs(1 / scale - 1) * 100:.4f}"


def test_figure_without_drawn_boxes_fails(capsys):
    assert area.main([str(DESIGN / "sizes.toml"), "--figure", "askdemod"]) == 1
    assert "--figure needs --drawn" in capsys.readouterr().err
