#!/usr/bin/env python3
# Small PNG of a drawn cell with the kit's layer colours: layout_png.py CELL.gds OUT.png
import os
import sys

import klayout.lay as lay


def main(gds, png):
    if not os.path.isfile(gds):
        print(f"layout_png: no layout at {gds}", file=sys.stderr)
        return 2
    view = lay.LayoutView()
    view.load_layout(gds, True)
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 600)
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: layout_png.py CELL.gds OUT.png", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(*sys.argv[1:]))
