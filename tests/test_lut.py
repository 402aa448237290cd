# ==============================================================================
# test_lut.py   device tables: builder, lookup and cross-checks
# ==============================================================================

import json
import math
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

import deviceop
from tams import kit, lut

ROOT   = Path(__file__).resolve().parents[1]
SMALL  = ROOT / "tests" / "cases" / "lut" / "small_grid.toml"
LIMITS = tomllib.loads((ROOT / "signoff" / "askdemod.limits.toml").read_text())

# Off-grid points of the cross-check: (vgs, vds, vbs, w, l) and the tolerance
# on id and gm. The tables hold within 2 % in strong inversion and within 6 %
# just above threshold, where the 0.3 V to 0.6 V steps of vbs tell.
STRONG   = ((1.37, 1.43, -0.37, 2.1, 1.7), 0.02)
MODERATE = ((0.93, 0.77, -0.37, 0.9, 0.7), 0.06)


def tams(*arguments, environment=None):
    return subprocess.run([sys.executable, "-m", "tams.cli", *arguments], capture_output=True, text=True,
                          env=environment)


def one_error_line(result, *words):
    assert result.returncode != 0
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1, result.stderr
    for word in words:
        assert word in lines[0]
    return lines[0]


@pytest.fixture(scope="module")
def small(tmp_path_factory):
    folder = tmp_path_factory.mktemp("small")
    lut.build(["sg13_hv_nmos", "sg13_hv_pmos"], ["typ"], SMALL, folder, workers=2, echo=lambda line: None)
    return folder


# ------------------------------------------------------------------------------
# Builder on a small grid
# ------------------------------------------------------------------------------

def test_small_tables_hold_single_precision_values_on_the_grid(small):
    grid = lut.read_grid(SMALL)
    for device in ("sg13_hv_nmos", "sg13_hv_pmos"):
        table = lut.Table(lut.table_path(small, device, "typ"))
        assert table.values.dtype == np.float32
        assert table.values.shape == (9, 2, 2, 2, 2, 3, 4)
        for name in lut.AXES:
            assert np.array_equal(table.axes[name], grid.axis(name))
    assert not list(small.glob("*.partial"))
    assert not list((small / "run").rglob("*.raw"))


def test_currents_rise_with_gate_voltage_for_both_polarities(small):
    for device in ("sg13_hv_nmos", "sg13_hv_pmos"):
        table = lut.Table(lut.table_path(small, device, "typ"))
        current = table.values[0, 0, 0, 0, 1, 2]
        assert np.all(np.diff(current) > 0)
        assert current[-1] > 1e-6


def test_one_process_a_length_and_temperature_gives_the_same_tables(small, tmp_path):
    lut.build(["sg13_hv_nmos", "sg13_hv_pmos"], ["typ"], SMALL, tmp_path, workers=2, split="length",
              echo=lambda line: None)
    assert len(list((tmp_path / "run" / "typ").glob("l*_t*"))) == 4
    for device in ("sg13_hv_nmos", "sg13_hv_pmos"):
        changed = lut.Table(lut.table_path(small, device, "typ")).values
        loaded = lut.Table(lut.table_path(tmp_path, device, "typ")).values
        np.testing.assert_allclose(changed, loaded, rtol=1e-6, atol=1e-18)


def test_lookup_at_a_grid_point_returns_the_stored_values(small):
    table = lut.Table(lut.table_path(small, "sg13_hv_pmos", "typ"))
    point = table.lookup(vgs=1.0, vds=0.5, vbs=-0.6, w=2.0, l=0.5, temp=125)
    for row, quantity in enumerate(lut.QUANTITIES):
        assert point[quantity] == pytest.approx(float(table.values[row, 1, 0, 1, 0, 1, 2]), rel=1e-6)


def test_derived_figures_by_hand(small):
    table = lut.Table(lut.table_path(small, "sg13_hv_nmos", "typ"))
    stored = dict(zip(lut.QUANTITIES, table.values[:, 0, 1, 0, 1, 2, 3].astype(float)))
    point = table.lookup(vgs=1.5, vds=1.0, vbs=0.0, w=1.0, l=1.0, temp=27)
    assert point["ft"] == pytest.approx(stored["gm"] / (2 * 3.141592653589793 * stored["cgg"]), rel=1e-6)
    assert point["gm_gds"] == pytest.approx(stored["gm"] / stored["gds"], rel=1e-6)
    assert point["gm_id"] == pytest.approx(stored["gm"] / stored["id"], rel=1e-6)


def test_fingers_share_the_width(small):
    table = lut.Table(lut.table_path(small, "sg13_hv_nmos", "typ"))
    single = table.lookup(vgs=1.2, vds=0.7, vbs=-0.2, w=1.4, l=0.7, temp=60)
    split = table.lookup(vgs=1.2, vds=0.7, vbs=-0.2, w=2.8, l=0.7, temp=60, ng=2)
    for quantity in lut.EXTENSIVE:
        assert split[quantity] == pytest.approx(2 * single[quantity], rel=1e-9)
    assert split["vth"] == pytest.approx(single["vth"], rel=1e-9)


def test_lookup_takes_arrays(small):
    table = lut.Table(lut.table_path(small, "sg13_hv_nmos", "typ"))
    gates = np.array([0.7, 1.1, 1.4])
    together = table.lookup(vgs=gates, vds=0.8, vbs=0, w=1.5, l=0.8, temp=27)
    for index, gate in enumerate(gates):
        alone = table.lookup(vgs=gate, vds=0.8, vbs=0, w=1.5, l=0.8, temp=27)
        assert together["id"][index] == pytest.approx(alone["id"], rel=1e-12)


def test_fewer_quantities_equal_the_whole_lookup(small):
    table = lut.Table(lut.table_path(small, "sg13_hv_pmos", "typ"))
    point = dict(vgs=np.array([0.8, 1.3]), vds=0.6, vbs=-0.2, w=[1.2, 3.6], l=[0.6, 0.9], temp=50, ng=[1, 2])
    whole = table.lookup(**point)
    for quantities in (("id",), ("vth", "cgg", "id")):
        part = table.lookup(**point, quantities=quantities)
        assert sorted(part) == sorted(quantities)
        for name in quantities:
            assert part[name] == pytest.approx(whole[name], rel=1e-12)


@pytest.mark.parametrize("quantities", [(), ("id", "charge")])
def test_unknown_or_no_quantity_is_an_error(small, quantities):
    table = lut.Table(lut.table_path(small, "sg13_hv_nmos", "typ"))
    with pytest.raises(lut.TableError, match="no quantity"):
        table.lookup(vgs=1.0, vds=0.5, vbs=0, w=1.5, l=0.7, temp=27, quantities=quantities)


@pytest.mark.parametrize("axis, value, shown", [
    ("vgs", 1.6, "vgs = 1.6 V"), ("vgs", -0.1, "vgs = -0.1 V"),
    ("vds", 1.01, "vds = 1.01 V"), ("vds", -0.01, "vds = -0.01 V"),
    ("vbs", 0.05, "vbs = 0.05 V"), ("vbs", -0.7, "vbs = -0.7 V"),
    ("w", 2.1, "w = 2.1 um"), ("w", 0.9, "w = 0.9 um"),
    ("l", 1.1, "l = 1.1 um"), ("l", 0.45, "l = 0.45 um"),
    ("temp", 126, "temp = 126 C"), ("temp", 26, "temp = 26 C"),
])
def test_point_outside_the_grid_is_an_error(small, axis, value, shown):
    table = lut.Table(lut.table_path(small, "sg13_hv_nmos", "typ"))
    point = {"vgs": 1.0, "vds": 0.5, "vbs": -0.3, "w": 1.5, "l": 0.7, "temp": 50} | {axis: value}
    with pytest.raises(lut.TableError) as error:
        table.lookup(**point)
    assert shown in str(error.value)
    assert "outside the grid" in str(error.value)


def test_lookup_rejects_a_broken_finger_count(small):
    table = lut.Table(lut.table_path(small, "sg13_hv_nmos", "typ"))
    with pytest.raises(lut.TableError, match="ng"):
        table.lookup(vgs=1.0, vds=0.5, vbs=0, w=1.5, l=0.7, temp=27, ng=1.5)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_unknown_device_is_one_error_line(tmp_path):
    one_error_line(tams("lut", "sg13_hv_nmos", "sg13_hv_xmos", "--out", str(tmp_path)), "sg13_hv_xmos")
    assert not list(tmp_path.glob("*.npz"))


def test_unknown_corner_is_one_error_line(tmp_path):
    one_error_line(tams("lut", "sg13_hv_nmos", "--corners", "typ,nokit", "--out", str(tmp_path)), "nokit")
    assert not list(tmp_path.glob("*.npz"))


def test_grid_beyond_the_rating_is_one_error_line(tmp_path):
    grid = tmp_path / "grid.toml"
    grid.write_text(SMALL.read_text().replace("stop = 1.5", "stop = 3.5"))
    one_error_line(tams("lut", "sg13_hv_pmos", "--grid", str(grid), "--out", str(tmp_path)),
                   "vgs reaches 3.5 V", "3.3 V rating")


@pytest.mark.parametrize("change, words", [
    (("step = 0.5 }\nvds", "step = 0.4 }\nvds"), "does not divide"),
    (("l    = [0.5, 1.0]", "l    = [1.0, 0.5]"), "l must rise"),
    (("w    = [1.0, 2.0]\n", ""), "exactly the keys"),
    (("temp = [27.0, 125.0]", "temp = [27.0, hot]"), "not a TOML file"),
    (("vbs  = [-0.6, 0.0]", "vbs  = [-0.6, 0.3]"), "forward-bias"),
])
def test_garbled_grid_is_one_error_line(tmp_path, change, words):
    grid = tmp_path / "grid.toml"
    grid.write_text(SMALL.read_text().replace(*change))
    assert grid.read_text() != SMALL.read_text()
    one_error_line(tams("lut", "sg13_hv_nmos", "--grid", str(grid), "--out", str(tmp_path)), words)


def test_missing_table_is_an_error(tmp_path):
    with pytest.raises(lut.TableError, match="no such table"):
        lut.Table(tmp_path / "sg13_hv_nmos.typ.npz")


def test_truncated_table_is_an_error(small, tmp_path):
    blob = lut.table_path(small, "sg13_hv_nmos", "typ").read_bytes()
    cut = tmp_path / "sg13_hv_nmos.typ.npz"
    cut.write_bytes(blob[:len(blob) // 2])
    with pytest.raises(lut.TableError, match="damaged or truncated"):
        lut.Table(cut)


def test_table_of_another_version_is_an_error(small, tmp_path):
    with np.load(lut.table_path(small, "sg13_hv_nmos", "typ")) as archive:
        arrays = {name: archive[name] for name in archive.files}
    meta = json.loads(str(arrays["meta"]))
    for changed in ({"format": lut.FORMAT + 1}, {"tams": "0.0.1"}):
        arrays["meta"] = np.array(json.dumps(meta | changed))
        other = tmp_path / "sg13_hv_nmos.typ.npz"
        with open(other, "wb") as handle:
            np.savez(handle, **arrays)
        with pytest.raises(lut.TableError, match="built by tams"):
            lut.Table(other)


def test_table_in_double_precision_is_an_error(small, tmp_path):
    with np.load(lut.table_path(small, "sg13_hv_nmos", "typ")) as archive:
        arrays = {name: archive[name] for name in archive.files}
    arrays["values"] = arrays["values"].astype(np.float64)
    other = tmp_path / "sg13_hv_nmos.typ.npz"
    with open(other, "wb") as handle:
        np.savez(handle, **arrays)
    with pytest.raises(lut.TableError, match="expected float32"):
        lut.Table(other)


def broken_tables(small, folder, damage):
    """A copy of the small nmos table at typ, changed by damage(arrays) or cut short where damage is None."""
    folder.mkdir(exist_ok=True)
    source = lut.table_path(small, "sg13_hv_nmos", "typ")
    target = lut.table_path(folder, "sg13_hv_nmos", "typ")
    if damage is None:
        target.write_bytes(source.read_bytes()[:-1000])
        return folder
    with np.load(source) as archive:
        arrays = {name: archive[name] for name in archive.files}
    damage(arrays)
    with open(target, "wb") as handle:
        np.savez(handle, **arrays)
    return folder


def other_version(arrays):
    arrays["meta"] = np.array(json.dumps(json.loads(str(arrays["meta"])) | {"tams": "0.0.1"}))


@pytest.mark.parametrize("damage, words", [
    ("missing", "no such table"),
    (None, "damaged or truncated"),
    (other_version, "built by tams 0.0.1"),
    (lambda arrays: arrays.pop("vgs"), "no array 'vgs'"),
])
def test_lookup_command_on_a_bad_table_is_one_error_line(small, tmp_path, damage, words):
    folder = tmp_path / "tables"
    if damage == "missing":
        folder.mkdir()
    else:
        broken_tables(small, folder, damage)
    result = tams("lookup", "sg13_hv_nmos", "--corner", "typ", "--temp", "27", "--vgs", "1", "--vds", "0.5",
                  "--w", "1", "--l", "0.7", "--tables", str(folder))
    one_error_line(result, words)
    assert not result.stdout


def test_lookup_command_outside_the_grid_is_one_error_line(small):
    result = tams("lookup", "sg13_hv_nmos", "--corner", "typ", "--temp", "27", "--vgs", "1", "--vds", "0.5",
                  "--w", "1", "--l", "0.3", "--tables", str(small))
    one_error_line(result, "l = 0.3 um is outside the grid")


def test_lookup_command_prints_what_the_table_gives(small):
    result = tams("lookup", "sg13_hv_pmos", "--corner", "typ", "--temp", "60", "--vgs", "1.1", "--vds", "0.6",
                  "--vbs", "-0.2", "--w", "3", "--l", "0.8", "--ng", "2", "--tables", str(small))
    assert result.returncode == 0, result.stderr
    printed = {line.split()[0]: float(line.split()[1]) for line in result.stdout.splitlines()}
    expected = lut.Table(lut.table_path(small, "sg13_hv_pmos", "typ")).lookup(1.1, 0.6, -0.2, 3, 0.8, 60, 2)
    assert set(printed) == set(expected)
    for name, value in expected.items():
        assert printed[name] == pytest.approx(value, rel=1e-5)


def test_interrupted_write_leaves_no_table(tmp_path, monkeypatch):
    def broken(handle, **arrays):
        handle.write(b"PK\x03\x04 half a table")
        raise OSError("disk full")
    monkeypatch.setattr(np, "savez", broken)
    with pytest.raises(OSError):
        lut.store(tmp_path / "sg13_hv_nmos.typ.npz", {}, {"values": np.zeros(3, np.float32)})
    assert not list(tmp_path.iterdir())


def broken_kit(folder):
    """A copy of the kit's ngspice set-up whose ss section is cut out of cornerMOShv.lib."""
    source = kit.root() / "libs.tech" / "ngspice"
    target = folder / kit.NAME / "libs.tech" / "ngspice"
    (target / "models").mkdir(parents=True)
    (target / ".spiceinit").write_text((source / ".spiceinit").read_text())
    (target / "osdi").symlink_to(source / "osdi")
    for model in (source / "models").iterdir():
        if model.name != "cornerMOShv.lib":
            (target / "models" / model.name).symlink_to(model)
    library = (source / "models" / "cornerMOShv.lib").read_text()
    begin, end = library.index(".LIB mos_ss\n"), library.index(".ENDL mos_ss")
    (target / "models" / "cornerMOShv.lib").write_text(library[:begin] + library[end + len(".ENDL mos_ss"):])
    return folder


def test_failed_corner_leaves_no_table(tmp_path):
    tables = tmp_path / "tables"
    tables.mkdir()
    stale = lut.table_path(tables, "sg13_hv_nmos", "ss")
    stale.write_bytes(b"an older table")
    environment = os.environ | {"PDK_ROOT": str(broken_kit(tmp_path / "pdk"))}
    result = tams("lut", "sg13_hv_nmos", "--corners", "typ,ss", "--grid", str(SMALL), "--out", str(tables),
                  environment=environment)
    one_error_line(result, "ngspice failed", "ss")
    assert lut.table_path(tables, "sg13_hv_nmos", "typ").exists()
    assert not stale.exists()
    assert not list(tables.glob("*.partial"))


# ------------------------------------------------------------------------------
# Built tables (make luts)
# ------------------------------------------------------------------------------

def test_built_tables_are_single_precision_and_below_500_mb():
    total = 0
    for device in ("sg13_hv_nmos", "sg13_hv_pmos"):
        for corner in kit.CORNERS:
            path = lut.table_path(lut.FOLDER, device, corner)
            table = lut.Table(path)
            assert table.values.dtype == np.float32
            assert table.values.shape[0] == len(lut.QUANTITIES)
            total += path.stat().st_size
    assert total < 500e6


def test_built_tables_cover_every_locked_corner():
    grid = lut.read_grid()
    for corner in LIMITS["corner"]:
        table = lut.load("sg13_hv_nmos", kit.table_corner(corner["process"]))
        assert corner["temp"] in table.axes["temp"]
        assert corner["vdd"] <= table.axes["vgs"][-1] and corner["vdd"] <= table.axes["vds"][-1]
    assert np.array_equal(table.axes["l"], grid.axis("l"))


@pytest.mark.parametrize("corner, temp", [("typ", 27.0), ("ss", 125.0)])
@pytest.mark.parametrize("device", ["sg13_hv_nmos", "sg13_hv_pmos"])
def test_off_grid_points_against_a_direct_simulation(tmp_path, corner, temp, device):
    grid = lut.read_grid()
    cases = (STRONG, MODERATE)
    points = [dict(zip(("vgs", "vds", "vbs", "w", "l"), bias), device=device) for bias, _ in cases]
    for point in points:
        for name in ("vgs", "vds", "vbs", "w", "l"):
            assert not np.isclose(grid.axis(name), point[name]).any()
    direct = deviceop.simulate(tmp_path, corner, temp, points)
    for point, found, (_, tolerance) in zip(points, direct, cases):
        table = lut.lookup(device, corner, temp, point["vgs"], point["vds"], point["vbs"], point["w"], point["l"])
        assert deviceop.relative(table["id"], found["id"]) < tolerance, (point, table["id"], found["id"])
        assert deviceop.relative(table["gm"], found["gm"]) < tolerance, (point, table["gm"], found["gm"])


def test_out_of_grid_lookup_in_a_built_table_fails():
    with pytest.raises(lut.TableError, match="vds = 3.4 V is outside"):
        lut.lookup("sg13_hv_nmos", "ss", 125, vgs=1.0, vds=3.4, vbs=0, w=1, l=1)
    with pytest.raises(lut.TableError, match="l = 25 um is outside"):
        lut.lookup("sg13_hv_pmos", "typ", 27, vgs=1.0, vds=1.0, vbs=0, w=1, l=25)
    assert math.isfinite(lut.lookup("sg13_hv_pmos", "typ", 27, vgs=1.0, vds=1.0, vbs=0, w=1, l=20)["id"])


@pytest.mark.parametrize("corner, temp", [("typ", 27.0), ("ss", 125.0)])
def test_interpolation_score_over_drawn_points(tmp_path, corner, temp):
    """Error of 100 points drawn with a fixed seed, printed with -s; only the median is held."""
    draw = np.random.default_rng(2026)
    points = [{"device": ("sg13_hv_nmos", "sg13_hv_pmos")[index % 2], "vgs": draw.uniform(0.6, 3.3),
               "vds": draw.uniform(0.05, 3.3), "vbs": draw.uniform(-1.8, 0.0),
               "w": math.exp(draw.uniform(math.log(0.3), math.log(10))),
               "l": math.exp(draw.uniform(math.log(0.5), math.log(20)))} for index in range(100)]
    direct = deviceop.simulate(tmp_path, corner, temp, points)
    errors = {"id": [], "gm": []}
    for point, found in zip(points, direct):
        # Below 1 uA the drain's junction leakage, which the table leaves out, can tell.
        if found["id"] < 1e-6:
            continue
        table = lut.lookup(point["device"], corner, temp, point["vgs"], point["vds"], point["vbs"],
                           point["w"], point["l"])
        for quantity in errors:
            errors[quantity].append(deviceop.relative(table[quantity], found[quantity]))
    for quantity, values in errors.items():
        values = np.array(values) * 100
        print(f"\n{corner} {temp:g} C, {quantity} of {values.size} points at 1 uA or more: median "
              f"{np.median(values):.2f} %, 95th percentile {np.percentile(values, 95):.2f} %, "
              f"largest {values.max():.2f} %")
        assert values.size >= 50
        assert np.median(values) < 1.0


@pytest.mark.xfail(strict=False, reason="the n-channel model bends its current per um of width where W L is "
                                       "near 1.2 um2, between the grid widths 1.2 um and 3 um; the table "
                                       "reads about 10 % off just above threshold")
def test_lut_width_bend(tmp_path):
    point = {"device": "sg13_hv_nmos", "vgs": 1.22, "vds": 1.35, "vbs": -1.48, "w": 1.64, "l": 0.66}
    found = deviceop.simulate(tmp_path, "typ", 27.0, [point])[0]
    table = lut.lookup("sg13_hv_nmos", "typ", 27.0, 1.22, 1.35, -1.48, 1.64, 0.66)
    _, tolerance = MODERATE
    assert deviceop.relative(table["id"], found["id"]) < tolerance
    assert deviceop.relative(table["gm"], found["gm"]) < tolerance
