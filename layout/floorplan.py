#!/usr/bin/env python3
"""Places the drawn blocks as the macro's floorplan has them into build/layout/floorplan.gds, for the plots.

Each block is judged on its own GDS; this assembly is not a sign-off view. Routes between blocks, the
control and the latches are not drawn."""

import klayout.db as db

import bitcell_array as bitcells
import detector_dummy
import output_latch
import precharge
import sense_latch
import sense_output
import write_driver
from drawing import BUILD

BLOCKS = ["array", "decoder", "precharge", "write_driver", "detector_dummy", "sense_latch", "sense_output",
          "sense_output_dummy", "output_latch"]
BRIDGED = ["write_driver", "sense_latch"]
WIDTH = bitcells.WIDTH


def read_blocks(layout):
    for block in BLOCKS:
        layout.read(str(BUILD / f"{block}.gds"))
    return {block: layout.cell(block) for block in BLOCKS}


def fill(layout, cells):
    """The detector dummy's wells and implants alone."""
    cell = layout.create_cell("detector_fill")
    for layer in ((64, 20), (93, 44), (94, 20)):
        index = layout.layer(*layer)
        cell.shapes(index).insert(cells["detector_dummy"].shapes(index))
    cells["detector_fill"] = cell


def place(top, cell, x, y, mirrored=False):
    transform = db.DTrans(db.DTrans.M90 if mirrored else db.DTrans.R0, db.DVector(x, y))
    top.insert(db.DCellInstArray(cell.cell_index(), transform))


def column(top, cells, x, replica):
    """One column's periphery, top to bottom from the array's foot; returns where each leaf landed."""
    y = bitcells.FOOT
    landed = {}
    stack = [("precharge", precharge.HEIGHT), ("write_driver", write_driver.HEIGHT),
             ("detector_dummy", detector_dummy.HEIGHT), ("sense_latch", sense_latch.HEIGHT),
             ("sense_output_dummy" if replica else "sense_output", sense_output.HEIGHT)]
    if not replica:
        stack.append(("output_latch", output_latch.HEIGHT))
    for name, height in stack:
        y -= height
        landed[name] = y
        if name == "detector_dummy":
            # the replica column's detector is the control's, beside it, so rbl's place holds only the
            # dummy's wells and implants, to meet the sense latch's below
            place(top, cells["detector_fill"] if replica else cells[name], x, y)
            place(top, cells[name], x + WIDTH, y, mirrored=True)
        else:
            place(top, cells[name], x, y)
    return landed


def bridges(layout, top, cells, landed, columns):
    """wen, iso and sae stop short of a slice's edges; join them across the data columns."""
    met3 = layout.layer(70, 20)
    for name in BRIDGED:
        for shape in cells[name].shapes(met3).each():
            box = shape.dbox
            if abs(box.left - 0.15) > 1e-6:
                continue
            for boundary in columns[1:]:
                y = landed[name]
                top.shapes(met3).insert(db.DBox(boundary * WIDTH - 0.2, y + box.bottom, boundary * WIDTH + 0.2, y + box.top))


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    cells = read_blocks(layout)
    fill(layout, cells)
    top = layout.create_cell("floorplan")
    place(top, cells["array"], 0, 0)
    place(top, cells["decoder"], 0, 0)

    data = list(range(bitcells.FIRST_DATA, bitcells.FIRST_DATA + bitcells.COLUMNS))
    for physical in data:
        landed = column(top, cells, physical * WIDTH, replica=False)
    column(top, cells, bitcells.REPLICA_COLUMN * WIDTH, replica=True)
    bridges(layout, top, cells, landed, data)
    layout.write(str(BUILD / "floorplan.gds"))


if __name__ == "__main__":
    main()
