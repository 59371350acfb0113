#!/usr/bin/env python3
"""Draws doc/array.png, doc/periphery.png and doc/decoder.png from the GDS in build/layout (make layout first).

Use: $PYTHON_EXE doc/layout_png.py"""

import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (68, 5), (69, 5), (70, 5)}

# picture: GDS, window in um (none for the whole cell), size in pixels
PICTURES = {
    "array.png": ("array.gds", None, (560, 800)),
    "periphery.png": ("floorplan.gds", (-1.0, -20.5, 21.5, 1.0), (720, 690)),
    "decoder.png": ("floorplan.gds", (-20.0, -6.0, 6.0, 22.0), (720, 780)),
}


def draw(gds, window, size, path):
    view = lay.LayoutView()
    view.load_layout(str(ROOT / "build" / "layout" / gds), True)
    view.load_layer_props(os.environ["PDK_ROOT"] + "/sky130A/libs.tech/klayout/tech/sky130A.lyp")
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-color", "#000000")
    box = view.active_cellview().cell.dbbox().enlarged(1, 1) if window is None else db.DBox(*window)
    view.zoom_box(box)
    view.save_image(str(path), *size)


def main():
    for name, (gds, window, size) in PICTURES.items():
        draw(gds, window, size, ROOT / "doc" / name)


if __name__ == "__main__":
    main()
