"""Picture of the drawn core for the documents: python3 layout/picture.py GDS PNG."""

import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp")


def main(gds, png, width=960, height=512):
    view = lay.LayoutView()
    view.load_layout(gds)
    if os.path.isfile(LAYER_PROPERTIES):
        view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.save_image(png, width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:3]))
