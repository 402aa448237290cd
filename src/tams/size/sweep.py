# ==============================================================================
# sweep.py   shaper sweep deck for V_H, V_L and dV
# ==============================================================================

import argparse
import hashlib
import math
import os
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import jinja2

from tams import converge, kit, ngspice, sizes
from tams.size import askdemod

BENCHES  = askdemod.ROOT / "designs" / "askdemod" / "benches"
DECK     = BENCHES / "shaper_sweep.sp"
ENVELOPE = BENCHES / "envelope_levels.toml"
NETLIST  = "../../../build/spice/askdemod_shaper.spice"
FIGURES  = ("vh", "vsph", "vbias", "vl", "dv", "droop", "switch_fall", "switch_rise")
VTH3     = "@n.xshaper.xm3.nsg13_hv_pmos[vth]"

# Figures of the shaper_thresholds bench, printed in mV
PRINTED  = ("vh", "vl", "dv")

# Mark envelope of the committed deck, the rectifier's level on a 2.8 V carrier at typ
MARK = 1.75


@dataclass(frozen=True)
class Sweep:
    mark:     float = MARK
    low:      float = 0.3       # V, bottom of the sweep
    rate:     float = 2.0       # V/us, both ways
    hold:     float = 0.2e-6    # s, on the mark and at the bottom
    step:     float = 0.5e-9
    reltol:   float | None = None


# Fine reference of the convergence test. The sweep's own step is already
# half the 1 ns of the link benches' reference, so its reference is finer.
REFERENCE = {"step": 0.1e-9, "reltol": 1e-4}


class SweepError(Exception):
    pass


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def m3_probe(text, source="netlist", model="sg13_hv_pmos"):
    """ngspice's name of the threshold of M3 in a shaper netlist.

    M3 is found by its terminals, because extraction renumbers the devices and
    splits a net into pieces named NET__*. Drain and source may come either
    way round; with several fingers the first is taken, since all have one
    geometry.
    """
    drain, gate, source_node, bulk = askdemod.NODES["M3"]
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if len(words) < 6 or words[0][:1] not in "Xx" or words[5] != model:
            continue
        nets = [word.split("__")[0] for word in words[1:5]]
        if nets[1] == gate and nets[3] == bulk and sorted((nets[0], nets[2])) == sorted((drain, source_node)):
            return f"@n.xshaper.{words[0].lower()}.n{model}[vth]"
    raise SweepError(f"{source}: no M3, a {model} from {source_node} to {drain} with its gate on {gate}")


def render(netlist=NETLIST, corner=None, sweep=Sweep(), command="", header=None, probe=VTH3):
    corner = corner or askdemod.locked_corners()[0]
    travel = (sweep.mark - sweep.low) / (sweep.rate * 1e6)
    times = {"hold": sweep.hold, "bottom": sweep.hold + travel, "rise": 2 * sweep.hold + travel,
             "top": 2 * sweep.hold + 2 * travel, "stop": 3 * sweep.hold + 2 * travel}
    template = jinja2.Environment(loader=jinja2.PackageLoader("tams"), keep_trailing_newline=True,
                                  undefined=jinja2.StrictUndefined).get_template("shaper_sweep.sp.j2")
    return template.render(
        command=command, section=kit.corner(corner.process), temp=f"{corner.temp:g}",
        netlist=netlist, vdd=f"{corner.vdd:g}", mark=f"{sweep.mark:g}", low=f"{sweep.low:g}",
        rate=f"{sweep.rate:g}", step=f"{sweep.step:g}", vth3=probe, header=header,
        reltol=None if sweep.reltol is None else f"{sweep.reltol:g}",
        **{name: f"{value:.6g}" for name, value in times.items()})


def read_figures(path):
    """{figure: value} of the deck's figures.txt."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise SweepError(f"{path}: no figures; the sweep did not finish") from None
    return read_figures_text(text, path)


def read_figures_text(text, source="figures"):
    """{figure: value} of 'figure NAME VALUE' lines; every figure must be there once."""
    figures = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) != 3 or words[0] != "figure" or words[1] not in FIGURES or words[1] in figures:
            raise SweepError(f"{source}: garbled line {line!r}")
        try:
            figures[words[1]] = float(words[2])
        except ValueError:
            figures[words[1]] = math.nan
        if not math.isfinite(figures[words[1]]):
            raise SweepError(f"{source}: {words[1]} is not a number: {words[2]!r}")
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise SweepError(f"{source}: no {', '.join(missing)}")
    return figures


def run(folder, devices=None, corner=None, sweep=Sweep(), netlist=None):
    """Run the sweep in folder on the built shaper netlist, with devices resized.

    devices maps instance names of askdemod_shaper to {w, l, ng, m}; the others
    keep the sizes of the built netlist.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    source = Path(netlist or askdemod.ROOT / "build" / "spice" / "askdemod_shaper.spice")
    try:
        text = source.read_text()
    except FileNotFoundError:
        raise SweepError(f"{source}: no shaper netlist; run make netlists") from None
    if devices:
        try:
            text = sizes.write_netlist(text, devices)
        except sizes.SizeError as error:
            raise SweepError(f"{source}: {error}") from None
    (folder / "askdemod_shaper.spice").write_text(text)
    (folder / "figures.txt").unlink(missing_ok=True)
    deck = render("askdemod_shaper.spice", corner, sweep, probe=m3_probe(text, source))
    ngspice.run_deck(folder, "shaper_sweep.sp", deck, SweepError)
    return read_figures(folder / "figures.txt")


# ------------------------------------------------------------------------------
# Bench shaper_thresholds of signoff
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Record:
    netlist: str
    sizes:   str      # SHA-256 of the sizes.toml the levels belong to
    marks:   dict     # {corner: mark envelope in V}


def read_record(path=ENVELOPE):
    """The envelope levels that envelope_levels.sh recorded."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SweepError(f"{path}: no envelope levels; run designs/askdemod/benches/envelope_levels.sh") from None
    except tomllib.TOMLDecodeError as error:
        raise SweepError(f"{path}: {error}") from None
    for key in ("netlist", "sizes"):
        if not isinstance(table.get(key), str):
            raise SweepError(f"{path}: no {key}")
    marks = {}
    for corner, entry in table.items():
        if not isinstance(entry, dict):
            continue
        mark = entry.get("mark")
        if isinstance(mark, bool) or not isinstance(mark, (int, float)) or not 0 < mark < 3.3:
            raise SweepError(f"{path}: [{corner}] has no mark level in V")
        marks[corner] = float(mark)
    if not marks:
        raise SweepError(f"{path}: holds no corner")
    return Record(table["netlist"], table["sizes"], marks)


def sizes_hash(path=askdemod.SIZES):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def post(folder):
    """The bench's figures, in mV, from the figures.txt that the deck wrote in folder."""
    figures = read_figures(Path(folder) / "figures.txt")
    return {f"{name}_mv": figures[name] * 1e3 for name in PRINTED}


def simulate(folder, netlist, header, sweep):
    """One sweep of a signoff netlist with signoff's header; CPU time and figures in mV."""
    netlist = Path(netlist)
    try:
        text = netlist.read_text()
    except OSError as error:
        raise SweepError(f"{netlist}: no shaper netlist ({error.strerror})") from None
    if not Path(header).is_file():
        raise SweepError(f"{header}: no signoff header")
    deck = render(str(netlist.resolve()), sweep=sweep, command=" --signoff", header=str(Path(header).resolve()),
                  probe=m3_probe(text, netlist))
    (Path(folder) / "figures.txt").unlink(missing_ok=True)
    usage = ngspice.run_deck(folder, "shaper_sweep.sp", deck, SweepError)
    return usage.cpu_s, post(folder)


def bench(environment=None, record=ENVELOPE):
    """Figures of one run under signoff, at the recorded mark level of its corner.

    The level is read as recorded and not checked against the sizes, so a
    planted fault is judged on its thresholds alone.
    """
    environment = os.environ if environment is None else environment
    missing = [key for key in ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_CORNER")
               if not environment.get(key)]
    if missing:
        raise SweepError(f"{', '.join(missing)} not set; the bench runs under signoff")
    corner = environment["SIGNOFF_CORNER"]
    marks = read_record(record).marks
    if corner not in marks:
        raise SweepError(f"{record}: no mark level for corner {corner}")
    return simulate(Path(environment["SIGNOFF_DIR"]), environment["SIGNOFF_NETLIST"],
                    environment["SIGNOFF_HEADER"], Sweep(mark=marks[corner]))[1]


# ------------------------------------------------------------------------------
# Convergence
# ------------------------------------------------------------------------------

def converge_runs(runs, corners, out, record=ENVELOPE, jobs=2):
    """Table lines and verdicts of the bench's settings against the fine reference.

    runs holds signoff's run folders of the bench, one a corner, with the
    header and the extracted netlist that signoff wrote there.
    """
    marks = read_record(record).marks
    for corner in corners:
        if corner not in marks:
            raise SweepError(f"{record}: no mark level for corner {corner}")
    settings = {"bench": {}, "reference": REFERENCE}

    def one(job):
        corner, kind = job
        folder = Path(out) / corner / kind
        folder.mkdir(parents=True, exist_ok=True)
        source = Path(runs) / corner
        return simulate(folder, source / "cells.spice", source / "header.spice",
                        Sweep(mark=marks[corner], **settings[kind]))

    runs_list = [(corner, kind) for corner in corners for kind in settings]
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        results = dict(zip(runs_list, pool.map(one, runs_list)))
    names = [f"{name}_mv" for name in PRINTED]
    lines = ["| Corner | Settings | CPU s | " + " | ".join(names) + " |", "|---" * (len(names) + 3) + "|"]
    verdicts, converged = [], True
    for corner in corners:
        for kind in settings:
            cpu, figures = results[corner, kind]
            lines.append(f"| {corner} | {kind} | {cpu:.2f} | " + " | ".join(f"{figures[name]:.2f}" for name in names)
                         + " |")
        faults = converge.compare(results[corner, "reference"][1], results[corner, "bench"][1])
        converged &= not faults
        verdicts.append(f"{corner}: " + ("converged" if not faults else "not converged, " + "; ".join(faults)))
    return lines, verdicts, converged


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="tams.size.sweep", description="Sweep the shaper of askdemod alone.")
    parser.add_argument("--check", action="store_true", help="fail if the committed deck differs from the generator")
    parser.add_argument("--write", action="store_true", help="write the committed deck")
    parser.add_argument("--run", metavar="FOLDER", help="run the sweep in FOLDER and print its figures")
    parser.add_argument("--corner", default="typ", help="locked corner (default typ)")
    parser.add_argument("--mark", type=float, default=MARK, help="mark envelope in V")
    parser.add_argument("--netlist", help="shaper netlist of --run (default build/spice/askdemod_shaper.spice)")
    parser.add_argument("--signoff", action="store_true",
                        help="run as signoff's bench shaper_thresholds and print V_H, V_L and dV in mV")
    parser.add_argument("--converge", metavar="RUNS",
                        help="hold the bench's settings to the fine reference in signoff's run folders RUNS/CORNER")
    parser.add_argument("--corners", default="typ,ss_hot,ff_cold,sf_cold,fs_hot", help="corners of --converge")
    parser.add_argument("--out", default="build/converge/shaper_thresholds", help="work folder of --converge")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once of --converge (default 2)")
    args = parser.parse_args(argv)
    try:
        if args.signoff:
            for name, value in bench().items():
                print(f"{name} = {value:.3f}")
            return 0
        if args.converge:
            lines, verdicts, converged = converge_runs(args.converge, [name for name in args.corners.split(",") if name],
                                                       args.out, jobs=args.jobs)
            print("\n".join(lines + verdicts))
            return 0 if converged else 1
        text = render(command=" --write")
        if args.check and (not DECK.exists() or DECK.read_text() != text):
            raise SweepError(f"{DECK} differs from the generator; run python3 -m tams.size.sweep --write")
        if args.write:
            DECK.write_text(text)
        if args.run:
            corners = {corner.name: corner for corner in askdemod.locked_corners()}
            if args.corner not in corners:
                raise SweepError(f"unknown corner {args.corner!r}; the limits file has {', '.join(corners)}")
            figures = run(args.run, corner=corners[args.corner], sweep=Sweep(mark=args.mark), netlist=args.netlist)
            for name in FIGURES:
                print(f"{name:12s} {figures[name]:.5f} V")
    except (SweepError, askdemod.SizingError, ngspice.NgspiceError, converge.ConvergeError) as error:
        print(f"tams.size.sweep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
