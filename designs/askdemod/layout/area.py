# ==============================================================================
# area.py   bounding-box area of a GDS top cell
# ==============================================================================

import klayout.db as db

# gds and out are set by klayout -rd.
layout = db.Layout()
layout.read(gds)
cell = layout.top_cell()
box = cell.dbbox()

with open(out, "w") as file:
    file.write(f"area_um2 = {box.width() * box.height():.3f}\n")
print(f"{cell.name}: {box.width():.3f} um x {box.height():.3f} um, {box.width() * box.height():.3f} um2")
