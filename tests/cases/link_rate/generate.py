# ==============================================================================
# generate.py   writes the 1.2 Mb/s link records
# ==============================================================================
# Every .txt file in this folder is generated. Run from the project root:
#   python3 tests/cases/link_rate/generate.py

import sys
from pathlib import Path

from tams import bench
from tams.prbs import read_pattern

FOLDER    = Path(__file__).parent
BENCH     = "prbs1m2"
PERIOD    = 1 / bench.LINKS[BENCH].rate
HALF_EDGE = 2e-9
ROW_STEP  = 0.25e-6
VDD       = 3.3
LOW       = 0.1
HIGH      = 3.2
IDD       = -30e-6
IIN       = 4e-6
COLUMNS   = ("time", "v(out)", "v(vdd)", "i(vvdd)", "i(vin)")

# The boundary pair places N T + latency 1 ns either side of the last row.
MARGIN = 1e-9

# name: rising delay, falling delay, chatter
CASES = {
    "latency_0.6":       (0.6 * PERIOD,          0.6 * PERIOD,          False),
    "latency_1.1":       (1.1 * PERIOD,          1.1 * PERIOD,          False),
    "latency_1.6":       (1.6 * PERIOD,          1.6 * PERIOD,          False),
    "rise_0.6_fall_1.1": (0.6 * PERIOD,          1.1 * PERIOD,          False),
    "rise_1.1_fall_0.6": (1.1 * PERIOD,          0.6 * PERIOD,          False),
    "end_inside":        (1.5 * PERIOD - MARGIN, 1.5 * PERIOD - MARGIN, False),
    "end_past":          (1.5 * PERIOD + MARGIN, 1.5 * PERIOD + MARGIN, False),
    "chatter":           (0.6 * PERIOD,          0.6 * PERIOD,          True),
}


def deck_time(value):
    """A time as the deck holds it, to the 10 digits of its .tran line."""
    return float(f"{value:.10g}")


# ------------------------------------------------------------------------------
# OUT edges
# ------------------------------------------------------------------------------

def edges(pattern, rise, fall, chatter):
    """(time, level) of every OUT edge, each bit delayed by rise or fall."""
    found = []
    for number in range(2, len(pattern) + 1):
        if pattern[number - 1] != pattern[number - 2]:
            mark = pattern[number - 1] == 1
            found.append(((number - 1) * PERIOD + (rise if mark else fall), HIGH if mark else LOW))

    # In chatter, OUT takes the other level in the second and fourth fifths of
    # every delayed bit, so it toggles four times inside each bit.
    if chatter:
        for number, bit in enumerate(pattern, start=1):
            begin = (number - 1) * PERIOD + rise
            level, other = (HIGH, LOW) if bit else (LOW, HIGH)
            for fifth in (1, 3):
                found += [(begin + fifth * PERIOD / 5, other), (begin + (fifth + 1) * PERIOD / 5, level)]
    return sorted(found)


def out_level(time, opening, out_edges):
    level = opening
    for edge, value in out_edges:
        if time >= edge + HALF_EDGE:
            level = value
        elif time > edge - HALF_EDGE:
            return level + (value - level) * (time - edge + HALF_EDGE) / (2 * HALF_EDGE)
        else:
            break
    return level


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def rows(name):
    rise, fall, chatter = CASES[name]
    pattern = read_pattern(bench.ROOT / bench.LINKS[BENCH].pattern)
    out_edges = edges(pattern, rise, fall, chatter)
    opening = HIGH if pattern[0] else LOW

    stop = deck_time(bench.stop_time(BENCH))
    grid = [index * ROW_STEP for index in range(int(stop / ROW_STEP) + 1)]
    near = [edge + sign * HALF_EDGE for edge, _ in out_edges for sign in (-1, 1)]
    times = sorted({float(f"{time:.12e}") for time in grid + near if time < stop} | {stop})

    table = []
    for time in times:
        supply = VDD * min(time / bench.RAMP_TIME, 1.0)
        table.append((time, out_level(time, opening, out_edges) * supply / VDD, supply, IDD, IIN))
    return table


def text(name):
    # header and number format of the deck's wrdata, 13 significant digits
    header = " " + "".join(column.ljust(20) for column in COLUMNS)[:-1] + "\n"
    return header + "".join(" ".join(f"{value: .12e}" for value in row) + " \n" for row in rows(name))


def write(folder=FOLDER):
    for name in CASES:
        (Path(folder) / f"{name}.txt").write_text(text(name))


if __name__ == "__main__":
    write(sys.argv[1] if len(sys.argv) > 1 else FOLDER)
