#!/usr/bin/env python3
"""Draws the write driver of spice/write_driver.spice into build/layout/write_driver.gds."""

from drawing import Drawing, write

WIDTH = 4.96
HEIGHT = 2.45
CENTRE = WIDTH / 2
RAIL = 0.24
BITLINE_X = 0.625

# bl stack, mirrored for blb: bitline contacts, wen gate, data gate, vss contacts
STACK_X = (0.48, 1.56)
STACK_Y = (0.27, 1.27)
CONTACT_ROWS = (0.43, 0.77, 1.11)
WEN_X = 0.84
DATA_X = 1.2
SOURCE_X = 1.415
PAD_Y = 1.545

# data inverter, nfet above the substrate tap and pfet in the well above it
INVERTER_X = (2.12, 2.84)
NFET_Y = (0.7, 1.12)
PFET_Y = (1.64, 2.06)
DINB_X = 2.265
SUPPLY_X = 2.695
DIN_X = 3.115
DIN_Y = 1.38
WEN_VIA_X = 1.02
WEN_Y = (1.85, 2.25)


def write_driver(layout):
    cell = Drawing(layout, "write_driver", WIDTH)
    top = HEIGHT

    # wells and implants
    cell.box("nwell", 0, 1.61, WIDTH, top)
    cell.box("nwell", 1.9, 1.46, WIDTH - 1.9, top)
    cell.pair("nsdm", 0, 0, 1.685, 1.395)
    cell.box("psdm", 1.685, 0, WIDTH - 1.685, 0.565)
    cell.box("nsdm", 1.685, 0.565, WIDTH - 1.685, 1.395)
    cell.pair("nsdm", 0, 1.395, 1.725, top)
    cell.box("psdm", 1.725, 1.515, WIDTH - 1.725, top)

    # supply rails
    cell.box("met1", 0, 0, WIDTH, RAIL)
    cell.box("met1", 0, top - RAIL, WIDTH, top)
    cell.box("met1", 0.36, top - RAIL - 0.1, WIDTH - 0.36, top - RAIL)
    cell.box("met1", 1.89, RAIL, WIDTH - 1.89, RAIL + 0.1)

    # bl and blb stacks
    cell.pair("diff", STACK_X[0], STACK_Y[0], STACK_X[1], STACK_Y[1])
    for x in (BITLINE_X, SOURCE_X, WIDTH - BITLINE_X, WIDTH - SOURCE_X):
        for y in CONTACT_ROWS:
            cell.licon(x, y)
    for x in (BITLINE_X, WIDTH - BITLINE_X):
        for y in (0.6, 1.1):
            cell.mcon(x, y)
        for y in (0.62, 0.96):
            cell.via(x, y)
    for x in (SOURCE_X, WIDTH - SOURCE_X):
        for y in (CONTACT_ROWS[0], CONTACT_ROWS[-1]):
            cell.mcon(x, y)
    cell.pair("li", BITLINE_X - 0.085, 0.265, BITLINE_X + 0.085, 1.275)
    cell.pair("met1", BITLINE_X - 0.16, 0.455, BITLINE_X + 0.16, 1.245)
    cell.pair("met2", BITLINE_X - 0.13, 0.46, BITLINE_X + 0.13, 1.12)
    cell.pair("li", SOURCE_X - 0.085, 0.265, SOURCE_X + 0.085, 1.275)
    cell.pair("met1", SOURCE_X - 0.115, 0, SOURCE_X + 0.115, 1.255)

    # stack gates, contacted above the stacks
    cell.pair("poly", WEN_X - 0.075, 0.14, WEN_X + 0.075, 1.68)
    cell.pair("poly", WEN_X - 0.255, 1.41, WEN_X + 0.075, 1.68)
    cell.pair("poly", DATA_X - 0.075, 0.14, DATA_X + 0.075, 1.68)
    cell.pair("poly", DATA_X - 0.075, 1.41, DATA_X + 0.255, 1.68)
    for x in (WEN_X - 0.09, DATA_X + 0.09):
        cell.licon(x, PAD_Y)
        cell.licon(WIDTH - x, PAD_Y)
    cell.pair("npc", 0.565, 1.36, 1.475, 1.73)
    cell.pair("li", WEN_X - 0.255, 1.45, WEN_X + 0.075, 1.64)

    # wen up to met3
    for x in (WEN_X - 0.09, WIDTH - WEN_X + 0.09):
        cell.mcon(x, PAD_Y)
    cell.pair("met1", 0.605, 1.415, WEN_VIA_X + 0.16, 1.675)
    wen = sum(WEN_Y) / 2
    for x in (WEN_VIA_X, WIDTH - WEN_VIA_X):
        cell.via(x, PAD_Y)
        cell.square("via2", x, wen, 0.2)
    cell.pair("met2", WEN_VIA_X - 0.14, 1.385, WEN_VIA_X + 0.14, wen + 0.185)
    # wen stops short of both edges: the floorplan bridges it between data columns and leaves the
    # replica column's, which is held at vss, on its own
    cell.box("met3", 0.15, WEN_Y[0], WIDTH - 0.15, WEN_Y[1])

    # substrate tap under the inverter
    cell.box("tap", 1.83, 0.14, WIDTH - 1.83, 0.43)
    for x in (2.035, CENTRE, WIDTH - 2.035):
        cell.licon(x, 0.285)
        cell.mcon(x, 0.225)
    cell.box("li", 1.87, 0.14, WIDTH - 1.87, 0.43)

    # data inverter
    for y0, y1 in (NFET_Y, PFET_Y):
        cell.box("diff", INVERTER_X[0], y0, INVERTER_X[1], y1)
        for x in (DINB_X, SUPPLY_X):
            cell.licon(x, (y0 + y1) / 2)
    cell.box("li", SUPPLY_X - 0.085, 0.14, SUPPLY_X + 0.085, 1.075)
    cell.box("li", SUPPLY_X - 0.085, 1.685, SUPPLY_X + 0.085, top - 0.14)
    cell.mcon(SUPPLY_X, top - 0.225)
    cell.box("li", DINB_X - 0.085, 0.745, DINB_X + 0.085, 2.015)
    cell.box("poly", CENTRE - 0.075, NFET_Y[0] - 0.13, CENTRE + 0.075, PFET_Y[1] + 0.13)

    # dinb to the bl stack's data gate
    cell.box("li", DATA_X - 0.075, 1.45, DINB_X + 0.085, 1.64)

    # din to the inverter, the blb stack's data gate and the met2 pin
    cell.box("poly", CENTRE, DIN_Y - 0.075, DIN_X - 0.165, DIN_Y + 0.075)
    cell.box("poly", DIN_X - 0.165, DIN_Y - 0.135, DIN_X + 0.165, DIN_Y + 0.135)
    cell.licon(DIN_X, DIN_Y, poly=True)
    cell.box("npc", DIN_X - 0.185, DIN_Y - 0.185, DIN_X + 0.185, DIN_Y + 0.185)
    cell.box("npc", DIN_X - 0.185, 1.36, WIDTH - 0.565, 1.73)
    cell.box("li", DIN_X - 0.165, DIN_Y - 0.1, DIN_X + 0.165, 1.64)
    cell.box("li", DIN_X - 0.165, 1.45, WIDTH - DATA_X + 0.075, 1.64)
    cell.mcon(DIN_X, DIN_Y)
    cell.box("met1", CENTRE - 0.16, DIN_Y - 0.13, DIN_X + 0.145, DIN_Y + 0.13)
    cell.via(CENTRE, DIN_Y)
    cell.box("met2", CENTRE - 0.13, DIN_Y - 0.16, CENTRE + 0.13, DIN_Y + 0.16)
    cell.box("met2", CENTRE - 0.1, 0, CENTRE + 0.1, DIN_Y)

    # well taps above the stacks
    cell.pair("tap", 0.3, 1.82, 1.6, 2.11)
    for x in (0.505, 0.95, 1.395):
        for x_side in (x, WIDTH - x):
            cell.licon(x_side, 1.965)
            cell.mcon(x_side, top - 0.225)
    cell.pair("li", 0.34, 1.86, 1.56, top - 0.14)

    # bitlines
    cell.pair("met2", BITLINE_X - 0.115, 0, BITLINE_X + 0.115, top)

    # labels
    cell.label("met2", "bl", BITLINE_X, top / 2)
    cell.label("met2", "blb", WIDTH - BITLINE_X, top / 2)
    cell.label("met2", "din", CENTRE, 0.5)
    cell.label("met3", "wen", CENTRE, wen)
    cell.label("met1", "vdd", CENTRE, top - RAIL / 2)
    cell.label("met1", "vss", CENTRE, RAIL / 2)
    return cell


if __name__ == "__main__":
    write("write_driver", write_driver)
