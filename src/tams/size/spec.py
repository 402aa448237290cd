# ==============================================================================
# spec.py   sizer targets of specs/DESIGN.toml
# ==============================================================================

import tomllib
from dataclasses import dataclass
from pathlib import Path

from tams import sizes

# Unit of each target, and its factor to the SI unit the sizer computes in
UNITS = {"V": 1.0, "mV": 1e-3, "uA": 1e-6, "us": 1e-6, "um2": 1.0, "%": 1.0, "V/V": 1.0,
         "bits": 1.0, "kb/s": 1e3, "V/us": 1e6, "mV/us": 1e3, "MHz": 1e6}
TARGETS = {
    "data_rate":       ("kb/s",),
    "carrier":         ("MHz",),
    "hysteresis_min":  ("mV", "V"),
    "hysteresis_max":  ("mV", "V"),
    "mismatch_margin": ("mV", "V"),
    "ripple_max":      ("V/V",),
    "shaper_ripple_max": ("V/V",),
    "settling_max":    ("bits",),
    "slew_max":        ("V/us", "mV/us"),
    "current_max":     ("uA",),
    "area_max":        ("um2",),
    "estimate_error":  ("%",),
}
SEARCH = ("seed", "generations", "population", "candidates", "grid")
BOUND_KEYS = ("model", "w", "l", "ng")


class SpecError(Exception):
    pass


@dataclass(frozen=True)
class Envelope:
    mark:  float     # V
    space: float     # V


@dataclass(frozen=True)
class Search:
    seed:        int
    generations: int
    population:  int      # members for each free size
    candidates:  int      # best estimates drawn in Magic
    grid:        float    # um, snap of every free w and l


@dataclass(frozen=True)
class Spec:
    path:     Path
    design:   str
    envelope: dict        # {corner name: Envelope}
    targets:  dict        # {name: value in SI units, data rate in b/s}
    search:   Search
    bounds:   dict        # {device: {w: (low, high), l: (low, high), ng: (choices)}}
    start:    dict        # {device: {w, l, ng}}, one member of the first generation
    fixed:    dict        # {cell: {device: sizes.toml entry}}


def quantity(table, name, units, where):
    entry = table.get(name)
    if entry is None:
        raise SpecError(f"{where}: no {name}")
    if not isinstance(entry, dict) or sorted(entry) != ["unit", "value"]:
        raise SpecError(f"{where}: {name} must be {{value = NUMBER, unit = \"{units[0]}\"}}")
    value, unit = entry["value"], entry["unit"]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SpecError(f"{where}: {name} has no numeric value")
    if unit not in units:
        raise SpecError(f"{where}: {name} is in {unit!r}, not in {' or '.join(units)}")
    return float(value) * UNITS[unit]


def section(table, name, where):
    found = table.get(name)
    if not isinstance(found, dict) or not found:
        raise SpecError(f"{where}: no [{name}] section")
    return found


def read_envelope(table, where):
    levels = {}
    for corner, entry in section(table, "envelope", where).items():
        if not isinstance(entry, dict):
            raise SpecError(f"{where}: envelope.{corner} must be a table with mark and space")
        level = Envelope(*(quantity(entry, key, ("V", "mV"), f"{where}: envelope.{corner}")
                           for key in ("mark", "space")))
        if not level.space < level.mark:
            raise SpecError(f"{where}: envelope.{corner} has its space at or above its mark")
        levels[corner] = level
    return levels


def read_targets(table, where):
    entries = section(table, "targets", where)
    if unknown := sorted(set(entries) - set(TARGETS)):
        raise SpecError(f"{where}: unknown target {', '.join(unknown)}")
    targets = {name: quantity(entries, name, units, f"{where}: targets") for name, units in TARGETS.items()}
    for name, value in targets.items():
        if value <= 0 and name != "estimate_error":
            raise SpecError(f"{where}: target {name} must be positive")
    if not targets["hysteresis_min"] < targets["hysteresis_max"]:
        raise SpecError(f"{where}: hysteresis_min must lie below hysteresis_max")
    if not 0 <= targets["estimate_error"] < 100:
        raise SpecError(f"{where}: estimate_error must lie between 0 and 100 %")
    return targets


def read_search(table, where):
    entries = section(table, "search", where)
    if sorted(entries) != sorted(SEARCH):
        raise SpecError(f"{where}: [search] needs exactly {', '.join(SEARCH)}")
    for name in SEARCH[:4]:
        if not isinstance(entries[name], int) or isinstance(entries[name], bool) or entries[name] < 1:
            raise SpecError(f"{where}: search.{name} must be a whole number of at least 1")
    if not isinstance(entries["grid"], float) or entries["grid"] <= 0:
        raise SpecError(f"{where}: search.grid must be a positive number of um")
    return Search(*(entries[name] for name in SEARCH))


def read_bounds(table, where):
    bounds = {}
    for device, entry in section(table, "bounds", where).items():
        here = f"{where}: bounds.{device}"
        if not isinstance(entry, dict) or sorted(entry) != sorted(BOUND_KEYS):
            raise SpecError(f"{here} needs exactly {', '.join(BOUND_KEYS)}")
        if entry["model"] not in sizes.MODELS:
            raise SpecError(f"{here}: model {entry['model']!r} is not one of {', '.join(sizes.MODELS)}")
        found = {"model": entry["model"]}
        for key in ("w", "l"):
            pair = entry[key]
            if (not isinstance(pair, list) or len(pair) != 2
                    or not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in pair)
                    or not 0 < pair[0] <= pair[1]):
                raise SpecError(f"{here}: {key} must be [low, high] in um with 0 < low <= high")
            found[key] = (float(pair[0]), float(pair[1]))
        choices = entry["ng"]
        if (not isinstance(choices, list) or not choices
                or not all(isinstance(value, int) and not isinstance(value, bool) and value >= 1 for value in choices)):
            raise SpecError(f"{here}: ng must be a list of finger counts")
        found["ng"] = tuple(choices)
        bounds[device] = found
    return bounds


def read_start(table, where, bounds):
    entries = section(table, "start", where)
    if sorted(entries) != sorted(bounds):
        raise SpecError(f"{where}: [start] must size exactly the devices of [bounds]")
    start = {}
    for device, entry in entries.items():
        here = f"{where}: start.{device}"
        if not isinstance(entry, dict) or sorted(entry) != ["l", "ng", "w"]:
            raise SpecError(f"{here} needs exactly w, l and ng")
        for key in ("w", "l"):
            low, high = bounds[device][key]
            value = entry[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not low <= value <= high:
                raise SpecError(f"{here}: {key} must be a number of um inside its bounds")
        if entry["ng"] not in bounds[device]["ng"]:
            raise SpecError(f"{here}: ng must be one of the finger counts of its bounds")
        start[device] = {"w": float(entry["w"]), "l": float(entry["l"]), "ng": entry["ng"]}
    return start


def read_fixed(table, where, path):
    fixed = {}
    for cell, devices in section(table, "fixed", where).items():
        if not isinstance(devices, dict) or not devices:
            raise SpecError(f"{where}: fixed.{cell} holds no device")
        for name, device in devices.items():
            if not isinstance(device, dict) or sorted(device) != sorted(sizes.KEYS):
                raise SpecError(f"{where}: fixed.{cell}.{name} needs exactly {', '.join(sizes.KEYS)}")
        fixed[cell] = devices
    try:
        sizes.check(fixed, path)
    except sizes.SizeError as error:
        raise SpecError(str(error)) from None
    return fixed


def read(path):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SpecError(f"{path}: no such spec file") from None
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: {error}") from None

    design = table.get("design")
    if not isinstance(design, str):
        raise SpecError(f"{path}: no design name")
    return Spec(path=path, design=design, envelope=read_envelope(table, path), targets=read_targets(table, path),
                search=read_search(table, path), bounds=(bounds := read_bounds(table, path)),
                start=read_start(table, path, bounds), fixed=read_fixed(table, path, path))
