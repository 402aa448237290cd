# ==============================================================================
# converge.py   bench settings against their fine reference
# ==============================================================================

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from tams import bench, kit, link, stress
from tams.prbs import PatternError, read_pattern

KIT_INIT = kit.spiceinit()

# How far a figure may move from the reference: (kind, bound). Relative bounds
# are fractions of the reference value; absolute ones are in the figure's unit.
# The stress figures are held to 5 mV because a coarse step misses the narrow
# peak of device voltage at the trough of rect, or prints a false larger one
# elsewhere, while the counts still agree (Design review of askdemod, section 4.3).
RULE = {
    "bit_errors":       ("equal",    0),
    "first_valid_bit":  ("equal",    0),
    "idd_ua":           ("relative", 0.02),
    "latency_ns":       ("relative", 0.02),
    "iin_peak_ua":      ("relative", 0.05),
    "vol_pct":          ("absolute", 0.2),
    "voh_pct":          ("absolute", 0.2),
    "width_error_pct":  ("absolute", 0.5),
    "forward_bias_v":   ("absolute", 0.005),
    "device_voltage_v": ("absolute", 0.005),
    "vh_mv":            ("absolute", 1.0),
    "vl_mv":            ("absolute", 1.0),
    "dv_mv":            ("absolute", 1.0),
}


class ConvergeError(Exception):
    pass


# ------------------------------------------------------------------------------
# Pass rule
# ------------------------------------------------------------------------------

def compare(reference, candidate):
    """Figures of candidate that stray from reference beyond RULE, as readable lines."""
    faults = []
    for name in sorted(set(reference) | set(candidate)):
        if name not in RULE:
            raise ConvergeError(f"no convergence rule for figure {name}")
        if name not in reference or name not in candidate:
            faults.append(f"{name} printed by only one of the two runs")
            continue
        kind, bound = RULE[name]
        expected, found = reference[name], candidate[name]
        if kind == "equal":
            if found != expected:
                faults.append(f"{name} {found:g} against {expected:g}")
        elif kind == "relative":
            if expected == 0:
                raise ConvergeError(f"{name} is 0 in the reference, so a relative bound has no scale")
            if abs(found - expected) > bound * abs(expected):
                faults.append(f"{name} {found:.6g} against {expected:.6g}, "
                              f"{abs(found - expected) / abs(expected) * 100:.2f} % apart (at most {bound * 100:g} %)")
        elif abs(found - expected) > bound:
            faults.append(f"{name} {found:.6g} against {expected:.6g}, "
                          f"{abs(found - expected):.4g} apart (at most {bound:g})")
    return faults


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def deck(source, name, integration):
    """signoff's deck of one corner, with the bench's run section rendered at integration."""
    try:
        text = (source / "run.sp").read_text()
    except OSError as error:
        raise ConvergeError(f"{source}: no signoff deck ({error.strerror})") from None
    lines = text.splitlines()
    rendered = bench.render(name, integration).splitlines()
    try:
        begin, end = lines.index(".option klu"), lines.index(".endc")
        new_begin, new_end = rendered.index(".option klu"), rendered.index(".endc")
    except ValueError:
        raise ConvergeError(f"{source / 'run.sp'}: no run section from '.option klu' to '.endc'") from None
    body = rendered[new_begin:new_end]
    body.insert(body.index("run") + 1, "rusage all")
    return "\n".join(lines[:begin] + body + lines[end:]) + "\n"


def simulate(folder, text, minutes):
    """Run one deck in its own folder; return ngspice's CPU time, accepted and rejected time points."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    for stale in ("link.txt", "stress_devices.txt", "stress_saves.cir", "stress.raw"):
        (folder / stale).unlink(missing_ok=True)
    shutil.copy(KIT_INIT, folder / ".spiceinit")
    environment = os.environ | {"PDK": "ihp-sg13g2"}
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                   stdout=log, stderr=subprocess.STDOUT)
        expired = threading.Event()
        timer = threading.Timer(minutes * 60, lambda: (expired.set(), process.kill()))
        timer.start()
        _, status, usage = os.wait4(process.pid, 0)
        timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
    if expired.is_set():
        raise ConvergeError(f"{folder}: ngspice did not finish in {minutes} minutes")

    output = (folder / "run.log").read_text()
    if process.returncode or re.search(r"(?m)^\s*(Error|ERROR)\b|simulation\(s\) aborted|Timestep too small", output):
        raise ConvergeError(f"{folder}: ngspice failed, see run.log")
    result = {"cpu_s": usage.ru_utime + usage.ru_stime}
    for key, label in (("points", "Accepted timepoints"), ("rejected", "Rejected timepoints")):
        found = re.search(label + r"\s*=\s*(\d+)", output)
        if not found:
            raise ConvergeError(f"{folder / 'run.log'}: no '{label}' line")
        result[key] = int(found[1])
    return result


def measure(source, folder, name, integration, minutes):
    """Counts and link figures of one corner's deck at integration.

    A folder that already holds the same deck and netlist and their result is
    not run again, so that one reference serves several trials.
    """
    text = deck(source, name, integration)
    try:
        cells = (source / "cells.spice").read_text()
    except OSError as error:
        raise ConvergeError(f"{source}: no extracted netlist cells.spice ({error.strerror})") from None
    kept = folder / "result.json"
    if (kept.exists() and (folder / "run.sp").read_text() == text
            and (folder / "cells.spice").read_text() == cells):
        try:
            counts, figures = json.loads(kept.read_text())
            return counts, figures
        except ValueError:
            pass
    kept.unlink(missing_ok=True)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells)
    counts = simulate(folder, text, minutes)
    figures = run_figures(folder, name)
    kept.write_text(json.dumps([counts, figures]))
    return counts, figures


def run_figures(folder, name):
    """Link figures of what one run wrote in folder, and the stress figures where the bench prints them."""
    link_bench = bench.LINKS[name]
    try:
        time, out, vdd, idd, iin = link.read_data(folder / "link.txt")
        figures = link.figures(time, out, vdd, idd, iin, read_pattern(bench.ROOT / link_bench.pattern), link_bench.rate)
        if link_bench.stress:
            junction, voltage = stress.extremes(stress.read_devices(folder / "stress_devices.txt"),
                                                stress.read_raw(folder / "stress.raw"), bench.RAMP_TIME)
            figures |= {"forward_bias_v": junction.value, "device_voltage_v": voltage.value}
    except (link.LinkError, PatternError, stress.StressError) as error:
        raise ConvergeError(f"{folder}: {error}") from None
    figures.pop("vdd_v")
    return figures


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def parse_trial(text):
    values = {}
    for item in text.split(","):
        key, _, value = item.partition("=")
        if key == "method" and value in ("trap", "gear"):
            values[key] = value
            continue
        if key not in ("step", "xmu", "chgtol", "reltol", "trtol") or not value:
            raise ConvergeError(f"trial setting {item!r} is not step, xmu, chgtol, reltol or trtol = number, "
                                "or method = trap or gear")
        try:
            values[key] = float(value)
        except ValueError:
            raise ConvergeError(f"trial setting {item!r} is not a number") from None
    if "step" not in values:
        raise ConvergeError("a trial needs step=")
    return bench.Integration(**values)


def trial_label(integration):
    return "trial " + ",".join(f"{key}={value:g}" if isinstance(value, float) else f"{key}={value}"
                               for key, value in vars(integration).items() if value is not None)


COLUMNS = ("cpu_s", "points", "rejected", "bit_errors", "first_valid_bit", "idd_ua", "latency_ns",
           "iin_peak_ua", "vol_pct", "voh_pct", "width_error_pct", "forward_bias_v", "device_voltage_v")


def row(corner, label, counts, figures):
    values = counts | figures
    cells = [f"{values[name]:.4g}" if isinstance(values.get(name), float) else str(values.get(name, "-"))
             for name in COLUMNS]
    return f"| {corner} | {label} | " + " | ".join(cells) + " |"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tams.converge",
                                     description="Compare a bench's settings with its fine reference.")
    parser.add_argument("name", help=f"bench ({', '.join(bench.LINKS)})")
    parser.add_argument("--runs", required=True,
                        help="signoff's run folders of the bench, one a corner (signoff sim CONFIG BENCH --samples 0)")
    parser.add_argument("--corners", default="ff_cold,typ", help="comma-separated corners (default ff_cold,typ)")
    parser.add_argument("--out", default="build/converge", help="work folder (default build/converge)")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each (default 2)")
    parser.add_argument("--minutes", type=float, default=30, help="time-out of one run (default 30)")
    parser.add_argument("--trial", metavar="KEY=VALUE,...",
                        help="settings to try in place of the bench's own, such as step=7.5e-9,xmu=0.3,chgtol=1e-12")
    options = parser.parse_args(argv)

    if options.name not in bench.LINKS:
        print(f"tams.converge: no bench {options.name!r}; known: {', '.join(bench.LINKS)}", file=sys.stderr)
        return 1
    try:
        chosen = parse_trial(options.trial) if options.trial else bench.LINKS[options.name].integration
    except ConvergeError as error:
        print(f"tams.converge: {error}", file=sys.stderr)
        return 1
    label = trial_label(chosen) if options.trial else "bench"
    corners = [corner for corner in options.corners.split(",") if corner]
    jobs = [(corner, kind, integration) for corner in corners
            for kind, integration in ((label, chosen), ("reference", bench.reference(options.name)))]

    def one(job):
        corner, kind, integration = job
        return measure(Path(options.runs) / corner, Path(options.out) / options.name / corner / kind,
                       options.name, integration, options.minutes)

    try:
        with ThreadPoolExecutor(max(1, options.jobs)) as pool:
            results = dict(zip([job[:2] for job in jobs], pool.map(one, jobs)))
        lines = ["| Corner | Settings | " + " | ".join(COLUMNS) + " |", "|---" * (len(COLUMNS) + 2) + "|"]
        verdicts, converged = [], True
        for corner in corners:
            for kind in (label, "reference"):
                lines.append(row(corner, kind, *results[corner, kind]))
            faults = compare(results[corner, "reference"][1], results[corner, label][1])
            converged &= not faults
            verdicts.append(f"{corner}: " + ("converged" if not faults else "not converged, " + "; ".join(faults)))
    except ConvergeError as error:
        print(f"tams.converge: {error}", file=sys.stderr)
        return 1

    print(f"{options.name}: {label} {chosen}, reference {bench.reference(options.name)}")
    print("\n".join(lines))
    print("\n".join(verdicts))
    return 0 if converged else 1


if __name__ == "__main__":
    sys.exit(main())
