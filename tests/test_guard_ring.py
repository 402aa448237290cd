# ==============================================================================
# test_guard_ring.py   guard-ring rule on small cases and the built GDS
# ==============================================================================

import os
import random
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parents[1]
RULE    = ROOT / "rules" / "guard_ring.py"
WRITER  = Path(__file__).parent / "cases" / "guard_ring" / "write_case.py"
BUILT   = ROOT / "build" / "gds" / "askdemod.gds"
SIZES   = ROOT / "build" / "layout" / "sizes.tcl"
LAYOUT  = ROOT / "designs" / "askdemod" / "layout"
FAULT   = ROOT / "tests" / "faults" / "guard_ring_removed.patch"
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"

SHAPER  = "askdemod_shaper"
RING    = "ring 20.000, 2.000 to 30.000, 14.000 um"


def python_exe():
    path = os.environ.get("PYTHON_EXE")
    if not path:
        pytest.fail("PYTHON_EXE must name a Python with the klayout module")
    return path


def rule(gds, cell=SHAPER, net="vdd"):
    command = [python_exe(), str(RULE), str(gds), "--cell", cell, "--net", net]
    return subprocess.run(command, capture_output=True, text=True, timeout=120)


def case(name, folder):
    path = folder / f"{name}.gds"
    written = subprocess.run([python_exe(), str(WRITER), name, str(path)],
                             capture_output=True, text=True, timeout=120)
    assert written.returncode == 0, written.stderr
    return path


def passed(result):
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout.splitlines()


def failed(result):
    assert result.returncode == 1, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 1, result.stdout
    assert lines[0].startswith("guard ring: ")
    return lines[0]


# ------------------------------------------------------------------------------
# Passing layouts
# ------------------------------------------------------------------------------

def test_clean_case_passes(tmp_path):
    lines = passed(rule(case("clean", tmp_path)))

    assert lines == [f"guard ring ok: {SHAPER} on vdd, {RING}, 3 gates, 44 contacts"]


def test_built_layout_passes():
    if not BUILT.is_file():
        pytest.fail(f"{BUILT} is missing (make layout)")

    lines = passed(rule(BUILT))

    assert len(lines) == 1
    assert re.fullmatch(rf"guard ring ok: {SHAPER} on vdd, ring [-\d., ]+ to [-\d., ]+ um, \d+ gates, \d+ contacts",
                        lines[0])


def test_device_just_inside_passes(tmp_path):
    lines = passed(rule(case("inside", tmp_path)))

    assert lines == [f"guard ring ok: {SHAPER} on vdd, {RING}, 4 gates, 44 contacts"]


def test_label_case_is_ignored(tmp_path):
    passed(rule(case("label_upper", tmp_path)))


def test_every_placement_is_judged(tmp_path):
    lines = passed(rule(case("twice", tmp_path)))

    assert len(lines) == 2
    assert "ring 40.000, 0.000 to 52.000, 10.000 um" in lines[1]


# The innermost of two rings that both hold every device is the one judged.
def test_inner_ring_on_vdd_passes(tmp_path):
    lines = passed(rule(case("nested_inner_vdd", tmp_path)))

    assert "ring 18.000, 4.000 to 28.000, 16.000 um" in lines[0]


# ------------------------------------------------------------------------------
# Failing layouts
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("activ_gap",        f"no closed n-tap ring around the devices of {SHAPER}"),
    ("metal1_gap",       "Metal1 over the ring is not closed"),
    ("nwell_gap",        "the ring leaves NWell at 29.840, 7.250"),
    ("outside",          f"1 device of {SHAPER} outside the ring, at 24.750, 15.065"),
    ("across",           f"1 device of {SHAPER} outside the ring, at 25.750, 2.384"),
    ("label_vss",        "ring Metal1 not tied to vdd (labels found: vss)"),
    ("label_both",       "ring Metal1 on vdd also reaches vss"),
    ("label_none",       "ring Metal1 not tied to vdd (labels found: none)"),
    ("nested_inner_vss", "ring Metal1 not tied to vdd (labels found: vss)"),
    ("no_cell",          f"no cell {SHAPER} in the GDS"),
    ("no_contacts",      "no Cont joins the ring to its Metal1"),
    ("no_devices",       f"{SHAPER} holds no devices"),
    ("two_tops",         f"{SHAPER} is not placed under askdemod"),
    ("twice_cut",        f"no closed n-tap ring around the devices of {SHAPER}"),
])
def test_faulty_case_fails(tmp_path, name, message):
    assert failed(rule(case(name, tmp_path))) == f"guard ring: {message}"


# Two rings hold two devices and one device. The ring with more devices is
# judged whichever side it is drawn on.
@pytest.mark.parametrize("name", ["split_left", "split_right"])
def test_ring_with_most_devices_is_judged(tmp_path, name):
    assert failed(rule(case(name, tmp_path))).startswith(f"guard ring: 1 device of {SHAPER} outside the ring, at ")


def test_other_net_fails(tmp_path):
    message = failed(rule(case("clean", tmp_path), net="vss"))

    assert message == "guard ring: ring Metal1 not tied to vss (labels found: vdd)"


# ------------------------------------------------------------------------------
# Unreadable input
# ------------------------------------------------------------------------------

def test_missing_gds_fails(tmp_path):
    path = tmp_path / "absent.gds"

    assert failed(rule(path)) == f"guard ring: cannot read {path} (no such file)"


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))

    message = failed(rule(path))

    assert message.startswith(f"guard ring: cannot read {path} (")
    assert "unknown format" in message


def test_truncated_gds_fails(tmp_path):
    path = case("clean", tmp_path)
    path.write_bytes(path.read_bytes()[:1000])

    message = failed(rule(path))

    assert message.startswith(f"guard ring: cannot read {path} (")
    assert "end-of-file" in message


# ------------------------------------------------------------------------------
# Planted fault
# ------------------------------------------------------------------------------

# The shaper script runs in a copy, so the patch never reaches the working
# tree. The unpatched copy must pass for the patched one to mean anything.
@pytest.mark.parametrize("patched", [False, True], ids=["unpatched", "ring_removed"])
def test_ring_removed_fault(tmp_path, patched):
    if shutil.which("magic") is None:
        pytest.fail("magic is not installed")
    if not SIZES.is_file():
        pytest.fail(f"{SIZES} is missing (make layout)")
    shutil.copytree(LAYOUT, tmp_path / "designs" / "askdemod" / "layout")
    (tmp_path / "build" / "layout").mkdir(parents=True)
    shutil.copy(SIZES, tmp_path / "build" / "layout")
    if patched:
        with FAULT.open() as patch:
            subprocess.run(["patch", "-s", "-p1", "-d", str(tmp_path)], stdin=patch, check=True)

    script = tmp_path / "designs" / "askdemod" / "layout" / f"{SHAPER}.tcl"
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)],
                   stdin=subprocess.DEVNULL, capture_output=True, timeout=300, cwd=tmp_path)
    gds = tmp_path / "build" / "gds" / f"{SHAPER}.gds"
    assert gds.is_file(), "magic wrote no GDS"

    result = rule(gds)

    if patched:
        assert failed(result) == f"guard ring: no closed n-tap ring around the devices of {SHAPER}"
    else:
        passed(result)
