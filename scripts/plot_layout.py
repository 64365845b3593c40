#!/usr/bin/env python3
"""Render a GDS to PNG with the kit's layer colours.

Usage: $PYTHON_EXE scripts/plot_layout.py build/gds/ring.gds doc/plots/ring_layout.png
"""

import os
import sys

import pya

# drawn layers only, bottom up; fills and markers would hide the wiring
SHOWN = ["1/0", "5/0", "31/0", "8/0", "10/0", "30/0", "50/0", "67/0", "36/0", "126/0"]


def main(gds, png, width=1800):
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"],
                                       "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    props = view.begin_layers()
    while not props.at_end():
        node = props.current()
        node.visible = node.source.split("@")[0] in SHOWN
        props.next()
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    view.zoom_box(box)
    height = int(width * box.height() / box.width()) + 1
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(*sys.argv[1:3])
