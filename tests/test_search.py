# ==============================================================================
# test_search.py   the askdemod sizer: variables, constraints and candidates
# ==============================================================================

import re
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from tams import area, kit, ngspice, sizes
from tams.size import askdemod, search, spec

ROOT    = Path(__file__).resolve().parents[1]
SPEC    = ROOT / "specs" / "askdemod.toml"
NETLIST = ROOT / "build" / "spice" / "askdemod_shaper.spice"
COMMAND = "tams size askdemod --spec specs/askdemod.toml --objective area"


@pytest.fixture(scope="module")
def wanted():
    return spec.read(SPEC)


@pytest.fixture(scope="module")
def problem(wanted):
    return search.Problem(wanted, askdemod.locked_corners())


def corner(name):
    return {corner.name: corner for corner in askdemod.locked_corners()}[name]


def committed_shaper():
    return sizes.read(askdemod.SIZES)[askdemod.CELL]


def vector_of(problem, shaper):
    return search.encode(shaper, problem.variables)


def figures(**changes):
    """Figures that meet every target of the committed spec with some room."""
    base = search.Figures(corner="typ", bias=1.0, low=1.65, margin=0.080, dv=0.100, ripple=0.005,
                          shaper_ripple=1.5, settling=1e-6, slew=0.2e6, current=2e-6, capacitance=4e-13)
    return replace(base, **changes)


# ------------------------------------------------------------------------------
# Variables
# ------------------------------------------------------------------------------

def test_decode_snaps_to_the_grid_and_shares_the_length(problem):
    shaper = committed_shaper()
    vector = vector_of(problem, shaper)
    index = {(variable.device, variable.key): number for number, variable in enumerate(problem.variables)}
    vector[index["M3", "w"]] = 1.234
    vector[index["M3", "l"]] = 0.777
    vector[index["M11", "w"]] = 10.03
    vector[index["M11", "ng"]] = 1.5
    found = search.decode(vector, problem.spec)
    assert (found["M3"]["w"], found["M3"]["l"]) == (1.25, 0.8)
    assert found["M5"]["l"] == found["M3"]["l"]
    assert (found["M11"]["w"], found["M11"]["ng"]) == (10.0, 2)
    assert found["M9"]["w"] == 0.3


def test_decode_stays_inside_the_bounds(problem):
    vector = np.array([variable.high + 5 for variable in problem.variables])
    found = search.decode(vector, problem.spec)
    for device, bound in problem.spec.bounds.items():
        for key in ("w", "l"):
            low, high = bound[key]
            assert low <= found[device][key] <= high


def test_decode_of_a_short_point_fails(problem):
    with pytest.raises(search.SearchError, match="values for"):
        search.decode(np.zeros(len(problem.variables) - 1), problem.spec)


def test_committed_sizes_are_a_point_of_the_search(problem):
    shaper = committed_shaper()
    assert search.decode(vector_of(problem, shaper), problem.spec) == shaper


# ------------------------------------------------------------------------------
# Constraints
# ------------------------------------------------------------------------------

def test_committed_sizes_meet_every_constraint(problem):
    found = problem.evaluate(vector_of(problem, committed_shaper()))
    assert found.feasible, found
    assert [figure.corner for figure in found.figures] == [corner.name for corner in askdemod.locked_corners()]
    assert found.estimate == pytest.approx(area.estimate(askdemod.SIZES)["askdemod"].area)


# Each target, with a figure just inside and just outside it
LIMITS = [
    ("margin",          "margin",        0.060,       -1),
    ("hysteresis_low",  "dv",            0.050,       -1),
    ("hysteresis_high", "dv",            0.150,       +1),
    ("ripple",          "ripple",        0.01,        +1),
    ("shaper_ripple",   "shaper_ripple", 1.76,        +1),
    ("settling",        "settling",      2 / 240e3,   +1),
    ("slew",            "slew",          0.23e6,      +1),
    ("current",         "current",       20e-6,       +1),
]


@pytest.mark.parametrize("name, field, limit, sense", LIMITS)
def test_figure_just_past_its_target_misses(wanted, name, field, limit, sense):
    row = search.CONSTRAINTS.index(name)
    inside = search.violations(figures(**{field: limit * (1 - sense * 0.01)}), wanted.targets)
    outside = search.violations(figures(**{field: limit * (1 + sense * 0.01)}), wanted.targets)
    assert inside[row] < 0 < outside[row]


def test_area_just_past_the_limit_less_the_error_misses(problem, monkeypatch):
    limit = 4000 * (1 - 0.01)
    monkeypatch.setattr(search, "figures", lambda *args: figures())
    for estimate, met in ((limit - 1, True), (limit + 1, False)):
        monkeypatch.setattr(problem, "estimate", lambda shaper, value=estimate: value)
        found = problem.evaluate(vector_of(problem, committed_shaper()))
        assert found.feasible is met


@pytest.mark.parametrize("order", ["tight_margin_first", "tight_ripple_first"])
def test_worst_corner_in_both_orders(problem, monkeypatch, order):
    tight_margin = figures(margin=0.065, ripple=0.004)
    tight_ripple = figures(margin=0.090, ripple=0.0095)
    first, second = (tight_margin, tight_ripple) if order == "tight_margin_first" else (tight_ripple, tight_margin)
    sequence = iter([first, second, first, second, first])
    monkeypatch.setattr(search, "figures", lambda *args: next(sequence))

    found = problem.evaluate(vector_of(problem, committed_shaper()))
    assert found.feasible
    assert found.violation[search.CONSTRAINTS.index("margin")] == pytest.approx(1 - 0.065 / 0.060)
    assert found.violation[search.CONSTRAINTS.index("ripple")] == pytest.approx(0.0095 / 0.01 - 1)


def test_miss_at_one_corner_ends_the_candidate(problem, monkeypatch):
    def sequence():
        return iter([figures(), figures(margin=0.040), figures()])

    calls = sequence()
    monkeypatch.setattr(search, "figures", lambda *args: next(calls))
    found = problem.evaluate(vector_of(problem, committed_shaper()))
    assert not found.feasible and len(found.figures) == 2

    calls = sequence()
    assert problem(vector_of(problem, committed_shaper())) > 4000 * search.PENALTY


def test_corner_without_an_operating_point_is_a_miss(problem, monkeypatch):
    def unsolved(*args):
        raise askdemod.SizingError("no balanced operating point")

    monkeypatch.setattr(search, "figures", unsolved)
    found = problem.evaluate(vector_of(problem, committed_shaper()))
    assert not found.feasible and "no balanced operating point" in found.failure
    assert problem(vector_of(problem, committed_shaper())) >= 4000 * (search.PENALTY + 10)


# ------------------------------------------------------------------------------
# Candidates
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("boxes, kept", [
    ((1400.0, 1390.0, 1410.0), "second"),
    ((1390.0, 1400.0, 1410.0), "first"),
    ((1410.0, 1400.0, 1390.0), "third"),
    ((1400.0, 1400.0, 1410.0), "first"),
])
def test_smallest_drawn_box_is_kept(boxes, kept):
    names = ("first", "second", "third")
    assert search.smallest(list(zip(boxes, names)))[1] == kept


def test_no_drawn_candidate_is_an_error():
    with pytest.raises(search.SearchError, match="no candidate"):
        search.smallest([])


# ------------------------------------------------------------------------------
# Conductance of bias, by hand
# ------------------------------------------------------------------------------

def point(gm=0.0, gds=0.0, gmb=0.0):
    return {"gm": gm, "gds": gds, "gmb": gmb}


def test_diode_on_bias_by_hand():
    nodes = {"M5": ("bias", "bias", "vss", "vss"), "M9": ("shaper", "vss", "vss", "vss"),
             "M10": ("loop", "vss", "vss", "vss")}
    points = {"M5": point(gm=2e-6, gds=1e-7, gmb=5e-7), "M9": point(gds=1e-9), "M10": point(gds=1e-9)}
    assert search.bias_conductance(points, nodes) == pytest.approx(2.1e-6)


def test_two_conductances_in_series_by_hand():
    nodes = {"M5": ("bias", "vss", "shaper", "vss"), "M9": ("shaper", "vss", "vss", "vss"),
             "M10": ("loop", "vss", "vss", "vss")}
    points = {"M5": point(gds=3e-6), "M9": point(gds=1e-6), "M10": point(gds=1e-9)}
    assert search.bias_conductance(points, nodes) == pytest.approx(3e-6 * 1e-6 / 4e-6)


def test_bias_without_a_path_is_an_error():
    nodes = {"M9": ("shaper", "vss", "vss", "vss"), "M10": ("loop", "vss", "vss", "vss")}
    points = {"M9": point(gds=1e-6), "M10": point(gds=1e-6)}
    with pytest.raises(askdemod.SizingError, match="singular"):
        search.bias_conductance(points, nodes)


# ------------------------------------------------------------------------------
# Conductance and current against ngspice
# ------------------------------------------------------------------------------

def rest_deck(mark, rest, carrier=None):
    """With carrier, env carries a 1 V ripple at that frequency in place of the current into bias."""
    return "\n".join([
        f"* askdemod_shaper at rest on a {mark:g} V mark at typ: conductance into bias and current from env",
        f".lib cornerMOShv.lib {kit.corner('typ')}",
        f".include {NETLIST}",
        ".temp 27",
        "",
        "Vdd   vdd  0  3.3",
        f"Venv  env  0  dc {mark:g} ac {0 if carrier is None else 1}",
        "X1    env shaper vdd 0 askdemod_shaper",
        f"Iinj  0 x1.bias  dc 0 ac {1 if carrier is None else 0}",
        f".nodeset v(shaper)={rest.shaper:.4f} v(x1.bias)={rest.bias:.4f} v(x1.loop)={rest.loop:.4f}",
        "",
        ".control",
        "set num_threads = 1",
        "op",
        "let supply = -i(venv)",
        "let bias = v(x1.bias)",
        "print supply bias",
        "ac lin 1 1 1" if carrier is None else f"ac lin 1 {carrier:g} {carrier:g}",
        "let conductance = 1 / real(v(x1.bias))",
        "let ripple = mag(v(shaper))",
        "print conductance ripple",
        ".endc",
        ".end",
    ]) + "\n"


def printed(log, name):
    found = re.search(rf"(?m)^{name}\s*=\s*(\S+)\s*$", log)
    assert found, f"the log has no {name} line"
    return float(found[1])


def test_conductance_and_current_against_ngspice(tmp_path, wanted):
    devices = search.shaper_devices(committed_shaper())
    level = wanted.envelope["typ"]
    rest = askdemod.mark(devices, corner("typ"), level.mark)
    found = search.figures(devices, corner("typ"), level, wanted.targets["carrier"])

    ngspice.run_deck(tmp_path, "rest.sp", rest_deck(level.mark, rest))
    log = (tmp_path / "rest.log").read_text()
    conductance = found.capacitance / found.settling * search.SETTLING_SPAN
    simulated = printed(log, "conductance")
    print(f"\nbias {rest.bias:.4f} V against {printed(log, 'bias'):.4f} V, conductance "
          f"{conductance * 1e6:.3f} uS against {simulated * 1e6:.3f} uS, current {found.current * 1e6:.3f} uA "
          f"against {printed(log, 'supply') * 1e6:.3f} uA")
    assert rest.bias == pytest.approx(printed(log, "bias"), abs=0.015)
    assert conductance == pytest.approx(simulated, rel=0.25)
    assert found.current == pytest.approx(printed(log, "supply"), rel=0.10)


def test_shaper_ripple_against_ngspice(tmp_path, wanted):
    devices = search.shaper_devices(committed_shaper())
    level = wanted.envelope["typ"]
    rest = askdemod.mark(devices, corner("typ"), level.mark)
    found = search.figures(devices, corner("typ"), level, wanted.targets["carrier"])

    ngspice.run_deck(tmp_path, "ripple.sp", rest_deck(level.mark, rest, wanted.targets["carrier"]))
    simulated = printed((tmp_path / "ripple.log").read_text(), "ripple")
    print(f"\nshaper ripple at the carrier {found.shaper_ripple:.3f} against {simulated:.3f} from AC")
    assert found.shaper_ripple == pytest.approx(simulated, rel=0.15)


# ------------------------------------------------------------------------------
# sizes.toml
# ------------------------------------------------------------------------------

def test_written_sizes_read_back(tmp_path, wanted):
    table = search.table_of(wanted, committed_shaper())
    result = SimpleNamespace(drawn=1234.5, evaluations=12, evaluation=SimpleNamespace(estimate=1234.5))
    path = tmp_path / "sizes.toml"
    path.write_text(askdemod.sizes_text(table, COMMAND, result))
    assert sizes.read(path) == table
    assert f"Generated by {COMMAND}" in path.read_text()


def test_committed_sizes_name_their_command():
    head = askdemod.SIZES.read_text().splitlines()[:12]
    assert any(f"Generated by {COMMAND}; do not edit." in line for line in head)


def test_missing_cell_cannot_be_written(wanted):
    table = search.table_of(wanted, committed_shaper())
    del table["askdemod_driver"]
    result = SimpleNamespace(drawn=1.0, evaluations=1, evaluation=SimpleNamespace(estimate=1.0))
    with pytest.raises(askdemod.SizingError, match="sized cells"):
        askdemod.sizes_text(table, COMMAND, result)
