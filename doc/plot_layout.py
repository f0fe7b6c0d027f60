"""Picture of the drawn comparator for the datasheet.

Usage: python doc/plot_layout.py LAYOUT.gds OUT.png

Reads the GDS that `signoff extract signoff/kabsar_comp.toml kabsar_comp` writes
from the Magic layout, draws every layer with the kit's KLayout layer colours and
saves a PNG. Needs the klayout Python module ($PYTHON_EXE has it).
"""

import os
import sys

import klayout.lay as lay

WIDTH_PX = 1400
HEIGHT_PX = 760


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds OUT.png")
    gds, png = argv[1], argv[2]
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
    view.save_image(png, WIDTH_PX, HEIGHT_PX)


if __name__ == "__main__":
    main(sys.argv)
