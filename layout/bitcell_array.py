#!/usr/bin/env python3
"""Draws the bitcell array of spice/array.spice into build/layout/array.gds."""

from drawing import Drawing, write

ROWS = 16
COLUMNS = 8
REPLICAS = 6
WIDTH = 4.96
HEIGHT = 4.54
CENTRE = WIDTH / 2

# bitline contacts, wordline contacts and the wordline track in met2
BITLINE_X = 0.625
WORDLINE_X = 1.11
WORDLINE_Y = 1.08
FOOT = -2.0
RWL_VIA_Y = 2.42
REPLICA_COLUMN = 1
FIRST_DATA = 2


def core(layout):
    """Devices and inner wiring shared by the bitcell and the replica cell.

    Rows are mirrored about their top and bottom edges, so the bitline, vdd and vss contacts on
    those edges are shared with the next row; each cell draws them whole.
    """
    cell = Drawing(layout, "cell_core", WIDTH)
    h = HEIGHT

    # wells and implants
    cell.box("nwell", 1.405, -0.4, WIDTH - 1.405, h + 0.4)
    cell.pair("psdm", -0.27, -0.4, 0.27, h + 0.4)
    cell.pair("nsdm", 0.29, -0.4, 1.33, h + 0.4)
    cell.pair("psdm", 1.405, -0.4, 2.21, h + 0.4)
    cell.box("psdm", 2.21, 0.33, WIDTH - 2.21, h + 0.4)
    cell.box("nsdm", 2.21, -0.33, WIDTH - 2.21, 0.33)

    # substrate taps along both sides, contacted on the vss edge
    cell.pair("tap", -0.145, 0, 0.145, h)
    for x in (0, WIDTH):
        cell.licon(x, h)
        cell.mcon(x, h)
    cell.pair("li", -0.165, h - 0.085, 0.79, h + 0.085)

    # nmos column: access device (l 2) below, pull-down (w 0.64, l 0.5) above
    # The diffusion widens 0.075 above the access gate, clear of its poly, and 0.25 below the
    # pull-down gate, so the q contact sits in a 0.325 gap between the two gates.
    cell.pair("diff", 0.415, -0.14, 0.835, 2.215)
    cell.pair("diff", 0.415, 2.215, 1.055, h + 0.14)
    for x in (BITLINE_X, WIDTH - BITLINE_X):
        cell.licon(x, 0)
        cell.licon(x, 2.28)
        cell.licon(x, h)
        cell.mcon(x, 0)
    cell.pair("li", 0.525, -0.165, 0.725, 0.165)

    # pmos column: pull-up (w 0.42, l 4), source on the bitline edge
    cell.pair("diff", 1.585, -0.14, 2.005, 4.405)
    for x in (1.795, WIDTH - 1.795):
        cell.licon(x, 0)
        cell.licon(x, 4.28)

    # nwell tap between the pull-ups, joined to their sources
    cell.box("tap", CENTRE - 0.145, -0.205, CENTRE + 0.145, 0.205)
    cell.licon(CENTRE, 0)
    cell.mcon(CENTRE, 0)
    cell.box("li", 1.63, -0.085, WIDTH - 1.63, 0.085)

    # access gates, contacted beside the nmos column
    cell.pair("poly", 0.285, 0.14, 1.245, 2.14)
    for x in (WORDLINE_X, WIDTH - WORDLINE_X):
        cell.licon(x, WORDLINE_Y, poly=True)
        cell.mcon(x, WORDLINE_Y)
    cell.pair("li", 1.01, 0.915, 1.21, 1.245)
    cell.pair("met1", 0.98, 0.9, 1.24, 1.26)

    # inverter gates: pull-down arm and pull-up block
    cell.pair("poly", 0.285, 2.465, 1.455, 2.965)
    cell.pair("poly", 1.455, 0.14, 2.135, 4.14)

    # cross-coupling: q reaches the right gate at the top of the centre, qb the left gate below it
    cell.box("poly", 2.135, 2.835, 2.615, 3.165)
    cell.licon(CENTRE, 3.0, poly=True)
    cell.box("poly", 2.345, 3.685, 2.825, 4.015)
    cell.licon(CENTRE, 3.85, poly=True)
    cell.box("li", 0.46, 2.195, 1.42, 2.365)
    cell.box("li", 1.25, 2.195, 1.42, 4.365)
    cell.box("li", 1.25, 4.195, 2.565, 4.365)
    cell.box("li", 2.395, 3.685, 2.565, 4.365)
    cell.box("li", WIDTH - 1.42, 2.195, WIDTH - 0.46, 2.365)
    cell.box("li", WIDTH - 1.42, 2.195, WIDTH - 1.25, 4.365)
    cell.box("li", 2.735, 4.195, WIDTH - 1.25, 4.365)
    cell.box("li", 2.735, 2.915, 2.905, 4.365)
    cell.box("li", 2.315, 2.915, 2.905, 3.085)

    # bitlines and supply rails
    cell.pair("met1", 0.51, -0.2, 0.74, h + 0.2)
    cell.pair("met1", -0.145, -0.2, 0.145, h + 0.2)
    cell.box("met1", CENTRE - 0.115, -0.2, CENTRE + 0.115, h + 0.2)
    return cell


def bitcell(layout, base):
    cell = Drawing(layout, "bitcell", WIDTH)
    cell.place(base, 0, 0)
    for x in (WORDLINE_X, WIDTH - WORDLINE_X):
        cell.via(x, WORDLINE_Y)
    cell.box("met2", 0, WORDLINE_Y - 0.13, WIDTH, WORDLINE_Y + 0.13)
    return cell


def replica(layout, base, name, on_wordline):
    """The replica cell: qb held at vdd, the blb-side access gate at vss.

    With on_wordline the bl-side gate is brought up to met2 for rwl; otherwise it goes to vss.
    """
    cell = Drawing(layout, name, WIDTH)
    cell.place(base, 0, 0)

    # qb to the vdd rail
    cell.mcon(2.82, 3.5)
    cell.box("met1", CENTRE - 0.115, 3.355, 2.935, 3.645)

    # gate ties to the vss rails
    cell.box("li", WIDTH - 1.21, WORDLINE_Y - 0.085, WIDTH + 0.165, WORDLINE_Y + 0.085)
    cell.mcon(WIDTH, WORDLINE_Y)
    if on_wordline:
        # up in met1 away from rbl, and across in met2 to rwl's met3, clear of the wordline track that
        # crosses this column
        cell.box("met1", 0.98, 0.9, 1.73, 1.26)
        cell.box("met1", 1.47, 0.9, 1.73, 2.12)
        cell.via(1.6, 1.95)
        cell.box("met2", 1.45, 1.78, 1.75, 2.62)
        cell.box("met2", 1.45, RWL_VIA_Y - 0.14, CENTRE + 0.185, RWL_VIA_Y + 0.14)
        cell.square("via2", CENTRE, RWL_VIA_Y, 0.2)
    else:
        cell.box("li", -0.165, WORDLINE_Y - 0.085, 1.21, WORDLINE_Y + 0.085)
        cell.mcon(0, WORDLINE_Y)
    return cell


def row_y(row, y):
    """A cell's own height y in a physical row; odd rows are mirrored."""
    return (row + 1) * HEIGHT - y if row % 2 else row * HEIGHT + y


def wordline_y(row):
    """The wordline track of a physical row."""
    return row_y(row, WORDLINE_Y)


def array(layout):
    base = core(layout)
    data = bitcell(layout, base)
    replica_on = replica(layout, base, "replica_rwl", True)
    tied = replica(layout, base, "replica_tied", False)
    top = Drawing(layout, "array")

    # physical columns: dummy, replica, 8 data, dummy; physical rows: dummy, 16 data, dummy. The replica
    # column stands next to the decoder and the control, so that rwl, rbl and wl_en stay short.
    columns = COLUMNS + 3
    rows = ROWS + 2
    replica_column = REPLICA_COLUMN
    for row in range(rows):
        for column in range(columns):
            word = row - 1
            if 0 <= word < ROWS and FIRST_DATA <= column < FIRST_DATA + COLUMNS:
                cell = data
            elif 0 <= word < REPLICAS and column == replica_column:
                cell = replica_on
            else:
                cell = tied
            mirrored = row % 2 == 1
            top.place(cell, column * WIDTH, (row + mirrored) * HEIGHT, mirrored)

    # wordlines run out over the replica and the left dummy column
    for word in range(ROWS):
        y = wordline_y(word + 1)
        top.box("met2", 0, y - 0.13, FIRST_DATA * WIDTH, y + 0.13)
        top.label("met2", f"wl{word}", 0.3, y)

    # rwl comes in from below over the replica column's centre, away from rbl
    x = replica_column * WIDTH + CENTRE
    last = max(row_y(row, RWL_VIA_Y) for row in range(1, REPLICAS + 1))
    top.box("met3", x - 0.165, -2.4, x + 0.165, last + 0.165)
    top.label("met3", "rwl", x, -2.2)

    # supply straps below and above the array; the dummy bitlines and the replica blb go to vdd
    span = rows * HEIGHT
    right = columns * WIDTH
    straps = {"vdd": [(-0.9, -0.5), (span + 0.5, span + 0.9)], "vss": [(-1.6, -1.2), (span + 1.2, span + 1.6)]}
    for net, places in straps.items():
        for y0, y1 in places:
            top.box("met2", -0.3, y0, right + 0.3, y1)
        top.label("met2", net, 0.3, sum(places[0]) / 2)
    to_vdd = [column * WIDTH + CENTRE for column in range(columns)]
    to_vdd += [column * WIDTH + x for column in (0, columns - 1) for x in (BITLINE_X, WIDTH - BITLINE_X)]
    to_vdd.append(replica_column * WIDTH + WIDTH - BITLINE_X)
    for x in to_vdd:
        top.box("met1", x - 0.145, -0.9, x + 0.145, -0.2)
        top.box("met1", x - 0.145, span + 0.2, x + 0.145, span + 0.9)
        for y0, y1 in straps["vdd"]:
            top.via(x, (y0 + y1) / 2)
    for column in range(columns + 1):
        x = column * WIDTH
        top.box("met1", x - 0.145, -1.6, x + 0.145, span + 1.6)
        for y0, y1 in straps["vss"]:
            top.via(x, (y0 + y1) / 2)

    # bitlines run on down past the straps to the column periphery, which starts at FOOT
    bitlines = {}
    for column in range(COLUMNS):
        x = (column + FIRST_DATA) * WIDTH
        bitlines[f"bl{column}"] = x + BITLINE_X
        bitlines[f"blb{column}"] = x + WIDTH - BITLINE_X
    bitlines["rbl"] = replica_column * WIDTH + BITLINE_X
    for name, x in bitlines.items():
        top.box("met1", x - 0.115, FOOT, x + 0.115, -0.2)
        top.label("met1", name, x, FOOT + 0.1)
    return top


if __name__ == "__main__":
    write("array", array)
