#!/usr/bin/env python3
# The drawn cells side by side at one scale: floorplan_png.py OUT.png CELL.gds ...
import os
import sys

import klayout.db as db
import klayout.lay as lay

GAP = 20.0


def main(png, paths):
    for path in paths:
        if not os.path.isfile(path):
            print(f"floorplan_png: no layout at {path}", file=sys.stderr)
            return 2
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("floorplan")
    text = layout.layer(63, 0)
    x = 0.0
    for path in paths:
        part = db.Layout()
        part.read(path)
        source = part.top_cell()
        cell = layout.create_cell(source.name)
        cell.copy_tree(source)
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        label = f"{source.name} {box.width():.0f} x {box.height():.0f} um"
        top.shapes(text).insert(db.DText(label, db.DTrans(x, -8.0)))
        x += box.width() + GAP

    view = lay.LayoutView()
    index = view.create_layout(True)
    view.cellview(index).layout().assign(layout)
    view.cellview(index).cell = view.cellview(index).layout().top_cell()
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    view.load_layer_props(properties)
    view.add_missing_layers()
    view.set_config("text-visible", "true")
    view.max_hier()

    # zoom_fit leaves the last label's tail outside
    box = top.dbbox()
    view.zoom_box(db.DBox(box.left - GAP, box.bottom - GAP, box.right + 4 * GAP, box.top + GAP))
    view.save_image(png, 1200, 500)
    return 0


if __name__ == "__main__":
    if len(sys.argv) < 3:
        print("usage: floorplan_png.py OUT.png CELL.gds ...", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2:]))
