# ==============================================================================
# lookup.py   one operating point or gate capacitance from the tables
# ==============================================================================

import argparse
import sys

from tams import kit, lut, moscap
from tams.lut import TableError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tams lookup",
                                     description="Operating point of a device, or with --moscap its gate "
                                                 "capacitance, read from the tables.")
    parser.add_argument("device", help="kit device name, such as sg13_hv_nmos")
    parser.add_argument("--corner", required=True, help="table corner (typ, ss, ff, sf or fs)")
    parser.add_argument("--temp", type=float, required=True, help="temperature in C")
    parser.add_argument("--vgs", type=float, required=True, help="polarity-normalised VGS in V")
    parser.add_argument("--vds", type=float, help="polarity-normalised VDS in V")
    parser.add_argument("--vbs", type=float, default=0.0, help="polarity-normalised VBS in V (default 0)")
    parser.add_argument("--w", type=float, required=True, help="total width in um")
    parser.add_argument("--l", type=float, required=True, help="length in um")
    parser.add_argument("--ng", type=int, default=1, help="finger count (default 1)")
    parser.add_argument("--moscap", action="store_true", help="gate capacitance of the shorted device")
    parser.add_argument("--tables", default=str(lut.FOLDER), help="table folder (default build/luts)")
    options = parser.parse_args(argv)

    try:
        if options.moscap:
            capacitance = moscap.load(options.device, options.corner, options.tables).capacitance(
                options.vgs, options.w, options.l, options.temp, options.ng)
            print(f"cgg  {capacitance:.6g} F")
            return 0
        if options.vds is None:
            raise TableError("--vds is needed for an operating point")
        point = lut.lookup(options.device, options.corner, options.temp, options.vgs, options.vds, options.vbs,
                           options.w, options.l, options.ng, options.tables)
    except (TableError, kit.KitError) as error:
        print(f"tams lookup: {error}", file=sys.stderr)
        return 1
    for name, value in point.items():
        print(f"{name:7s}{value:.6g} {lut.UNITS[name]}".rstrip())
    return 0


if __name__ == "__main__":
    sys.exit(main())
