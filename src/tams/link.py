# ==============================================================================
# link.py   ASK link figures from a transient run
# ==============================================================================

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tams.prbs import PatternError, read_pattern

FIRST_BIT   = 4
COLUMNS     = ("time", "v(out)", "v(vdd)", "i(vvdd)", "i(vin)")
MOS_MODELS  = ("sg13_hv_nmos", "sg13_hv_pmos")
WIDTH_LIMIT = 25.0
FIGURES     = ("bit_errors", "idd_ua", "vol_pct", "voh_pct", "width_error_pct",
               "first_valid_bit", "latency_ns", "iin_peak_ua", "fom")


class LinkError(Exception):
    pass


# ------------------------------------------------------------------------------
# Waveform helpers
# ------------------------------------------------------------------------------

def crossings(time, level):
    high = level > 0
    index = np.flatnonzero(high[1:] != high[:-1])
    fraction = level[index] / (level[index] - level[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index]), high[index + 1]


def window(time, values, begin, end):
    inner = (time > begin) & (time < end)
    edge = np.interp([begin, end], time, values)
    return (np.concatenate(([begin], time[inner], [end])),
            np.concatenate(([edge[0]], values[inner], [edge[1]])))


def window_mean(time, values, begin, end):
    span_time, span_values = window(time, values, begin, end)
    return np.trapezoid(span_values, span_time) / (end - begin)


def window_peak(time, values, begin, end):
    return np.abs(window(time, values, begin, end)[1]).max()


def runs(pattern, first):
    found = []
    for number in range(first, len(pattern) + 1):
        if number == first or pattern[number - 1] != pattern[number - 2]:
            found.append([number, number, pattern[number - 1] == 1])
        else:
            found[-1][1] = number
    return found


# ------------------------------------------------------------------------------
# Latency
# ------------------------------------------------------------------------------

def edge_delays(cross_time, cross_rising, pattern, period):
    """(bit number, rising, delay) of every bit edge from FIRST_BIT on that OUT follows."""
    edges = [number for number in range(FIRST_BIT, len(pattern) + 1)
             if pattern[number - 1] != pattern[number - 2]]

    delays = []
    for position, number in enumerate(edges):
        begin = (number - 1) * period
        if position + 1 < len(edges):
            end = (edges[position + 1] - 1) * period + period / 2
        else:
            end = len(pattern) * period + period / 2
        rising = pattern[number - 1] == 1
        found = cross_time[(cross_time > begin) & (cross_time < end) & (cross_rising == rising)]
        if found.size:
            delays.append((number, rising, found[0] - begin))
    return delays


def latency(cross_time, cross_rising, pattern, period):
    delays = [delay for _, _, delay in edge_delays(cross_time, cross_rising, pattern, period)]

    # Take 0 when no edge is matched, so the decisions still judge every bit.
    return float(np.median(delays)) if delays else 0.0


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

@dataclass
class Judgement:
    numbers:      np.ndarray
    expected:     np.ndarray
    wrong:        np.ndarray
    percent:      np.ndarray
    short:        int
    width_errors: list
    bad:          np.ndarray


def judge(time, out, vdd, cross_time, pattern, period, delay, first):
    """Decisions, pulses and widths from bit first on, with the span and pulse clipping at that bit."""
    count = len(pattern)
    expected = np.array(pattern[first - 1:], dtype=bool)
    level = out - vdd / 2
    start = (first - 1) * period + delay
    stop = count * period + delay

    # decisions
    numbers = np.arange(first, count + 1)
    instants = (numbers - 0.5) * period + delay
    decided_out = np.interp(instants, time, out)
    decided_vdd = np.interp(instants, time, vdd)
    wrong = (decided_out > decided_vdd / 2) != expected
    percent = 100 * decided_out / decided_vdd

    # pulses between crossings, closed at the span end
    bounds = np.concatenate(([time[0]], cross_time, [time[-1]]))
    begins = bounds[:-1]
    ends = np.minimum(bounds[1:], stop)
    highs = (np.arange(begins.size) % 2 == 1) ^ (level[0] > 0)
    inside = (begins < stop) & (ends > start)

    # A pulse open at the span start is judged by its whole width. The span
    # starts where an edge is due, so clipping there would turn any edge
    # slower than the median into a short pulse.
    short = inside & (ends - begins < period / 2)
    clipped = np.maximum(begins, start)

    # width of every run of equal bits
    width_errors = []
    bad = wrong.copy()
    for low, high, mark in runs(pattern, first):
        low_edge = (low - 1) * period + delay
        high_edge = high * period + delay
        middle = (low_edge + high_edge) / 2
        pulse = min(np.searchsorted(bounds, middle, side="right") - 1, begins.size - 1)
        if highs[pulse] != mark:
            error = 100.0
        else:
            width = ends[pulse] - clipped[pulse]
            error = abs(width - (high_edge - low_edge)) / period * 100
        width_errors.append(error)
        if error > WIDTH_LIMIT:
            bad[low - first:high - first + 1] = True

    # bits touched by a short pulse
    period_begins = (numbers - 1) * period + delay
    period_ends = numbers * period + delay
    for begin, end in zip(clipped[short], ends[short]):
        bad |= (begin < period_ends) & (end > period_begins)

    return Judgement(numbers, expected, wrong, percent, int(short.sum()), width_errors, bad)


def first_valid_bit(time, out, vdd, cross_time, pattern, period, delay, judged):
    """First bit from which every decision and width is right, counted from bit 1.

    Below FIRST_BIT the span start moves to each earlier bit in turn, so the
    opening run is not charged with the supply ramp. It is sought only where
    the judgement from FIRST_BIT itself is clean.
    """
    if judged.bad.any():
        return int(judged.numbers[judged.bad].max() + 1)
    for first in range(1, FIRST_BIT):
        if not judge(time, out, vdd, cross_time, pattern, period, delay, first).bad.any():
            return first
    return FIRST_BIT


def figures(time, out, vdd, idd, iin, pattern, rate):
    period = 1.0 / rate
    count = len(pattern)
    if count < FIRST_BIT:
        raise PatternError(f"pattern has {count} bits, fewer than {FIRST_BIT}")
    expected = np.array(pattern[FIRST_BIT - 1:], dtype=bool)
    if expected.all() or not expected.any():
        raise PatternError(f"pattern has no {'space' if expected.all() else 'mark'} from bit {FIRST_BIT} on")

    cross_time, cross_rising = crossings(time, out - vdd / 2)
    delay = latency(cross_time, cross_rising, pattern, period)
    stop = count * period + delay

    if time[0] > 0:
        raise LinkError(f"data starts at {time[0]:.6g} s, after bit 1 begins")

    # wrdata prints 9 significant digits, so a complete run can end a hair
    # before its nominal stop time.
    if time[-1] < stop - 1e-6 * period:
        raise LinkError(f"data ends at {time[-1]:.6g} s, before N T + latency = {stop:.6g} s")

    judged = judge(time, out, vdd, cross_time, pattern, period, delay, FIRST_BIT)
    return {
        "bit_errors":      int(judged.wrong.sum() + judged.short),
        "idd_ua":          window_mean(time, idd, (FIRST_BIT - 1) * period, count * period) * 1e6,
        "vol_pct":         judged.percent[~judged.expected].max(),
        "voh_pct":         judged.percent[judged.expected].min(),
        "width_error_pct": max(judged.width_errors),
        "first_valid_bit": first_valid_bit(time, out, vdd, cross_time, pattern, period, delay, judged),
        "latency_ns":      delay * 1e9,
        "iin_peak_ua":     window_peak(time, iin, (FIRST_BIT - 1) * period, count * period) * 1e6,
        "vdd_v":           window_mean(time, vdd, (FIRST_BIT - 1) * period, count * period),
    }


def fom(rate, transistors, idd_ua, vdd_v, area_um2):
    power_mw = idd_ua * 1e-3 * vdd_v
    return (rate / 1e3) / (transistors * power_mw * area_um2)


# ------------------------------------------------------------------------------
# Input files
# ------------------------------------------------------------------------------

def read_text(path, what, error=LinkError):
    """The text of a file, or error with one line that names the file and what it should hold."""
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise error(f"{path}: no such {what} file") from None
    except (OSError, UnicodeDecodeError) as problem:
        raise error(f"{path}: {what} file cannot be read ({problem})") from None


def read_data(path):
    text = read_text(path, "data")
    lines = text.splitlines()
    if not lines:
        raise LinkError(f"{path}: data file is empty")

    names = [name.lower() for name in lines[0].split()]
    for name in COLUMNS:
        if name not in names:
            raise LinkError(f"{path}: no column {name} in the header line")
    picks = [names.index(name) for name in COLUMNS]

    rows = []
    row_lines = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if number == len(lines) and not text.endswith("\n"):
            raise LinkError(f"{path}:{number}: last row is cut short")
        if len(fields) != len(names):
            raise LinkError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise LinkError(f"{path}:{number}: non-numeric field in {line.strip()!r}") from None
        row_lines.append(number)
    if len(rows) < 2:
        raise LinkError(f"{path}: {len(rows)} data rows, too few for a run")

    table = np.array(rows)[:, picks]
    finite = np.isfinite(table)
    if not finite.all():
        row, column = np.argwhere(~finite)[0]
        raise LinkError(f"{path}:{row_lines[row]}: {COLUMNS[column]} is {table[row, column]}")
    step = np.flatnonzero(np.diff(table[:, 0]) <= 0)
    if step.size:
        raise LinkError(f"{path}:{row_lines[step[0] + 1]}: time does not increase")

    time, out, vdd, source, iin = table.T
    return time, out, vdd, -source, iin


def count_transistors(path):
    cards = []
    for line in read_text(path, "netlist").splitlines():
        line = re.split(r";|\s\$", line)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)

    count = 0
    for card in cards:
        if not card[0].isalpha():
            continue
        words = [word for word in re.sub(r"\s*=\s*", "=", card).split() if "=" not in word]
        if words[-1].lower() in MOS_MODELS:
            count += 1
    if not count:
        raise LinkError(f"{path}: no {' or '.join(MOS_MODELS)} instance in the netlist")
    return count


def read_area(path):
    lines = [line.strip() for line in read_text(path, "area").splitlines()]
    lines = [line for line in lines if line and not line.startswith("#")]
    match = re.fullmatch(r"area_um2\s*=\s*(\S+)", lines[0]) if len(lines) == 1 else None
    try:
        area = float(match.group(1)) if match else math.nan
    except ValueError:
        area = math.nan
    if not math.isfinite(area) or area <= 0:
        raise LinkError(f"{path}: expected one line 'area_um2 = NUMBER'")
    return area


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tams.link",
                                     description="ASK link figures from a transient run")
    parser.add_argument("--pattern", required=True, help="pattern file, one bit a line")
    parser.add_argument("--rate", required=True, type=float, help="data rate in b/s")
    parser.add_argument("--data", help="wrdata file (default $SIGNOFF_DIR/link.txt)")
    parser.add_argument("--netlist", help="cell netlist, for the transistor count of the fom")
    parser.add_argument("--area", help="file holding 'area_um2 = NUMBER', for the fom")
    options = parser.parse_args(argv)

    try:
        if not (math.isfinite(options.rate) and options.rate > 0):
            raise LinkError(f"rate {options.rate} is not a positive number")
        data = options.data
        if data is None:
            if not os.environ.get("SIGNOFF_DIR"):
                raise LinkError("no --data given and SIGNOFF_DIR is not set")
            data = os.path.join(os.environ["SIGNOFF_DIR"], "link.txt")

        pattern = read_pattern(options.pattern)
        time, out, vdd, idd, iin = read_data(data)
        try:
            results = figures(time, out, vdd, idd, iin, pattern, options.rate)
        except PatternError as error:
            raise LinkError(f"{options.pattern}: {error}") from None
        except LinkError as error:
            raise LinkError(f"{data}: {error}") from None

        transistors = count_transistors(options.netlist) if options.netlist else None
        area = read_area(options.area) if options.area else None
        names = FIGURES[:-1]
        if transistors and area:
            results["fom"] = fom(options.rate, transistors, results["idd_ua"], results["vdd_v"], area)
            names = FIGURES

        for name in names:
            if not math.isfinite(results[name]):
                raise LinkError(f"{data}: {name} is {results[name]}")
    except (LinkError, PatternError) as error:
        print(f"tams.link: {error}", file=sys.stderr)
        return 1

    for name in names:
        value = results[name]
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
