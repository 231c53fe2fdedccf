#!/usr/bin/env python3
# Adds EXTBlock over every p+ poly resistor of a GDS that Magic wrote: extblock.py CELL.gds
# Magic leaves EXTBlock (111/0) out, and without it the kit's LVS sees no resistor.
import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
MARGIN_UM = 0.2


def main(path):
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        print(f"extblock: expected one top cell in {path}, found {len(tops)}", file=sys.stderr)
        return 2
    top = tops[0]

    # resistors sit in cells of their own, so the marker goes in flat
    top.flatten(-1, True)
    poly = db.Region(top.begin_shapes_rec(layout.layer(*GATPOLY)))
    marker = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
    bodies = poly.interacting(marker) + marker
    grown = bodies.sized(int(round(MARGIN_UM / layout.dbu)))
    top.shapes(layout.layer(*EXTBLOCK)).insert(grown)
    layout.write(path)
    print(f"extblock: {bodies.count()} resistor bodies in {top.name}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: extblock.py CELL.gds", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1]))
