# ==============================================================================
# moscap.py   C(V) of a shorted MOS capacitor per area and perimeter
# ==============================================================================
# The gate capacitance of the DC operating point, with the overlap
# capacitances that PSP reports apart, is taken from devices of
# several shapes and split by least squares into a part per um2 of gate and
# two parts per um of gate perimeter: the edges facing source and drain (2 W
# in all) and the edges over the field (2 ng L for ng fingers), which hold
# different charge.

import argparse
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from tams import kit, lut, ngspice
from tams.lut import TableError

# Shapes of the fit, W and L in um, one finger each
SHAPES = ((10.0, 10.0), (10.0, 2.0), (2.0, 10.0), (10.0, 0.5), (0.5, 10.0), (3.0, 3.0))

TEMPS = (-40.0, 27.0, 125.0)
STEP  = 0.05
PARTS = ("area", "width_edge", "length_edge")


def table_path(folder, device, corner):
    return Path(folder) / f"{device}.moscap.{corner}.npz"


def parse_range(text, step, device):
    """The gate sweep of a 'start:stop' range in V, inside the device's rating."""
    try:
        start, stop = (float(part) for part in text.split(":"))
    except ValueError:
        raise TableError(f"--vgs {text!r} is not a range such as 0:3.3") from None
    if max(abs(start), abs(stop)) > device.vmax + 1e-9:
        raise TableError(f"--vgs {text!r} reaches beyond the {device.vmax:g} V rating of {device.name}")
    return lut.read_sweep("the range", {"start": start, "stop": stop, "step": step},
                          f"--vgs {text} with --step {step:g}")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def deck(device, corner, sweep):
    instances = [{"name": f"xc{index}", "w": f"{w:g}", "l": f"{l:g}"} for index, (w, l) in enumerate(SHAPES)]
    saves = " ".join(lut.output_vector(device, instance["name"], output)
                     for instance in instances for output in lut.MODEL_OUTPUTS["cgg"])
    return lut.TEMPLATES.get_template("moscap.sp.j2").render(
        device=device.name, corner=corner, section=kit.corner(corner), library=device.library,
        polarity=device.polarity, instances=instances, saves=saves,
        temps=[(index, f"{temp:g}") for index, temp in enumerate(TEMPS)],
        start=f"{sweep.start:g}", stop=f"{sweep.stop:g}", step=f"{sweep.step:g}")


def fit(capacitance):
    """Per-area and per-edge parts of capacitance[shape, ...] and the largest relative misfit."""
    design = np.array([[w * l, 2 * w, 2 * l] for w, l in SHAPES])
    flat = capacitance.reshape(len(SHAPES), -1)
    parts = np.empty((3, flat.shape[1]))
    misfit = np.empty(flat.shape[1])
    for column in range(flat.shape[1]):
        weights = 1 / flat[:, column]
        parts[:, column], *_ = np.linalg.lstsq(design * weights[:, None], flat[:, column] * weights, rcond=None)
        misfit[column] = np.abs(design @ parts[:, column] * weights - 1).max()
    shape = capacitance.shape[1:]
    return parts.reshape((3,) + shape), misfit.reshape(shape)


def build_corner(device, corner, sweep, folder):
    run_folder = folder / "run" / f"moscap_{device.name}_{corner}"
    usage = ngspice.run_deck(run_folder, "moscap.sp", deck(device, corner, sweep), TableError)

    gate = sweep.values
    capacitance = np.empty((len(SHAPES), len(TEMPS), len(gate)))
    for temp in range(len(TEMPS)):
        path = run_folder / f"t{temp}.raw"
        vectors = ngspice.read_raw(path, TableError, sweep="v(v-sweep)")
        if "v(g)" not in vectors or vectors["v(g)"].shape != gate.shape or np.abs(vectors["v(g)"] - gate).max() > 1e-6:
            raise TableError(f"{path}: v(g) does not follow the sweep")
        for index in range(len(SHAPES)):
            capacitance[index, temp] = lut.quantity(vectors, device, f"xc{index}", "cgg", path)
        path.unlink()
    if not (capacitance > 0).all():
        raise TableError(f"{run_folder}: a gate capacitance is not positive")

    parts, misfit = fit(capacitance)
    meta = {"device": device.name, "corner": corner, "section": kit.corner(corner), "shapes": SHAPES,
            "units": {"area": "F/um2", "width_edge": "F/um", "length_edge": "F/um", "misfit": ""}}
    lut.store(table_path(folder, device.name, corner), meta,
              {"vgs": gate, "temp": np.array(TEMPS), "misfit": misfit.astype(np.float32),
               "shapes": capacitance.astype(np.float32)}
              | {name: part.astype(np.float32) for name, part in zip(PARTS, parts)})
    temp, gate_index = np.unravel_index(np.argmax(misfit), misfit.shape)
    return usage, f"{misfit.max() * 100:.2f} % (worst at {gate[gate_index]:g} V, {TEMPS[temp]:g} C)"


def build(device_names, corners, vgs, folder=lut.FOLDER, workers=None, step=STEP, echo=print):
    sweeps = {name: parse_range(vgs, step, kit.device(name)) for name in device_names}
    devices, folder = lut.prepare(device_names, corners, folder, table_path)

    failures, guard = [], threading.Lock()

    def work(task):
        device, corner = task
        try:
            usage, misfit = build_corner(device, corner, sweeps[device.name], folder)
        except TableError as error:
            with guard:
                failures.append(str(error))
            return
        with guard:
            echo(f"{device.name} {corner}: C(V) at {len(TEMPS)} temperatures, fit within {misfit}, "
                 f"{usage.cpu_s:.1f} s CPU")

    begin = time.monotonic()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        list(pool.map(work, [(device, corner) for device in devices for corner in corners]))
    lut.raise_failures(failures, "runs")
    return time.monotonic() - begin


# ------------------------------------------------------------------------------
# Lookup
# ------------------------------------------------------------------------------

class MosCap:
    """C(V) of one device at one corner, interpolated linearly in vgs and temperature."""

    def __init__(self, path):
        arrays, meta = lut.read_table(path, "C(V) table")
        self.device, self.corner = meta.get("device"), meta.get("corner")
        try:
            self.vgs, self.temp = arrays["vgs"], arrays["temp"]
            self.parts = {name: arrays[name] for name in PARTS}
        except KeyError as error:
            raise TableError(f"{path}: C(V) table has no array {error}; run make luts") from None
        shape = (len(self.temp), len(self.vgs))
        for name, values in self.parts.items():
            if values.dtype != np.float32 or values.shape != shape or not np.isfinite(values).all():
                raise TableError(f"{path}: {name} is not a finite float32 array of shape {shape}; run make luts")

    def per_unit(self, vgs, temp):
        """Capacitance per um2 of gate and per um of each edge kind, in F, as a dict of PARTS."""
        for name, axis, value, unit in (("vgs", self.vgs, vgs, "V"), ("temp", self.temp, temp, "C")):
            if not (axis[0] - 1e-9 <= value <= axis[-1] + 1e-9):
                raise TableError(f"{name} = {value:g} {unit} is outside the C(V) grid of {self.device} "
                                 f"{self.corner} ({axis[0]:g} to {axis[-1]:g} {unit})")
        result = {}
        for name, values in self.parts.items():
            along_gate = [np.interp(vgs, self.vgs, row.astype(float)) for row in values]
            result[name] = float(np.interp(temp, self.temp, along_gate))
        return result

    def capacitance(self, vgs, w, l, temp, ng=1):
        """Gate capacitance in F of a device of total width w and length l in um."""
        part = self.per_unit(vgs, temp)
        return part["area"] * w * l + part["width_edge"] * 2 * w + part["length_edge"] * 2 * ng * l


def load(device, corner, folder=lut.FOLDER):
    kit.device(device)
    kit.corner(corner)
    return MosCap(table_path(folder, device, corner))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tams moscap", description="C(V) table of a shorted MOS capacitor.")
    lut.run_options(parser)
    parser.add_argument("--vgs", required=True, help="polarity-normalised gate range in V, such as 0:3.3")
    parser.add_argument("--step", type=float, default=STEP, help="gate step in V")
    options = parser.parse_args(argv)
    return lut.run_command("moscap", options, lambda corners: build(options.devices, corners, options.vgs,
                                                                    options.out, options.jobs, options.step))


if __name__ == "__main__":
    sys.exit(main())
