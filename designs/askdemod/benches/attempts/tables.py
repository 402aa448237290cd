# ==============================================================================
# tables.py   figure tables of the start-up preset study
# ==============================================================================

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

CORNERS  = ("typ", "ss_hot", "ff_cold", "sf_cold", "fs_hot")
PATTERNS = ("start_space", "start_mark3", "prbs16")
LINE     = re.compile(r"^[a-z]+_(?P<pattern>start_space|start_mark3|prbs16) (?P<corner>\w+)"
                      r"(?: preset=(?P<preset>\S+))?: (?P<figures>.*)$")
FIGURE   = re.compile(r"(\w+)=([^,\s]+)")
JUDGED   = ("bit_errors", "first_valid_bit")
COLUMNS  = (
    ("bit_errors",      "Bit errors",        "{:.0f}"),
    ("first_valid_bit", "First valid bit",   "{:.0f}"),
    ("latency_ns",      "Latency, ns",       "{:.0f}"),
    ("bias_200ns_v",    "bias at 200 ns, V", "{:.3f}"),
    ("bias_3us_v",      "bias at 3 us, V",   "{:.3f}"),
    ("bias_bit4_v",     "bias at bit 4, V",  "{:.3f}"),
    ("nb_3us_v",        "nb at 3 us, V",     "{:.3f}"),
)


def read(path):
    runs = defaultdict(dict)
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        match = LINE.match(line)
        if match:
            figures = dict(FIGURE.findall(match["figures"]))
            for name in JUDGED:
                if not readable(figures.get(name, "none")):
                    raise ValueError(f"{path}:{number}: {name}={figures[name]} is not a number")
            preset = match["preset"] or ""
            runs[(preset, match["corner"])][match["pattern"]] = figures
    return runs


def presets(runs):
    return sorted({preset for preset, _ in runs}, key=lambda text: float(text) if text else 0.0)


# A figure printed as none was not measured, so its pattern fails.
def readable(text):
    try:
        float(text)
    except ValueError:
        return text == "none"
    return True


def passes(figures):
    errors, first = (figures.get(name, "none") for name in JUDGED)
    return "none" not in (errors, first) and float(errors) == 0 and float(first) <= 4


def value(figures, name, form):
    try:
        return form.format(float(figures[name]))
    except (KeyError, ValueError):
        return "none"


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def figure_table(runs, pattern, chosen):
    swept = any(presets(runs))
    head = (["Preset, V"] if swept else []) + ["Corner"] + [title for _, title, _ in COLUMNS]
    rows = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for preset in presets(runs):
        if chosen and float(preset or 0) not in chosen:
            continue
        for corner in CORNERS:
            figures = runs.get((preset, corner), {}).get(pattern)
            if figures is None:
                continue
            cells = ([f"{float(preset):.3f}"] if swept else []) + [corner]
            cells += [value(figures, name, form) for name, _, form in COLUMNS]
            rows.append("| " + " | ".join(cells) + " |")
    return "\n".join(rows)


def window_table(runs):
    rows = ["| Preset, V | " + " | ".join(CORNERS) + " |", "|" + "---|" * (len(CORNERS) + 1)]
    for preset in presets(runs):
        cells = []
        for corner in CORNERS:
            patterns = runs.get((preset, corner), {})
            failed = [f"{name} ({patterns[name].get('bit_errors', 'none')}, "
                      f"{patterns[name].get('first_valid_bit', 'none')})"
                      for name in PATTERNS if name in patterns and not passes(patterns[name])]
            missing = [name for name in PATTERNS if name not in patterns]
            cells.append(", ".join(failed + [f"{name} not run" for name in missing]) or "pass")
        label = f"{float(preset):.3f}" if preset else "none"
        rows.append(f"| {label} | " + " | ".join(cells) + " |")
    return "\n".join(rows)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Markdown tables from the printout of signoff sim")
    parser.add_argument("printout", help="standard output of signoff sim on the study benches")
    parser.add_argument("--pattern", choices=PATTERNS, help="figures of one pattern at every corner")
    parser.add_argument("--presets", help="presets to list, with commas between them (default all)")
    parser.add_argument("--window", action="store_true", help="verdict of every preset at every corner")
    options = parser.parse_args(argv)

    try:
        runs = read(options.printout)
    except ValueError as error:
        print(f"tables.py: {error}", file=sys.stderr)
        return 1
    if not runs:
        print(f"tables.py: no study figures in {options.printout}", file=sys.stderr)
        return 1
    chosen = {float(text) for text in options.presets.split(",")} if options.presets else set()
    if options.window:
        print(window_table(runs))
    elif options.pattern:
        print(figure_table(runs, options.pattern, chosen))
    else:
        for pattern in PATTERNS:
            print(f"{pattern}\n\n{figure_table(runs, pattern, chosen)}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
