# ==============================================================================
# write_case.py   small GDS cases for the guard-ring rule
# ==============================================================================
# Run with a Python that has klayout: $PYTHON_EXE write_case.py NAME OUT.gds

import sys

import klayout.db as db

ACTIV   = (1, 0)
GATPOLY = (5, 0)
CONT    = (6, 0)
METAL1  = (8, 0)
PSD     = (14, 0)
VIA1    = (19, 0)
METAL2  = (10, 0)
VIA2    = (29, 0)
NWELL   = (31, 0)
METAL3  = (30, 0)

M1_TEXT = (8, 25)
M1_PIN  = (8, 2)
M2_TEXT = (10, 25)
M3_TEXT = (30, 25)

# Lengths in nm, on a 1 nm database unit
TAP       = 320
NW_GROW   = 620
CONT_SIZE = 160
CONT_STEP = 1000
M1_INSET  = 70
VIA_SIZE  = 190
PAD       = 300
GAP_X     = 5250

SHAPER = "askdemod_shaper"
PLACE  = db.Trans(db.Trans.R90, 30000, 2000)
SECOND = db.Trans(db.Trans.R0, 40000, 0)

DEVICES = [(2000, 2000, False), (5000, 6000, True), (8000, 3000, False)]


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

class Sheet:
    def __init__(self, layout, cell, trans=None):
        self.layout = layout
        self.cell = cell
        self.trans = trans or db.Trans()

    def draw(self, layer, shape):
        index = self.layout.layer(*layer)
        region = shape if isinstance(shape, db.Region) else db.Region(shape)
        self.cell.shapes(index).insert(region.transformed(self.trans))

    def text(self, layer, name, x, y):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.Text(name, self.trans * db.Trans(x, y)))


def band(box, width, cut=None):
    region = db.Region(box) - db.Region(box.enlarged(-width, -width))
    if cut is not None:
        region -= db.Region(cut)
    return region


def ring(sheet, x0, y0, x1, y1, gap=None, contacts=True):
    outer = db.Box(x0, y0, x1, y1)
    cut = db.Box(x0 + GAP_X, y0 - 2 * NW_GROW, x0 + GAP_X + 1, y0 + TAP + 2 * NW_GROW)
    sheet.draw(ACTIV, band(outer, TAP, cut if gap == "activ" else None))
    sheet.draw(NWELL, band(outer.enlarged(NW_GROW, NW_GROW), TAP + 2 * NW_GROW, cut if gap == "nwell" else None))
    sheet.draw(METAL1, band(outer.enlarged(-M1_INSET, -M1_INSET), TAP - 2 * M1_INSET, cut if gap == "metal1" else None))
    if not contacts:
        return

    # cuts along the centre line of every side
    half = CONT_SIZE // 2
    centre = TAP // 2
    for x in range(x0 + CONT_STEP // 2, x1 - TAP, CONT_STEP):
        for y in (y0 + centre, y1 - centre):
            sheet.draw(CONT, db.Box(x - half, y - half, x + half, y + half))
    for y in range(y0 + CONT_STEP // 2, y1 - TAP, CONT_STEP):
        for x in (x0 + centre, x1 - centre):
            sheet.draw(CONT, db.Box(x - half, y - half, x + half, y + half))


# The gate sits at the left end of the device's Activ.
def device(sheet, x, y, p_type=False):
    sheet.draw(ACTIV, db.Box(x, y, x + 1000, y + 500))
    sheet.draw(GATPOLY, db.Box(x, y - 180, x + 130, y + 680))
    if p_type:
        sheet.draw(PSD, db.Box(x - 300, y - 300, x + 1300, y + 800))


# Via1 on the left side of the ring, with a Metal2 wire out to the left
def tie(sheet, name, y=5000, upper=None):
    x = TAP // 2
    half = VIA_SIZE // 2
    sheet.draw(VIA1, db.Box(x - half, y - half, x + half, y + half))
    sheet.draw(METAL2, db.Box(-3000, y - PAD // 2, x + PAD // 2, y + PAD // 2))
    if name:
        sheet.text(M2_TEXT, name, -2900, y)
    if upper:
        sheet.draw(VIA2, db.Box(-2000 - half, y - half, -2000 + half, y + half))
        sheet.draw(METAL3, db.Box(-2000 - PAD // 2, y - PAD // 2, -2000 + PAD // 2, y + 2000))
        sheet.text(M3_TEXT, upper, -2000, y + 1900)


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def shaper(sheet, case):
    gap = case if case in ("activ", "nwell", "metal1") else None
    ring(sheet, 0, 0, 12000, 10000, gap=gap, contacts=case != "no_contacts")
    for x, y, p_type in DEVICES:
        if case != "no_devices":
            device(sheet, x, y, p_type)

    if case == "outside":
        device(sheet, 13000, 5000)
    elif case == "across":
        device(sheet, TAP - 1, 4000)
    elif case == "inside":
        device(sheet, TAP + 1, 4000)

    if case == "label_vss":
        sheet.text(M1_PIN, "vss", 6000, TAP // 2)
    elif case == "label_both":
        tie(sheet, "vdd", upper="vss")
    elif case == "label_none":
        tie(sheet, None)
    elif case == "label_upper":
        tie(sheet, "VDD")
    else:
        tie(sheet, "vdd")


def split(sheet):
    ring(sheet, 0, 0, 12000, 10000)
    ring(sheet, 14000, 0, 20000, 10000)
    device(sheet, 2000, 2000)
    device(sheet, 5000, 6000)
    device(sheet, 16000, 4000)
    tie(sheet, "vdd")


def nested(sheet, inner, outer):
    ring(sheet, 0, 0, 16000, 14000)
    ring(sheet, 2000, 2000, 14000, 12000)
    for x, y, p_type in DEVICES:
        device(sheet, x + 2000, y + 2000, p_type)
    sheet.text(M1_TEXT, outer, 6000, TAP // 2)
    sheet.text(M1_TEXT, inner, 8000, 2000 + TAP // 2)


# Another cell of the top, on vss, with a device of its own
def neighbour(layout, top):
    cell = layout.create_cell("askdemod_driver")
    sheet = Sheet(layout, cell)
    device(sheet, 1000, 1000)
    sheet.draw(METAL1, db.Box(0, 0, 3000, 300))
    sheet.text(M1_TEXT, "vss", 100, 150)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(-20000, 0)))


def write(name, path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("askdemod")
    cell = layout.create_cell("askdemod_slicer" if name == "no_cell" else SHAPER)

    if name == "split_left":
        split(Sheet(layout, cell))
    elif name == "split_right":
        split(Sheet(layout, cell, db.Trans(db.Trans.M90, 20000, 0)))
    elif name == "nested_inner_vdd":
        nested(Sheet(layout, cell), "vdd", "vss")
    elif name == "nested_inner_vss":
        nested(Sheet(layout, cell), "vss", "vdd")
    else:
        shaper(Sheet(layout, cell), name.removesuffix("_gap"))

    if name != "two_tops":
        top.insert(db.CellInstArray(cell.cell_index(), PLACE))
    if name in ("twice", "twice_cut"):
        top.insert(db.CellInstArray(cell.cell_index(), SECOND))
    if name == "twice_cut":
        Sheet(layout, top, SECOND).draw(PSD, db.Box(3000, -200, 3500, 500))
    neighbour(layout, top)
    layout.write(path)


CASES = [
    "clean", "activ_gap", "metal1_gap", "nwell_gap", "outside", "across", "inside",
    "label_vss", "label_both", "label_none", "label_upper", "no_cell", "no_contacts",
    "no_devices", "two_tops", "split_left", "split_right", "nested_inner_vdd",
    "nested_inner_vss", "twice", "twice_cut",
]

if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] not in CASES:
        sys.exit(f"usage: write_case.py {{{','.join(CASES)}}} OUT.gds")
    write(sys.argv[1], sys.argv[2])
