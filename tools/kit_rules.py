#!/usr/bin/env python3
# Our own measurement of two kit rules on a drawn cell: LU.b and the spacing beside wide metal.
import sys

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}

# name, layer, wider than (um), run above (um), least space (um)
SPACING = [("Metal1", 0.3, 1.0, 0.22), ("Metal1", 10.0, 10.0, 0.6)]
for metal in ("Metal2", "Metal3", "Metal4", "Metal5"):
    SPACING += [(metal, 0.39, 1.0, 0.24), (metal, 10.0, 10.0, 0.6)]
SPACING.append(("TopMetal2", 5.0, 50.0, 5.0))

TIE_REACH = 20.0


def region(top, layer):
    index = top.layout().find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def wide_parts(metal, width, dbu):
    # parts of the metal wider than width: shrink past half the width, then grow back
    half = int(round(width / 2 / dbu)) + 1
    return metal.sized(-half).sized(half).and_(metal)


def check_latchup(top, dbu):
    """N+ Activ outside NWell lying more than 20 um from every substrate tie (p+ Activ outside NWell)."""
    activ = region(top, ACTIV)
    psd = region(top, PSD)
    nwell = region(top, NWELL)
    nplus = activ.not_(psd).not_(nwell)
    ties = activ.and_(psd).not_(nwell)
    reach = ties.sized(int(round(TIE_REACH / dbu)), 2)
    far = nplus.not_(reach)
    return [box for box in (polygon.bbox() for polygon in far.each())]


def check_spacing(top, dbu):
    found = []
    for name, wider, run, space in SPACING:
        metal = region(top, METALS[name]).merged()
        wide = wide_parts(metal, wider, dbu)
        if wide.is_empty():
            continue
        pairs = metal.space_check(int(round(space / dbu)), False, db.Metrics.Projection,
                                  None, int(round(run / dbu)), None)
        wide_edges = wide.edges()

        # a pair counts where one of its edges runs along a wide part's boundary
        for pair in pairs.each():
            if any(not db.Edges([edge]).and_(wide_edges).is_empty() for edge in (pair.first, pair.second)):
                found.append((name, wider, run, space, pair.bbox()))
    return found


def main(paths):
    if not paths:
        print("usage: kit_rules.py LAYOUT.gds ...", file=sys.stderr)
        return 2
    failures = 0
    for path in paths:
        layout = db.Layout()
        try:
            layout.read(path)
        except RuntimeError as error:
            print(f"{path}: cannot read: {error}", file=sys.stderr)
            return 2
        tops = layout.top_cells()
        if len(tops) != 1:
            print(f"{path}: expected one top cell, found {len(tops)}", file=sys.stderr)
            return 2
        top = tops[0]
        dbu = layout.dbu
        far = check_latchup(top, dbu)
        close = check_spacing(top, dbu)
        for box in far:
            print(f"{path}: LU.b: N+ Activ more than {TIE_REACH} um from a substrate tie at "
                  f"({box.left * dbu:.2f}, {box.bottom * dbu:.2f})")
        for name, wider, run, space, box in close:
            print(f"{path}: {name} under {space} um beside a line wider than {wider} um over a run "
                  f"above {run} um at ({box.left * dbu:.2f}, {box.bottom * dbu:.2f})")
        print(f"{top.name}: lu_b_violations = {len(far)}")
        print(f"{top.name}: wide_spacing_violations = {len(close)}")
        failures += len(far) + len(close)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
