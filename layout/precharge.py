#!/usr/bin/env python3
"""Draws the bitline precharge and equalizer of spice/precharge.spice into build/layout/precharge.gds."""

from drawing import Drawing, write

WIDTH = 4.96
HEIGHT = 1.51
CENTRE = WIDTH / 2
RAIL = 0.24
BITLINE_X = 0.625

# one diffusion: vdd, xm1 gate, bl, xm3 gate, blb, xm2 gate, vdd
DIFF_Y = (0.27, 0.69)
CONTACT_Y = 0.48
SUPPLY_X = 1.835
BITLINE_CONTACT_X = 2.265
GATE_X = 2.05
GATE_Y = 1.02
PRE_B_Y = (0.15, 0.5)


def precharge(layout):
    cell = Drawing(layout, "precharge", WIDTH)
    top = HEIGHT

    # well and implants
    cell.box("nwell", 0, 0, WIDTH, 0.87)
    cell.pair("nsdm", 0, 0, 1.555, 0.715)
    cell.box("psdm", 1.555, 0, WIDTH - 1.555, 0.815)

    # vdd rail and well taps
    cell.box("met1", 0, 0, WIDTH, RAIL)
    cell.pair("met1", 1.065, RAIL, 1.98, RAIL + 0.1)
    cell.pair("tap", 1.0, 0.18, 1.42, 0.59)
    cell.pair("li", 1.04, 0.14, 1.38, 0.55)
    for x in (1.21, WIDTH - 1.21):
        cell.licon(x, 0.385)
        cell.mcon(x, 0.225)

    # devices
    cell.box("diff", 1.69, DIFF_Y[0], WIDTH - 1.69, DIFF_Y[1])
    for x in (SUPPLY_X, WIDTH - SUPPLY_X):
        cell.licon(x, CONTACT_Y)
        cell.mcon(x, 0.225)
    cell.pair("li", SUPPLY_X - 0.085, 0.14, SUPPLY_X + 0.085, 0.645)
    for x in (BITLINE_CONTACT_X, WIDTH - BITLINE_CONTACT_X):
        cell.licon(x, CONTACT_Y)
        cell.mcon(x, 0.595)
    cell.pair("li", BITLINE_CONTACT_X - 0.085, 0.315, BITLINE_CONTACT_X + 0.085, 0.68)

    # gates, joined above the diffusion and taken up to pre_b
    cell.pair("poly", GATE_X - 0.075, 0.14, GATE_X + 0.075, 0.915)
    cell.box("poly", CENTRE - 0.075, 0.14, CENTRE + 0.075, 0.915)
    cell.box("poly", GATE_X - 0.075, 0.765, WIDTH - GATE_X + 0.075, 0.915)
    cell.box("poly", CENTRE - 0.165, 0.765, CENTRE + 0.165, GATE_Y + 0.135)
    cell.licon(CENTRE, GATE_Y, poly=True)
    cell.box("li", CENTRE - 0.165, GATE_Y - 0.1, CENTRE + 0.165, GATE_Y + 0.1)
    cell.mcon(CENTRE, GATE_Y)
    cell.box("met1", CENTRE - 0.16, GATE_Y - 0.13, CENTRE + 0.16, GATE_Y + 0.13)
    cell.via(CENTRE, GATE_Y)
    pre_b = sum(PRE_B_Y) / 2
    cell.box("met2", CENTRE - 0.14, pre_b - 0.185, CENTRE + 0.14, GATE_Y + 0.16)
    cell.square("via2", CENTRE, pre_b, 0.2)
    # pre_b is kept low in the cell, because on the replica column the array's rwl track ends in met3
    # 0.4 um below the array's foot, inside this cell's top.
    cell.box("met3", 0, PRE_B_Y[0], WIDTH, PRE_B_Y[1])

    # bitlines, met1 from the array and met2 through the cell
    cell.pair("met1", BITLINE_X - 0.115, 0.48, BITLINE_X + 0.115, top)
    cell.pair("met1", BITLINE_X - 0.115, 0.48, BITLINE_CONTACT_X + 0.145, 0.71)
    cell.pair("met1", BITLINE_X - 0.17, 0.48, BITLINE_X + 0.17, 0.785)
    for x in (BITLINE_X, WIDTH - BITLINE_X):
        cell.via(x, 0.62)
    cell.pair("met2", BITLINE_X - 0.13, 0.46, BITLINE_X + 0.13, 0.78)
    cell.pair("met2", BITLINE_X - 0.115, 0, BITLINE_X + 0.115, top)

    # labels
    cell.label("met2", "bl", BITLINE_X, top / 2)
    cell.label("met2", "blb", WIDTH - BITLINE_X, top / 2)
    cell.label("met3", "pre_b", 1.2, pre_b)
    cell.label("met1", "vdd", CENTRE, RAIL / 2)
    return cell


if __name__ == "__main__":
    write("precharge", precharge)
