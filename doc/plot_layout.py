#!/usr/bin/env python3
# ============================================================================
# plot_layout.py    picture of the drawn core for the documents
# ============================================================================
"""Usage: plot_layout.py LAYOUT.gds PICTURE.png

Needs the klayout module (the tools' own Python has it)."""

import os
import pathlib
import sys

import klayout.lay as lay

WIDTH = 900
HEIGHT = 900


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    layout, picture = pathlib.Path(argv[1]), pathlib.Path(argv[2])
    if not layout.is_file():
        print(f"plot_layout: no layout {layout}", file=sys.stderr)
        return 1
    layers = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

    view = lay.LayoutView()
    view.load_layout(str(layout), True)
    view.load_layer_props(str(layers))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(str(picture), WIDTH, HEIGHT)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
