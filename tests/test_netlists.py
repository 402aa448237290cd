# ==============================================================================
# test_netlists.py   xschem netlists against sizes.toml
# ==============================================================================

import re
import shutil
from pathlib import Path

import pytest

from tams import sizes
from tams.sizes import main

ROOT   = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "askdemod"
SPICE  = ROOT / "build" / "spice"
SIZES  = sizes.read(DESIGN / "sizes.toml")

PORTS = {
    "askdemod":           ["in", "out", "vdd", "vss"],
    "askdemod_rectifier": ["in", "env", "vdd", "vss", "vssi"],
    "askdemod_shaper":    ["env", "shaper", "vdd", "vss"],
    "askdemod_driver":    ["shaper", "out", "vdd", "vss", "vssi"],
}
LEAVES = ["askdemod_rectifier", "askdemod_shaper", "askdemod_driver"]

# Drain, gate, source and bulk of every device
NETS = {
    "askdemod_rectifier": {
        "M1":  "rect in rect rect",
        "M13": "vss rect vss vss",
        "M6":  "vdd nb rect vss",
        "M7":  "rect nb vss vss",
        "M8":  "nb nb vss vss",
        "M12": "nb vssi vdd vdd",
        "M2":  "vdd rect env vss",
        "M14": "vss env vss vss",
        "M15": "env nb vss vss",
    },
    "askdemod_shaper": {
        "M3":  "shaper bias env env",
        "M4":  "shaper bias vss vss",
        "M5":  "bias bias shaper env",
        "M11": "vss bias vss vss",
        "M9":  "bias shaper loop vss",
        "M10": "loop bias vss vss",
    },
    "askdemod_driver": {
        "MRP": "vddi vssi vdd vdd",
        "MB":  "vssi vssi vddi vddi",
        "MRN": "vssi vddi vss vss",
        "MP1": "p1 shaper vddi vddi",
        "MP2": "drv shaper p1 vddi",
        "MPF": "vss drv p1 vddi",
        "MN1": "drv shaper vss vss",
        "MP3": "pm p1 vdd vdd",
        "MP4": "out vssi pm vdd",
        "MN4": "out vddi nm vss",
        "MN3": "nm drv vss vss",
    },
}
SCALE  = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


# ------------------------------------------------------------------------------
# Netlist parsing
# ------------------------------------------------------------------------------

def micrometres(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk]?)", text.lower())
    assert match, f"{text!r} is not a SPICE number"
    return float(match[1]) * SCALE[match[2]] / 1e-6


def subcircuits(cell):
    path = SPICE / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make netlists first")

    # Continuation lines are joined before splitting into cards
    text = re.sub(r"\n\+", " ", path.read_text())
    blocks, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = blocks.setdefault(words[1], {"ports": words[2:], "cards": []})
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            current["cards"].append(words)
    return blocks


def devices(block):
    found = {}
    for words in block["cards"]:
        if len(words) < 6 or not words[0].upper().startswith("XM"):
            continue
        values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        found[words[0][1:]] = {"nets": words[1:5], "model": words[5], **values}
    return found


# ------------------------------------------------------------------------------
# Ports and sizes
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cell", list(PORTS))
def test_ports(cell):
    blocks = subcircuits(cell)

    assert cell in blocks, f"{cell}.spice holds no .subckt {cell}"
    assert blocks[cell]["ports"] == PORTS[cell]


@pytest.mark.parametrize("netlist, cell", [(cell, cell) for cell in LEAVES] + [("askdemod", cell) for cell in LEAVES])
def test_sizes(netlist, cell):
    blocks = subcircuits(netlist)
    assert cell in blocks, f"{netlist}.spice holds no .subckt {cell}"
    assert blocks[cell]["ports"] == PORTS[cell]

    found = devices(blocks[cell])
    assert sorted(found) == sorted(SIZES[cell])
    for name, size in SIZES[cell].items():
        device = found[name]
        assert device["model"] == size["model"], name
        assert micrometres(device["w"]) == pytest.approx(size["w"]), f"{name} w"
        assert micrometres(device["l"]) == pytest.approx(size["l"]), f"{name} l"
        assert int(device["ng"]) == size["ng"], f"{name} ng"
        assert int(device["m"]) == size["m"], f"{name} m"


@pytest.mark.parametrize("cell", LEAVES)
def test_connections(cell):
    found = devices(subcircuits(cell)[cell])

    assert {name: " ".join(device["nets"]) for name, device in found.items()} == NETS[cell]


def test_hierarchy():
    cards = subcircuits("askdemod")["askdemod"]["cards"]

    assert sorted(cards) == sorted([
        ["Xrectifier", "in", "env", "vdd", "vss", "vssi", "askdemod_rectifier"],
        ["Xshaper", "env", "shaper", "vdd", "vss", "askdemod_shaper"],
        ["Xdriver", "shaper", "out", "vdd", "vss", "vssi", "askdemod_driver"],
    ])


# ------------------------------------------------------------------------------
# tams.sizes on broken inputs
# ------------------------------------------------------------------------------

@pytest.fixture
def design(tmp_path):
    shutil.copy(DESIGN / "sizes.toml", tmp_path / "sizes.toml")
    shutil.copytree(DESIGN / "xschem", tmp_path / "xschem")
    return tmp_path


def run_sizes(design, capsys):
    code = main([str(design / "sizes.toml"), "--xschem", str(design / "xschem")])
    return code, capsys.readouterr().err


def test_sizes_rewrites(design, capsys):
    schematic = design / "xschem" / "askdemod_driver.sch"
    schematic.write_text(re.sub(r"(name=MP2\n(?:.*\n)*?)w=\S+", r"\g<1>w=9u", schematic.read_text(), count=1))

    code, error = run_sizes(design, capsys)

    assert code == 0, error
    assert "w=9u" not in schematic.read_text()
    assert re.search(r"name=MP2\n(?:[^}\n]*\n)*?w=0\.3u\n", schematic.read_text())


def test_sizes_missing_key(design, capsys):
    table = design / "sizes.toml"
    table.write_text(re.sub(r"(?m)^ng\s*=.*\n", "", table.read_text(), count=1))

    code, error = run_sizes(design, capsys)

    assert code == 1
    assert "askdemod_rectifier.M1" in error and "needs exactly" in error


def test_sizes_missing_device(design, capsys):
    schematic = design / "xschem" / "askdemod_rectifier.sch"
    text, count = re.subn(r"C \{sg13g2_pr/sg13_hv_nmos\.sym\} [^{]*\{name=M15\n[^}]*\}\n", "", schematic.read_text())
    assert count == 1
    schematic.write_text(text)

    code, error = run_sizes(design, capsys)

    assert code == 1
    assert "askdemod_rectifier.sch" in error and "no instance named M15" in error
