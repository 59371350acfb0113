#!/usr/bin/env python3
"""Draws the detector's dummy input devices of spice/detector_dummy.spice into build/layout/detector_dummy.gds."""

from drawing import Drawing, write

WIDTH = 2.48
HEIGHT = 2.73
RAIL = 0.24
BITLINE_X = 0.625

# contact columns of the pfet's two fingers, and the nfet's gate on the first finger
SOURCE_X = (0.305, 0.735, 1.165)
FINGER_X = (0.52, 0.95)
GATE_Y = 1.78


def detector_dummy(layout):
    cell = Drawing(layout, "detector_dummy", WIDTH)
    top = HEIGHT

    # wells and implants
    cell.box("nwell", 0, 0, 1.47, 1.7)
    cell.box("nwell", 0, 0, WIDTH, 0.84)
    cell.box("psdm", 0, 0, 1.415, 1.645)
    cell.box("nsdm", 1.415, 0, WIDTH, 0.715)
    cell.box("nsdm", 0, 1.915, 1.02, top)
    cell.box("psdm", 1.02, 2.175, WIDTH, top)

    # supply rails
    cell.box("met1", 0, 0, WIDTH, RAIL)
    cell.box("met1", 0.16, RAIL, 2.33, RAIL + 0.1)
    cell.box("met1", 0, top - RAIL, WIDTH, top)
    cell.box("met1", 0.16, top - RAIL - 0.1, 2.33, top - RAIL)

    # The pfet is two fingers of 1.25 um, the form that the control's detector must take too, so that
    # rbl and the data bitlines carry the same gate load. Every contact is on vdd.
    cell.box("diff", 0.18, 0.27, 1.29, 1.52)
    for x in SOURCE_X:
        for y in (0.415, 0.755, 1.095):
            cell.licon(x, y)
        cell.box("li", x - 0.085, 0.14, x + 0.085, 1.26)
        cell.mcon(x, 0.225)

    # nfet, both contacts on vss
    cell.box("diff", 0.18, 2.04, 0.86, 2.46)
    for x in SOURCE_X[:2]:
        cell.licon(x, 2.25)
        cell.box("li", x - 0.085, 2.085, x + 0.085, top - 0.14)
        cell.mcon(x, top - 0.225)

    # gates, the first finger running on through the nfet
    cell.box("poly", FINGER_X[0] - 0.075, 0.14, FINGER_X[0] + 0.075, 2.59)
    cell.box("poly", FINGER_X[1] - 0.075, 0.14, FINGER_X[1] + 0.075, 1.795)
    cell.box("poly", FINGER_X[0] - 0.075, 1.645, 1.4, 1.795)
    cell.box("poly", 1.4, GATE_Y - 0.135, 1.73, GATE_Y + 0.135)
    cell.licon(1.565, GATE_Y, poly=True)
    cell.box("li", 1.4, GATE_Y - 0.085, 1.73, GATE_Y + 0.085)
    cell.mcon(1.565, GATE_Y)
    cell.box("met1", 0.465, GATE_Y - 0.13, 1.71, GATE_Y + 0.13)
    cell.via(BITLINE_X, GATE_Y)
    cell.box("met2", BITLINE_X - 0.13, GATE_Y - 0.16, BITLINE_X + 0.13, GATE_Y + 0.16)

    # well tap under vdd, substrate tap under vss
    cell.box("tap", 1.56, 0.18, 2.3, 0.59)
    for x in (1.705, 2.135):
        cell.licon(x, 0.385)
        cell.mcon(x, 0.225)
    cell.box("li", 1.54, 0.14, 2.3, 0.55)
    cell.box("tap", 1.15, top - 0.43, 2.3, top - 0.14)
    for x in (1.355, 1.695, 2.035):
        cell.licon(x, top - 0.285)
    cell.box("li", 1.19, top - 0.43, 2.26, top - 0.14)
    for x in (1.355, 1.775, 2.175):
        cell.mcon(x, top - 0.225)

    # bitline
    cell.box("met2", BITLINE_X - 0.115, 0, BITLINE_X + 0.115, top)
    cell.label("met2", "bl", BITLINE_X, top / 2)
    cell.label("met1", "vdd", WIDTH / 2, RAIL / 2)
    cell.label("met1", "vss", WIDTH / 2, top - RAIL / 2)
    return cell


if __name__ == "__main__":
    write("detector_dummy", detector_dummy)
