#!/usr/bin/env python3
"""Draws the sense output stage of spice/sense_output.spice into build/layout/sense_output.gds."""

from drawing import Drawing, write

WIDTH = 4.96
HEIGHT = 2.02
SN_X = 1.80
SNB_X = 3.16

# device rows and columns, left half; the right half is the mirror image
PMOS = (0.315, 0.735)
NMOS = (1.285, 1.705)
TAP_X = 1.03
SOURCE_X = 1.37
GATE = (1.51, 1.66)
DRAIN_X = SN_X
GATE_CONTACT = (0.985, 1.01)
RAIL_CONTACT_X = 0.90
SNB_TURN_Y = 1.41


def stage(layout, name, dummy=False):
    """Both inverters; the dummy ties every drain to its own supply and leaves out and outb out."""
    cell = Drawing(layout, name, WIDTH)
    top = HEIGHT

    # rails
    cell.box("met1", 0, 0, WIDTH, 0.24)
    cell.box("met1", 0, top - 0.24, WIDTH, top)

    # wells and implants; the implants bridge the gap between the rows so that no two of a kind
    # face each other across it
    middle = WIDTH / 2
    gap = (PMOS[1] + 0.125, NMOS[0] - 0.125)
    cell.box("nwell", 0, 0, WIDTH, PMOS[1] + 0.18)
    cell.pair("nsdm", TAP_X - 0.25, PMOS[0] - 0.125, SOURCE_X - 0.16, gap[1])
    cell.box("psdm", SOURCE_X - 0.16, PMOS[0] - 0.125, WIDTH - SOURCE_X + 0.16, gap[0])
    cell.pair("nsdm", TAP_X - 0.25, gap[1], DRAIN_X + 0.25, NMOS[1] + 0.125)
    cell.box("psdm", DRAIN_X + 0.25, gap[0], WIDTH - DRAIN_X - 0.25, NMOS[1] + 0.125)

    # diffusion: the well tap butts on the pfet source, and the substrate tap stands between the nfets
    for y0, y1 in (PMOS, NMOS):
        cell.pair("diff", SOURCE_X - 0.16, y0, DRAIN_X + 0.125, y1)
        for x in (SOURCE_X, DRAIN_X):
            for side in (x, WIDTH - x):
                cell.licon(side, (y0 + y1) / 2)
    cell.pair("tap", TAP_X - 0.125, PMOS[0], SOURCE_X - 0.16, PMOS[1])
    for side in (TAP_X, WIDTH - TAP_X):
        cell.licon(side, (PMOS[0] + PMOS[1]) / 2)
    cell.box("tap", middle - 0.285, NMOS[0], middle + 0.285, NMOS[1])
    cell.licon(middle, (NMOS[0] + NMOS[1]) / 2)

    # gates, contacted between the rows
    x, y = GATE_CONTACT
    cell.pair("poly", GATE[0], PMOS[0] - 0.13, GATE[1], NMOS[1] + 0.13)
    cell.pair("poly", x - 0.165, y - 0.135, GATE[1], y + 0.135)
    cell.pair("li", x - 0.165, y - 0.085, x + 0.165, y + 0.085)
    for side in (x, WIDTH - x):
        cell.licon(side, y, poly=True)
        cell.mcon(side, y)
    cell.pair("met1", x - 0.115, y - 0.145, x + 0.115, y + 0.145)

    # sources and taps to the rails
    left = RAIL_CONTACT_X - 0.085
    cell.pair("li", left, 0.14, SOURCE_X + 0.085, PMOS[1] - 0.045)
    cell.pair("li", left, NMOS[0] + 0.045, SOURCE_X + 0.085, top - 0.14)
    for side in (RAIL_CONTACT_X, WIDTH - RAIL_CONTACT_X):
        cell.mcon(side, 0.225)
        cell.mcon(side, top - 0.225)
    cell.pair("met1", RAIL_CONTACT_X - 0.115, 0, RAIL_CONTACT_X + 0.115, 0.37)
    cell.pair("met1", RAIL_CONTACT_X - 0.145, top - 0.34, RAIL_CONTACT_X + 0.145, top)
    cell.box("li", middle - 0.085, NMOS[0] + 0.045, middle + 0.085, top - 0.14)
    cell.mcon(middle, top - 0.225)
    cell.box("met1", middle - 0.145, top - 0.34, middle + 0.145, top)

    # drains
    if dummy:
        cell.pair("li", left, PMOS[0] + 0.045, DRAIN_X + 0.085, PMOS[1] - 0.045)
        cell.pair("li", left, NMOS[0] + 0.045, DRAIN_X + 0.085, NMOS[1] - 0.045)
    else:
        cell.pair("li", DRAIN_X - 0.085, PMOS[0] + 0.045, DRAIN_X + 0.085, NMOS[1] - 0.045)
        y = PMOS[1] - 0.195
        for side in (DRAIN_X, WIDTH - DRAIN_X):
            cell.mcon(side, y)
            cell.via(side, y)
        cell.pair("met1", DRAIN_X - 0.13, y - 0.16, DRAIN_X + 0.13, y + 0.16)
        cell.pair("met2", DRAIN_X - 0.13, y - 0.16, DRAIN_X + 0.13, y + 0.16)
        cell.pair("met2", DRAIN_X - 0.1, 0, DRAIN_X + 0.1, y)
        cell.label("met2", "out", SN_X, 0.1)
        cell.label("met2", "outb", SNB_X, 0.1)

    # inputs cross over: sn along the gate row to the right gate, snb above it and down to the left gate.
    # snb takes the longer way here because sn takes it in the latch, and the two nodes then stay within
    # 2 % of each other over the column without any balancing wire
    gate_y = GATE_CONTACT[1]
    right = WIDTH - x
    cell.box("met2", SN_X - 0.1, gate_y, SN_X + 0.1, top)
    cell.box("met2", SN_X - 0.13, gate_y - 0.16, SN_X + 0.13, gate_y + 0.16)
    cell.via(SN_X, gate_y)
    cell.box("met1", SN_X - 0.16, gate_y - 0.13, right + 0.115, gate_y + 0.13)

    cell.box("met2", SNB_X - 0.1, SNB_TURN_Y, SNB_X + 0.1, top)
    cell.box("met2", SNB_X - 0.13, SNB_TURN_Y - 0.16, SNB_X + 0.13, SNB_TURN_Y + 0.16)
    cell.via(SNB_X, SNB_TURN_Y)
    cell.box("met1", x - 0.115, SNB_TURN_Y - 0.13, SNB_X + 0.16, SNB_TURN_Y + 0.13)
    cell.box("met1", x - 0.115, gate_y, x + 0.115, SNB_TURN_Y)

    cell.label("met2", "sn", SN_X, top - 0.1)
    cell.label("met2", "snb", SNB_X, top - 0.1)
    cell.label("met1", "vdd", 0.3, 0.12)
    cell.label("met1", "vss", 0.3, top - 0.12)
    return cell


def draw(name, dummy):
    write(name, lambda layout: stage(layout, name, dummy))


if __name__ == "__main__":
    draw("sense_output", dummy=False)
