"""Picture of the drawn core for the README, made from its GDS with the kit's layer colours.

Usage: png.py IN.gds OUT.png (KLAYOUT_PATH names the kit's KLayout folder for the colours)
"""
import os
import sys

import klayout.lay as lay


def render(gds, png, width=480, height=900):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    properties = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
    if os.path.isfile(properties):
        view.load_layer_props(properties)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: png.py IN.gds OUT.png")
    render(sys.argv[1], sys.argv[2])
