#!/usr/bin/env python3
"""Render the leg array's GDS to PNGs with the kit's layer colours (KLayout).

`make layout-png` runs it: doc/leg_array.png (the whole array) and
doc/leg_array_centre.png (columns 21..27 around the centre leg, whole height).
The images are committed; the GDS is not."""
import os
import sys

import klayout.db as kdb
import klayout.lay as lay

LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def render(gds, png, box, width, height):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(LYP)
    view.max_hier()
    if box is None:
        view.zoom_fit()
    else:
        view.zoom_box(box)
    view.save_image(png, width, height)


def main(gds, outdir):
    render(gds, os.path.join(outdir, "leg_array.png"), None, 1600, 620)
    # columns 21..27 (3 um pitch), the full height of the cell
    render(gds, os.path.join(outdir, "leg_array_centre.png"),
           kdb.DBox(62.5, -30.0, 84.5, 30.0), 560, 1200)


if __name__ == "__main__":
    main(*(sys.argv[1:3] if len(sys.argv) > 2 else ("build/gds/leg_array.gds", "doc")))
