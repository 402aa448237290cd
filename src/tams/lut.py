# ==============================================================================
# lut.py   MOS device tables over bias, size, corner and temperature
# ==============================================================================
# One ngspice process per corner loads the corner's model section once and
# sweeps every device instance of the grid at every temperature, changing the
# temperature between analyses. Voltages are polarity-normalised, so that a
# p-channel device is read with the same signs as an n-channel one.

import argparse
import json
import math
import os
import sys
import threading
import time
import tomllib
import zipfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from importlib import metadata
from pathlib import Path

import jinja2
import numpy as np

from tams import kit, ngspice

ROOT    = Path(__file__).resolve().parents[2]
FOLDER  = ROOT / "build" / "luts"
GRID    = Path(__file__).parent / "data" / "lut_grid.toml"
FORMAT  = 1

QUANTITIES = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "vth", "vdss")
UNITS      = {"id": "A", "gm": "S", "gds": "S", "gmb": "S", "cgg": "F", "cgs": "F", "cgd": "F",
              "vth": "V", "vdss": "V", "gm_id": "1/V", "ft": "Hz", "gm_gds": ""}

# PSP's operating-point outputs that make up each stored quantity. PSP gives
# the gate overlap capacitances apart from cgg, cgs and cgd, and an AC
# simulation of the gate sees their sum.
MODEL_OUTPUTS = {"id": ("ids",), "gm": ("gm",), "gds": ("gds",), "gmb": ("gmb",),
                 "cgg": ("cgg", "cgsol", "cgdol"), "cgs": ("cgs", "cgsol"), "cgd": ("cgd", "cgdol"),
                 "vth": ("vth",), "vdss": ("vdss",)}
OUTPUTS = sorted({output for outputs in MODEL_OUTPUTS.values() for output in outputs})

# Quantities that scale with width, interpolated per um of width
EXTENSIVE = {"id", "gm", "gds", "gmb", "cgg", "cgs", "cgd"}

# Positive quantities that vary exponentially or as a power law, interpolated
# on their logarithm wherever both neighbours are positive
LOGARITHMIC = {"id", "gm", "gds", "gmb", "cgg"}

AXES      = ("temp", "l", "w", "vbs", "vds", "vgs")
AXIS_UNIT = {"temp": "C", "l": "um", "w": "um", "vbs": "V", "vds": "V", "vgs": "V"}

# Axis coordinates in which values are interpolated, for every quantity and
# for LOGARITHMIC ones, which follow power laws in l
COORDINATE     = {"w": np.reciprocal}
LOG_COORDINATE = {"l": np.log}

# Axes along which every quantity is interpolated linearly: the triode current
# is linear in vds, and quantities per um of width move with 1/w.
LINEAR_AXES = {"vds", "w"}

# Order in which the axes of a grid cell are reduced
REDUCTION = ("vds", "vgs", "vbs", "w", "l", "temp")

# Lower (0) or upper (1) grid point on each axis of REDUCTION, for every
# corner of an interpolation cell
CELL_CORNERS = np.array(list(np.ndindex(*(2,) * len(REDUCTION))))

TEMPLATES = jinja2.Environment(loader=jinja2.PackageLoader("tams", "templates"),
                               undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


class TableError(Exception):
    pass


def version():
    return metadata.version("tams")


# ------------------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Sweep:
    start: float
    stop:  float
    step:  float

    @property
    def values(self):
        count = round((self.stop - self.start) / self.step)
        return np.round(self.start + self.step * np.arange(count + 1), 9)


@dataclass(frozen=True)
class Grid:
    vgs:  Sweep
    vds:  tuple       # of Sweep segments, finer in the triode region
    vbs:  tuple
    l:    tuple
    w:    tuple
    temp: tuple

    def axis(self, name):
        if name == "vgs":
            return self.vgs.values
        if name == "vds":
            return np.concatenate([segment.values for segment in self.vds])
        return np.array(getattr(self, name), dtype=float)

    def points(self):
        return math.prod(len(self.axis(name)) for name in AXES)


def read_sweep(name, entry, source):
    if not isinstance(entry, dict) or set(entry) != {"start", "stop", "step"}:
        raise TableError(f"{source}: {name} must be {{ start, stop, step }}")
    try:
        sweep = Sweep(float(entry["start"]), float(entry["stop"]), float(entry["step"]))
    except (TypeError, ValueError):
        raise TableError(f"{source}: {name} holds a value that is not a number") from None
    if sweep.step <= 0 or sweep.stop <= sweep.start:
        raise TableError(f"{source}: {name} must rise from start to stop in a positive step")
    count = (sweep.stop - sweep.start) / sweep.step
    if abs(count - round(count)) > 1e-6:
        raise TableError(f"{source}: {name} step {sweep.step:g} does not divide {sweep.start:g} to {sweep.stop:g}")
    return sweep


def read_list(name, entry, source):
    if not isinstance(entry, list) or not entry:
        raise TableError(f"{source}: {name} must be a list of numbers")
    try:
        values = tuple(float(value) for value in entry)
    except (TypeError, ValueError):
        raise TableError(f"{source}: {name} holds a value that is not a number") from None
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise TableError(f"{source}: {name} must rise")
    return values


def read_grid(path=GRID):
    try:
        with open(path, "rb") as handle:
            entries = tomllib.load(handle)
    except FileNotFoundError:
        raise TableError(f"{path}: no such grid file") from None
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: not a TOML file ({error})") from None
    if set(entries) != set(AXES):
        raise TableError(f"{path}: grid needs exactly the keys {', '.join(AXES)}")

    segments = entries["vds"] if isinstance(entries["vds"], list) else [entries["vds"]]
    vds = tuple(read_sweep("vds", segment, path) for segment in segments)
    if any(later.start <= earlier.stop + 1e-9 for earlier, later in zip(vds, vds[1:])):
        raise TableError(f"{path}: vds segments must rise without overlap")
    return Grid(read_sweep("vgs", entries["vgs"], path), vds, read_list("vbs", entries["vbs"], path),
                read_list("l", entries["l"], path), read_list("w", entries["w"], path),
                read_list("temp", entries["temp"], path))


def check_grid(grid, device, source):
    """The grid must lie inside the device's rating and drawable sizes."""
    for name in ("vgs", "vds", "vbs"):
        values = grid.axis(name)
        if np.abs(values).max() > device.vmax + 1e-9:
            raise TableError(f"{source}: {name} reaches {np.abs(values).max():g} V, beyond the "
                             f"{device.vmax:g} V rating of {device.name}")
    if grid.axis("vds").min() < 0:
        raise TableError(f"{source}: vds must not be negative")
    if grid.axis("vbs").max() > 0:
        raise TableError(f"{source}: vbs must not forward-bias the source junction")
    if grid.axis("l").min() < device.lmin - 1e-9:
        raise TableError(f"{source}: l = {grid.axis('l').min():g} um is shorter than the "
                         f"{device.lmin:g} um of {device.name}")
    if grid.axis("w").min() <= 0:
        raise TableError(f"{source}: w must be positive")


# ------------------------------------------------------------------------------
# Table runs
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Job:
    corner:  str
    folder:  Path
    lengths: tuple    # indices into the grid's l
    temps:   tuple    # indices into the grid's temp
    netlist_temp: bool = False    # temperature set by .temp, for one-temperature jobs


def instance_name(device, length, width):
    return f"x{'n' if device.polarity > 0 else 'p'}_{length}_{width}"


def output_vector(device, name, output):
    return f"@n.{name}.n{device.name}[{output}]"


def quantity(vectors, device, name, quantity, path):
    """A stored quantity of one instance, summed from its model outputs."""
    total = 0
    for output in MODEL_OUTPUTS[quantity]:
        vector = output_vector(device, name, output)
        if vector not in vectors:
            raise TableError(f"{path}: no vector {vector}")
        total = total + vectors[vector]
    return total


def deck(job, devices, grid):
    """ngspice deck of one job: its lengths and temperatures of one corner."""
    instances, saves = [], []
    for device in devices:
        nodes = ("dn", "gn", "bn") if device.polarity > 0 else ("dp", "gp", "bp")
        for length in job.lengths:
            for width in range(len(grid.w)):
                name = instance_name(device, length, width)
                instances.append({"name": name, "drain": nodes[0], "gate": nodes[1], "bulk": nodes[2],
                                  "model": device.name, "w": f"{grid.w[width]:g}", "l": f"{grid.l[length]:g}"})
                saves += [output_vector(device, name, output) for output in OUTPUTS]

    temps = [(index, f"{grid.temp[index]:g}") for index in job.temps]
    return TEMPLATES.get_template("lut.sp.j2").render(
        devices=", ".join(device.name for device in devices), corner=job.corner,
        section=kit.corner(job.corner), library=devices[0].library,
        temp=temps[0][1] if job.netlist_temp else None,
        instances=instances, saves=[" ".join(saves[start:start + 64]) for start in range(0, len(saves), 64)],
        temps=temps, vbs=[(index, f"{value:g}") for index, value in enumerate(grid.vbs)],
        vgs={name: f"{getattr(grid.vgs, name):g}" for name in ("start", "stop", "step")},
        segments=[{name: f"{getattr(segment, name):g}" for name in ("start", "stop", "step")} for segment in grid.vds])


def jobs(corners, grid, folder, split):
    """One job a corner, or for the benchmark one a corner, length and temperature."""
    planned = []
    for corner in corners:
        if split == "corner":
            planned.append(Job(corner, folder / corner, tuple(range(len(grid.l))), tuple(range(len(grid.temp)))))
            continue
        for length in range(len(grid.l)):
            for temp in range(len(grid.temp)):
                planned.append(Job(corner, folder / corner / f"l{length}_t{temp}", (length,), (temp,), True))
    return planned


def run(job, devices, grid):
    return ngspice.run_deck(job.folder, "lut.sp", deck(job, devices, grid), TableError)


def collect(job, devices, grid, values):
    """Move the raw files of one job into the value arrays, checking the bias of every point."""
    offsets = np.cumsum([0] + [len(segment.values) for segment in grid.vds])
    for temp in job.temps:
        for bias, vbs in enumerate(grid.vbs):
            for index, segment in enumerate(grid.vds):
                path = job.folder / f"t{temp}_b{bias}_s{index}.raw"
                gate, drain = np.meshgrid(grid.vgs.values, segment.values)
                vectors = ngspice.read_raw(path, TableError, sweep="v(v-sweep)")
                for node, expected in (("v(gn)", gate.ravel()), ("v(dn)", drain.ravel()),
                                       ("v(bn)", np.full(gate.size, vbs))):
                    found = vectors.get(node)
                    if found is None or found.shape != expected.shape or np.abs(found - expected).max() > 1e-6:
                        raise TableError(f"{path}: {node} does not follow the grid")
                span = slice(offsets[index], offsets[index + 1])
                for device in devices:
                    for length in job.lengths:
                        for width in range(len(grid.w)):
                            name = instance_name(device, length, width)
                            for row, stored in enumerate(QUANTITIES):
                                values[device.name][row, temp, length, width, bias, span] = \
                                    quantity(vectors, device, name, stored, path).reshape(gate.shape)
                path.unlink()


# ------------------------------------------------------------------------------
# Table files
# ------------------------------------------------------------------------------

def table_path(folder, device, corner):
    return Path(folder) / f"{device}.{corner}.npz"


def store(path, meta, arrays):
    """Write a complete table file under a temporary name and move it into place."""
    meta = {"format": FORMAT, "tams": version(), "kit": kit.NAME} | meta
    partial = path.with_name(path.name + ".partial")
    try:
        with open(partial, "wb") as handle:
            np.savez(handle, meta=np.array(json.dumps(meta)), **arrays)
        os.replace(partial, path)
    finally:
        partial.unlink(missing_ok=True)


def write_table(path, device, corner, grid, values):
    meta = {"device": device, "corner": corner, "section": kit.corner(corner), "quantities": list(QUANTITIES),
            "axes": list(AXES), "units": {quantity: UNITS[quantity] for quantity in QUANTITIES}}
    store(path, meta, {"values": values.astype(np.float32)} | {name: grid.axis(name) for name in AXES})


def read_table(path, what="table"):
    """Arrays and metadata of a table file, with its format and shape checked."""
    try:
        with np.load(path, allow_pickle=False) as archive:
            arrays = {name: archive[name] for name in archive.files}
    except FileNotFoundError:
        raise TableError(f"{path}: no such {what}; run make luts") from None
    except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
        raise TableError(f"{path}: {what} is damaged or truncated ({error}); run make luts") from None
    try:
        meta = json.loads(str(arrays["meta"]))
        built = meta["format"], meta["tams"]
    except (KeyError, ValueError, TypeError):
        raise TableError(f"{path}: {what} has no readable metadata; run make luts") from None
    if built != (FORMAT, version()):
        raise TableError(f"{path}: {what} was built by tams {built[1]} in format {built[0]}, "
                         f"not by this tams {version()} in format {FORMAT}; run make luts")
    return arrays, meta


# ------------------------------------------------------------------------------
# Lookup
# ------------------------------------------------------------------------------

class Table:
    """Interpolated operating point of one device at one corner."""

    def __init__(self, path):
        arrays, meta = read_table(path)
        self.path, self.device, self.corner = Path(path), meta.get("device"), meta.get("corner")
        if meta.get("quantities") != list(QUANTITIES) or meta.get("axes") != list(AXES):
            raise TableError(f"{path}: table holds other quantities or axes; run make luts")
        try:
            self.axes = {name: np.asarray(arrays[name], dtype=float) for name in AXES}
            self.values = arrays["values"]
        except KeyError as error:
            raise TableError(f"{path}: table has no array {error}; run make luts") from None
        shape = (len(QUANTITIES),) + tuple(len(self.axes[name]) for name in AXES)
        if self.values.dtype != np.float32 or self.values.shape != shape:
            raise TableError(f"{path}: values are {self.values.dtype} {self.values.shape}, "
                             f"expected float32 {shape}; run make luts")
        if not np.isfinite(self.values).all():
            raise TableError(f"{path}: table holds a value that is not finite; run make luts")

    def locate(self, name, x):
        """Lower index, upper index and fractions (linear and logarithmic) of x on one axis."""
        axis = self.axes[name]
        low, high = axis[0], axis[-1]
        rounding = 1e-9 * max(abs(low), abs(high), 1.0)
        outside = ~np.isfinite(x) | (x < low - rounding) | (x > high + rounding)
        if outside.any():
            found = x[outside].flat[0]
            raise TableError(f"{name} = {found:g} {AXIS_UNIT[name]} is outside the grid of {self.device} "
                             f"{self.corner} ({low:g} to {high:g} {AXIS_UNIT[name]})")
        if len(axis) == 1:
            zero = np.zeros(x.shape, dtype=int)
            return zero, zero, np.zeros(x.shape), np.zeros(x.shape)
        x = np.clip(x, low, high)
        lower = np.clip(np.searchsorted(axis, x, side="right") - 1, 0, len(axis) - 2)
        fractions = []
        for coordinates in (COORDINATE, LOG_COORDINATE):
            to = coordinates.get(name, lambda value: value)
            left, right = to(axis[lower]), to(axis[lower + 1])
            fractions.append((to(x) - left) / (right - left))
        return lower, lower + 1, *fractions

    def lookup(self, vgs, vds, vbs, w, l, temp, ng=1, quantities=QUANTITIES):
        """id, gm, gds, gmb, cgg, cgs, cgd, vth, vdss, gm_id, ft and gm_gds of a device.

        Voltages are polarity-normalised and in V, w is the total width and l
        the length in um, temp in C. A point outside the grid raises
        TableError; nothing is clamped. With fewer quantities, only those are
        interpolated and none is derived.
        """
        unknown = [name for name in quantities if name not in QUANTITIES]
        if unknown or not quantities:
            raise TableError(f"the tables hold no quantity {', '.join(unknown) or 'named'}")
        rows = np.array([QUANTITIES.index(name) for name in quantities])[:, None]
        ng = np.asarray(ng, dtype=float)
        if np.any(ng < 1) or np.any(ng != np.round(ng)):
            raise TableError(f"ng must be a whole number of at least 1, not {ng}")
        temp, l, w, vbs, vds, vgs, ng = np.broadcast_arrays(
            *(np.asarray(value, dtype=float) for value in (temp, l, w, vbs, vds, vgs, ng)))
        scalar = vgs.ndim == 0
        total = np.atleast_1d(w).ravel()
        point = {name: np.atleast_1d(value).ravel()
                 for name, value in zip(AXES, (temp, l, w / ng, vbs, vds, vgs))}
        count = total.size
        located = {name: self.locate(name, point[name]) for name in AXES}

        # Cell corners, with the reduced axes in REDUCTION order
        extensive = np.array([quantity in EXTENSIVE for quantity in quantities])
        width_axis = self.axes["w"]
        # Every corner of the cell at once: axis indices of shape (corner, point)
        chosen = {name: np.stack(located[name][:2])[CELL_CORNERS[:, REDUCTION.index(name)]] for name in AXES}
        sample = self.values[(rows[:, :, None],) + tuple(chosen[name] for name in AXES)].astype(float)
        sample[extensive] /= width_axis[chosen["w"]]
        corners = np.moveaxis(sample.reshape((len(quantities),) + (2,) * len(AXES) + (count,)), -1, 1)

        logarithmic = np.array([quantity in LOGARITHMIC for quantity in quantities])
        for name in REDUCTION:
            _, _, linear, logged = located[name]
            shape = (1, count) + (1,) * (corners.ndim - 3)
            left, right = corners[:, :, 0], corners[:, :, 1]
            blended = left + (right - left) * linear.reshape(shape)
            if name not in LINEAR_AXES:
                fraction = logged.reshape(shape)
                positive = (left > 0) & (right > 0) & logarithmic.reshape((-1, 1) + (1,) * (left.ndim - 2))
                with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
                    geometric = left * np.power(np.where(positive, right / left, 1.0), fraction)
                blended = np.where(positive, geometric, blended)
            corners = blended

        result = {quantity: corners[row] for row, quantity in enumerate(quantities)}
        for quantity in EXTENSIVE & set(quantities):
            result[quantity] = result[quantity] * total
        if tuple(quantities) == QUANTITIES:
            with np.errstate(divide="ignore", invalid="ignore"):
                result["gm_id"] = result["gm"] / result["id"]
                result["ft"] = result["gm"] / (2 * math.pi * result["cgg"])
                result["gm_gds"] = result["gm"] / result["gds"]
        if scalar:
            return {name: float(value[0]) for name, value in result.items()}
        return result


LOADED = {}


def load(device, corner, folder=FOLDER):
    """The table of device at corner, read once a process."""
    kit.device(device)
    kit.corner(corner)
    path = table_path(folder, device, corner).resolve()
    if path not in LOADED:
        LOADED[path] = Table(path)
    return LOADED[path]


def lookup(device, corner, temp, vgs, vds, vbs, w, l, ng=1, folder=FOLDER):
    return load(device, corner, folder).lookup(vgs, vds, vbs, w, l, temp, ng)


# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

def prepare(device_names, corners, folder, path):
    """Devices and folder of a table run, with the old tables of the run removed.

    A run that fails then leaves no table that could pass for its own.
    """
    devices = [kit.device(name) for name in device_names]
    if not devices or len({device.name for device in devices}) != len(devices):
        raise TableError("give each device once")
    for corner in corners:
        kit.corner(corner)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for device in devices:
        for corner in corners:
            path(folder, device.name, corner).unlink(missing_ok=True)
    return devices, folder


def raise_failures(failures, what):
    if failures:
        more = f" (and {len(failures) - 1} more {what} failed)" if len(failures) > 1 else ""
        raise TableError(failures[0] + more)


@dataclass
class CornerRun:
    remaining: int
    values:    dict
    cpu_s:     float = 0.0
    memory_kb: int = 0
    failure:   str = ""


def build(device_names, corners, grid_path=GRID, folder=FOLDER, workers=None, split="corner", echo=print):
    """Tables of every device at every corner; returns the wall time in s.

    A corner whose run fails leaves no table, and the first failure is raised
    after every job has ended.
    """
    grid = read_grid(grid_path)
    for name in device_names:
        check_grid(grid, kit.device(name), grid_path)
    if len({kit.device(name).library for name in device_names}) > 1:
        raise TableError("devices of one table run must share their corner library")
    devices, folder = prepare(device_names, corners, folder, table_path)

    planned = jobs(corners, grid, folder / "run", split)
    shape = (len(QUANTITIES),) + tuple(len(grid.axis(name)) for name in AXES)
    state = {corner: CornerRun(sum(job.corner == corner for job in planned), {}) for corner in corners}
    guard = threading.Lock()

    def work(job):
        corner = state[job.corner]
        try:
            usage = run(job, devices, grid)
            with guard:
                if not corner.values:
                    corner.values = {device.name: np.full(shape, np.nan, dtype=np.float32) for device in devices}
            collect(job, devices, grid, corner.values)
        except TableError as error:
            usage = None
            with guard:
                corner.failure = corner.failure or str(error)
        with guard:
            corner.remaining -= 1
            if usage:
                corner.cpu_s += usage.cpu_s
                corner.memory_kb = max(corner.memory_kb, usage.memory_kb)
            finished = corner.remaining == 0
        if not finished:
            return
        if not corner.failure:
            for device in devices:
                if not np.isfinite(corner.values[device.name]).all():
                    corner.failure = f"{job.corner}: {device.name} table has points that no run filled"
                    break
        if not corner.failure:
            for device in devices:
                write_table(table_path(folder, device.name, job.corner), device.name, job.corner, grid,
                            corner.values[device.name])
            echo(f"{job.corner}: {', '.join(device.name for device in devices)}, {grid.points()} points each, "
                 f"{corner.cpu_s:.1f} s CPU, largest process {corner.memory_kb / 1024:.0f} MB")
        corner.values = {}

    begin = time.monotonic()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        list(pool.map(work, planned))
    wall = time.monotonic() - begin

    raise_failures([state[corner].failure for corner in corners if state[corner].failure], "corners")
    echo(f"tables of {len(devices)} devices at {len(corners)} corners in {wall:.1f} s wall, "
         f"{sum(state[corner].cpu_s for corner in corners):.1f} s CPU")
    return wall


def cores():
    return len(os.sched_getaffinity(0))


def run_options(parser):
    """Options that every table command shares."""
    parser.add_argument("devices", nargs="+", help="kit device names, such as sg13_hv_nmos")
    parser.add_argument("--corners", default=",".join(kit.CORNERS), help="comma-separated corners (typ,ss,ff,sf,fs)")
    parser.add_argument("--out", default=str(FOLDER), help="table folder (default build/luts)")
    parser.add_argument("--jobs", type=int, default=cores(), help="ngspice processes side by side")


def run_command(name, options, build_tables):
    """Run build_tables(corners) for a table command; one error line and exit 1 on failure."""
    try:
        if options.jobs < 1:
            raise TableError("--jobs must be at least 1")
        build_tables(kit.corners(options.corners))
    except (TableError, kit.KitError) as error:
        print(f"tams {name}: {error}", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tams lut", description="MOS device tables over corner and temperature.")
    run_options(parser)
    parser.add_argument("--grid", default=str(GRID), help="grid file (default: the package's lut_grid.toml)")
    parser.add_argument("--split", choices=("corner", "length"), default="corner",
                        help="one process a corner, or one a corner, length and temperature")
    options = parser.parse_args(argv)
    return run_command("lut", options, lambda corners: build(options.devices, corners, options.grid, options.out,
                                                             options.jobs, options.split))


if __name__ == "__main__":
    sys.exit(main())
