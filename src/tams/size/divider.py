# ==============================================================================
# divider.py   carrier ripple from env to bias, equation (7)
# ==============================================================================
# Equation (7) of the paper takes the ripple on bias as the capacitive divider
# C_gs3 / (C_gs3 + C_M11). Every capacitance and conductance here is read from
# the device tables at the device's own bias, and a lookup outside a grid
# raises TableError.

import math
from dataclasses import dataclass, field

import numpy as np
from scipy import optimize

from tams import lut, moscap
from tams.size.askdemod import CAPACITOR, CAPACITOR_NODES, NODES, normalised, operating_point, operating_points

UNKNOWN = ("bias", "shaper", "loop")

# Loop node between M9 and M10, in V
LOOP_TOLERANCE = 1e-9


@dataclass(frozen=True)
class Divider:
    """Capacitances on bias in F, the loop voltage in V and every device's table point."""
    cgs3:     float
    coupling: float
    m11:      float
    load:     float
    loop:     float
    points:   dict = field(repr=False)
    nodes:    dict = field(repr=False)    # drain, gate, source, bulk as biased

    @property
    def ratio(self):
        return self.coupling / (self.coupling + self.m11 + self.load)

    @property
    def paper(self):
        return self.cgs3 / (self.cgs3 + self.m11)

    def transfer(self, frequency, node="bias"):
        """|v(node) / v(env)| of the small-signal shaper at frequency in Hz, node one of UNKNOWN.

        Unlike the divider this keeps the second term of equation (5), the
        conductance of M5 and M9 from shaper, which follows env through M3. It
        also keeps the body transconductance of M5, whose well is on env, and
        the loop through M9 and M10. Junction capacitances and the
        transcapacitances of drain and source are not in the tables and are
        left out.
        """
        omega = 2 * math.pi * frequency
        matrix = np.zeros((len(UNKNOWN), len(UNKNOWN)), dtype=complex)
        known = np.zeros(len(UNKNOWN), dtype=complex)
        drive = {"env": 1.0, "vss": 0.0}

        def flow(leaving, entering, gain, plus, minus):
            """A current gain (v(plus) - v(minus)) leaves one node and enters another."""
            for node, sign in ((leaving, 1), (entering, -1)):
                if node not in UNKNOWN:
                    continue
                row = UNKNOWN.index(node)
                for control, direction in ((plus, 1), (minus, -1)):
                    if control in UNKNOWN:
                        matrix[row, UNKNOWN.index(control)] += sign * direction * gain
                    else:
                        known[row] -= sign * direction * gain * drive[control]

        def capacitor(first, second, value):
            flow(first, second, 1j * omega * value, first, second)

        for name, (drain, gate, source, bulk) in self.nodes.items():
            point = self.points[name]
            flow(drain, source, point["gm"], gate, source)
            flow(drain, source, point["gds"], drain, source)
            flow(drain, source, point["gmb"], bulk, source)
            capacitor(gate, source, point["cgs"])
            capacitor(gate, drain, point["cgd"])
            capacitor(gate, bulk, point["cgg"] - point["cgs"] - point["cgd"])
        capacitor("bias", "vss", self.m11)

        solution = np.linalg.solve(matrix, known)
        return float(abs(solution[UNKNOWN.index(node)]))


def gate_capacitors(point, nodes):
    """(node, node, C) of the gate's capacitances to source, drain and bulk."""
    drain, gate, source, bulk = nodes
    return ((gate, source, point["cgs"]), (gate, drain, point["cgd"]),
            (gate, bulk, point["cgg"] - point["cgs"] - point["cgd"]))


def solve_loop(devices, corner, voltages, folder):
    """Voltage of loop at which M9 and M10 carry the same current."""
    def excess(loop):
        trial = voltages | {"loop": loop}
        return (operating_point(devices["M9"], corner, trial, NODES["M9"], folder, ("id",))["id"]
                - operating_point(devices["M10"], corner, trial, NODES["M10"], folder, ("id",))["id"])

    # M9 needs a gate at or above its source and M10 a drain at or above vss
    low, high = 0.0, min(voltages["bias"], voltages["shaper"])
    if not excess(low) > 0 > excess(high):
        raise lut.TableError(f"M9 and M10 do not balance with loop between {low:g} V and {high:g} V")
    return optimize.brentq(excess, low, high, xtol=LOOP_TOLERANCE)


def ripple_divider(devices, corner, v_env, v_bias, v_shaper, folder=lut.FOLDER):
    """Equation (7) divider of the shaper at one operating point, from the tables in folder.

    devices are those of tams.size.askdemod.shaper_devices, corner one of its Corner.
    """
    voltages = {"env": v_env, "bias": v_bias, "shaper": v_shaper, "vss": 0.0}
    voltages["loop"] = solve_loop(devices, corner, voltages, folder)
    points, nodes = operating_points(devices, corner, voltages, folder)

    # M11 sits in accumulation, with its gate above its well on vss, so its
    # normalised vgs is -bias. The C(V) table must reach below 0 V for it.
    capacitor = devices[CAPACITOR]
    vgs, _, _ = normalised(capacitor, voltages, CAPACITOR_NODES)
    m11 = moscap.load(capacitor.model, corner.process, folder).capacitance(
        vgs, capacitor.w, capacitor.l, corner.temp, capacitor.ng)

    # Every gate capacitance from bias to env couples, and every one from bias
    # to vss, shaper or loop loads, since equation (7) holds shaper still.
    # Junctions are left out because the tables do not hold them.
    coupling = load = 0.0
    for name in NODES:
        for first, second, value in gate_capacitors(points[name], nodes[name]):
            if "bias" not in (first, second) or first == second:
                continue
            other = second if first == "bias" else first
            if other == "env":
                coupling += value
            else:
                load += value
    return Divider(cgs3=points["M3"]["cgs"], coupling=coupling, m11=m11, load=load, loop=voltages["loop"],
                   points=points, nodes=nodes)
