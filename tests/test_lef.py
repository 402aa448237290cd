# ==============================================================================
# test_lef.py   LEF abstract against the netlist and the drawn box
# ==============================================================================

import re
from pathlib import Path

import pytest

ROOT      = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "lef" / "askdemod.lef"
AREA      = ROOT / "build" / "layout" / "askdemod.area"
NETLIST   = ROOT / "build" / "spice" / "askdemod.spice"
MODEL     = ROOT / "verilog" / "askdemod.v"

DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
USES       = {"vdd": "POWER", "vss": "GROUND"}


def macro(text):
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.M)
    if not size:
        raise ValueError("no SIZE statement")
    pins = {}
    for name, body in re.findall(r"^\s*PIN\s+(\S+)\n(.*?)^\s*END\s+\1\s*$", text, re.M | re.S):
        direction = re.search(r"DIRECTION\s+(\w+)", body)
        use = re.search(r"USE\s+(\w+)", body)
        layers = set(re.findall(r"LAYER\s+(\w+)", body))
        pins[name] = (direction and direction.group(1), use and use.group(1), layers)
    return float(size.group(1)), float(size.group(2)), pins


def pininfo():
    text = NETLIST.read_text()
    block = re.search(r"^\.subckt askdemod\b.*?^\.ends", text, re.M | re.S | re.I).group(0)
    return dict(re.findall(r"(\w+):([IOB])", re.search(r"\*\.PININFO(.*)", block).group(1)))


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

def test_reader_takes_size_and_pins():
    text = ("MACRO x\n  SIZE 2.000 BY 3.500 ;\n  PIN a\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n"
            "    PORT\n      LAYER Metal1 ;\n        RECT 0 0 1 1 ;\n    END\n  END a\nEND x\n")
    width, height, pins = macro(text)
    assert (width, height) == (2.0, 3.5)
    assert pins == {"a": ("INPUT", "SIGNAL", {"Metal1"})}


def test_reader_refuses_a_lef_without_size():
    with pytest.raises(ValueError, match="no SIZE"):
        macro("MACRO x\nEND x\n")


# ------------------------------------------------------------------------------
# Committed abstract
# ------------------------------------------------------------------------------

def test_size_is_the_drawn_box():
    width, height, _ = macro(COMMITTED.read_text())
    area = float(re.fullmatch(r"area_um2 = (\S+)\n", AREA.read_text()).group(1))
    assert width * height == pytest.approx(area, abs=0.001)


def test_pins_are_the_ports_with_their_directions():
    _, _, pins = macro(COMMITTED.read_text())
    ports = pininfo()
    assert sorted(pins) == sorted(ports)
    for name, kind in ports.items():
        direction, use, layers = pins[name]
        assert direction == DIRECTIONS[kind], name
        assert use == USES.get(name, "SIGNAL"), name
        assert any(layer.startswith("Metal") for layer in layers), name


def test_verilog_model_has_the_same_pins():
    header = re.search(r"module\s+askdemod\b.*?\)\s*\((.*?)\);", MODEL.read_text(), re.S).group(1)
    ports = re.findall(r"\b(?:input|output|inout)\s+(\w+)", header)
    _, _, pins = macro(COMMITTED.read_text())
    assert sorted(ports) == sorted(pins)
