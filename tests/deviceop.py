# ==============================================================================
# deviceop.py   direct ngspice operating points for table cross-checks
# ==============================================================================

import math
import re

from tams import kit, ngspice

# Gate step of the central difference that stands in for gm
STEP = 2e-3


def simulate(folder, corner, temp, points):
    """id and gm of each point from its own instance, by drain current and a central difference.

    points holds dicts with device, vgs, vds, vbs (polarity-normalised, V), w and
    l (um) and ng. id is the current into the drain source, so it does not
    come from the model's operating-point outputs.
    """
    lines = [f"* direct operating points at {corner}, {temp:g} C",
             f".lib cornerMOShv.lib {kit.corner(corner)}", f".temp {temp:g}"]
    for index, point in enumerate(points):
        sign = kit.device(point["device"]).polarity
        for shift, label in ((0.0, "c"), (STEP, "u"), (-STEP, "d")):
            name = f"{index}{label}"
            lines += [f"Vg{name} g{name} 0 {sign * (point['vgs'] + shift):.9g}",
                      f"Vd{name} d{name} 0 {sign * point['vds']:.9g}",
                      f"Vb{name} b{name} 0 {sign * point['vbs']:.9g}",
                      f"X{name} d{name} g{name} 0 b{name} {point['device']} "
                      f"w={point['w']:.9g}u l={point['l']:.9g}u ng={point.get('ng', 1)}"]
    lines += [".control", "set num_threads = 1", "op"]
    lines += [f"print i(vd{index}{label})" for index in range(len(points)) for label in "cud"]
    lines += [".endc", ".end"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "op.sp").write_text("\n".join(lines) + "\n")
    ngspice.run(folder, "op.sp")

    log = (folder / "op.log").read_text()
    current = {match[1]: float(match[2]) for match in
               re.finditer(r"(?m)^i\(vd(\d+[cud])\)\s*=\s*(\S+)", log)}
    results = []
    for index, point in enumerate(points):
        sign = kit.device(point["device"]).polarity
        drain = {label: -sign * current[f"{index}{label}"] for label in "cud"}
        results.append({"id": drain["c"], "gm": (drain["u"] - drain["d"]) / (2 * STEP)})
    return results


def relative(found, expected):
    return abs(found - expected) / abs(expected) if expected else math.inf
