# ==============================================================================
# sweep.py   shaper sweep deck for V_H, V_L and dV
# ==============================================================================

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import jinja2

from tams import kit, ngspice, sizes
from tams.size import askdemod

DECK     = askdemod.ROOT / "designs" / "askdemod" / "benches" / "shaper_sweep.sp"
NETLIST  = "../../../build/spice/askdemod_shaper.spice"
FIGURES  = ("vh", "vsph", "vbias", "vl", "dv", "droop", "switch_fall", "switch_rise")
VTH3     = "@n.xshaper.xm3.nsg13_hv_pmos[vth]"

# Mark envelope of the committed deck, the rectifier's level on a 2.8 V carrier at typ
MARK = 1.75


@dataclass(frozen=True)
class Sweep:
    mark:     float = MARK
    low:      float = 0.3       # V, bottom of the sweep
    rate:     float = 2.0       # V/us, both ways
    hold:     float = 0.2e-6    # s, on the mark and at the bottom
    step:     float = 0.5e-9


class SweepError(Exception):
    pass


def render(netlist=NETLIST, corner=None, sweep=Sweep(), command=""):
    corner = corner or askdemod.locked_corners()[0]
    travel = (sweep.mark - sweep.low) / (sweep.rate * 1e6)
    times = {"hold": sweep.hold, "bottom": sweep.hold + travel, "rise": 2 * sweep.hold + travel,
             "top": 2 * sweep.hold + 2 * travel, "stop": 3 * sweep.hold + 2 * travel}
    template = jinja2.Environment(loader=jinja2.PackageLoader("tams"), keep_trailing_newline=True,
                                  undefined=jinja2.StrictUndefined).get_template("shaper_sweep.sp.j2")
    return template.render(
        command=command, section=kit.corner(corner.process), temp=f"{corner.temp:g}",
        netlist=netlist, vdd=f"{corner.vdd:g}", mark=f"{sweep.mark:g}", low=f"{sweep.low:g}",
        rate=f"{sweep.rate:g}", step=f"{sweep.step:g}", vth3=VTH3,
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
    ngspice.run_deck(folder, "shaper_sweep.sp", render("askdemod_shaper.spice", corner, sweep), SweepError)
    return read_figures(folder / "figures.txt")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tams.size.sweep", description="Sweep the shaper of askdemod alone.")
    parser.add_argument("--check", action="store_true", help="fail if the committed deck differs from the generator")
    parser.add_argument("--write", action="store_true", help="write the committed deck")
    parser.add_argument("--run", metavar="FOLDER", help="run the sweep in FOLDER and print its figures")
    parser.add_argument("--corner", default="typ", help="locked corner (default typ)")
    parser.add_argument("--mark", type=float, default=MARK, help="mark envelope in V")
    args = parser.parse_args(argv)
    try:
        text = render(command=" --write")
        if args.check and (not DECK.exists() or DECK.read_text() != text):
            raise SweepError(f"{DECK} differs from the generator; run python3 -m tams.size.sweep --write")
        if args.write:
            DECK.write_text(text)
        if args.run:
            corners = {corner.name: corner for corner in askdemod.locked_corners()}
            if args.corner not in corners:
                raise SweepError(f"unknown corner {args.corner!r}; the limits file has {', '.join(corners)}")
            figures = run(args.run, corner=corners[args.corner], sweep=Sweep(mark=args.mark))
            for name in FIGURES:
                print(f"{name:12s} {figures[name]:.5f} V")
    except (SweepError, askdemod.SizingError, ngspice.NgspiceError) as error:
        print(f"tams.size.sweep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
