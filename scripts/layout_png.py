"""Draw a PNG of a core layout from the GDS that `make layout` writes.

Usage: layout_png.py CELL OUT.png (run with the Python that has the klayout module).
"""
import os
import sys

import klayout.lay as lay


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py CELL OUT.png")
    cell, out = sys.argv[1:]
    gds = os.path.join("build", "layout", cell + ".gds")
    if not os.path.isfile(gds):
        sys.exit("missing " + gds + " (run make layout)")
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    view.save_image(out, 1000, int(1000 * box.height() / box.width()) + 20)


if __name__ == "__main__":
    main()
