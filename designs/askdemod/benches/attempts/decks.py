# ==============================================================================
# decks.py   start-up preset study decks of askdemod
# ==============================================================================

import re
import sys
from pathlib import Path

from tams import bench

HERE = Path(__file__).resolve().parent

PATTERNS = {
    "start_space": "tests/fixtures/start_space.txt",
    "start_mark3": "tests/fixtures/start_mark3.txt",
    "prbs16":      "designs/askdemod/benches/attempts/prbs16.txt",
}

# prbs16 is no committed bench, so it joins the table that bench.render reads,
# with the integration settings of the other start-up benches.
bench.LINKS.setdefault("prbs16", bench.Link(PATTERNS["prbs16"], 240e3, integration=bench.START_240K))

# ------------------------------------------------------------------------------
# Preset elements
# ------------------------------------------------------------------------------

RULE = "* " + "-" * 78

SWITCH = """\
* The switch opens as its control crosses 0.5 V, 0.5 ns after 3 us.
Vhold    hold     0  pwl(0 1 3u 1 3.001u 0)
Shold    {source}  xdut.xshaper.bias  hold  0  preset_switch
.model preset_switch sw vt=0.5 vh=0 ron=1k roff=1e15
"""

PRESETS = {
    "charge": (
        "Initial charge on bias",
        """\
* bias is held at {preset} only in the operating point at t = 0, when VDD is
* still 0 V, and is free from the first time step on.
.param preset = 1.0
.ic v(xdut.xshaper.bias) = {preset}
""",
    ),
    "held": (
        "Held preset of bias",
        """\
.param preset = 1.0

Vpreset  preset   0  {preset}
""" + SWITCH.format(source="preset "),
    ),
    "nb": (
        "Preset of bias from nb",
        """\
* An ideal buffer copies the rectifier's reference nb, so nb is not loaded.
Enb      nb_copy  0  xdut.xrectifier.nb  0  1
""" + SWITCH.format(source="nb_copy"),
    ),
}

PROBES = """\
meas tran bias_200ns_v find v(xdut.xshaper.bias) at=200e-9
meas tran bias_3us_v find v(xdut.xshaper.bias) at=3e-6
meas tran nb_3us_v find v(xdut.xrectifier.nb) at=3e-6
meas tran bias_bit4_v find v(xdut.xshaper.bias) at={bit4}
"""


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def substitute(text, pattern, replacement):
    text, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
    if count != 1:
        raise SystemExit(f"decks.py: {pattern!r} matched {count} times in the rendered deck")
    return text


def deck(attempt, pattern):
    link = bench.LINKS[pattern]
    period = 1 / link.rate
    title, preset = PRESETS[attempt]
    text = bench.render(pattern)

    # title
    text = substitute(text, r"\A.*\n.*\n",
                      f"* {attempt}_{pattern}: askdemod start-up study, {title.lower()}, "
                      f"{Path(link.pattern).stem} at 240 kb/s\n"
                      f"* Written by designs/askdemod/benches/attempts/decks.py from {link.pattern}; "
                      "do not edit.\n")

    # one folder deeper than the committed decks
    text = substitute(text, r"^\.include \.\./\.\./\.\./build/", ".include ../../../../build/")

    # preset section ahead of the run
    section = f"{RULE}\n* {title}\n{RULE}\n\n{preset}\n"
    text = substitute(text, rf"^(?={re.escape(RULE)}\n\* Run\n)", section)

    # bias and nb probes
    text = substitute(text, r"^save v\(out\) v\(vdd\) i\(vvdd\) i\(vin\)$",
                      "save v(out) v(vdd) i(vvdd) i(vin) v(xdut.xshaper.bias) v(xdut.xrectifier.nb)")
    text = substitute(text, r"^(?=\.endc$)", PROBES.format(bit4=f"{3 * period:.10g}"))
    return text


def main():
    for attempt in PRESETS:
        for pattern in PATTERNS:
            (HERE / f"{attempt}_{pattern}.sp").write_text(deck(attempt, pattern))
    return 0


if __name__ == "__main__":
    sys.exit(main())
