"""Picture of a drawn cell for the datasheet.

Usage: python doc/plot_layout.py LAYOUT.gds OUT.png [--size WIDTH HEIGHT]

Reads the GDS that `signoff extract` writes from a Magic layout, draws every
layer with the kit's KLayout layer colours and saves a PNG. Needs the klayout
Python module ($PYTHON_EXE has it).
"""

import argparse
import os
import sys

import klayout.lay as lay

WIDTH_PX = 1400
HEIGHT_PX = 760


def main(argv):
    parser = argparse.ArgumentParser(description="Picture of a drawn cell.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--size", nargs=2, type=int, default=(WIDTH_PX, HEIGHT_PX), metavar=("WIDTH", "HEIGHT"),
                      help="picture size in pixels")
    parsed = parser.parse_args(argv[1:])
    gds, png = parsed.gds, parsed.png
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    for path in (gds, lyp):
        if not os.path.isfile(path):
            sys.exit(f"plot_layout: {path} is missing")
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, *parsed.size)


if __name__ == "__main__":
    main(sys.argv)
