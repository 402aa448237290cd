# ==============================================================================
# test_divider.py   ripple on bias: equation (7) against AC
# ==============================================================================

import re
from dataclasses import dataclass
from pathlib import Path

import pytest

from tams import kit, lut, moscap, ngspice, sizes
from tams.size import askdemod, divider

ROOT    = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "spice" / "askdemod_shaper.spice"
SIZES   = ROOT / "designs" / "askdemod" / "sizes.toml"

CORNER  = "typ"
TEMP    = 27.0
TYPICAL = askdemod.Corner("typ", CORNER, 3.3, TEMP)
VDD     = 3.3
ENV     = 2.0     # mark envelope level

# A space after a mark: env on the space level, bias still at its mark level
SPACE      = 1.55
SPACE_BIAS = 1.02

FREQUENCIES = {"low": 1e6, "carrier": 13.56e6, "high": 40e6}
TOLERANCE   = 0.15


@dataclass(frozen=True)
class Bench:
    env:    float
    bias:   float
    shaper: float
    loop:   float
    ripple: dict    # |v(bias) / v(env)| by name of FREQUENCIES


def deck(held, space=False):
    env = SPACE if space else ENV
    lines = [f"* askdemod_shaper: ripple from env to bias at {CORNER}, {TEMP:g} C, env {env:g} V",
             f".lib cornerMOShv.lib {kit.corner(CORNER)}",
             f".include {NETLIST}",
             f".temp {TEMP:g}",
             "",
             "* Vdd comes first so that vdd is the first node, which ngspice writes",
             "* as the scale of the operating-point plot.",
             f"Vdd     vdd    0      {VDD:g}",
             f"Venv    level  0      {env:g}",
             "Vripple env    level  dc 0 ac 1",
             "X1      env shaper vdd 0 askdemod_shaper",
             "Chold   shaper 0      1u" if held else "",
             "",
             "* bias has no DC path during a space. The inductor holds its level",
             "* and is an open circuit at the carrier (85 MOhm against 16 kOhm of M11).",
             f"Vbias   level2 0      {SPACE_BIAS:g}" if space else "",
             "Lbias   level2 x1.bias 10" if space else "",
             "",
             ".control",
             "set num_threads = 1",
             "set filetype = binary",
             "op",
             "write op.raw v(env) v(x1.bias) v(shaper) v(x1.loop)"]
    for name, frequency in FREQUENCIES.items():
        lines += [f"ac lin 1 {frequency:g} {frequency:g}",
                  f"let ripple_{name} = mag(v(x1.bias) / v(env))",
                  f"print ripple_{name}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, held=False, space=False):
    ngspice.run_deck(folder, "divider.sp", deck(held, space))

    vectors = ngspice.read_raw(folder / "op.raw", sweep="v(vdd)")
    voltages = {}
    for name in ("v(env)", "v(x1.bias)", "v(shaper)", "v(x1.loop)"):
        assert name in vectors, f"{folder / 'op.raw'} has no {name}"
        voltages[name] = float(vectors[name][0])

    log = (folder / "divider.log").read_text()
    ripple = {}
    for name in FREQUENCIES:
        found = re.search(rf"(?m)^ripple_{name}\s*=\s*(\S+)\s*$", log)
        assert found, f"{folder / 'divider.log'} has no ripple_{name} line"
        ripple[name] = float(found[1])
    return Bench(voltages["v(env)"], voltages["v(x1.bias)"], voltages["v(shaper)"], voltages["v(x1.loop)"], ripple)


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("divider"))


@pytest.fixture(scope="module")
def held(tmp_path_factory):
    """The same bench with shaper held at AC ground, as equation (7) assumes."""
    return simulate(tmp_path_factory.mktemp("held"), held=True)


def link_device_tables(folder):
    for model in kit.DEVICES:
        target = lut.table_path(lut.FOLDER, model, CORNER).resolve()
        lut.table_path(folder, model, CORNER).symlink_to(target)


@pytest.fixture(scope="module")
def space_held(tmp_path_factory):
    """A space with bias held on its mark level and shaper held at AC ground.

    M5 and M9 are off there, as equation (7) assumes.
    """
    return simulate(tmp_path_factory.mktemp("space_held"), held=True, space=True)


@pytest.fixture(scope="module")
def space(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("space"), space=True)


@pytest.fixture(scope="module")
def predicted_space(space):
    return divider.ripple_divider(askdemod.shaper_devices(SIZES), TYPICAL, space.env, space.bias, space.shaper)


@pytest.fixture(scope="module")
def predicted(bench):
    return divider.ripple_divider(askdemod.shaper_devices(SIZES), TYPICAL, bench.env, bench.bias, bench.shaper)


def report(label, found, expected):
    print(f"\n{label}: tables {found:.5f}, AC {expected:.5f}, {(found / expected - 1) * 100:+.1f} %")


# ------------------------------------------------------------------------------
# Netlist and operating point
# ------------------------------------------------------------------------------

def test_shaper_nodes_and_sizes_follow_the_netlist():
    devices = sizes.read(SIZES)[askdemod.CELL]
    found = {}
    for line in NETLIST.read_text().splitlines():
        words = line.split()
        if words and words[0].upper().startswith("XM"):
            found[words[0][1:].upper()] = words[1:]
    expected = askdemod.NODES | {askdemod.CAPACITOR: askdemod.CAPACITOR_NODES}
    assert sorted(found) == sorted(expected)
    for name, nodes in expected.items():
        device = devices[name]
        assert found[name][:4] == list(nodes), name
        assert found[name][4:] == [device["model"], f"w={device['w']:g}u", f"l={device['l']:g}u",
                                   f"ng={device['ng']}", f"m={device['m']}"], name


def test_loop_from_the_tables_matches_the_operating_point(bench, predicted):
    print(f"\noperating point: env {bench.env:.4f} V, bias {bench.bias:.4f} V, shaper {bench.shaper:.4f} V, "
          f"loop {bench.loop:.4f} V (tables {predicted.loop:.4f} V)")
    assert bench.env == pytest.approx(ENV, abs=1e-6)
    assert predicted.loop == pytest.approx(bench.loop, abs=0.01)


# ------------------------------------------------------------------------------
# Ripple against AC
# ------------------------------------------------------------------------------

@pytest.mark.xfail(strict=False, raises=AssertionError, reason="at 13.56 MHz the ripple on bias "
                   "is carried by the conductance of M5 from shaper (the second term of equation (5)), not by "
                   "the capacitances")
def test_divider_against_ac(bench, predicted):
    """Capacitive divider of the tables against the AC transfer at the carrier.

    The divider reads 0.0041 against 0.095 from AC at typ, 27 C, a factor of
    23 low. At the carrier M11 is 16 kOhm and M5 (1 / gm) about 0.3 MOhm from
    shaper, which swings 1.65 times env through M3, so the shaper term of
    equation (5) outweighs the capacitive term about twenty times.
    """
    print(f"\ncoupling {predicted.coupling * 1e15:.2f} fF, M11 {predicted.m11 * 1e15:.1f} fF, "
          f"other load {predicted.load * 1e15:.2f} fF")
    report("divider at 13.56 MHz", predicted.ratio, bench.ripple["carrier"])
    assert predicted.ratio == pytest.approx(bench.ripple["carrier"], rel=TOLERANCE)


@pytest.mark.xfail(strict=False, raises=AssertionError, reason="the bare form C_gs3 / (C_gs3 + C_M11) leaves "
                   "out the shaper term of equation (5), which dominates at 13.56 MHz")
def test_paper_form_against_ac(bench, predicted):
    """C_gs3 / (C_gs3 + C_M11) of the tables against the AC transfer at the carrier.

    The bare form reads 0.0034 against 0.095 from AC at typ, 27 C, 96 % (a
    factor of 28) low. Even as a capacitive divider it is 18 % below the
    divider that counts M3's gate-bulk part, M5's well and the other gates on
    bias.
    """
    print(f"\nC_gs3 {predicted.cgs3 * 1e15:.2f} fF, C_M11 {predicted.m11 * 1e15:.1f} fF")
    report("paper form at 13.56 MHz", predicted.paper, bench.ripple["carrier"])
    assert predicted.paper == pytest.approx(bench.ripple["carrier"], rel=TOLERANCE)


@pytest.mark.xfail(strict=False, raises=AssertionError, reason="M5's well sits on env, and its body "
                   "transconductance carries five times the capacitive ripple onto bias")
def test_divider_against_ac_with_shaper_held(bench, held, predicted):
    """Capacitive divider against AC with a 1 uF capacitor from shaper to vss.

    The capacitor leaves the operating point alone and holds shaper still at
    the carrier, as equation (7) assumes. AC still read 0.022 against the
    divider's 0.0041 at typ, 27 C. Adding M5's gmb from the tables (1.3 uS)
    to the divider by hand gives 0.021, so the rest is the body effect of M5.
    """
    assert (held.bias, held.shaper) == pytest.approx((bench.bias, bench.shaper), abs=1e-6)
    report("divider at 13.56 MHz, shaper held", predicted.ratio, held.ripple["carrier"])
    report("paper form at 13.56 MHz, shaper held", predicted.paper, held.ripple["carrier"])
    assert predicted.ratio == pytest.approx(held.ripple["carrier"], rel=TOLERANCE)


@pytest.mark.parametrize("state", ["mark", "space"])
def test_transfer_against_ac(request, state):
    """Equation (5) solved with the small-signal values of the tables, against AC.

    At typ, 27 C on the mark it read 9 % below AC at the carrier and within 5 %
    at 1 MHz and 40 MHz, and on the space within 5 % at all three. Junction
    capacitances and the transcapacitances of drain and source are not in the
    tables and are left out.
    """
    found = request.getfixturevalue("predicted" if state == "mark" else "predicted_space")
    simulated = request.getfixturevalue("bench" if state == "mark" else "space")
    for name, frequency in FREQUENCIES.items():
        report(f"transfer at {frequency / 1e6:g} MHz on the {state}", found.transfer(frequency),
               simulated.ripple[name])
    for name, frequency in FREQUENCIES.items():
        assert found.transfer(frequency) == pytest.approx(simulated.ripple[name], rel=TOLERANCE), name


def test_divider_against_ac_on_a_space(space, space_held, predicted_space):
    """The capacitive divider where M5 is off and shaper is held, as equation (7) assumes.

    At typ, 27 C on a 1.55 V space with bias at 1.02 V it read 7 % below AC,
    which keeps no junction capacitance (M5's drain on bias faces its well on
    env).
    """
    assert space_held.bias == pytest.approx(SPACE_BIAS, abs=1e-6)
    assert space.shaper < 0.05 and predicted_space.nodes["M5"][2] == "bias"
    print(f"\ncoupling {predicted_space.coupling * 1e15:.2f} fF, M11 {predicted_space.m11 * 1e15:.1f} fF, "
          f"other load {predicted_space.load * 1e15:.2f} fF")
    report("divider at 13.56 MHz on a space, shaper held", predicted_space.ratio, space_held.ripple["carrier"])
    assert predicted_space.ratio == pytest.approx(space_held.ripple["carrier"], rel=TOLERANCE)


@pytest.mark.xfail(strict=False, raises=AssertionError, reason="M3 is below threshold on a space, so C_gs3 is "
                   "little more than overlap, and the gate-bulk part over M3's well on env couples most")
def test_paper_form_against_ac_on_a_space(space_held, predicted_space):
    """C_gs3 / (C_gs3 + C_M11) on a space with shaper held; it read 71 % below AC at typ, 27 C."""
    report("paper form at 13.56 MHz on a space, shaper held", predicted_space.paper, space_held.ripple["carrier"])
    assert predicted_space.paper == pytest.approx(space_held.ripple["carrier"], rel=TOLERANCE)


# ------------------------------------------------------------------------------
# Table errors
# ------------------------------------------------------------------------------

def test_built_tables_cover_the_operating_point(bench):
    """M11 sits in accumulation at a normalised vgs of -bias, which make luts covers."""
    found = divider.ripple_divider(askdemod.shaper_devices(SIZES), TYPICAL, bench.env, bench.bias, bench.shaper)
    assert 0 < found.ratio < 1


@pytest.mark.parametrize("name, value, shown", [
    ("bias", 3.4, "= 3.4 V is outside the grid of sg13_hv_nmos"),
    ("temp", 130.0, "temp = 130 C is outside the grid of sg13_hv_nmos"),
])
def test_bias_outside_the_grid_is_an_error(bench, name, value, shown):
    point = {"temp": TEMP, "bias": bench.bias} | {name: value}
    with pytest.raises(lut.TableError, match=shown):
        divider.ripple_divider(askdemod.shaper_devices(SIZES), askdemod.Corner("typ", CORNER, 3.3, point["temp"]),
                               bench.env, point["bias"], bench.shaper)


def test_capacitor_outside_its_grid_is_an_error(bench, tmp_path):
    moscap.build(["sg13_hv_pmos"], [CORNER], "0:3.3", tmp_path, workers=1, echo=lambda line: None)
    link_device_tables(tmp_path)
    with pytest.raises(lut.TableError, match=r"vgs = -1\.\d+ V is outside the C\(V\) grid"):
        divider.ripple_divider(askdemod.shaper_devices(SIZES), TYPICAL, bench.env, bench.bias, bench.shaper, tmp_path)


@pytest.mark.parametrize("linked, shown", [
    (False, r"sg13_hv_nmos\.typ\.npz: no such table; run make luts"),
    (True, r"sg13_hv_pmos\.moscap\.typ\.npz: no such C\(V\) table; run make luts"),
])
def test_missing_table_is_an_error(bench, tmp_path, linked, shown):
    if linked:
        link_device_tables(tmp_path)
    with pytest.raises(lut.TableError, match=shown):
        divider.ripple_divider(askdemod.shaper_devices(SIZES), TYPICAL, bench.env, bench.bias, bench.shaper, tmp_path)
