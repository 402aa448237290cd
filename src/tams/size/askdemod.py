# ==============================================================================
# askdemod.py   shaper thresholds of askdemod from the device tables
# ==============================================================================

import argparse
import math
import os
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy import optimize

from tams import area, kit, lut, sizes

ROOT   = Path(__file__).resolve().parents[3]
LIMITS = ROOT / "signoff" / "askdemod.limits.toml"
SIZES  = ROOT / "designs" / "askdemod" / "sizes.toml"
CELL   = "askdemod_shaper"

# Long-channel point at which the square-law KP of each polarity is read
REFERENCE_L        = 10.0
REFERENCE_W        = 10.0
REFERENCE_OVERDRIVE = 0.5
REFERENCE_VDS      = 1.5

# Largest KCL error of a solved operating point, as a log ratio of currents
BALANCE = 1e-6


class SizingError(Exception):
    pass


# ------------------------------------------------------------------------------
# Locked corners
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name:    str
    process: str      # table corner
    vdd:     float
    temp:    float


def locked_corners(path=LIMITS):
    """The [[corner]] entries of the locked limits file, in its order."""
    path = Path(path)
    try:
        entries = tomllib.loads(path.read_text()).get("corner")
    except FileNotFoundError:
        raise SizingError(f"{path}: no such limits file") from None
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: {error}") from None
    if not isinstance(entries, list) or not entries:
        raise SizingError(f"{path}: holds no [[corner]] entry")

    corners = []
    for entry in entries:
        try:
            name, process, vdd, temp = entry["name"], entry["process"], entry["vdd"], entry["temp"]
        except (KeyError, TypeError):
            raise SizingError(f"{path}: a [[corner]] entry needs name, process, vdd and temp") from None
        if not all(isinstance(value, (int, float)) for value in (vdd, temp)):
            raise SizingError(f"{path}: corner {name}: vdd and temp must be numbers")
        try:
            corners.append(Corner(name, kit.table_corner(process), float(vdd), float(temp)))
        except kit.KitError as error:
            raise SizingError(f"{path}: corner {name}: {error}") from None
    return corners


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# Terminals of the shaper's transistors: drain, gate, source, bulk. M3 and M5
# share a well on env, and M5 conducts from shaper into bias on a mark.
NODES = {"M3":  ("shaper", "bias", "env", "env"),
         "M4":  ("shaper", "bias", "vss", "vss"),
         "M5":  ("bias", "bias", "shaper", "env"),
         "M9":  ("bias", "shaper", "loop", "vss"),
         "M10": ("loop", "bias", "vss", "vss")}

# M11, the capacitor on bias, with drain, source and bulk on vss
CAPACITOR       = "M11"
CAPACITOR_NODES = ("vss", "bias", "vss", "vss")


@dataclass(frozen=True)
class Device:
    name:  str
    model: str
    w:     float      # total over every finger and multiplier
    l:     float
    ng:    int        # fingers over every multiplier

    def point(self, corner, vgs, vds, vbs, folder=lut.FOLDER, quantities=lut.QUANTITIES):
        """Table operating point at polarity-normalised voltages."""
        table = lut.load(self.model, corner.process, folder)
        return table.lookup(vgs, vds, vbs, self.w, self.l, corner.temp, self.ng, quantities)


def shaper_devices(path=SIZES):
    try:
        cell = sizes.read(path)[CELL]
    except sizes.SizeError as error:
        raise SizingError(str(error)) from None
    except KeyError:
        raise SizingError(f"{path}: holds no {CELL}") from None
    devices = {}
    for name in (*NODES, CAPACITOR):
        if name not in cell:
            raise SizingError(f"{path}: {CELL} has no {name}")
        entry = cell[name]
        devices[name] = Device(name, entry["model"], entry["w"] * entry["m"], entry["l"], entry["ng"] * entry["m"])
    return devices


# ------------------------------------------------------------------------------
# Equation (4)
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Strength:
    """Effective strength 2 I / (VGS - VTH)^2 of a device at its own bias."""
    k:         float      # A/V2
    overdrive: float      # V


@dataclass(frozen=True)
class Hysteresis:
    ratio: float | None   # M4-to-M3 strength for the target, None without one
    dv:    float          # equation (4) at the given strengths


def strength(point):
    overdrive = point["vgs"] - point["vth"]
    if overdrive <= 0:
        raise SizingError(f"no overdrive ({overdrive * 1e3:.1f} mV): the device is below threshold")
    return Strength(2 * point["id"] / overdrive**2, overdrive)


def equation4(m3, m4, target=None):
    """Hysteresis of the shaper from the strengths of M3 and M4, in that order.

    Equation (4) gives dV = sqrt(k4 / k3) (V_bias - V_TH4), where V_bias - V_TH4
    is the overdrive of M4. For a target dV the M4-to-M3 ratio is
    (target / overdrive4)^2.
    """
    dv = math.sqrt(m4.k / m3.k) * m4.overdrive
    ratio = None if target is None else (target / m4.overdrive) ** 2
    return Hysteresis(ratio, dv)


# ------------------------------------------------------------------------------
# Operating points
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Mark:
    """Shaper at rest on a mark envelope, with every device's table point."""
    env:    float
    shaper: float     # V_SPH
    bias:   float
    loop:   float
    points: dict


def normalised(device, voltages, nodes):
    """Polarity-normalised (vgs, vds, vbs) of a device on the given nodes."""
    drain, gate, source, bulk = (voltages[node] for node in nodes)
    sign = kit.device(device.model).polarity
    return sign * (gate - source), sign * (drain - source), sign * (bulk - source)


def oriented(device, voltages, nodes):
    """Terminals with drain and source exchanged where the device conducts backwards.

    M5 does so during a space, when bias sits above shaper.
    """
    drain, gate, source, bulk = nodes
    if kit.device(device.model).polarity * (voltages[drain] - voltages[source]) < 0:
        return source, gate, drain, bulk
    return nodes


def operating_point(device, corner, voltages, nodes, folder=lut.FOLDER, quantities=lut.QUANTITIES):
    vgs, vds, vbs = normalised(device, voltages, nodes)
    return device.point(corner, vgs, vds, vbs, folder, quantities) | {"vgs": vgs, "vds": vds, "vbs": vbs}


def operating_points(devices, corner, voltages, folder=lut.FOLDER, quantities=lut.QUANTITIES):
    """{name: table point} of every shaper transistor, and {name: terminals} as biased."""
    nodes = {name: oriented(devices[name], voltages, terminals) for name, terminals in NODES.items()}

    # One lookup for every device of a model
    points = {}
    for model in sorted({devices[name].model for name in NODES}):
        names = [name for name in NODES if devices[name].model == model]
        bias = np.array([normalised(devices[name], voltages, nodes[name]) for name in names])
        found = lut.load(model, corner.process, folder).lookup(
            bias[:, 0], bias[:, 1], bias[:, 2], [devices[name].w for name in names],
            [devices[name].l for name in names], corner.temp, [devices[name].ng for name in names], quantities)
        for index, name in enumerate(names):
            points[name] = {key: float(value[index]) for key, value in found.items()} | dict(
                zip(("vgs", "vds", "vbs"), (float(value) for value in bias[index])))
    return {name: points[name] for name in NODES}, nodes


def mismatch(devices, corner, env, unknowns, folder):
    """KCL at shaper, bias and loop, as log ratios of inflow to outflow."""
    shaper, bias, loop = unknowns
    if not (0 < loop < bias < shaper < env):
        return np.full(3, 1e3)
    voltages = {"env": env, "shaper": shaper, "bias": bias, "loop": loop, "vss": 0.0}
    points, _ = operating_points(devices, corner, voltages, folder, ("id",))
    current = {name: point["id"] for name, point in points.items()}
    if min(current.values()) <= 0:
        return np.full(3, 1e3)
    return np.array([
        math.log(current["M3"] / (current["M4"] + current["M5"])),
        math.log(current["M5"] / current["M9"]),
        math.log(current["M9"] / current["M10"]),
    ])


def mark(devices, corner, env, folder=lut.FOLDER):
    """Solve the shaper at rest on a mark envelope env with table currents.

    M3 pulls shaper up against M4, M5 charges bias from shaper, and M9 with M10
    discharge it, so shaper, bias and loop settle where the three nodes balance.
    """
    start = np.array([env - 0.1, env - 0.8, 0.5 * (env - 0.8)])
    solution = optimize.root(lambda unknowns: mismatch(devices, corner, env, unknowns, folder),
                             start, method="hybr")
    residual = mismatch(devices, corner, env, solution.x, folder)
    if not np.all(np.abs(residual) < BALANCE):
        raise SizingError(f"shaper at {corner.name} with env = {env:g} V has no balanced operating point "
                          f"(KCL log error {np.abs(residual).max():.2g})")
    shaper, bias, loop = (float(value) for value in solution.x)
    voltages = {"env": env, "shaper": shaper, "bias": bias, "loop": loop, "vss": 0.0}
    return Mark(env, shaper, bias, loop, operating_points(devices, corner, voltages, folder)[0])


def cutoff(device, corner, bias, folder=lut.FOLDER):
    """Equation (2): the envelope V_L = V_bias + V_TH3 at which M3 cuts off.

    V_TH3 is read at M3's own bias there, with shaper discharged to 0 V.
    """
    level = bias + device.point(corner, 0.7, bias + 0.7, 0.0, folder)["vth"]
    for _ in range(50):
        threshold = device.point(corner, level - bias, level, 0.0, folder)["vth"]
        if abs(bias + threshold - level) < 1e-7:
            return bias + threshold
        level = bias + threshold
    raise SizingError(f"V_L of M3 at {corner.name} did not settle")


# ------------------------------------------------------------------------------
# Thresholds
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Thresholds:
    corner:         str
    env:            float     # V_H, the mark envelope
    shaper:         float     # V_SPH
    bias:           float
    low:            float     # V_L of equation (2)
    dv:             float     # equation (4) with the effective strengths
    ratio:          float     # sqrt(k4 / k3) of the effective strengths
    square_law:     float     # sqrt(beta4 / beta3) of W/L and long-channel KP
    m3:             Strength
    m4:             Strength
    rest:           Mark = field(repr=False)


def square_law_beta(device, corner, folder=lut.FOLDER):
    """beta = KP W / L, with KP read at a long-channel point."""
    table = lut.load(device.model, corner.process, folder)
    vth = table.lookup(1.0, REFERENCE_VDS, 0.0, REFERENCE_W, REFERENCE_L, corner.temp)["vth"]
    vgs = vth + REFERENCE_OVERDRIVE
    current = table.lookup(vgs, REFERENCE_VDS, 0.0, REFERENCE_W, REFERENCE_L, corner.temp)["id"]
    kp = 2 * current / (REFERENCE_W / REFERENCE_L * REFERENCE_OVERDRIVE**2)
    return kp * device.w / device.l


def thresholds(devices, corner, env, target=None, folder=lut.FOLDER):
    """Equations (1) to (4) at one corner for a mark envelope env."""
    rest = mark(devices, corner, env, folder)
    m3, m4 = strength(rest.points["M3"]), strength(rest.points["M4"])
    hysteresis = equation4(m3, m4, target)
    beta3 = square_law_beta(devices["M3"], corner, folder)
    beta4 = square_law_beta(devices["M4"], corner, folder)
    return Thresholds(
        corner=corner.name, env=env, shaper=rest.shaper, bias=rest.bias,
        low=cutoff(devices["M3"], corner, rest.bias, folder), dv=hysteresis.dv,
        ratio=math.sqrt(m4.k / m3.k), square_law=math.sqrt(beta4 / beta3), m3=m3, m4=m4, rest=rest)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def table(devices, corners, env, target=None, folder=lut.FOLDER):
    """Lines of the threshold table at each corner."""
    lines = [f"{'corner':9s}{'V_H':>8s}{'V_SPH':>8s}{'bias':>8s}{'V_L':>8s}{'dV(4)':>8s}"
             f"{'sqrt(k4/k3)':>13s}{'sqrt(b4/b3)':>13s}" + (f"{'k4/k3 for dV':>14s}" if target else ""),
             f"{'':9s}{'V':>8s}{'V':>8s}{'V':>8s}{'V':>8s}{'mV':>8s}{'tables':>13s}{'square law':>13s}"]
    for corner in corners:
        found = thresholds(devices, corner, env, target, folder)
        line = (f"{corner.name:9s}{found.env:8.3f}{found.shaper:8.3f}{found.bias:8.3f}{found.low:8.3f}"
                f"{found.dv * 1e3:8.1f}{found.ratio:13.3f}{found.square_law:13.3f}")
        if target:
            line += f"{equation4(found.m3, found.m4, target).ratio:14.4f}"
        lines.append(line)
    return lines


# Section titles of sizes.toml, in the order of the cells
TITLES = {
    "askdemod_rectifier": "Rectifier: coupling, clamp, reference and peak detector",
    "askdemod_shaper":    "Shaper and self-sampled loop",
    "askdemod_driver":    "Load driver: inner rails, Schmitt inverter and protected output stage",
}


def sizes_text(cells, command, result):
    rule = "# " + "-" * 78
    lines = ["# " + "=" * 78, "# sizes.toml   askdemod device sizes", "# " + "=" * 78,
             f"# Generated by {command}; do not edit.",
             "# The shaper and its loop are sized for the smallest drawn box that meets",
             "# the targets of the spec at every locked corner, and the rectifier and the",
             "# driver keep the sizes that the spec fixes. w is the total width in um (all",
             "# fingers), l the length in um, ng the finger count and m the multiplier.",
             f"# Drawn box {result.drawn:.2f} um2, estimated {result.evaluation.estimate:.2f} um2, after "
             f"{result.evaluations} evaluations.",
             "", f'source = "{command}"']
    if sorted(cells) != sorted(TITLES):
        raise SizingError(f"the sized cells are {', '.join(sorted(cells))}, not {', '.join(TITLES)}")
    for cell, title in TITLES.items():
        lines += ["", rule, f"# {title}", rule]
        for name, device in cells[cell].items():
            lines += ["", f"[{cell}.{name}]", f'model = "{device["model"]}"']
            lines += [f"{key:<5} = {device[key]!r}" for key in ("w", "l", "ng", "m")]
    return "\n".join(lines) + "\n"


def size(options, echo=print):
    from tams.size import search, spec as targets    # both import this module

    wanted = targets.read(options.spec)
    if wanted.design != "askdemod":
        raise SizingError(f"{options.spec}: design {wanted.design!r} is not askdemod")
    problem = search.Problem(wanted, locked_corners(options.limits), options.tables)
    result = search.search(problem, options.jobs, echo=echo)
    command = f"tams size askdemod --spec {options.spec} --objective {options.objective}"
    text = sizes_text(search.table_of(wanted, result.shaper), command, result)
    Path(options.out).parent.mkdir(parents=True, exist_ok=True)
    Path(options.out).write_text(text)
    echo(f"wrote {options.out}: drawn box {result.drawn:.2f} um2")
    echo("")
    echo(f"{'corner':9s}{'V_L':>8s}{'margin':>8s}{'dV(4)':>8s}{'ripple':>9s}{'shaper':>8s}{'settle':>8s}"
         f"{'slew':>8s}{'I(M3)':>8s}{'C bias':>8s}")
    echo(f"{'':9s}{'V':>8s}{'mV':>8s}{'mV':>8s}{'(7)':>9s}{'ripple':>8s}{'us':>8s}{'mV/us':>8s}{'uA':>8s}{'fF':>8s}")
    for found in result.evaluation.figures:
        echo(f"{found.corner:9s}{found.low:8.3f}{found.margin * 1e3:8.1f}{found.dv * 1e3:8.1f}{found.ripple:9.5f}"
             f"{found.shaper_ripple:8.3f}{found.settling * 1e6:8.3f}{found.slew * 1e-3:8.1f}{found.current * 1e6:8.3f}"
             f"{found.capacitance * 1e15:8.1f}")


def main(argv=None):
    from tams.size import search, spec as targets    # both import this module

    parser = argparse.ArgumentParser(prog="tams size askdemod",
                                     description="Size askdemod for the smallest drawn box (--spec), or print "
                                                 "the shaper thresholds of equations (1) to (4) at the locked "
                                                 "corners.")
    parser.add_argument("--spec", help="sizer targets, such as specs/askdemod.toml; sizes the design")
    parser.add_argument("--objective", choices=("area",), default="area", help="quantity minimised (area)")
    parser.add_argument("--out", default=str(SIZES.relative_to(ROOT)),
                        help="sizes.toml written by --spec (default designs/askdemod/sizes.toml)")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1,
                        help="processes that evaluate candidates (default one a core)")
    parser.add_argument("--sizes", default=str(SIZES), help="sizes.toml (default designs/askdemod/sizes.toml)")
    parser.add_argument("--limits", default=str(LIMITS), help="locked limits file with the corners")
    parser.add_argument("--mark", type=float, default=1.75, help="mark envelope V_H in V (default 1.75)")
    parser.add_argument("--target", type=float, help="hysteresis dV in V for which the M4-to-M3 ratio is given")
    parser.add_argument("--tables", default=str(lut.FOLDER), help="table folder (default build/luts)")
    options = parser.parse_args(argv)
    try:
        if options.jobs < 1:
            raise SizingError("--jobs must be at least 1")
        if options.spec:
            size(options)
            return 0
        if options.target is not None and options.target <= 0:
            raise SizingError("--target must be a positive hysteresis in V")
        lines = table(shaper_devices(options.sizes), locked_corners(options.limits), options.mark,
                      options.target, options.tables)
    except (SizingError, lut.TableError, kit.KitError, sizes.SizeError, area.AreaError, search.SearchError,
            targets.SpecError) as error:
        print(f"tams size askdemod: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0

