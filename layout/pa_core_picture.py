#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pa_core_picture.py  PNG of the drawn core for the datasheet
# ----------------------------------------------------------------------------

import os
import sys

import klayout.lay as lay

WIDTH  = 1800
HEIGHT = 300


def main(arguments):
    if len(arguments) != 2:
        sys.exit("usage: pa_core_picture.py LAYOUT.gds PICTURE.png")
    layout, picture = arguments
    if not os.path.isfile(layout):
        sys.exit(f"pa_core_picture: there is no {layout}")

    view = lay.LayoutView()
    view.load_layout(layout, True)
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    view.load_layer_props(properties)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    view.save_image(picture, WIDTH, HEIGHT)


if __name__ == "__main__":
    main(sys.argv[1:])
