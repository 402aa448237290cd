# ==============================================================================
# model_check.py   askdemod Verilog model against a transistor-level run
# ==============================================================================

import argparse
import bisect
import math
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from tams import edges
from tams.link import read_text

TOP       = "tb_askdemod"
MODEL     = Path("verilog/askdemod.v")
TESTBENCH = Path("verilog/tb_askdemod.v")
PATTERN   = Path("tests/fixtures/prbs64.txt")
FIXTURE   = Path("tests/cases/verilog/prbs240k_typ.txt")
RUN_DIR   = Path("build/verilog")
TOOLS     = ("iverilog", "vvp")
TIMEOUT   = 600      # s, for each tool run

# The testbench prints times to 1 ps, so instants closer than that are one.
TIME_STEP = 0.001    # ns

POWER_CASES = (("vdd", "0"), ("vss", "1"), ("vdd", "x"))

NUMBER_FIELDS = ("rate_hz", "first_bit", "end_ns", "rise_ns", "fall_ns", "median_ns",
                 "bit_count", "crossing_count")


class CheckError(Exception):
    pass


@dataclass
class Fixture:
    sha256:    str
    period:    float     # ns, as every time below
    first_bit: int
    end:       float
    rise:      float
    fall:      float
    median:    float
    bits:      dict      # bit number: decoded bit
    crossings: list      # (time, rising)

    @property
    def start(self):
        return (self.first_bit - 1) * self.period

    @property
    def limit(self):
        return min(self.rise, self.fall) / 4


@dataclass
class Trace:
    out:      list                        # (time, value), in printed order
    finished: float
    bits:     int = 0
    delays:   tuple = ()
    supply:   list = field(default_factory=list)    # (time, vdd, vss)


@dataclass
class Edge:
    time:   float
    rising: bool


@dataclass
class Result:
    failures: list
    worst:    tuple = None    # (error, run edge, model edge)
    paired:   int = 0


# ------------------------------------------------------------------------------
# Fixture
# ------------------------------------------------------------------------------

FIELD = re.compile(r"#\s*(\w+)\s*=\s*(.*?)\s*$")


def read_fixture(path):
    fields = {}
    bits = {}
    crossings = []
    for number, line in enumerate(read_text(path, "fixture", CheckError).splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if line.startswith("#"):
            match = FIELD.fullmatch(line)
            if match:
                fields[match.group(1)] = match.group(2)
            continue

        try:
            if words[0] == "bit" and len(words) == 3 and words[2] in ("0", "1"):
                bits[int(words[1])] = int(words[2])
                continue
            if words[0] == "cross" and len(words) == 3 and words[2] in ("rise", "fall"):
                time = float(words[1])
                if math.isfinite(time):
                    crossings.append(Edge(time, words[2] == "rise"))
                    continue
        except ValueError:
            pass
        raise CheckError(f"{path}:{number}: cannot parse {line.strip()!r}")

    values = {}
    for name in NUMBER_FIELDS + ("sizes_sha256",):
        if name not in fields:
            raise CheckError(f"{path}: no '# {name} = ...' line in the header")
    for name in NUMBER_FIELDS:
        try:
            values[name] = float(fields[name])
        except ValueError:
            values[name] = math.nan
        if not math.isfinite(values[name]) or values[name] < 0:
            raise CheckError(f"{path}: {name} is {fields[name]!r}, not a number")
    if not re.fullmatch(r"[0-9a-f]{64}", fields["sizes_sha256"]):
        raise CheckError(f"{path}: sizes_sha256 is {fields['sizes_sha256']!r}, not a sha256")

    if values["rate_hz"] == 0:
        raise CheckError(f"{path}: rate_hz is {fields['rate_hz']!r}, not a positive number")
    first = int(values["first_bit"])
    if not bits or sorted(bits) != list(range(first, first + len(bits))) or len(bits) != values["bit_count"]:
        raise CheckError(f"{path}: bits are not {int(values['bit_count'])} bits in a row from bit {first}")
    if len(crossings) != values["crossing_count"]:
        raise CheckError(f"{path}: {len(crossings)} crossings, the header says "
                         f"{int(values['crossing_count'])}")
    times = [edge.time for edge in crossings]
    if times != sorted(times):
        raise CheckError(f"{path}: crossing times do not increase")

    return Fixture(sha256=fields["sizes_sha256"], period=1e9 / values["rate_hz"], first_bit=first,
                   end=values["end_ns"], rise=values["rise_ns"], fall=values["fall_ns"],
                   median=values["median_ns"], bits=bits, crossings=crossings)


# ------------------------------------------------------------------------------
# Testbench output
# ------------------------------------------------------------------------------

TIME          = r"(\d+\.\d+)"
LOGIC         = r"([01xz])"
OUT_LINE      = re.compile(rf"out {TIME} {LOGIC}")
SUPPLY_LINE   = re.compile(rf"supply {TIME} vdd {LOGIC} vss {LOGIC}")
MODEL_LINE    = re.compile(rf"model rise_ns {TIME} fall_ns {TIME} period_ns {TIME}")
BITS_LINE     = re.compile(r"pattern bits (\d+)")
FINISHED_LINE = re.compile(rf"finished {TIME}")
ERROR_LINE    = re.compile(r"error (.*)")


def parse_trace(text, source):
    trace = Trace(out=[], finished=None)
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line:
            continue
        if match := OUT_LINE.fullmatch(line):
            trace.out.append((float(match.group(1)), match.group(2)))
        elif match := SUPPLY_LINE.fullmatch(line):
            trace.supply.append((float(match.group(1)), match.group(2), match.group(3)))
        elif match := MODEL_LINE.fullmatch(line):
            trace.delays = tuple(float(value) for value in match.groups())
        elif match := BITS_LINE.fullmatch(line):
            trace.bits = int(match.group(1))
        elif match := FINISHED_LINE.fullmatch(line):
            trace.finished = float(match.group(1))
        elif match := ERROR_LINE.fullmatch(line):
            raise CheckError(f"{source}:{number}: testbench stopped: {match.group(1)}")
        else:
            raise CheckError(f"{source}:{number}: cannot parse {line!r}")

    if trace.finished is None:
        raise CheckError(f"{source}: no 'finished' line, the testbench stopped early")
    if not trace.delays or not trace.bits:
        raise CheckError(f"{source}: no '{'model' if not trace.delays else 'pattern'}' line")
    if not trace.out or trace.out[0][0] != 0:
        raise CheckError(f"{source}: no value of out at time 0")
    return trace


def settled(changes):
    """Final value at each instant, so changes within one time step count once."""
    final = {}
    for time, *value in changes:
        final[time] = value
    return sorted(final.items())


def value_at(changes, time):
    times = [change[0] for change in changes]
    index = bisect.bisect_right(times, time) - 1
    return changes[index][1] if index >= 0 else "x"


def model_edges(trace, begin, end):
    levels = settled(trace.out)
    found = []
    for (_, [before]), (time, [after]) in zip(levels, levels[1:]):
        if before in "01" and after in "01" and before != after and begin - TIME_STEP <= time <= end:
            found.append(Edge(time, after == "1"))
    return found


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def edge_name(edge, period):
    return f"{'rise' if edge.rising else 'fall'} into bit {math.floor(edge.time / period) + 1}"


def compare(fixture, trace):
    failures = []
    start = fixture.start
    first = fixture.first_bit
    last = max(fixture.bits)

    if trace.bits != last:
        failures.append(f"pattern has {trace.bits} bits, the run has {last}")
    if trace.finished < fixture.end - TIME_STEP:
        failures.append(f"testbench finished at {trace.finished:.3f} ns, before the run ends at {fixture.end:.3f} ns")

    # unknown out before the first judged bit, known after
    ends = [time for time, _ in trace.out[1:]] + [trace.finished]
    for (time, value), end in zip(trace.out, ends):
        if end - time < TIME_STEP / 2:
            continue
        if time < start - TIME_STEP and value != "x":
            failures.append(f"out is {value} at {time:.3f} ns, before bit {first} starts at {start:.3f} ns")
        if end > start + TIME_STEP and value not in "01":
            failures.append(f"out is {value} at {max(time, start):.3f} ns, after bit {first} starts "
                            f"at {start:.3f} ns")

    # decoded bits
    for number, bit in sorted(fixture.bits.items()):
        instant = (number - 0.5) * fixture.period + fixture.median
        value = value_at(trace.out, instant)
        if value != str(bit):
            failures.append(f"bit {number}: model out is {value} at {instant:.3f} ns, the run decoded {bit}")

    # edges, one to one and in order
    found = model_edges(trace, start, fixture.end)
    worst = None
    paired = 0
    for index in range(max(len(found), len(fixture.crossings))):
        if index >= len(found):
            edge = fixture.crossings[index]
            failures.append(f"run {edge_name(edge, fixture.period)} at {edge.time:.3f} ns has no model edge")
            continue
        model = found[index]
        if index >= len(fixture.crossings):
            failures.append(f"model {edge_name(model, fixture.period)} at {model.time:.3f} ns has no run edge")
            continue
        edge = fixture.crossings[index]
        if model.rising != edge.rising:
            failures.append(f"edge {index + 1}: model {edge_name(model, fixture.period)} at {model.time:.3f} ns, "
                            f"run {edge_name(edge, fixture.period)} at {edge.time:.3f} ns")
            continue
        paired += 1
        error = model.time - edge.time
        if worst is None or abs(error) > abs(worst[0]):
            worst = (error, edge, model)
        if abs(error) > fixture.limit:
            failures.append(f"{edge_name(edge, fixture.period)}: model {model.time:.3f} ns, run {edge.time:.3f} ns, "
                            f"error {error:+.3f} ns beyond {fixture.limit:.3f} ns")

    return Result(failures, worst, paired)


def check_power(trace, period, first_bit):
    """out must be x while the supply is bad and until bit first_bit after it returns."""
    failures = []
    for pin, value in POWER_CASES:
        column = 1 if pin == "vdd" else 2
        if not any(change[column] == value for change in trace.supply):
            failures.append(f"power run never has {pin} {value}")
    if not trace.supply or trace.supply[0][0] != 0:
        return failures + ["power run has no supply state at time 0"]

    supply = settled(trace.supply)
    settle = (first_bit - 1) * period
    good_since = []
    previous = False
    for time, (vdd, vss) in supply:
        good = vdd == "1" and vss == "0"
        if good and not previous:
            good_since.append(time)
        previous = good

    marks = {time for time, _ in trace.out} | {time for time, _ in supply}
    marks |= {time + settle for time in good_since} | {trace.finished}
    marks = sorted(mark for mark in marks if mark <= trace.finished)
    for begin, end in zip(marks, marks[1:]):
        if end - begin < 2 * TIME_STEP:
            continue
        middle = (begin + end) / 2
        vdd, vss = value_at(supply, middle)
        since = [time for time in good_since if time <= middle]
        good = vdd == "1" and vss == "0"
        value = value_at(trace.out, middle)
        if not good and value != "x":
            failures.append(f"out is {value} from {begin:.3f} to {end:.3f} ns while vdd is {vdd} and vss {vss}")
        elif good and middle < since[-1] + settle and value != "x":
            failures.append(f"out is {value} from {begin:.3f} to {end:.3f} ns, before bit {first_bit} "
                            f"after the supply returned at {since[-1]:.3f} ns")
        elif good and middle > since[-1] + settle and value not in "01":
            failures.append(f"out is {value} from {begin:.3f} to {end:.3f} ns, with the supply good "
                            f"since {since[-1]:.3f} ns")
    return failures


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

def check_tools():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise CheckError(f"{' and '.join(missing)} not found on PATH; the model needs Icarus Verilog "
                         f"(iverilog -g2012 and vvp)")


def run_tool(command, log):
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise CheckError(f"{command[0]} ran longer than {TIMEOUT} s") from None
    log.write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0 or done.stderr.strip():
        lines = (done.stderr.strip() or done.stdout.strip() or "no output").splitlines()
        raise CheckError(f"{command[0]} exited with {done.returncode}: {lines[0]} (log {log})")
    return done.stdout


def simulate(model, testbench, pattern, folder, period, rise=None, fall=None, power=False):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = "power" if power else "pattern"
    program = folder / f"{name}.vvp"

    command = ["iverilog", "-g2012", "-s", TOP, "-o", str(program), f"-P{TOP}.BIT_PERIOD_NS={period!r}"]
    if rise is not None:
        command.append(f"-P{TOP}.RISE_DELAY_NS={rise!r}")
    if fall is not None:
        command.append(f"-P{TOP}.FALL_DELAY_NS={fall!r}")
    if power:
        command.append("-DUSE_POWER_PINS")
    run_tool(command + [str(model), str(testbench)], folder / f"{name}_compile.log")

    log = folder / f"{name}.log"
    return parse_trace(run_tool(["vvp", "-n", str(program), f"+pattern={pattern}"], log), log)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def delay(text):
    value = float(text)
    if not (math.isfinite(value) and value >= 0):
        raise argparse.ArgumentTypeError(f"{text} is not a delay of 0 ns or more")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tams.model_check",
                                     description="askdemod Verilog model against a transistor-level run")
    parser.add_argument("--model", default=str(MODEL), help=f"model source (default {MODEL})")
    parser.add_argument("--testbench", default=str(TESTBENCH), help=f"testbench, top {TOP} (default {TESTBENCH})")
    parser.add_argument("--pattern", default=str(PATTERN), help=f"pattern file (default {PATTERN})")
    parser.add_argument("--fixture", default=str(FIXTURE), help=f"edges of the run (default {FIXTURE})")
    parser.add_argument("--sizes", default=str(edges.SIZES), help=f"sizes file (default {edges.SIZES})")
    parser.add_argument("--run-dir", default=str(RUN_DIR), help=f"folder of the runs (default {RUN_DIR})")
    parser.add_argument("--rise-ns", type=delay, help="rising delay passed to the model instead of its own")
    parser.add_argument("--fall-ns", type=delay, help="falling delay passed to the model instead of its own")
    options = parser.parse_args(argv)

    try:
        check_tools()
        fixture = read_fixture(options.fixture)
        try:
            current = edges.sha256(options.sizes)
        except edges.EdgesError as error:
            raise CheckError(str(error)) from None
        if current != fixture.sha256:
            raise CheckError(f"{options.fixture} belongs to sizes sha256 {fixture.sha256}, but {options.sizes} "
                             f"is now {current}; run prbs240k again and remake the fixture with tams.edges")

        arguments = (options.model, options.testbench, options.pattern, options.run_dir, fixture.period,
                     options.rise_ns, options.fall_ns)
        trace = simulate(*arguments)
        result = compare(fixture, trace)
        power = simulate(*arguments, power=True)
        failures = result.failures + check_power(power, fixture.period, fixture.first_bit)
    except CheckError as error:
        print(f"tams.model_check: {error}", file=sys.stderr)
        return 1

    if failures:
        for failure in failures:
            print(f"tams.model_check: {failure}", file=sys.stderr)
        return 1

    rise, fall, _ = trace.delays
    cases = ", ".join(f"{pin} {value}" for pin, value in POWER_CASES)
    print(f"model       {options.model}, rise {rise:.3f} ns, fall {fall:.3f} ns")
    print(f"bits        {fixture.first_bit} to {max(fixture.bits)} decoded as in the run")
    print(f"edges       {result.paired} paired, limit {fixture.limit:.3f} ns")
    if result.worst:
        error, edge, model = result.worst
        print(f"worst edge  {error:+.3f} ns at the {edge_name(edge, fixture.period)} "
              f"(model {model.time:.3f} ns, run {edge.time:.3f} ns)")
    print(f"power pins  out is x for {cases}")
    print("pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
