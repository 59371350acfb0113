#!/usr/bin/env python3
"""Draws doc/array.png from build/layout/array.gds (make layout first).

Use: $PYTHON_EXE doc/array_png.py"""

import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
SHOWN = {(65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (68, 5), (69, 5), (70, 5)}


def main():
    view = lay.LayoutView()
    view.load_layout(str(ROOT / "build" / "layout" / "array.gds"), True)
    view.load_layer_props(os.environ["PDK_ROOT"] + "/sky130A/libs.tech/klayout/tech/sky130A.lyp")
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-color", "#000000")
    view.zoom_box(view.active_cellview().cell.dbbox().enlarged(1, 1))
    view.save_image(str(ROOT / "doc" / "array.png"), 560, 800)


if __name__ == "__main__":
    main()
