"""Pictures of the drawn cells for the datasheet, from the GDS that `make layout` writes.

Run with the klayout module's Python: $PYTHON_EXE doc/layout_plots.py
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

LYP = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
CELLS = {"ota": 900, "int1_sc": 1000}


def picture(gds, png, width):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LYP)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(200, int(width * box.height() / max(box.width(), 1e-6)))
    view.save_image(png, width, height)


if __name__ == "__main__":
    root = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    for name, width in CELLS.items():
        picture(f"{root}/{name}.gds", f"doc/{name}_layout.png", width)
        print(f"doc/{name}_layout.png")
