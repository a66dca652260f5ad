"""Render drawn blocks to PNG with the kit's layer colours.

Usage: layout_png.py GDS PNG [GDS PNG ...]
"""
import os
import sys

import klayout.lay as lay

WIDTH = 1200


def render(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(1.0, 1.0)
    view.zoom_box(box)
    height = max(200, int(WIDTH * box.height() / box.width()))
    view.save_image(png, WIDTH, height)


def main(args):
    if len(args) % 2:
        sys.exit("layout_png.py: give GDS and PNG in pairs")
    for gds, png in zip(args[0::2], args[1::2]):
        render(gds, png)


if __name__ == "__main__":
    main(sys.argv[1:])
