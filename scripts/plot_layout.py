"""Draw a GDS into a PNG with the kit's KLayout layer colours (doc/mirror_core_layout.png).

Usage: $PYTHON_EXE scripts/plot_layout.py build/layout/mirror_core.gds doc/mirror_core_layout.png
"""

import os
import sys

import klayout.lay as lay


def main(source, target):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(source, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(target, 900, 700)


if __name__ == "__main__":
    main(*sys.argv[1:])
