# ==============================================================================
# cli.py   the tams command
# ==============================================================================

import sys

from tams import lookup, lut, moscap
from tams.size import askdemod

DESIGNS = {"askdemod": askdemod.main}


def size(argv):
    if not argv or argv[0] not in DESIGNS:
        shown = repr(argv[0]) if argv else "none"
        print(f"tams size: design {shown} is not one of {', '.join(DESIGNS)}", file=sys.stderr)
        return 1
    return DESIGNS[argv[0]](argv[1:])


COMMANDS = {
    "lut":    (lut.main, "MOS device tables over corner and temperature"),
    "moscap": (moscap.main, "C(V) table of a shorted MOS capacitor"),
    "lookup": (lookup.main, "one operating point or gate capacitance from the tables"),
    "size":   (size, "area-minimised sizes or shaper thresholds of a design (askdemod)"),
}


def usage():
    lines = ["usage: tams COMMAND [options]", "", "commands:"]
    lines += [f"  {name:8s}{text}" for name, (_, text) in COMMANDS.items()]
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] in ("-h", "--help"):
        print(usage())
        return 0 if argv else 2
    if argv[0] not in COMMANDS:
        print(f"tams: unknown command {argv[0]!r}\n{usage()}", file=sys.stderr)
        return 2
    return COMMANDS[argv[0]][0](argv[1:])


if __name__ == "__main__":
    sys.exit(main())
