# Generates doc/linear_ota.png from build/layout/linear_ota.gds (run: $PYTHON_EXE scripts/layout_png.py).
"""Render the drawn linear_ota with the kit's KLayout layer colours."""

import os
import sys

import klayout.lay as lay

GDS = "build/layout/linear_ota.gds"
PNG = "doc/linear_ota.png"
LYP = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
WIDTH = 640


def main():
    if not os.path.exists(GDS):
        sys.exit(f"{GDS} is missing: run make layout first")
    view = lay.LayoutView()
    view.load_layout(GDS, True)
    view.load_layer_props(LYP)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = round(WIDTH * box.height() / box.width())
    view.save_image(PNG, WIDTH, height)
    print(f"wrote {PNG} ({WIDTH} x {height} px, {box.width():.2f} x {box.height():.2f} um)")


if __name__ == "__main__":
    main()
