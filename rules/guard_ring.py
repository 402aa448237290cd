# ==============================================================================
# guard_ring.py   N-well guard ring around the devices of a cell
# ==============================================================================

import argparse
import os
import sys

import klayout.db as db

ACTIV   = (1, 0)
GATPOLY = (5, 0)
CONT    = (6, 0)
PSD     = (14, 0)
NWELL   = (31, 0)

# Metal and via stack from Metal1 up, each metal with its text and pin layers
STACK = [
    ((8, 0),   [(8, 25),   (8, 2)]),
    ((19, 0),  []),
    ((10, 0),  [(10, 25),  (10, 2)]),
    ((29, 0),  []),
    ((30, 0),  [(30, 25),  (30, 2)]),
    ((49, 0),  []),
    ((50, 0),  [(50, 25),  (50, 2)]),
    ((66, 0),  []),
    ((67, 0),  [(67, 25),  (67, 2)]),
    ((125, 0), []),
    ((126, 0), [(126, 25), (126, 2)]),
    ((133, 0), []),
    ((134, 0), [(134, 25), (134, 2)]),
]


class RingError(Exception):
    pass


# ------------------------------------------------------------------------------
# Layout access
# ------------------------------------------------------------------------------

def read(path):
    if not os.path.isfile(path):
        reason = "not a file" if os.path.exists(path) else "no such file"
        raise RingError(f"cannot read {path} ({reason})")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else type(error).__name__
        raise RingError(f"cannot read {path} ({reason})") from None
    return layout


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def texts(layout, cell, layers):
    found = db.Texts()
    for layer in layers:
        index = layout.find_layer(*layer)
        if index is not None:
            found += db.Texts(cell.begin_shapes_rec(index))
    return found


def placements(layout, top, target):
    if top.cell_index() == target:
        return [db.ICplxTrans()]
    found = []

    def walk(cell, trans):
        for inst in cell.each_inst():
            for each in inst.cell_inst.each_cplx_trans():
                here = trans * each
                if inst.cell_index == target:
                    found.append(here)
                else:
                    walk(layout.cell(inst.cell_index), here)

    walk(top, db.ICplxTrans())
    return found


# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------

def holes(region):
    for polygon in region.each():
        for k in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(k)))
            yield polygon, hole


# The ring is the hole that holds the most gates, and of those the
# smallest, so that a ring nested inside another is the one judged.
def enclosing(region, gates):
    best = None
    for polygon, hole in holes(region):
        held = gates.inside(db.Region(hole)).count()
        key = (held, -hole.area())
        if held and (best is None or key > best[0]):
            best = (key, polygon, hole)
    return best


def where(region, dbu):
    boxes = sorted((polygon.bbox() for polygon in region.each()), key=lambda box: (box.bottom, box.left))
    centre = boxes[0].center()
    return f"{centre.x * dbu:.3f}, {centre.y * dbu:.3f}"


def follow(layers, seed):
    net = [db.Region() for _ in layers]
    net[0] = layers[0].overlapping(seed)
    size = -1
    while size != sum(part.count() for part in net):
        size = sum(part.count() for part in net)
        for k, layer in enumerate(layers):
            near = net[k].dup()
            if k > 0:
                near += net[k - 1]
            if k + 1 < len(layers):
                near += net[k + 1]
            net[k] = layer.overlapping(near)
    return net


# ------------------------------------------------------------------------------
# Rule
# ------------------------------------------------------------------------------

def judge(layout, top, trans, name, net):
    cell = layout.cell(name)
    dbu = layout.dbu
    gates = (shapes(layout, cell, GATPOLY) & shapes(layout, cell, ACTIV)).transformed(trans)
    if gates.is_empty():
        raise RingError(f"{name} holds no devices")
    total = gates.count()

    # The ring is found in Activ outside pSD and only then held against NWell,
    # so that a gap in NWell is reported as such and not as an open ring.
    ntap = shapes(layout, top, ACTIV) - shapes(layout, top, PSD)
    best = enclosing(ntap, gates)
    if best is None:
        raise RingError(f"no closed n-tap ring around the devices of {name}")
    (held, _), polygon, hole = best
    if held < total:
        outside = gates.not_inside(db.Region(hole))
        count = outside.count()
        noun = "device" if count == 1 else "devices"
        raise RingError(f"{count} {noun} of {name} outside the ring, at {where(outside, dbu)}")
    ring = db.Region(polygon)

    leak = ring - shapes(layout, top, NWELL)
    if not leak.is_empty():
        raise RingError(f"the ring leaves NWell at {where(leak, dbu)}")

    # Metal1 and contacts
    metal = [shapes(layout, top, layer) for layer, _ in STACK]
    cover = enclosing(metal[0] & ring, gates)
    if cover is None or cover[0][0] < total:
        raise RingError("Metal1 over the ring is not closed")
    loop = db.Region(cover[1])
    cuts = shapes(layout, top, CONT).inside(ring).inside(loop)
    if cuts.is_empty():
        raise RingError("no Cont joins the ring to its Metal1")

    # net by its labels
    reached = follow(metal, loop)
    labels = set()
    for part, (_, text_layers) in zip(reached, STACK):
        for text in texts(layout, top, text_layers).interacting(part).each():
            labels.add(text.string.lower())
    if net.lower() not in labels:
        found = ", ".join(sorted(labels)) or "none"
        raise RingError(f"ring Metal1 not tied to {net} (labels found: {found})")
    others = sorted(labels - {net.lower()})
    if others:
        raise RingError(f"ring Metal1 on {net} also reaches {', '.join(others)}")

    box = polygon.bbox()
    return (f"guard ring ok: {name} on {net}, ring {box.left * dbu:.3f}, {box.bottom * dbu:.3f}"
            f" to {box.right * dbu:.3f}, {box.top * dbu:.3f} um, {total} gates, {cuts.count()} contacts")


def check(path, name, net):
    layout = read(path)
    if not layout.has_cell(name):
        raise RingError(f"no cell {name} in the GDS")
    tops = layout.top_cells()
    others = [top.name for top in tops if top.name != name]
    if len(tops) > 1 and len(others) == 1:
        raise RingError(f"{name} is not placed under {others[0]}")
    if len(tops) != 1:
        raise RingError(f"the GDS has {len(tops)} top cells ({', '.join(top.name for top in tops)})")
    found = placements(layout, tops[0], layout.cell(name).cell_index())
    if not found:
        raise RingError(f"{name} is not placed under {tops[0].name}")
    return [judge(layout, tops[0], trans, name, net) for trans in found]


def main(argv=None):
    parser = argparse.ArgumentParser(description="N-well guard ring around the devices of a cell")
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--net", required=True)
    args = parser.parse_args(argv)
    try:
        lines = check(args.gds, args.cell, args.net)
    except RingError as error:
        print(f"guard ring: {error}")
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
