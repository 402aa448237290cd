# ==============================================================================
# area.py   bounding-box estimate of the askdemod cells
# ==============================================================================

import argparse
import bisect
import os
import subprocess
import sys
import tkinter
from dataclasses import dataclass
from pathlib import Path

from tams import sizes as size_table

ROOT       = Path(__file__).resolve().parents[2]
FOOTPRINTS = Path(__file__).resolve().parent / "data" / "footprints.csv"
LAYOUT     = ROOT / "designs" / "askdemod" / "layout"

COLUMNS = ("device", "w", "l", "ng", "width", "height", "x0", "y0", "x1", "y1",
           "active_x0", "active_y0", "active_x1", "active_y1", "pitch", "rise")
RULES   = ("gate_to_diffcont", "gate_to_polycont")

# ThickGateOx as the kit's Magic GDS output draws it around HV Activ
# (layer THKOX in ihp-sg13g2-cifout.tech: bloat 270, grow-min 860). It is the
# only layer of the GDS that reaches past Magic's own box of a cell.
TGO_GROW  = 0.27
TGO_WIDTH = 0.86
HV_ACTIVE = {"hvpsd", "hvnsd", "hvndiff", "hvpdiff", "hvndc", "hvpdc", "hvpsc", "hvnsc"}
PLAIN     = {"nwell", "m1", "m2", "m3", "m4", "m5", "via1", "via2", "via3", "via4"}


class AreaError(Exception):
    pass


# ------------------------------------------------------------------------------
# Boxes
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Box:
    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def area(self):
        return self.width * self.height


def union(first, second):
    if first is None:
        return second
    return (min(first[0], second[0]), min(first[1], second[1]),
            max(first[2], second[2]), max(first[3], second[3]))


def thick_oxide(box):
    x0, y0, x1, y1 = box[0] - TGO_GROW, box[1] - TGO_GROW, box[2] + TGO_GROW, box[3] + TGO_GROW
    if x1 - x0 < TGO_WIDTH:
        middle = (x0 + x1) / 2
        x0, x1 = middle - TGO_WIDTH / 2, middle + TGO_WIDTH / 2
    if y1 - y0 < TGO_WIDTH:
        middle = (y0 + y1) / 2
        y0, y1 = middle - TGO_WIDTH / 2, middle + TGO_WIDTH / 2
    return (x0, y0, x1, y1)


# ------------------------------------------------------------------------------
# Footprint table
# ------------------------------------------------------------------------------

class Footprints:
    """Device boxes drawn by make footprints, interpolated in total W and L."""

    def __init__(self, path=FOOTPRINTS):
        self.path = Path(path)
        self.rules = None
        self.grids = {}
        try:
            lines = self.path.read_text().splitlines()
        except OSError as error:
            raise AreaError(f"footprint table {self.path}: {error.strerror or error}; run make footprints") from None

        header = None
        rows = {}
        for number, line in enumerate(lines, 1):
            where = f"{self.path}:{number}"
            if line.startswith("# ruleset "):
                words = line.split()[2:]
                if len(words) != 2 * len(RULES) or tuple(words[0::2]) != RULES:
                    raise AreaError(f"{where}: ruleset line does not hold {', '.join(RULES)}")
                self.rules = dict(zip(words[0::2], (self.number(value, where) for value in words[1::2])))
            elif line.startswith("#") or not line.strip():
                continue
            elif header is None:
                if tuple(line.split(",")) != COLUMNS:
                    raise AreaError(f"{where}: column line is not {','.join(COLUMNS)}")
                header = line
            else:
                fields = line.split(",")
                if len(fields) != len(COLUMNS):
                    raise AreaError(f"{where}: {len(fields)} fields, {len(COLUMNS)} expected")
                if fields[0] not in size_table.MODELS:
                    raise AreaError(f"{where}: unknown device {fields[0]!r}")
                values = [self.number(field, where) for field in fields[1:]]
                ng = int(values[2])
                rows.setdefault((fields[0], ng), {})[(values[0], values[1])] = tuple(values[5:])
        if header is None or self.rules is None or not rows:
            raise AreaError(f"{self.path}: no column line, ruleset line or rows; run make footprints")

        for key, table in rows.items():
            widths = sorted({w for w, _ in table})
            lengths = sorted({l for _, l in table})
            if len(table) != len(widths) * len(lengths):
                raise AreaError(f"{self.path}: {key[0]} ng {key[1]} is no full grid of W and L")
            self.grids[key] = (widths, lengths, table)

    @staticmethod
    def number(text, where):
        try:
            return float(text)
        except ValueError:
            raise AreaError(f"{where}: {text!r} is not a number") from None

    def lookup(self, model, w, l, ng, m=1):
        """(x0, y0, x1, y1, active box, pitch, rise) of one device, gate contact on top."""
        name = f"{model} w {w:g} l {l:g} ng {ng} m {m}"
        if m != 1:
            raise AreaError(f"{name}: the footprint table holds m = 1 only")
        if (model, ng) not in self.grids:
            counts = sorted(count for device, count in self.grids if device == model)
            raise AreaError(f"{name}: ng outside the footprint table ({', '.join(map(str, counts))})")
        widths, lengths, table = self.grids[model, ng]
        for key, value, grid in (("w", w, widths), ("l", l, lengths)):
            if not grid[0] - 1e-9 <= value <= grid[-1] + 1e-9:
                raise AreaError(f"{name}: {key} outside the footprint table ({grid[0]:g} to {grid[-1]:g} um)")

        # bilinear between the neighbouring grid points
        def bracket(grid, value):
            upper = min(max(bisect.bisect_left(grid, value - 1e-9), 1), len(grid) - 1)
            lower = upper - 1
            return grid[lower], grid[upper], (value - grid[lower]) / (grid[upper] - grid[lower])

        w0, w1, s = bracket(widths, w)
        l0, l1, t = bracket(lengths, l)
        corners = (table[w0, l0], table[w1, l0], table[w0, l1], table[w1, l1])
        weights = ((1 - s) * (1 - t), s * (1 - t), (1 - s) * t, s * t)
        return tuple(sum(weight * row[index] for weight, row in zip(weights, corners))
                     for index in range(len(corners[0])))


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

# The cell scripts run unchanged in a plain Tcl interpreter. Magic's commands
# keep boxes instead of drawing, and device places a footprint from the table
# instead of calling the kit's generator. Every other procedure of common.tcl
# is its own.
STUBS = r"""
namespace path {::tcl::mathop ::tcl::mathfunc}
set box {0 0 0 0}
set current ""

proc strip {value} {
    return [string map {um ""} $value]
}

proc box {option args} {
    if {$option ne "values"} {error "box $option is not modelled"}
    if {[llength $args] == 0} {return $::box}
    set ::box [lmap value $args {strip $value}]
}

proc paint {layer} {
    set found [shape $::current $layer {*}$::box]
    if {[lindex $found 0] eq "error"} {error [lindex $found 1]}
}

proc load {name} {
    set ::current $name
}

proc select {args} {
    switch -- [join $args] {
        "top cell"   {set ::box [cell_box $::current magic]}
        "clear"      {}
        "area label" {}
        default      {error "select $args is not modelled"}
    }
}

proc label {args} {}
proc port {args} {}
proc addpath {args} {}
proc quit {args} {
    return -code return
}

proc getcell {name} {
    lassign [cell_box $name magic] x0 y0
    place_cell $::current $name [- [lindex $::box 0] $x0] [- [lindex $::box 1] $y0]
}

rename source source_file
proc source {path} {
    set name [file tail $path]
    if {$name eq "sizes.tcl"} {
        uplevel #0 $::sizes_text
    } elseif {[string match *.anchors.tcl $name]} {
        uplevel #0 [anchors_of [string range $name 0 end-12]]
    } else {
        uplevel 1 [list source_file $path]
        if {$name eq "common.tcl"} {
            uplevel #0 $::overrides
        }
    }
}

set overrides {
    proc cell_begin {name} {
        set ::cell $name
        set ::anchors [dict create]
        load $name
        box values 0 0 0 0
    }

    proc cell_end {} {
        load $::cell
        set bbox [cell_bbox]
        anchor corner [lindex $bbox 2] [lindex $bbox 3]
        anchor lower_left [lindex $bbox 0] [lindex $bbox 1]
        keep_anchors $::cell $::anchors
        return $bbox
    }

    proc device {name x y args} {
        set options [dict merge {-orient 0 -gate both} $args]
        set orient  [dict get $options -orient]
        set side    [dict get $options -gate]
        set spec    [dict get $::sizes $::cell $name]
        set fingers [dict get $spec ng]
        if {$side ni {top bottom}} {
            error "$name: the footprint table holds -gate top and bottom only"
        }

        set found [footprint [dict get $spec model] [dict get $spec w] [dict get $spec l] $fingers [dict get $spec m]]
        if {[lindex $found 0] eq "error"} {
            error "$::cell $name: [lindex $found 1]"
        }
        lassign $found x0 y0 x1 y1 ax0 ay0 ax1 ay1 pitch rise
        if {$side eq "bottom"} {
            lassign [list [- $y1] [- $y0] [- $ay1] [- $ay0]] y0 y1 ay0 ay1
        }

        # the copy lands with its lower left corner on the grid, as dump does
        set corners [list [turn $orient $x0 $y0] [turn $orient $x1 $y1]]
        set llx [on_grid [+ [min [lindex $corners 0 0] [lindex $corners 1 0]] $x]]
        set lly [on_grid [+ [min [lindex $corners 0 1] [lindex $corners 1 1]] $y]]
        set dx [- $llx [min [lindex $corners 0 0] [lindex $corners 1 0]]]
        set dy [- $lly [min [lindex $corners 0 1] [lindex $corners 1 1]]]
        set outline {}
        foreach {u0 v0 u1 v1} [list $x0 $y0 $x1 $y1 $ax0 $ay0 $ax1 $ay1] {
            lassign [turn $orient $u0 $v0] p0 q0
            lassign [turn $orient $u1 $v1] p1 q1
            lappend outline [+ [min $p0 $p1] $dx] [+ [min $q0 $q1] $dy] [+ [max $p0 $p1] $dx] [+ [max $q0 $q1] $dy]
        }
        place_device $::cell {*}$outline

        for {set k 0} {$k <= $fingers} {incr k} {
            lassign [turn $orient [+ [* $fingers $pitch -0.5] [* $k $pitch]] 0] u v
            set ::term($name,sd$k) [list [on_grid [+ $u $x]] [on_grid [+ $v $y]]]
        }
        foreach {key sign} {gtop 1 gbottom -1} {
            lassign [turn $orient 0 [* $sign [abs $rise]]] u v
            set ::term($name,$key) [list [on_grid [+ $u $x]] [on_grid [+ $v $y]]]
        }
        set ::term($name,w)  [/ [double [dict get $spec w]] $fingers]
        set ::term($name,l)  [double [dict get $spec l]]
        set ::term($name,nf) $fingers
        set ::term($name,orient) $orient
    }
}
"""


@dataclass
class Cell:
    magic: tuple = None
    gds: tuple = None
    anchors: str = None


class Placement:
    """Runs the layout scripts of one design against the footprint table."""

    def __init__(self, cells, footprints, layout):
        self.cells = cells
        self.footprints = footprints
        self.layout = Path(layout)
        self.drawn = {}

    def footprint(self, model, w, l, ng, m):
        try:
            return self.footprints.lookup(model, float(w), float(l), int(ng), int(m))
        except AreaError as error:
            return ("error", str(error))

    def shape(self, cell, layer, x0, y0, x1, y1):
        if layer not in HV_ACTIVE | PLAIN:
            return f"error {{{cell}: paint on {layer}, whose GDS box the estimate does not know}}"
        box = tuple(float(value) for value in (x0, y0, x1, y1))
        if box[2] <= box[0] or box[3] <= box[1]:
            return
        drawn = self.drawn.setdefault(cell, Cell())
        drawn.magic = union(drawn.magic, box)
        drawn.gds = union(drawn.gds, thick_oxide(box) if layer in HV_ACTIVE else box)

    def place_device(self, cell, *values):
        values = [float(value) for value in values]
        outline, active = tuple(values[:4]), tuple(values[4:])
        drawn = self.drawn.setdefault(cell, Cell())
        drawn.magic = union(drawn.magic, outline)
        drawn.gds = union(union(drawn.gds, outline), thick_oxide(active))

    def place_cell(self, cell, name, dx, dy):
        dx, dy = float(dx), float(dy)
        placed = self.drawn[name]
        drawn = self.drawn.setdefault(cell, Cell())
        for key in ("magic", "gds"):
            x0, y0, x1, y1 = getattr(placed, key)
            setattr(drawn, key, union(getattr(drawn, key), (x0 + dx, y0 + dy, x1 + dx, y1 + dy)))

    def cell_box(self, cell, key):
        drawn = self.drawn.get(cell)
        if drawn is None or getattr(drawn, key) is None:
            return "0 0 0 0"
        return " ".join(f"{value:.4f}" for value in getattr(drawn, key))

    def keep_anchors(self, cell, anchors):
        self.drawn.setdefault(cell, Cell()).anchors = anchors

    def anchors_of(self, cell):
        drawn = self.drawn.get(cell)
        if drawn is None or drawn.anchors is None:
            raise AreaError(f"the top cell reads the anchors of {cell}, which has no estimate")
        return drawn.anchors

    def run(self, name):
        script = self.layout / f"{name}.tcl"
        if not script.exists():
            raise AreaError(f"{script}: no such layout script")
        tcl = tkinter.Tcl()
        for command in ("footprint", "shape", "place_device", "place_cell", "cell_box", "keep_anchors"):
            tcl.createcommand(command, getattr(self, command))
        tcl.createcommand("anchors_of", self.anchor_text)
        tcl.setvar("sizes_text", size_table.tcl(self.cells))
        rules = " ".join(f"{key} {value:g}" for key, value in self.footprints.rules.items())
        try:
            tcl.eval(f"namespace eval sg13g2 {{variable ruleset [dict create {rules}]}}")
            tcl.eval(STUBS)
            tcl.eval(f"source {{{script}}}")
        except tkinter.TclError as error:
            message = str(error)
            raise AreaError(f"{script.name}: {message}") from None
        if self.drawn.get(name) is None or self.drawn[name].gds is None:
            raise AreaError(f"{script.name}: no shape placed")
        return self.drawn[name]

    def anchor_text(self, cell):
        try:
            anchors = self.anchors_of(cell)
        except AreaError as error:
            return f"error {{{error}}}"
        return f"dict set cell_anchors {cell} {{{anchors}}}"


# ------------------------------------------------------------------------------
# Estimate
# ------------------------------------------------------------------------------

def estimate(sizes, footprints=None, layout=LAYOUT):
    """{cell: Box} for each sized cell and the top, boxes as the GDS will hold them.

    sizes is a sizes.toml path or the table that tams.sizes.read returns."""
    cells = size_table.read(sizes) if isinstance(sizes, (str, Path)) else sizes
    if not isinstance(footprints, Footprints):
        footprints = Footprints(footprints or FOOTPRINTS)
    layout = Path(layout)
    top = layout.parent.name

    placement = Placement(cells, footprints, layout)
    boxes = {}
    for name in [*cells, top]:
        drawn = placement.run(name)
        boxes[name] = Box(*drawn.gds)
    return boxes


# ------------------------------------------------------------------------------
# Drawn boxes
# ------------------------------------------------------------------------------

READER = """
import sys
import klayout.db as db
for path in sys.argv[1:]:
    layout = db.Layout()
    layout.read(path)
    box = layout.top_cell().dbbox()
    print(path, box.left, box.bottom, box.right, box.top)
"""


def drawn(folder, names):
    """{cell: Box} of build/gds/CELL.gds, read with klayout."""
    paths = [Path(folder) / f"{name}.gds" for name in names]
    if missing := [str(path) for path in paths if not path.is_file()]:
        raise AreaError(f"no GDS {', '.join(missing)}; run make layout")
    python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    try:
        done = subprocess.run([python, "-c", READER, *map(str, paths)], capture_output=True, text=True,
                              timeout=120)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise AreaError(f"cannot read the GDS with {python}: {error}") from None
    if done.returncode != 0:
        raise AreaError(f"{python} could not read the GDS: {done.stderr.strip()[-500:]}")

    boxes = {}
    for line in done.stdout.splitlines():
        path, *values = line.rsplit(" ", 4)
        boxes[Path(path).stem] = Box(*map(float, values))
    if sorted(boxes) != sorted(names):
        raise AreaError(f"klayout gave boxes for {', '.join(sorted(boxes))}, not {', '.join(sorted(names))}")
    return boxes


# ------------------------------------------------------------------------------
# Devices of an extracted netlist
# ------------------------------------------------------------------------------

def fingers_of_sizes(cells):
    """Sorted (model, finger width, length) in nm of every finger that sizes.toml draws."""
    found = []
    for devices in cells.values():
        for device in devices.values():
            width = device["w"] / device["ng"]
            found += [(device["model"], round(width * 1e3), round(device["l"] * 1e3))] * (device["ng"] * device["m"])
    return sorted(found)


def fingers_of_netlist(path):
    """Sorted (model, finger width, length) in nm of every MOS device of a SPICE netlist."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise AreaError(f"cannot read the netlist {path}: {error.strerror}") from None
    found = []
    for line in text.splitlines():
        words = line.split()
        models = [word for word in words if word in size_table.MODELS]
        if not words or words[0][:1] not in "Xx" or not models:
            continue
        values = dict(word.split("=", 1) for word in words if "=" in word)
        try:
            width, length = (float(values[key].rstrip("u")) for key in ("w", "l"))
            count = int(values.get("m", "1")) * int(values.get("ng", "1"))
        except (KeyError, ValueError):
            raise AreaError(f"{path}: device line without a w and l in um: {line.strip()[:80]}") from None
        width /= int(values.get("ng", "1"))
        found += [(models[0], round(width * 1e3), round(length * 1e3))] * count
    if not found:
        raise AreaError(f"{path}: holds no sg13_hv device")
    return sorted(found)


def check_netlist(cells, path):
    """Stops unless the netlist holds exactly the fingers that sizes.toml draws."""
    expected, found = fingers_of_sizes(cells), fingers_of_netlist(path)
    if expected != found:
        extra = sorted(set(found) - set(expected)) or sorted(set(expected) - set(found))
        shown = ", ".join(f"{model} {width / 1e3:g}/{length / 1e3:g} um" for model, width, length in extra[:3])
        raise AreaError(f"{path} holds {len(found)} fingers and sizes.toml {len(expected)}, "
                        f"and they differ ({shown or 'in their counts'}), so the estimate is not of this circuit")


def error_percent(estimated, actual):
    return 100.0 * (estimated - actual) / actual


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="tams.area",
                                     description="Bounding box of each cell, estimated from the device footprints.")
    parser.add_argument("sizes", help="sizes.toml")
    parser.add_argument("--drawn", metavar="FOLDER", help="folder of built CELL.gds to compare with")
    parser.add_argument("--footprints", default=str(FOOTPRINTS), help="footprint table (default the package's own)")
    parser.add_argument("--layout", default=str(LAYOUT), help="folder of the layout scripts")
    parser.add_argument("--figure", metavar="CELL",
                        help="print only error_pct, the size of the estimate's error on CELL's drawn box")
    parser.add_argument("--netlist", help="extracted netlist that must hold exactly the devices of sizes")
    options = parser.parse_args(argv)

    try:
        if options.figure and not options.drawn:
            raise AreaError("--figure needs --drawn")
        if options.netlist:
            check_netlist(size_table.read(options.sizes), options.netlist)
        boxes = estimate(options.sizes, options.footprints, options.layout)
        if options.figure and options.figure not in boxes:
            raise AreaError(f"no cell {options.figure}; the estimate has {', '.join(boxes)}")
        actual = drawn(options.drawn, list(boxes)) if options.drawn else {}
    except (AreaError, size_table.SizeError) as error:
        print(f"tams.area: {error}", file=sys.stderr)
        return 1

    if options.figure:
        error = abs(error_percent(boxes[options.figure].area, actual[options.figure].area))
        print(f"error_pct = {error:.4f}")
        return 0

    heading = f"{'cell':<20} {'width':>8} {'height':>8} {'area':>9}"
    if actual:
        heading += f" {'drawn w':>8} {'drawn h':>8} {'drawn':>9} {'error':>7}"
    print(heading)
    print(" " * 21 + "      um       um       um2" + ("       um       um       um2       %" if actual else ""))
    for name, box in boxes.items():
        line = f"{name:<20} {box.width:8.3f} {box.height:8.3f} {box.area:9.2f}"
        if actual:
            real = actual[name]
            line += (f" {real.width:8.3f} {real.height:8.3f} {real.area:9.2f}"
                     f" {error_percent(box.area, real.area):+7.2f}")
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
