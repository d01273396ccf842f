#!/usr/bin/env python3
# PNG of a layout in the kit's colours: $PYTHON_EXE layout/plot.py [in.gds] [out.png] [height px]

import os
import sys

import klayout.db  # noqa: F401  loads the database before the view
import klayout.lay as lay

KLAYOUT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout"

# Layers that carry the drawing; marker and text layers of the PCells are left out
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0), (31, 0), (14, 0),
         (44, 0), (28, 0), (128, 0)}


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds"
    png = sys.argv[2] if len(sys.argv) > 2 else "doc/core_layout.png"
    height = int(sys.argv[3]) if len(sys.argv) > 3 else 1000

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(KLAYOUT + "/tech/sg13g2.lyp")
    view.max_hier()

    # keep the routing and device layers, hide the rest
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        it.next()

    box = view.active_cellview().cell.dbbox()
    width = int(height * box.width() / box.height())
    view.zoom_box(box.enlarged(2.0, 2.0))
    view.save_image(png, width, height)
    print(f"{png}: {width} x {height} px of {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
