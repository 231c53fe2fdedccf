#!/usr/bin/env python3
# LEF abstract of a drawn cell from its GDS: lef.py CELL.gds CELL.lef
import os
import sys

import klayout.db as db

# name, drawing, pin, label (IHP SG13G2 layer map)
METALS = [("Metal1", (8, 0), (8, 2), (8, 25)), ("Metal2", (10, 0), (10, 2), (10, 25)),
          ("Metal3", (30, 0), (30, 2), (30, 25)), ("Metal4", (50, 0), (50, 2), (50, 25)),
          ("Metal5", (67, 0), (67, 2), (67, 25)), ("TopMetal1", (126, 0), (126, 2), (126, 25)),
          ("TopMetal2", (134, 0), (134, 2), (134, 25))]
SUPPLIES = {"vdd": "POWER", "vss": "GROUND"}


def region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


# Magic marks each port with a pin shape under its label; the generators' own
# labels (D, G, S) have none and are not ports.
def labels(layout, cell, spec, pins):
    index = layout.find_layer(*spec)
    found = []
    if index is None:
        return found
    shapes = cell.begin_shapes_rec(index)
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_text():
            point = shapes.trans() * shape.text.trans * db.Point(0, 0)
            if not pins.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).is_empty():
                found.append((shape.text.string, point))
        shapes.next()
    return found


def rectangles(reg):
    boxes = []
    for polygon in reg.each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            boxes.append(piece.bbox())
    return boxes


def rect_line(box, dbu):
    return f"      RECT {box.left * dbu:.3f} {box.bottom * dbu:.3f} {box.right * dbu:.3f} {box.top * dbu:.3f} ;"


def main(gds, out):
    if not os.path.isfile(gds):
        print(f"lef: no layout at {gds}", file=sys.stderr)
        return 2
    layout = db.Layout()
    layout.read(gds)
    cell = layout.top_cell()
    dbu = layout.dbu
    bbox = cell.bbox()
    origin = bbox.p1

    # a pin is the whole metal shape under its label, on the label's layer
    pins = {}
    obstructions = {}
    for name, drawing, pin, text in METALS:
        metal = region(layout, cell, drawing)
        taken = db.Region()
        for net, point in labels(layout, cell, text, region(layout, cell, pin)):
            probe = db.Region(db.Box(point, point).enlarged(1, 1))
            shape = metal.interacting(probe)
            if shape.is_empty():
                print(f"lef: label {net} on {name} sits on no {name} shape", file=sys.stderr)
                return 1
            pins.setdefault(net, []).append((name, shape))
            taken += shape
        rest = metal - taken
        if not rest.is_empty():
            obstructions[name] = rest
    if not pins:
        print(f"lef: {gds} has no port label on metal", file=sys.stderr)
        return 1

    name = cell.name
    lines = ["VERSION 5.8 ;", "BUSBITCHARS \"[]\" ;", "DIVIDERCHAR \"/\" ;", "",
             f"MACRO {name}", "  CLASS BLOCK ;",
             f"  ORIGIN {-origin.x * dbu:.3f} {-origin.y * dbu:.3f} ;", f"  FOREIGN {name} ;",
             f"  SIZE {bbox.width() * dbu:.3f} BY {bbox.height() * dbu:.3f} ;"]
    for net in sorted(pins):
        lines += [f"  PIN {net}", "    DIRECTION INOUT ;", f"    USE {SUPPLIES.get(net, 'SIGNAL')} ;", "    PORT"]
        for layer, shape in pins[net]:
            lines.append(f"      LAYER {layer} ;")
            lines += [rect_line(box, dbu) for box in rectangles(shape)]
        lines += ["    END", f"  END {net}"]
    lines.append("  OBS")
    for layer, rest in obstructions.items():
        lines.append(f"      LAYER {layer} ;")
        lines += [rect_line(box, dbu) for box in rectangles(rest)]
    lines += ["  END", f"END {name}", "", "END LIBRARY", ""]
    with open(out, "w") as handle:
        handle.write("\n".join(lines))
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: lef.py CELL.gds CELL.lef", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(*sys.argv[1:]))
