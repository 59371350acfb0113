#!/usr/bin/env python3
"""Draws the sense latch of spice/sense_latch.spice into build/layout/sense_latch.gds."""

from drawing import Drawing, write

WIDTH = 4.96
HEIGHT = 5.02
CENTRE = WIDTH / 2
BL_X = 0.625
SN_X = 1.80
SNB_X = 3.16

# sense pair xm5, xm6 and its end dummies at one pitch, all with the tail (or vss) left of the gate;
# the dummies give both pair devices the same neighbours, and LVS drops them as shorted devices
PAIR = (1.69, 3.69)
PITCH = 1.16
PAIR_GATES = (CENTRE - 1.5 * PITCH, CENTRE - PITCH / 2, CENTRE + PITCH / 2, CENTRE + 1.5 * PITCH)
PAIR_CONTACTS = [PAIR[0] + 0.31 + 0.37 * step for step in range(5)]
GATE_JOG = 0.50
GATE_Y = 1.415
SN_TURN_Y = 1.95
DRAIN_Y = 2.35

# tail device xm7 on the centre line, its gate brought out to the left
TAIL_DIFF = (0.315, 1.12)
TAIL_GATE = (0.58, 0.73)
TAIL_Y = 0.995
SAE_X = 1.96
SAE_Y = 0.655

# pfets: iso (bl side) and latch, mirrored about the centre line
PMOS = (4.285, 4.705)
ISO_GATE = (0.765, 0.915)
ISO_CONTACT = (1.34, 3.965)
LATCH_SN_X = 1.685
VDD_X = 2.115
WELL_TAP = (2.275, 2.685)
ISO_SN_X = 1.055


def stack(cell, x, y):
    """mcon, via and via2 from li up to met3 at one place."""
    cell.mcon(x, y)
    cell.via(x, y)
    cell.square("via2", x, y, 0.2)
    cell.box("met1", x - 0.14, y - 0.16, x + 0.14, y + 0.16)
    cell.box("met2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)


def track_via(cell, x, y):
    """A via from met1 onto a 0.2 met2 track, with the track widened around it."""
    cell.via(x, y)
    cell.box("met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def latch(layout):
    cell = Drawing(layout, "sense_latch", WIDTH)
    top = HEIGHT
    p_y = (PMOS[0] + PMOS[1]) / 2

    # rails
    cell.box("met1", 0, 0, WIDTH, 0.24)
    cell.box("met1", 0, top - 0.24, WIDTH, top)

    # wells and implants; the well tap's column stays n down to the pair. The top implants reach the
    # edge, where they meet the detector row's, whose implants reach its own edge
    cell.box("nwell", 0, PMOS[0] - 0.18, WIDTH, top)
    cell.pair("psdm", BL_X - 0.25, PMOS[0] - 0.125, WELL_TAP[0], top)
    cell.box("nsdm", WELL_TAP[0], PAIR[1], WELL_TAP[1], top)
    cell.box("nsdm", 0.2, PAIR[0] - 0.125, WIDTH - 0.2, PAIR[1] + 0.125)
    cell.box("nsdm", CENTRE - 0.335, 0.19, CENTRE + 0.335, PAIR[0])
    cell.pair("psdm", 0.2, 0.19, PAIR_GATES[0] + 0.54, 0.86)

    # sense pair and dummies; every device has a tail-side and a drain-side contact column
    for gate in PAIR_GATES:
        cell.box("diff", gate - 0.415, PAIR[0], gate + 0.415, PAIR[1])
        cell.box("poly", gate - 0.15, PAIR[0] - 0.13, gate + 0.15, PAIR[1] + 0.13)
        for x in (gate - 0.29, gate + 0.29):
            for y in PAIR_CONTACTS:
                cell.licon(x, y)
            cell.box("li", x - 0.085, PAIR_CONTACTS[0] - 0.165, x + 0.085, PAIR_CONTACTS[-1] + 0.165)

    # dummies: gate, source and drain to the substrate taps below them
    for gate in (PAIR_GATES[0], PAIR_GATES[3]):
        cell.box("poly", gate - 0.15, 1.07, gate + 0.15, PAIR[0])
        cell.licon(gate, 1.235, poly=True)
        cell.box("li", gate - 0.375, 1.15, gate + 0.375, 1.32)
        for x in (gate - 0.29, gate + 0.29):
            cell.licon(x, 0.525)
            cell.box("li", x - 0.085, 0.14, x + 0.085, PAIR_CONTACTS[0])
            cell.mcon(x, 0.225)
            cell.box("met1", x - 0.145, 0, x + 0.145, 0.34)

    # pair gates, contacted below the pair with the same jog to the right
    contacts = []
    for gate in PAIR_GATES[1:3]:
        x = gate + GATE_JOG
        contacts.append(x)
        cell.box("poly", gate - 0.15, GATE_Y - 0.135, x + 0.165, GATE_Y + 0.135)
        cell.box("poly", gate - 0.15, GATE_Y, gate + 0.15, PAIR[0])
        cell.licon(x, GATE_Y, poly=True)
        cell.box("li", x - 0.085, GATE_Y - 0.165, x + 0.085, GATE_Y + 0.165)
        cell.mcon(x, GATE_Y)
    sn_gate_x, snb_gate_x = contacts[1], contacts[0]

    # tail device, drain up to the tails of the pair
    tails = [gate - 0.29 for gate in PAIR_GATES[1:3]]
    cell.box("diff", CENTRE - 0.21, TAIL_DIFF[0], CENTRE + 0.21, TAIL_DIFF[1])
    cell.box("poly", SAE_X - 0.165, TAIL_GATE[0], CENTRE + 0.34, TAIL_GATE[1])
    cell.box("poly", SAE_X - 0.165, SAE_Y - 0.135, SAE_X + 0.165, SAE_Y + 0.135)
    cell.licon(SAE_X, SAE_Y, poly=True)
    cell.licon(CENTRE, 0.44)
    cell.licon(CENTRE, TAIL_Y)
    cell.box("li", tails[0] - 0.085, TAIL_Y - 0.085, tails[1] + 0.085, TAIL_Y + 0.085)
    for x in tails:
        cell.box("li", x - 0.085, TAIL_Y - 0.085, x + 0.085, PAIR_CONTACTS[0])
    cell.box("li", CENTRE - 0.165, 0.14, CENTRE + 0.165, 0.525)
    cell.mcon(CENTRE, 0.225)
    cell.box("met1", CENTRE - 0.145, 0, CENTRE + 0.145, 0.34)

    # sae up to met3 at the centre line
    cell.box("li", SAE_X - 0.165, SAE_Y - 0.085, SAE_X + 0.165, SAE_Y + 0.085)
    cell.mcon(SAE_X, SAE_Y)
    cell.box("met1", SAE_X - 0.115, SAE_Y - 0.145, CENTRE + 0.16, SAE_Y + 0.145)
    cell.via(CENTRE, SAE_Y)
    cell.square("via2", CENTRE, SAE_Y, 0.2)
    cell.box("met2", CENTRE - 0.14, SAE_Y - 0.185, CENTRE + 0.14, SAE_Y + 0.185)
    # iso and sae stop short of both edges, as wen does in the write driver
    cell.box("met3", 0.15, SAE_Y - 0.175, WIDTH - 0.15, SAE_Y + 0.175)

    # substrate taps under the dummies
    cell.pair("tap", PAIR_GATES[0] - 0.415, 0.315, PAIR_GATES[0] + 0.415, 0.735)

    # cross-coupling: snb along the gate row to xm5's gate; sn over the pair and down to xm6's gate
    cell.box("met1", snb_gate_x - 0.115, GATE_Y - 0.16, SNB_X + 0.13, GATE_Y + 0.16)
    track_via(cell, SNB_X, GATE_Y)
    cell.box("met1", SN_X - 0.16, SN_TURN_Y - 0.13, sn_gate_x + 0.115, SN_TURN_Y + 0.13)
    cell.box("met1", sn_gate_x - 0.115, GATE_Y - 0.145, sn_gate_x + 0.115, SN_TURN_Y)
    track_via(cell, SN_X, SN_TURN_Y)
    drains = [gate + 0.29 for gate in PAIR_GATES[1:3]]
    cell.mcon(drains[0], SN_TURN_Y)

    # drain stubs, alike on both devices; xm6's reaches the snb track
    for x in drains:
        cell.mcon(x, DRAIN_Y)
        cell.box("met1", x - 0.355, DRAIN_Y - 0.13, x + 0.145, DRAIN_Y + 0.13)
    track_via(cell, SNB_X, DRAIN_Y)

    # pfet islands: bl, iso, sn on the left and sn, latch, vdd beside the well tap; mirrored on the right
    iso_end = ISO_SN_X + 0.125
    cell.pair("diff", BL_X - 0.125, PMOS[0], iso_end, PMOS[1])
    cell.pair("diff", LATCH_SN_X - 0.125, PMOS[0], WELL_TAP[0], PMOS[1])
    cell.box("tap", WELL_TAP[0], PMOS[0], WELL_TAP[1], PMOS[1])
    for x in (BL_X, ISO_SN_X, LATCH_SN_X, VDD_X):
        for side in (x, WIDTH - x):
            cell.licon(side, p_y)
    cell.licon(CENTRE, p_y)

    # latch gates run on from the pair gates; iso gates jog inward to a contact clear of the dummies
    for gate in PAIR_GATES[1:3]:
        cell.box("poly", gate - 0.075, PAIR[1] + 0.13, gate + 0.075, PMOS[1] + 0.13)
    x, y = ISO_CONTACT
    cell.pair("poly", ISO_GATE[0], y + 0.07, ISO_GATE[1], PMOS[1] + 0.13)
    cell.pair("poly", ISO_GATE[0], y + 0.07, x + 0.165, y + 0.24)
    cell.pair("poly", x - 0.165, y - 0.135, x + 0.165, y + 0.135)
    cell.pair("li", x - 0.165, y - 0.085, x + 0.165, y + 0.085)
    for side in (x, WIDTH - x):
        cell.licon(side, y, poly=True)
        stack(cell, side, y)
    cell.box("met3", 0.15, y - 0.175, WIDTH - 0.15, y + 0.175)

    # pfet drains onto the sn and snb tracks
    cell.pair("li", ISO_SN_X - 0.085, p_y - 0.165, LATCH_SN_X + 0.085, p_y + 0.165)
    for side, track in ((LATCH_SN_X, SN_X), (WIDTH - LATCH_SN_X, SNB_X)):
        cell.mcon(side, p_y)
        cell.box("met1", min(side, track) - 0.16, p_y - 0.13, max(side, track) + 0.16, p_y + 0.13)
        track_via(cell, track, p_y)
    cell.box("met2", SN_X - 0.1, 0, SN_X + 0.1, p_y)
    cell.box("met2", SNB_X - 0.1, 0, SNB_X + 0.1, p_y)

    # bitlines come down to the iso sources
    for x in (BL_X, WIDTH - BL_X):
        cell.box("li", x - 0.085, p_y - 0.165, x + 0.085, p_y + 0.165)
        cell.mcon(x, p_y)
        cell.via(x, p_y)
        cell.box("met1", x - 0.16, p_y - 0.13, x + 0.16, p_y + 0.13)
        cell.box("met2", x - 0.16, p_y - 0.13, x + 0.16, p_y + 0.13)
        cell.box("met2", x - 0.115, p_y, x + 0.115, top)

    # latch sources and the well tap to vdd
    cell.box("li", VDD_X - 0.085, p_y - 0.165, WIDTH - VDD_X + 0.085, top - 0.14)
    for x in (2.25, WIDTH - 2.25):
        cell.mcon(x, top - 0.225)
    cell.box("met1", 2.105, top - 0.34, WIDTH - 2.105, top)

    cell.label("met2", "bl", BL_X, top - 0.1)
    cell.label("met2", "blb", WIDTH - BL_X, top - 0.1)
    cell.label("met2", "sn", SN_X, 0.1)
    cell.label("met2", "snb", SNB_X, 0.1)
    cell.label("met3", "iso", 0.3, y)
    cell.label("met3", "sae", 0.3, SAE_Y)
    cell.label("met1", "vdd", 0.3, top - 0.12)
    cell.label("met1", "vss", 0.3, 0.12)
    return cell


if __name__ == "__main__":
    write("sense_latch", latch)
