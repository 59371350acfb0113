#!/usr/bin/env python3
"""Draws the output latch of spice/output_latch.spice into build/layout/output_latch.gds."""

from drawing import Drawing, write

WIDTH = 4.96
HEIGHT = 2.445
OUT_X = 1.80
OUTB_X = 3.16
DOUT_X = 2.48

# rows: nfets above the vss rail, pfets below the vdd rail; the buffer pfet is the taller one
NMOS = (0.315, 0.735)
PMOS = (1.36, 1.78)
BUFFER_PMOS = (1.36, 2.13)
GATE_Y = 1.04

# left nor (qb) columns; the right nor (q) is its mirror image
OUTER_X = 0.64
FEEDBACK_GATE = (0.78, 0.93)
NODE_X = 1.07
INPUT_GATE = (1.21, 1.36)
INNER_X = 1.50
FEEDBACK_CONTACT_X = 0.65
TAP = (0.175, 0.48)
TAP_CONTACT_X = 0.30

# buffer columns
BUFFER_SOURCE_X = 2.02
BUFFER_GATE_X = 2.25
BUFFER_CONTACT_X = 2.04
WELL_TAP = (2.995, 3.30)
WELL_TAP_CONTACT_X = 3.12

Q_TRACK_Y = 0.61
QB_TRACK_Y = 1.57


def rail_contact(cell, x, y, top):
    """li from a source up or down to an mcon on a short met1 stub of its rail."""
    if top:
        cell.box("li", x - 0.085, y - 0.165, x + 0.085, HEIGHT - 0.14)
        cell.mcon(x, HEIGHT - 0.225)
        cell.box("met1", x - 0.145, HEIGHT - 0.34, x + 0.145, HEIGHT)
    else:
        cell.box("li", x - 0.085, 0.14, x + 0.085, y + 0.165)
        cell.mcon(x, 0.225)
        cell.box("met1", x - 0.145, 0, x + 0.145, 0.34)


def latch(layout):
    cell = Drawing(layout, "output_latch", WIDTH)
    top = HEIGHT
    n_y = (NMOS[0] + NMOS[1]) / 2
    p_y = (PMOS[0] + PMOS[1]) / 2

    # rails
    cell.box("met1", 0, 0, WIDTH, 0.24)
    cell.box("met1", 0, top - 0.24, WIDTH, top)

    # wells and implants; the substrate taps' columns stay p and the well tap's column n from row to row
    cell.box("nwell", 0, PMOS[0] - 0.18, WIDTH, top)
    n_implant = (NMOS[0] - 0.125, NMOS[1] + 0.125)
    p_implant = (PMOS[0] - 0.125, PMOS[1] + 0.125)
    cell.box("nsdm", TAP[1], n_implant[0], WIDTH - TAP[1], n_implant[1])
    cell.pair("psdm", 0, n_implant[0], TAP[1], p_implant[1])
    cell.box("psdm", TAP[1], p_implant[0], WELL_TAP[0] - 0.125, p_implant[1])
    cell.box("psdm", BUFFER_SOURCE_X - 0.25, p_implant[0], DOUT_X + 0.25, BUFFER_PMOS[1] + 0.125)
    cell.box("psdm", WELL_TAP[1], p_implant[0], WIDTH - TAP[1], p_implant[1])
    cell.box("nsdm", WELL_TAP[0] - 0.125, n_implant[1], WELL_TAP[1], p_implant[1])

    # nor diffusion; the substrate taps butt on the outer nfet sources
    cell.pair("diff", TAP[1], NMOS[0], INNER_X + 0.125, NMOS[1])
    cell.pair("tap", TAP[0], NMOS[0], TAP[1], NMOS[1])
    cell.pair("diff", OUTER_X - 0.125, PMOS[0], INNER_X + 0.125, PMOS[1])
    for x in (OUTER_X, NODE_X, INNER_X, TAP_CONTACT_X):
        for side in (x, WIDTH - x):
            cell.licon(side, n_y)
    for x in (OUTER_X, INNER_X):
        for side in (x, WIDTH - x):
            cell.licon(side, p_y)

    # the well tap butts on the right nor's pfet source
    cell.box("diff", WELL_TAP[1], PMOS[0], WIDTH - INNER_X, PMOS[1])
    cell.box("tap", WELL_TAP[0], PMOS[0], WELL_TAP[1], PMOS[1])
    cell.licon(WELL_TAP_CONTACT_X, p_y)

    # buffer diffusion
    cell.box("diff", BUFFER_SOURCE_X - 0.125, NMOS[0], DOUT_X + 0.125, NMOS[1])
    cell.box("diff", BUFFER_SOURCE_X - 0.125, BUFFER_PMOS[0], DOUT_X + 0.125, BUFFER_PMOS[1])
    for x in (BUFFER_SOURCE_X, DOUT_X):
        cell.licon(x, n_y)
        cell.licon(x, BUFFER_PMOS[0] + 0.21)
        cell.licon(x, BUFFER_PMOS[1] - 0.21)

    # nor gates, contacted between the rows, the feedback gate outward and the input gate inward
    cell.pair("poly", FEEDBACK_GATE[0], NMOS[0] - 0.13, FEEDBACK_GATE[1], PMOS[1] + 0.13)
    cell.pair("poly", INPUT_GATE[0], NMOS[0] - 0.13, INPUT_GATE[1], PMOS[1] + 0.13)
    x = FEEDBACK_CONTACT_X
    cell.pair("poly", x - 0.165, GATE_Y - 0.135, FEEDBACK_GATE[1], GATE_Y + 0.135)
    cell.pair("poly", INPUT_GATE[0], GATE_Y - 0.135, INNER_X + 0.165, GATE_Y + 0.135)
    for x in (FEEDBACK_CONTACT_X, INNER_X):
        cell.pair("li", x - 0.165, GATE_Y - 0.085, x + 0.165, GATE_Y + 0.085)
        cell.pair("met1", x - 0.115, GATE_Y - 0.145, x + 0.115, GATE_Y + 0.145)
        for side in (x, WIDTH - x):
            cell.licon(side, GATE_Y, poly=True)
            cell.mcon(side, GATE_Y)

    # buffer gate: l 0.18 over the pfet, 0.15 over the nfet
    x = BUFFER_GATE_X
    cell.box("poly", x - 0.09, GATE_Y - 0.135, x + 0.09, BUFFER_PMOS[1] + 0.13)
    cell.box("poly", x - 0.075, NMOS[0] - 0.13, x + 0.075, GATE_Y - 0.135)
    cell.box("poly", BUFFER_CONTACT_X - 0.165, GATE_Y - 0.135, x, GATE_Y + 0.135)
    cell.licon(BUFFER_CONTACT_X, GATE_Y, poly=True)
    cell.box("npc", INNER_X, GATE_Y - 0.185, BUFFER_CONTACT_X, GATE_Y + 0.185)
    cell.box("li", BUFFER_CONTACT_X - 0.165, GATE_Y - 0.085, BUFFER_CONTACT_X + 0.165, GATE_Y + 0.085)
    cell.mcon(BUFFER_CONTACT_X, GATE_Y)
    cell.box("met1", BUFFER_CONTACT_X - 0.115, GATE_Y - 0.145, BUFFER_CONTACT_X + 0.115, QB_TRACK_Y)

    # sources and taps to the rails
    for x in (OUTER_X, INNER_X):
        for side in (x, WIDTH - x):
            rail_contact(cell, side, n_y, top=False)
    cell.pair("li", TAP[0] + 0.04, 0.14, OUTER_X + 0.085, n_y + 0.165)
    rail_contact(cell, BUFFER_SOURCE_X, n_y, top=False)
    for x in (INNER_X, WIDTH - INNER_X, BUFFER_SOURCE_X):
        rail_contact(cell, x, p_y, top=True)
    cell.box("li", WELL_TAP[0] + 0.04, p_y - 0.165, WIDTH - INNER_X + 0.085, p_y + 0.165)

    # nor outputs: the outer pfet drain over to the middle nfet drain
    cell.pair("li", OUTER_X - 0.085, p_y - 0.165, NODE_X + 0.085, p_y + 0.165)
    cell.pair("li", NODE_X - 0.085, n_y - 0.165, NODE_X + 0.085, p_y + 0.165)

    # buffer drain to dout
    cell.box("li", DOUT_X - 0.085, n_y - 0.165, DOUT_X + 0.085, BUFFER_PMOS[1] - 0.045)
    cell.mcon(DOUT_X, GATE_Y)
    cell.via(DOUT_X, GATE_Y)
    cell.box("met1", DOUT_X - 0.16, GATE_Y - 0.13, DOUT_X + 0.16, GATE_Y + 0.13)
    cell.box("met2", DOUT_X - 0.13, GATE_Y - 0.16, DOUT_X + 0.13, GATE_Y + 0.16)
    cell.box("met2", DOUT_X - 0.1, 0, DOUT_X + 0.1, GATE_Y)

    # inputs come down on their tracks and step in to the input gates
    for track, gate in ((OUT_X, INNER_X), (OUTB_X, WIDTH - INNER_X)):
        cell.box("met2", track - 0.1, GATE_Y, track + 0.1, top)
        cell.box("met2", min(track, gate) - 0.13, GATE_Y - 0.16, max(track, gate) + 0.13, GATE_Y + 0.16)
        cell.via(gate, GATE_Y)
        cell.box("met1", gate - 0.16, GATE_Y - 0.13, gate + 0.16, GATE_Y + 0.13)

    # cross-coupling: q along the nfet row to the left feedback gate, qb along the pfet row to the
    # buffer and the right feedback gate
    right_node = WIDTH - NODE_X
    cell.mcon(right_node, Q_TRACK_Y)
    cell.box("met1", FEEDBACK_CONTACT_X - 0.115, Q_TRACK_Y - 0.115, right_node + 0.145, Q_TRACK_Y + 0.115)
    cell.box("met1", FEEDBACK_CONTACT_X - 0.115, Q_TRACK_Y, FEEDBACK_CONTACT_X + 0.115, GATE_Y)
    right_contact = WIDTH - FEEDBACK_CONTACT_X
    cell.mcon(NODE_X, QB_TRACK_Y)
    cell.box("met1", NODE_X - 0.145, QB_TRACK_Y - 0.115, right_contact + 0.115, QB_TRACK_Y + 0.115)
    cell.box("met1", right_contact - 0.115, GATE_Y, right_contact + 0.115, QB_TRACK_Y)

    cell.label("met2", "out", OUT_X, top - 0.1)
    cell.label("met2", "outb", OUTB_X, top - 0.1)
    cell.label("met2", "dout", DOUT_X, 0.1)
    cell.label("met1", "vdd", 0.3, top - 0.12)
    cell.label("met1", "vss", 0.3, 0.12)
    return cell


if __name__ == "__main__":
    write("output_latch", latch)
