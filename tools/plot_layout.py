#!/usr/bin/env python3
"""Picture of a drawn cell: python plot_layout.py GDS CELL PNG (run with the interpreter that has klayout)."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 900
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main(gds, cell_name, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    layout = view.cellview(0).layout()
    if not layout.has_cell(cell_name):
        raise SystemExit(f"{gds} has no cell {cell_name}")
    view.select_cell(layout.cell(cell_name).cell_index(), 0)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = layout.cell(cell_name).dbbox()
    view.zoom_box(box.enlarged(1.0, 1.0))
    height = round(WIDTH * (box.height() + 2.0) / (box.width() + 2.0))
    view.save_image(png, WIDTH, height)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
