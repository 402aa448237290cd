# ==============================================================================
# test_equation4.py   shaper thresholds from the tables against a sweep
# ==============================================================================

import tomllib

import pytest

from tams import lut
from tams.size import askdemod, sweep

MARK      = sweep.MARK
TOLERANCE = 0.040    # V, equation (4) against the sweep
LEVEL     = 0.015    # V, V_SPH, bias and V_L against the sweep

# Shaper of askdemod v0, on which the two size sets are built, so that they
# do not move with the sizer's output
V0 = {"M3":  {"w": 2.0,  "l": 0.5,  "ng": 1, "m": 1},
      "M4":  {"w": 0.3,  "l": 4.0,  "ng": 1, "m": 1},
      "M5":  {"w": 0.6,  "l": 0.5,  "ng": 1, "m": 1},
      "M9":  {"w": 0.3,  "l": 20.0, "ng": 1, "m": 1},
      "M10": {"w": 0.3,  "l": 20.0, "ng": 1, "m": 1},
      "M11": {"w": 20.0, "l": 10.0, "ng": 2, "m": 1}}

# Two size sets whose effective strengths at typ differ nine times, one each way
SETS = {
    "m3_nine_times_m4": V0 | {"M3": {"w": 0.89, "l": 0.5, "ng": 1, "m": 1}},
    "m4_nine_times_m3": V0 | {"M3": {"w": 0.3, "l": 1.0, "ng": 1, "m": 1},
                              "M4": {"w": 2.45, "l": 2.5, "ng": 1, "m": 1}},
}


def corner(name):
    return {corner.name: corner for corner in askdemod.locked_corners()}[name]


def resized(change):
    devices = askdemod.shaper_devices()
    for name, size in change.items():
        devices[name] = askdemod.Device(name, devices[name].model, size["w"] * size["m"], size["l"], size["ng"])
    return devices


@pytest.fixture(scope="module", params=SETS)
def case(request, tmp_path_factory):
    change = SETS[request.param]
    predicted = askdemod.thresholds(resized(change), corner("typ"), MARK)
    swept = sweep.run(tmp_path_factory.mktemp(request.param), change, corner("typ"), sweep.Sweep(mark=MARK))
    return request.param, predicted, swept


# ------------------------------------------------------------------------------
# Equation (4) against the sweep
# ------------------------------------------------------------------------------

def test_strengths_differ_nine_times(case):
    name, predicted, _ = case
    ratio = predicted.m3.k / predicted.m4.k
    assert ratio == pytest.approx(9 if name == "m3_nine_times_m4" else 1 / 9, rel=0.05)


def test_equation4_against_the_sweep(case):
    name, predicted, swept = case
    kept = askdemod.equation4(predicted.m3, predicted.m4).dv
    exchanged = askdemod.equation4(predicted.m4, predicted.m3).dv
    print(f"\n{name}: equation (4) {predicted.dv * 1e3:.1f} mV, sweep {swept['dv'] * 1e3:.1f} mV, "
          f"with the strengths exchanged {exchanged * 1e3:.1f} mV, square law sqrt(beta4/beta3) "
          f"{predicted.square_law:.3f} against {predicted.ratio:.3f} from the tables")
    assert TOLERANCE < abs(exchanged - kept) / 2
    assert abs(predicted.dv - swept["dv"]) < TOLERANCE, (
        f"equation (4) misses the sweep: {predicted.dv * 1e3:.1f} mV against {swept['dv'] * 1e3:.1f} mV")


def test_operating_point_against_the_sweep(case):
    _, predicted, swept = case
    assert predicted.shaper == pytest.approx(swept["vsph"], abs=LEVEL)
    assert predicted.bias == pytest.approx(swept["vbias"], abs=LEVEL)
    assert predicted.low == pytest.approx(swept["vl"], abs=LEVEL)


@pytest.mark.parametrize("name", [corner.name for corner in askdemod.locked_corners()])
def test_low_threshold_at_every_locked_corner(tmp_path, name):
    predicted = askdemod.thresholds(askdemod.shaper_devices(), corner(name), MARK)
    swept = sweep.run(tmp_path, corner=corner(name), sweep=sweep.Sweep(mark=MARK))
    print(f"\n{name}: V_L {predicted.low:.4f} V from equation (2), {swept['vl']:.4f} V from the sweep")
    assert predicted.low == pytest.approx(swept["vl"], abs=LEVEL)


# ------------------------------------------------------------------------------
# Equation (4) by hand
# ------------------------------------------------------------------------------

def test_equation4_takes_m3_first():
    strong, weak = askdemod.Strength(k=90e-6, overdrive=0.2), askdemod.Strength(k=10e-6, overdrive=0.6)
    assert askdemod.equation4(strong, weak).dv == pytest.approx(0.6 / 3)
    assert askdemod.equation4(weak, strong).dv == pytest.approx(0.2 * 3)


def test_ratio_for_a_target_hysteresis():
    m3, m4 = askdemod.Strength(k=90e-6, overdrive=0.2), askdemod.Strength(k=10e-6, overdrive=0.6)
    found = askdemod.equation4(m3, m4, target=0.15)
    assert found.ratio == pytest.approx((0.15 / 0.6) ** 2)
    assert askdemod.equation4(m3, m4).ratio is None
    resized_m3 = askdemod.Strength(k=m4.k / found.ratio, overdrive=0.2)
    assert askdemod.equation4(resized_m3, m4).dv == pytest.approx(0.15)


def test_device_below_threshold_has_no_strength():
    with pytest.raises(askdemod.SizingError, match="below threshold"):
        askdemod.strength({"vgs": 0.5, "vth": 0.6, "id": 1e-9})


# ------------------------------------------------------------------------------
# Tables and corners
# ------------------------------------------------------------------------------

def test_lookup_outside_the_grid_stops_the_solver():
    devices = resized({"M4": {"w": 0.3, "l": 30.0, "ng": 1, "m": 1}})
    with pytest.raises(lut.TableError, match="l = 30 um is outside the grid"):
        askdemod.thresholds(devices, corner("typ"), MARK)


def test_corners_are_the_locked_ones():
    entries = tomllib.loads(askdemod.LIMITS.read_text())["corner"]
    found = askdemod.locked_corners()
    assert [corner.name for corner in found] == [entry["name"] for entry in entries]
    assert [(corner.vdd, corner.temp) for corner in found] == [(entry["vdd"], entry["temp"]) for entry in entries]
    assert [corner.process for corner in found] == [{"tt": "typ"}.get(entry["process"], entry["process"])
                                                    for entry in entries]


@pytest.mark.parametrize("text, shown", [
    (None, "no such limits file"),
    ("[[corner]\nname = 1", "limits.toml"),
    ("[[spec]]\nname = 'x'\n", "holds no [[corner]] entry"),
    ("[[corner]]\nname = 'typ'\nprocess = 'tt'\nvdd = 3.3\n", "needs name, process, vdd and temp"),
    ("[[corner]]\nname = 'odd'\nprocess = 'nokit'\nvdd = 3.3\ntemp = 27\n", "unknown process 'nokit'"),
    ("[[corner]]\nname = 'odd'\nprocess = 'tt'\nvdd = 'high'\ntemp = 27\n", "must be numbers"),
])
def test_bad_limits_file_is_an_error(tmp_path, text, shown):
    path = tmp_path / "askdemod.limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(askdemod.SizingError, match=shown.replace("[", r"\[").replace("(", r"\(")):
        askdemod.locked_corners(path)
