"""Boxes, contacts and labels on the sky130 layers, for the drawing scripts in this folder."""

from pathlib import Path

import klayout.db as db

BUILD = Path(__file__).resolve().parent.parent / "build" / "layout"

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}


class Drawing:
    def __init__(self, layout, name, width=0.0):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.width = width

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DBox(x0, y0, x1, y1))

    def pair(self, layer, x0, y0, x1, y1):
        """A box and its mirror image about the cell's vertical centre line."""
        self.box(layer, x0, y0, x1, y1)
        self.box(layer, self.width - x1, y0, self.width - x0, y1)

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def licon(self, x, y, poly=False):
        self.square("licon", x, y, 0.17)
        if poly:
            self.square("npc", x, y, 0.37)

    def mcon(self, x, y):
        self.square("mcon", x, y, 0.17)

    def via(self, x, y):
        self.square("via", x, y, 0.15)

    def place(self, child, x, y, mirrored=False):
        transform = db.DTrans(db.DTrans.M0 if mirrored else db.DTrans.R0, db.DVector(x, y))
        self.cell.insert(db.DCellInstArray(child.cell.cell_index(), transform))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*LABELS[layer])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def write(name, draw):
    """Draws a block with draw(layout) into build/layout/NAME.gds."""
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout)
    BUILD.mkdir(parents=True, exist_ok=True)
    layout.write(str(BUILD / f"{name}.gds"))
