# ==============================================================================
# bench.py   link testbench decks from locked patterns
# ==============================================================================

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import jinja2

from tams.link import FIRST_BIT
from tams.prbs import PatternError, read_pattern

ROOT      = Path(__file__).resolve().parents[2]
BENCHES   = ROOT / "designs" / "askdemod" / "benches"
STEP_TIME = 100e-9
RAMP_TIME = 1e-6


@dataclass(frozen=True)
class Integration:
    step:   float
    xmu:    float | None = None
    chgtol: float | None = None
    reltol: float | None = None
    trtol:  float | None = None
    method: str | None = None


# ngspice's own tolerances, for a bench whose settings are not converged yet
KIT_DEFAULTS = Integration(step=5e-9)

# fine reference of every convergence test, whose step is scaled to the
# carrier period of each bench
REFERENCE = Integration(step=1e-9, xmu=0.3, reltol=1e-4)
REFERENCE_CARRIER = 13.56e6

# 240 kb/s on 13.56 MHz. These read device_voltage up to 8.5 mV low, over the
# 5 mV of the pass rule, but every 5 ns setting tried missed by more at some
# corner or stopped in a run (reports/bench_times.md, section 5).
LINK_240K = Integration(step=2.5e-9, xmu=0.3, chgtol=5e-13, trtol=1)

# idle_space reads a slow leak of bias over 60 spaces. The 5 ns settings of
# prbs240k missed a false mark that the reference showed at ff, 3.3 V, 125 C
# with the earlier driver; these settings agreed.
IDLE_240K = Integration(step=5e-9, xmu=0.3, chgtol=1e-12)

# The 16-bit start-up benches judge their latency on a few edges, which needs
# the kit's charge tolerance; they converged at all five corners so.
START_240K = Integration(step=5e-9, xmu=0.3)

# The 1 Mb/s and 1.2 Mb/s benches converged at the settings of prbs240k. On
# 40.68 MHz a 1.6 ns step read device_voltage 9.6 mV low at typ, and 1.2 ns
# agreed at typ, ss_hot and ff_cold (reports/bench_times.md, section 2.5).
LINK_1M    = LINK_240K
LINK_40M   = Integration(step=1.2e-9, xmu=0.3, chgtol=5e-13, trtol=1)


@dataclass(frozen=True)
class Link:
    pattern:     str
    rate:        float
    carrier:     float = 13.56e6
    mark:        float = 2.8
    space:       float = 2.5
    integration: Integration = KIT_DEFAULTS
    stress:      bool = False


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

LINKS = {
    "prbs240k":    Link("tests/fixtures/prbs64.txt", 240e3, integration=LINK_240K, stress=True),
    "start_space": Link("tests/fixtures/start_space.txt", 240e3, integration=START_240K),
    "start_mark3": Link("tests/fixtures/start_mark3.txt", 240e3, integration=START_240K),
    "idle_space":  Link("tests/cases/idle_space.txt", 240e3, integration=IDLE_240K),
    "prbs1m":      Link("tests/fixtures/prbs64.txt", 1e6, integration=LINK_1M, stress=True),
    "prbs1m2":     Link("tests/fixtures/prbs64.txt", 1.2e6, integration=LINK_1M, stress=True),
    "carrier40m":  Link("tests/fixtures/prbs64.txt", 240e3, carrier=40.68e6, integration=LINK_40M,
                        stress=True),
}


def reference(name):
    """The fine reference of a bench, at the 13.56 MHz step scaled to its carrier."""
    scale = REFERENCE_CARRIER / LINKS[name].carrier
    return Integration(step=float(f"{REFERENCE.step * scale:.3g}"), xmu=REFERENCE.xmu, reltol=REFERENCE.reltol)


def stop_time(name):
    """End of the bench's run: one and a half bits after the last bit."""
    link = LINKS[name]
    return (len(read_pattern(ROOT / link.pattern)) + 1.5) / link.rate


def amplitude(bits, period, mark, space):
    """(time, peak) corners of the carrier's envelope, a ramp of STEP_TIME at each changed bit."""
    level = [mark if bit else space for bit in bits]
    points = [(0.0, level[0])]
    for index in range(1, len(bits)):
        if level[index] != level[index - 1]:
            points += [(index * period, level[index - 1]), (index * period + STEP_TIME, level[index])]
    return points


def width_bits(bits):
    """(first, last) bit of the first closed mark run that starts after FIRST_BIT.

    The deck's cross-check measures that run's OUT pulse. Its rise and fall are
    sought from half a bit before the run, so the supply ramp and the opening
    bits never count, whatever OUT did at power-up.
    """
    for first in range(FIRST_BIT + 1, len(bits)):
        if bits[first - 1] and not bits[first - 2]:
            last = first
            while last < len(bits) and bits[last]:
                last += 1
            if last < len(bits):
                return first, last
    raise PatternError(f"the width cross-check needs a mark run that starts after bit {FIRST_BIT} "
                       "and ends before the last bit")


def optional(value):
    return None if value is None else f"{value:g}"


def render(name, integration=None):
    link = LINKS[name]
    integration = integration or link.integration
    bits = read_pattern(ROOT / link.pattern)
    period = 1 / link.rate
    template = jinja2.Environment(loader=jinja2.PackageLoader("tams"), keep_trailing_newline=True,
                                  undefined=jinja2.StrictUndefined).get_template("link_bench.sp.j2")
    return template.render(
        name=name,
        pattern_name=Path(link.pattern).stem,
        pattern_path=link.pattern,
        rate_text=f"{link.rate / 1e3:g} kb/s",
        carrier_text=f"{link.carrier / 1e6:g} MHz",
        carrier=f"{link.carrier:g}",
        period=f"{period:.10g}",
        mark=f"{link.mark:g}",
        space=f"{link.space:g}",
        step_ns=f"{STEP_TIME * 1e9:g}",
        ramp=f"{RAMP_TIME * 1e6:g}u",
        amplitude=[(f"{time:.10g}", f"{value:g}") for time, value in amplitude(bits, period, link.mark, link.space)],
        step=f"{integration.step:g}",
        xmu=optional(integration.xmu),
        chgtol=optional(integration.chgtol),
        reltol=optional(integration.reltol),
        trtol=optional(integration.trtol),
        reference_ns=f"{reference(name).step * 1e9:g}",
        method=integration.method,
        stop=f"{stop_time(name):.10g}",
        judged_from=f"{3 * period:.10g}",
        judged_to=f"{len(bits) * period:.10g}",
        width_from=f"{(width_bits(bits)[0] - 1.5) * period:.10g}",
        stress=link.stress,
    )


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tams.bench", description="Write link testbench decks.")
    parser.add_argument("names", nargs="*", help=f"benches (default all: {', '.join(LINKS)})")
    parser.add_argument("--check", action="store_true", help="only compare with the committed decks")
    args = parser.parse_args(argv)
    stale = []
    try:
        for name in args.names or LINKS:
            if name not in LINKS:
                raise PatternError(f"no bench {name!r}; known: {', '.join(LINKS)}")
            path = BENCHES / f"{name}.sp"
            text = render(name)
            if args.check:
                if not path.exists() or path.read_text() != text:
                    stale.append(str(path))
            else:
                path.write_text(text)
    except PatternError as error:
        print(f"tams.bench: {error}", file=sys.stderr)
        return 1
    if stale:
        print(f"tams.bench: out of date: {', '.join(stale)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
