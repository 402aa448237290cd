# ==============================================================================
# opening.py   writes the link cases of the opening bits
# ==============================================================================
# Run from the project root: python3 tests/cases/link/opening.py

from pathlib import Path

FOLDER    = Path(__file__).parent
PERIOD    = 4e-6
LATENCY   = 300e-9
HALF_EDGE = 5e-9
ROW_STEP  = 0.5e-6
VDD       = 3.3
LOW       = 0.1
HIGH      = 3.2


def pattern_edges(pattern):
    """OUT edges of a right run, LATENCY after each changed bit, by bit number."""
    return {number: ((number - 1) * PERIOD + LATENCY, HIGH if pattern[number - 1] else LOW)
            for number in range(2, len(pattern) + 1) if pattern[number - 1] != pattern[number - 2]}


def right_from_bit2():
    pattern = [0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0, 0, 1, 0, 1]
    return pattern, HIGH, list(pattern_edges(pattern).values()), 0.0


def opening_rise():
    pattern = [1, 1, 1, 1, 1, 1, 1, 0, 0, 1, 0, 1, 1, 0, 0, 1]
    return pattern, LOW, [(1.5e-6, HIGH)] + list(pattern_edges(pattern).values()), 0.0


def wrong_at_bit4():
    pattern = [0, 0, 0, 1, 0, 0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 0]
    edges = pattern_edges(pattern)
    edges[4] = (3.7 * PERIOD, HIGH)
    return pattern, LOW, list(edges.values()), 0.0


def late_start():
    pattern = [0, 0, 0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0, 0, 1]
    return pattern, LOW, list(pattern_edges(pattern).values()), 1e-6


CASES = {
    "right_from_bit2": (right_from_bit2, "bit 1 a space read as a mark, because OUT comes up high with the supply"),
    "opening_rise":    (opening_rise,    "bits 1 to 7 marks, OUT rises 1.5 us after t = 0"),
    "wrong_at_bit4":   (wrong_at_bit4,   "bit 4 a lone mark, OUT rises for it only at 3.7 T, after its decision"),
    "late_start":      (late_start,      "data rows start 1 us after t = 0"),
}


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def out_level(time, opening, edges):
    level = opening
    for edge, value in sorted(edges):
        if time >= edge + HALF_EDGE:
            level = value
        elif time > edge - HALF_EDGE:
            return level + (value - level) * (time - edge + HALF_EDGE) / (2 * HALF_EDGE)
        else:
            break
    return level


def rows(pattern, opening, edges, start):
    stop = (len(pattern) + 0.5) * PERIOD
    grid = [index * ROW_STEP for index in range(round(stop / ROW_STEP) + 1)]
    near = [edge + sign * HALF_EDGE for edge, _ in edges for sign in (-1, 1)]
    times = sorted({round(time, 12) for time in grid + near if start <= time <= stop})
    table = []
    for index, time in enumerate(times):
        supply = VDD * min(time / 1e-6, 1.0)
        out = out_level(time, opening, edges) * supply / VDD
        table.append((time, out, supply, -30e-6 * supply / VDD + 0.0, 4e-6 if index % 2 == 0 else -4e-6))
    return table


def write(name):
    build, about = CASES[name]
    pattern, opening, edges, start = build()
    head = [f"# {name}: {about}", "# written by python3 tests/cases/link/opening.py"]
    (FOLDER / f"{name}.bits").write_text("\n".join(head + [str(bit) for bit in pattern]) + "\n")
    header = " time            v(out)          v(vdd)          i(vvdd)         i(vin)         \n"
    body = "".join(" " + " ".join(f"{value: .8e}" for value in row) + " \n"
                   for row in rows(pattern, opening, edges, start))
    (FOLDER / f"{name}.txt").write_text(header + body)


if __name__ == "__main__":
    for case in CASES:
        write(case)
