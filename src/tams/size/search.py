# ==============================================================================
# search.py   area-minimised sizing of the askdemod shaper and loop
# ==============================================================================

import math
import multiprocessing
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize

from tams import area, kit, lut, sizes
from tams.size import askdemod, divider

CELL = askdemod.CELL

# M3 and M5 share one gate contact in the layout, so M5 takes M3's length.
SHARED_LENGTH = {"M5": "M3"}

# Shaper level on a space, where M3 sits below threshold and M4 holds shaper
# a few tens of mV above vss. The divider hardly depends on it.
SPACE_SHAPER = 0.01

# Settling of bias to 1 % of a step, in time constants
SETTLING_SPAN = math.log(100)

# Objective of a candidate that misses a constraint, as a multiple of the area
# limit, so that every such candidate ranks behind every one that meets them
PENALTY = 2.0

CONSTRAINTS = ("margin", "hysteresis_low", "hysteresis_high", "ripple", "shaper_ripple", "settling", "slew", "current",
               "area")


class SearchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Variables
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Variable:
    device:  str
    key:     str          # w, l or ng
    low:     float
    high:    float
    choices: tuple = ()   # finger counts, indexed by the variable


def variables(spec):
    found = []
    for device, bound in spec.bounds.items():
        for key in ("w", "l"):
            low, high = bound[key]
            if low < high and not (key == "l" and device in SHARED_LENGTH):
                found.append(Variable(device, key, low, high))
        if len(bound["ng"]) > 1:
            found.append(Variable(device, "ng", 0.0, len(bound["ng"]) - 1e-9, bound["ng"]))
    return found


def snap(value, grid, low, high):
    """Nearest multiple of grid to value, inside low to high."""
    steps = min(max(round(value / grid), math.ceil(low / grid - 1e-9)), math.floor(high / grid + 1e-9))
    return round(steps * grid, 6)


def encode(shaper, variables):
    """The point of the search space of {device: {w, l, ng}}; ng lands in the middle of its interval."""
    values = []
    for variable in variables:
        value = shaper[variable.device][variable.key]
        values.append(variable.choices.index(value) + 0.5 if variable.key == "ng" else value)
    return np.array(values)


def decode(vector, spec):
    """{device: sizes.toml entry} of the shaper for one point of the search space."""
    free = variables(spec)
    if len(vector) != len(free):
        raise SearchError(f"a point of the search has {len(vector)} values for {len(free)} variables")
    chosen = {(variable.device, variable.key): value for variable, value in zip(free, vector)}
    shaper = {}
    for device, bound in spec.bounds.items():
        index = chosen.get((device, "ng"), 0.0)
        fingers = bound["ng"][min(int(index), len(bound["ng"]) - 1)]
        entry = {"model": bound["model"], "ng": fingers, "m": 1}

        # The finger width is snapped, so that half of it lies on the
        # layout's grid as well.
        for key, step in (("w", fingers * spec.search.grid), ("l", spec.search.grid)):
            value = chosen.get((device, key), bound[key][0])
            entry[key] = snap(value, step, *bound[key])
        shaper[device] = entry
    for device, leader in SHARED_LENGTH.items():
        shaper[device]["l"] = shaper[leader]["l"]
    return {name: {key: shaper[name][key] for key in sizes.KEYS} for name in shaper}


def table_of(spec, shaper):
    """Whole sizes table: the fixed cells of the spec and the sized shaper."""
    cells = {cell: dict(devices) for cell, devices in spec.fixed.items()}
    cells[CELL] = shaper
    return cells


def shaper_devices(shaper):
    return {name: askdemod.Device(name, entry["model"], entry["w"] * entry["m"], entry["l"], entry["ng"] * entry["m"])
            for name, entry in shaper.items()}


# ------------------------------------------------------------------------------
# Figures at one corner
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Figures:
    corner:        str
    bias:          float    # V, on the mark
    low:           float    # V_L of equation (2), V
    margin:        float    # V_L above the space envelope, V
    dv:            float    # equation (4), V
    ripple:        float    # equation (7) divider on a space
    shaper_ripple: float    # |v(shaper) / v(env)| at the carrier on a mark
    settling:      float    # s, to 1 % of a step on a mark
    slew:          float    # V/s, of bias discharged by the loop alone on a mark
    current:       float    # A, through M3 on a mark
    capacitance:   float    # F on bias


def bias_conductance(points, nodes):
    """Small-signal conductance into bias at the rest point, env held."""
    unknown = ("bias", "shaper", "loop")
    matrix = np.zeros((3, 3))

    def flow(drain, source, gain, plus, minus):
        for node, sign in ((drain, 1), (source, -1)):
            if node in unknown:
                for control, direction in ((plus, 1), (minus, -1)):
                    if control in unknown:
                        matrix[unknown.index(node), unknown.index(control)] += sign * direction * gain

    for name, (drain, gate, source, bulk) in nodes.items():
        point = points[name]
        flow(drain, source, point["gm"], gate, source)
        flow(drain, source, point["gds"], drain, source)
        flow(drain, source, point["gmb"], bulk, source)
    injected = np.array([1.0, 0.0, 0.0])
    try:
        response = np.linalg.solve(matrix, injected)
    except np.linalg.LinAlgError:
        raise askdemod.SizingError("the shaper's conductance matrix is singular at rest") from None
    if not response[0] > 0:
        raise askdemod.SizingError("bias has no positive conductance at rest")
    return 1.0 / response[0]


def figures(devices, corner, level, carrier, folder=lut.FOLDER):
    found = askdemod.thresholds(devices, corner, level.mark, folder=folder)
    rest = found.rest

    space = divider.ripple_divider(devices, corner, level.space, rest.bias, SPACE_SHAPER, folder)
    capacitance = space.m11 + space.load + space.coupling

    on_mark = divider.ripple_divider(devices, corner, rest.env, rest.bias, rest.shaper, folder)

    voltages = {"env": rest.env, "shaper": rest.shaper, "bias": rest.bias, "loop": rest.loop, "vss": 0.0}
    nodes = {name: askdemod.oriented(devices[name], voltages, terminals)
             for name, terminals in askdemod.NODES.items()}
    conductance = bias_conductance(rest.points, nodes)

    return Figures(corner=corner.name, bias=rest.bias, low=found.low, margin=found.low - level.space,
                   dv=found.dv, ripple=space.ratio, shaper_ripple=on_mark.transfer(carrier, "shaper"),
                   settling=SETTLING_SPAN * capacitance / conductance,
                   slew=rest.points["M9"]["id"] / capacitance, current=rest.points["M3"]["id"],
                   capacitance=capacitance)


def violations(found, targets):
    """Each constraint of CONSTRAINTS except area at one corner, at most 0 where met."""
    bit = 1.0 / targets["data_rate"]
    return np.array([
        1 - found.margin / targets["mismatch_margin"],
        1 - found.dv / targets["hysteresis_min"],
        found.dv / targets["hysteresis_max"] - 1,
        found.ripple / targets["ripple_max"] - 1,
        found.shaper_ripple / targets["shaper_ripple_max"] - 1,
        found.settling / (targets["settling_max"] * bit) - 1,
        found.slew / targets["slew_max"] - 1,
        found.current / targets["current_max"] - 1,
    ])


# ------------------------------------------------------------------------------
# Evaluation of one candidate
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Evaluation:
    estimate:   float          # um2, bounding box of the top cell
    violation:  np.ndarray     # worst of each constraint over the corners
    figures:    tuple          # Figures at each corner, empty where one failed
    failure:    str = ""

    @property
    def feasible(self):
        return not self.failure and bool(np.all(self.violation <= 0))


class Problem:
    """The sizing problem of one spec, callable on a point of the search space."""

    def __init__(self, spec, corners, folder=lut.FOLDER, footprints=None, layout=area.LAYOUT):
        missing = [corner.name for corner in corners if corner.name not in spec.envelope]
        extra = sorted(set(spec.envelope) - {corner.name for corner in corners})
        if missing or extra:
            raise SearchError(f"{spec.path}: envelope levels must be given for exactly the locked corners "
                              f"({', '.join(corner.name for corner in corners)})")
        if sorted(spec.bounds) != sorted((*askdemod.NODES, askdemod.CAPACITOR)):
            raise SearchError(f"{spec.path}: [bounds] must hold exactly "
                              f"{', '.join((*askdemod.NODES, askdemod.CAPACITOR))}")
        if CELL in spec.fixed:
            raise SearchError(f"{spec.path}: {CELL} is sized, so it cannot be fixed")
        self.spec = spec
        self.corners = corners
        self.folder = folder
        self.footprints = footprints if isinstance(footprints, area.Footprints) else area.Footprints(
            footprints or area.FOOTPRINTS)
        self.layout = layout
        self.variables = variables(spec)

    def estimate(self, shaper):
        return area.estimate(table_of(self.spec, shaper), self.footprints, self.layout)[self.spec.design].area

    def evaluate(self, vector):
        shaper = decode(vector, self.spec)
        targets = self.spec.targets
        estimate = self.estimate(shaper)
        limit = targets["area_max"] * (1 - targets["estimate_error"] / 100)
        worst = np.full(len(CONSTRAINTS), -np.inf)
        worst[-1] = estimate / limit - 1

        if worst[-1] > 0:
            return Evaluation(estimate, worst, ())
        devices = shaper_devices(shaper)
        found = []
        for corner in self.corners:
            try:
                figure = figures(devices, corner, self.spec.envelope[corner.name], targets["carrier"], self.folder)
            except (askdemod.SizingError, lut.TableError, ValueError) as error:
                return Evaluation(estimate, worst, tuple(found), f"{corner.name}: {error}")
            found.append(figure)
            worst[:-1] = np.maximum(worst[:-1], violations(figure, targets))

            # The remaining corners cannot make a miss good
            if np.any(worst > 0):
                break
        return Evaluation(estimate, worst, tuple(found))

    def __call__(self, vector):
        result = self.evaluate(vector)
        if result.feasible:
            return result.estimate
        missed = 10.0 if result.failure else float(np.sum(np.maximum(result.violation, 0)))
        return self.spec.targets["area_max"] * (PENALTY + missed)


# ------------------------------------------------------------------------------
# Drawing in Magic
# ------------------------------------------------------------------------------

def draw(cells, layout, folder, magicrc):
    """Draw every cell of the design from a copy of its layout scripts; {cell: Box} of the GDS."""
    folder = Path(folder)
    scripts = folder / "designs" / Path(layout).parent.name / "layout"
    build = folder / "build"
    scripts.mkdir(parents=True)
    (build / "layout").mkdir(parents=True)
    for script in Path(layout).glob("*.tcl"):
        shutil.copy(script, scripts)
    (build / "layout" / "sizes.tcl").write_text(sizes.tcl(cells))

    names = [*cells, Path(layout).parent.name]
    for name in names:
        try:
            done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), str(scripts / f"{name}.tcl")],
                                  stdin=subprocess.DEVNULL, capture_output=True, text=True, cwd=folder,
                                  timeout=600)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise SearchError(f"magic could not draw {name}: {error}") from None
        if not (build / "gds" / f"{name}.gds").is_file():
            raise SearchError(f"magic drew no GDS of {name}: {(done.stdout + done.stderr)[-500:]}")
    return area.drawn(build / "gds", names)


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Result:
    shaper:      dict
    evaluation:  Evaluation
    drawn:       float          # um2
    evaluations: int
    ranked:      tuple          # (shaper, estimate, drawn) of every candidate drawn


def search(problem, jobs=1, magicrc=None, echo=print):
    spec = problem.spec
    settings = spec.search
    bounds = [(variable.low, variable.high) for variable in problem.variables]
    members = settings.population * len(bounds)
    total = members * (settings.generations + 1)
    echo(f"{len(bounds)} sizes, {members} members, {settings.generations} generations, "
         f"{total} evaluations, seed {settings.seed}")

    generation = 0

    def progress(intermediate_result):
        nonlocal generation
        generation += 1
        best = float(intermediate_result.fun)
        shown = f"{best:.1f} um2" if best < spec.targets["area_max"] * PENALTY else "none meets every constraint"
        echo(f"generation {generation}/{settings.generations}: {members * (generation + 1)}/{total} evaluated, "
             f"best {shown}")

    context = multiprocessing.get_context("fork")
    with context.Pool(jobs) if jobs > 1 else _Serial() as pool:
        found = optimize.differential_evolution(
            problem, bounds, seed=settings.seed, maxiter=settings.generations, popsize=settings.population,
            tol=0, atol=0, polish=False, init="latinhypercube", updating="deferred", workers=pool.map,
            x0=encode(spec.start, problem.variables), callback=progress)
    if found.nfev != total:
        raise SearchError(f"the search stopped after {found.nfev} of {total} evaluations")

    # The final population in the order of its objective, one member a sizing
    ranked, seen = [], set()
    for index in np.argsort(found.population_energies, kind="stable"):
        shaper = decode(found.population[index], spec)
        key = repr(shaper)
        if key in seen:
            continue
        seen.add(key)
        evaluation = problem.evaluate(found.population[index])
        if evaluation.feasible:
            ranked.append((shaper, evaluation))
        if len(ranked) == settings.candidates:
            break
    if not ranked:
        raise SearchError("no sizing meets every constraint at every corner; see the progress above")

    magicrc = magicrc or kit.magicrc()
    drawn = []
    for number, (shaper, evaluation) in enumerate(ranked, 1):
        with tempfile.TemporaryDirectory(prefix="tams-size-") as folder:
            boxes = draw(table_of(spec, shaper), problem.layout, folder, magicrc)
        box = boxes[spec.design].area
        echo(f"candidate {number}: estimate {evaluation.estimate:.2f} um2, drawn {box:.2f} um2")
        drawn.append((box, shaper, evaluation))
    box, shaper, evaluation = smallest(drawn)
    return Result(shaper, evaluation, box, int(found.nfev),
                  tuple((item[1], item[2].estimate, item[0]) for item in drawn))


def smallest(drawn):
    """The (box, ...) of least drawn box; of equal boxes, the first, which has the smaller estimate."""
    if not drawn:
        raise SearchError("no candidate was drawn")
    return min(drawn, key=lambda item: round(item[0], 4))


class _Serial:
    """A pool of one: map in this process."""

    def __enter__(self):
        return self

    def __exit__(self, *args):
        return False

    @staticmethod
    def map(function, values):
        return list(map(function, values))
