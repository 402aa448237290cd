# ==============================================================================
# lvs_klayout.py   the kit's KLayout LVS deck on built cells
# ==============================================================================

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

MOS     = ("sg13_lv_nmos", "sg13_hv_nmos", "sg13_lv_pmos", "sg13_hv_pmos")
MATCH   = "Congratulations! Netlists match."
NOMATCH = "Netlists don't match"
TIMEOUT = 600


class LvsError(Exception):
    pass


# ------------------------------------------------------------------------------
# Netlist for the deck
# ------------------------------------------------------------------------------

def joined(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def model_of(line):
    positional = [token for token in line.split()[1:] if "=" not in token]
    return positional[-1] if positional else ""


def for_deck(text, cell):
    """xschem netlist with kit MOS calls turned into M elements."""
    # The deck's reader only builds devices from M lines.  An X line to a kit
    # model is read as a call of an empty subcircuit, so nothing is compared.
    lines = []
    for line in joined(text):
        if line[:1] in ("X", "x") and model_of(line).lower() in MOS:
            line = "M" + line[1:]
        lines.append(line)

    defined = {match.lower() for match in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", "\n".join(lines))}
    if cell.lower() not in defined:
        raise LvsError(f"netlist defines no subcircuit {cell}")
    for line in lines:
        if line[:1] in ("X", "x") and model_of(line).lower() not in defined:
            raise LvsError(f"{line.split()[0]} calls {model_of(line)}, which the deck would read as an empty box")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Deck run
# ------------------------------------------------------------------------------

def verdict(run, cell, returncode):
    log = run / f"{cell}.log"
    report = run / f"{cell}.lvsdb"
    if returncode != 0:
        raise LvsError(f"deck exited with code {returncode}, see {run / 'run_lvs.out'}")
    if not log.is_file():
        raise LvsError(f"deck wrote no log {log}")
    text = log.read_text(errors="replace")
    if MATCH in text and NOMATCH not in text:
        if not report.is_file():
            raise LvsError(f"deck wrote no report {report}")
        return True
    if NOMATCH in text:
        return False
    raise LvsError(f"no verdict in {log}")


def check(cell, gds, spice, out, deck, python):
    layout = gds / f"{cell}.gds"
    netlist = spice / f"{cell}.spice"
    for path in (layout, netlist):
        if not path.is_file() or path.stat().st_size == 0:
            raise LvsError(f"no {path}")

    run = out / cell
    shutil.rmtree(run, ignore_errors=True)
    run.mkdir(parents=True)
    schematic = run / f"{cell}.spice"
    schematic.write_text(for_deck(netlist.read_text(), cell))

    command = [
        python, str(deck),
        f"--layout={layout.resolve()}",
        f"--netlist={schematic.resolve()}",
        f"--run_dir={run.resolve()}",
        f"--topcell={cell}",
        "--run_mode=deep",
    ]
    with open(run / "run_lvs.out", "w") as output:
        try:
            result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            raise LvsError(f"deck ran longer than {TIMEOUT} s") from None
        except OSError as error:
            raise LvsError(f"deck cannot start: {error}") from None
    return verdict(run, cell, result.returncode)


# ------------------------------------------------------------------------------
# Cross reference
# ------------------------------------------------------------------------------

def xref(report):
    """Print every pair of the comparison that is not a match."""
    import klayout.db as db

    lvs = db.LayoutVsSchematic()
    lvs.read(str(report))
    cross = lvs.xref()
    good = db.NetlistCrossReference.Match

    def name(item):
        if item is None:
            return "-"
        return item.expanded_name() if hasattr(item, "expanded_name") else item.name

    def values(layout, schematic):
        if layout is None or schematic is None:
            return ""
        names = [definition.name for definition in layout.device_class().parameter_definitions() if definition.is_primary]
        differ = [key for key in names if abs(layout.parameter(key) - schematic.parameter(key)) > 1e-9]
        if not differ:
            return ""
        left = " ".join(f"{key}={layout.parameter(key):g}" for key in differ)
        right = " ".join(f"{key}={schematic.parameter(key):g}" for key in differ)
        return f" ({left} / {right})"

    for circuit in cross.each_circuit_pair():
        title = f"{name(circuit.first())} / {name(circuit.second())}"
        if circuit.status() != good:
            print(f"  circuit {title}: {circuit.status()}")
        if circuit.first() is None or circuit.second() is None:
            continue
        groups = (
            ("net", cross.each_net_pair),
            ("device", cross.each_device_pair),
            ("pin", cross.each_pin_pair),
            ("instance", cross.each_subcircuit_pair),
        )
        for kind, pairs in groups:
            for pair in pairs(circuit):
                if pair.status() != good:
                    extra = values(pair.first(), pair.second()) if kind == "device" else ""
                    print(f"  {title} {kind} {name(pair.first())} / {name(pair.second())}: {pair.status()}{extra}")


def explain(report, python):
    # The project's Python has no klayout module, so the summary runs under the deck's.
    if not report.is_file():
        return
    result = subprocess.run([python, __file__, "--xref", str(report)], capture_output=True, text=True)
    if result.returncode == 0:
        print("  layout / schematic pairs that differ:")
        print(result.stdout, end="")
    else:
        print(f"  no cross reference from {report}: {result.stderr.strip().splitlines()[-1:]}")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="tams.lvs_klayout", description="Run the kit's KLayout LVS deck on built cells.")
    parser.add_argument("cells", nargs="*", help="cell names")
    parser.add_argument("--deck", help="run_lvs.py of the kit")
    parser.add_argument("--gds", default="build/gds", help="folder of CELL.gds")
    parser.add_argument("--spice", default="build/spice", help="folder of xschem CELL.spice")
    parser.add_argument("--out", default="build/lvs-klayout", help="folder of run folders")
    parser.add_argument("--python", default=os.environ.get("PYTHON_EXE"), help="Python with the klayout module")
    parser.add_argument("--xref", metavar="LVSDB", help="print the differing pairs of one report")
    args = parser.parse_args(argv)

    if args.xref:
        xref(args.xref)
        return 0

    if not args.cells:
        print("lvs-klayout: FAIL, no cell given")
        return 1
    if not args.deck or not Path(args.deck).is_file():
        print(f"lvs-klayout: FAIL, no deck at {args.deck}")
        return 1
    if not args.python or shutil.which(args.python) is None:
        print(f"lvs-klayout: FAIL, no Python for the deck ({args.python or 'PYTHON_EXE is not set'})")
        return 1

    failed = []
    for cell in args.cells:
        try:
            matched = check(cell, Path(args.gds), Path(args.spice), Path(args.out), Path(args.deck), args.python)
        except (LvsError, OSError) as error:
            print(f"lvs-klayout: {cell} FAIL, deck could not judge it: {error}")
            failed.append(cell)
            continue
        if matched:
            print(f"lvs-klayout: {cell} match")
        else:
            report = Path(args.out) / cell / f"{cell}.lvsdb"
            print(f"lvs-klayout: {cell} FAIL, netlists do not match, see {report}")
            explain(report, args.python)
            failed.append(cell)

    if failed:
        print(f"lvs-klayout: {len(failed)} of {len(args.cells)} cells fail: {' '.join(failed)}")
        return 1
    print(f"lvs-klayout: all {len(args.cells)} cells match")
    return 0


if __name__ == "__main__":
    sys.exit(main())
