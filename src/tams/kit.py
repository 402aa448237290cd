# ==============================================================================
# kit.py   IHP SG13G2 paths, devices and process corners
# ==============================================================================

import os
from dataclasses import dataclass
from pathlib import Path

NAME = "ihp-sg13g2"


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name:     str
    polarity: int      # +1 for n-channel, -1 for p-channel
    library:  str      # corner library file under libs.tech/ngspice/models
    vmax:     float    # largest |VGS| and |VDS| of the process specification
    lmin:     float    # shortest drawn L in um


DEVICES = {
    "sg13_hv_nmos": Device("sg13_hv_nmos", +1, "cornerMOShv.lib", 3.3, 0.45),
    "sg13_hv_pmos": Device("sg13_hv_pmos", -1, "cornerMOShv.lib", 3.3, 0.40),
}

# Table corner names and their sections of the corner library
CORNERS = {"typ": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}

# Process names of the locked corner table
PROCESSES = {"tt": "typ", "ss": "ss", "ff": "ff", "sf": "sf", "fs": "fs"}


def root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / NAME


def spiceinit():
    return root() / "libs.tech" / "ngspice" / ".spiceinit"


def magicrc():
    return root() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"


def device(name):
    if name not in DEVICES:
        raise KitError(f"unknown device {name!r}; the tables know {', '.join(DEVICES)}")
    return DEVICES[name]


def corner(name):
    if name not in CORNERS:
        raise KitError(f"unknown corner {name!r}; the kit has {', '.join(CORNERS)}")
    return CORNERS[name]


def corners(text):
    """Corner names of a comma-separated list, checked and in the given order."""
    names = [name.strip() for name in text.split(",") if name.strip()]
    if not names:
        raise KitError("no corner given")
    if len(set(names)) != len(names):
        raise KitError(f"corner list {text!r} names a corner twice")
    for name in names:
        corner(name)
    return names


def table_corner(process):
    """Table corner of a process name of the locked corner table (tt is typ)."""
    if process not in PROCESSES:
        raise KitError(f"unknown process {process!r}; the kit has {', '.join(PROCESSES)}")
    return PROCESSES[process]
