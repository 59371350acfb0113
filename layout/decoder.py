#!/usr/bin/env python3
"""Draws the row decoder of spice/decoder.spice into build/layout/decoder.gds."""

import math
from bitcell_array import HEIGHT, WORDLINE_Y, wordline_y
from drawing import Drawing, write

ROWS = 16
# q pull-up, one finger of two
Q_PULL_UP = 0.55
GRID = 0.005

# device rows in a slot, which has vdd on its bottom edge and vss on its top edge
PMOS_BOTTOM = 0.45
NMOS_TOP = 4.09
PMOS_LI_TOP = 1.655
NMOS_LI_BOTTOM = 2.71
GATE_BOTTOM = 0.32
GATE_TOP = 4.22
STEP = 1.8

# levels in the gap between pmos and nmos
# Input pads sit below and above the li that joins a gate's output to its inverter, and the
# inverter's gate bar sits on that li.
LOW = 2.03
HIGH = 2.9
JOIN = (2.37, 2.54)
BAR = 2.22

# met1 spurs in a slot
SPUR = 1.2
OUTPUT = 3.6

# columns in array coordinates: address lines, predecoders, predecoded tracks, row drivers
# The tracks are spaced well beyond the rules, since coupling to the next track was most of a q
# line's load at minimum pitch. q3, the longest, runs beside the drivers, with the widest gap to q2,
# which runs beside it for 40 um.
DRIVER_X = -3.4
Q_TRACKS = [-7.4, -6.6, -5.8, -4.2]
P_TRACKS = [-8.0, -8.7, -9.4, -10.1]
GATE_X = -13.85
INVERTER_PITCH = 1.02
ENABLE_X = GATE_X - 0.5
# wl_en switches on every read, so it keeps a micron from the address lines
ADDRESS_X = ENABLE_X - 3 * INVERTER_PITCH - 1.6
BOTTOM = -HEIGHT - 0.3


def snap(value):
    return round(math.floor(value / GRID + 1e-6) * GRID, 3)


def spread(cell, layer, x, y0, y1, size, pitch):
    """Squares of one size in a column at x, centred between y0 and y1 (their outer edges)."""
    count = int((y1 - y0 - size) / pitch + 1e-6) + 1
    first = y0 + snap((y1 - y0 - size - pitch * (count - 1)) / 2)
    for index in range(count):
        cell.square(layer, x, round(first + size / 2 + pitch * index, 3), size)
    return first, round(first + size + pitch * (count - 1), 3)


def column(cell, x, y0, y1, reach=None):
    bottom, top = spread(cell, "licon", x, y0, y1, 0.17, 0.34)
    low, high = bottom - 0.08, top + 0.08
    if reach is not None:
        low, high = min(low, reach), max(high, reach)
    cell.box("li", x - 0.085, low, x + 0.085, high)
    return bottom, top


def pmos_column(cell, x, width, reach=None):
    return column(cell, x, PMOS_BOTTOM + 0.06, min(PMOS_BOTTOM + width - 0.06, PMOS_LI_TOP - 0.08), reach)


def nmos_column(cell, x, width, reach=None):
    return column(cell, x, max(NMOS_TOP - width + 0.06, NMOS_LI_BOTTOM + 0.08), NMOS_TOP - 0.06, reach)


def output(cell, x, pmos_width, nmos_width):
    """Drains of an inverter joined on met1."""
    low = spread(cell, "mcon", x, *pmos_column(cell, x, pmos_width), 0.17, 0.36)[0]
    high = spread(cell, "mcon", x, *nmos_column(cell, x, nmos_width), 0.17, 0.36)[1]
    cell.box("met1", x - 0.145, low - 0.06, x + 0.145, high + 0.06)


def gate(cell, x, bottom=GATE_BOTTOM, top=GATE_TOP, long_pmos=False, step=STEP):
    if long_pmos:
        cell.box("poly", x - 0.09, bottom, x + 0.09, step)
        bottom = step
    cell.box("poly", x - 0.075, bottom, x + 0.075, top)


def pad(cell, x, y, landing=True):
    cell.box("poly", x - 0.135, y - 0.165, x + 0.135, y + 0.165)
    cell.licon(x, y, poly=True)
    cell.box("li", x - 0.085, y - 0.17, x + 0.085, y + 0.17)
    if landing:
        cell.mcon(x, y)
        cell.box("met1", x - 0.145, y - 0.115, x + 0.145, y + 0.115)


def bar(cell, x0, x1, x):
    cell.box("poly", x0, BAR - 0.165, x1, BAR + 0.165)
    cell.licon(x, BAR, poly=True)
    cell.box("li", x - 0.085, BAR - 0.17, x + 0.085, BAR + 0.17)


def drop(cell, x, y):
    """A pad's landing run down to the spur level below it."""
    cell.box("met1", x - 0.115, SPUR - 0.13, x + 0.115, y + 0.115)


def rails(cell, x0, x1, implant=None, well=None):
    """Taps and li rails on both edges, implants and the nwell over the slot's width."""
    left, right = implant or (x0 - 0.125, x1 + 0.125)
    well_left, well_right = well or (x0 - 0.18, x1 + 0.18)
    cell.box("nwell", well_left, -0.4, well_right, 1.89)
    cell.box("nsdm", left, -0.27, right, 0.3)
    cell.box("psdm", left, 0.3, right, 2.15)
    cell.box("nsdm", left, 2.15, right, 4.25)
    cell.box("psdm", left, 4.25, right, HEIGHT + 0.27)
    for y in (0, HEIGHT):
        cell.box("tap", x0, y - 0.145, x1, y + 0.145)
        cell.box("li", x0, y - 0.085, x1, y + 0.085)
        # contacts start from the left edge, so that cells of other widths sharing the edge agree
        for index in range(int((x1 - x0 - 0.41) / 0.34 + 1e-6) + 1):
            cell.licon(round(x0 + 0.205 + 0.34 * index, 3), y)
        for index in range(int((x1 - x0 - 0.17) / 0.5 + 1e-6) + 1):
            cell.mcon(round(x0 + 0.085 + 0.5 * index, 3), y)


def driver(layout):
    """One row: nand of p and q, then the wordline inverter in two fingers."""
    cell = Drawing(layout, "decoder_row")
    rails(cell, -0.145, 2.535)

    # nand, p next to vss and q next to the output
    # The diffusion steps from 1.26 to 0.84 at 0.54, 0.25 clear of the p gate and 0.08 of the q gate.
    cell.box("diff", -0.145, 2.83, 0.54, NMOS_TOP)
    cell.box("diff", 0.54, 3.25, 1.055, NMOS_TOP)
    cell.box("diff", -0.145, PMOS_BOTTOM, 1.055, 1.71)
    gate(cell, 0.215)
    gate(cell, 0.695)
    nmos_column(cell, 0, 1.26, HEIGHT)
    nmos_column(cell, 0.91, 0.84, JOIN[0])
    pmos_column(cell, 0, 1.26, 0)
    pmos_column(cell, 0.455, 1.26, JOIN[1])
    pmos_column(cell, 0.91, 1.26, 0)
    pad(cell, 0.09, LOW)
    pad(cell, 0.82, LOW)
    drop(cell, 0.82, LOW)

    # wordline inverter
    cell.box("diff", 1.325, 2.59, 2.535, NMOS_TOP)
    cell.box("diff", 1.325, PMOS_BOTTOM, 2.535, 1.65)
    gate(cell, 1.7, long_pmos=True)
    gate(cell, 2.16, long_pmos=True)
    bar(cell, 1.625, 2.235, 1.93)
    cell.box("li", 0.37, JOIN[0], 2.015, JOIN[1])
    for x in (1.47, 2.39):
        nmos_column(cell, x, 1.5, HEIGHT)
        pmos_column(cell, x, 1.2, 0)
    output(cell, 1.93, 1.2, 1.5)
    cell.via(1.93, WORDLINE_Y)
    cell.box("met2", 1.77, WORDLINE_Y - 0.13, 2.535, WORDLINE_Y + 0.13)
    return cell


def predecoder_p(layout):
    """Nand of two address lines and its inverter; the pmos pair is minimum."""
    cell = Drawing(layout, "decoder_p")
    rails(cell, -0.145, 2.025)

    # nand
    cell.box("diff", -0.145, 3.25, 1.005, NMOS_TOP)
    cell.box("diff", -0.145, PMOS_BOTTOM, 1.005, 0.87)
    gate(cell, 0.215)
    gate(cell, 0.645)
    nmos_column(cell, 0, 0.84, HEIGHT)
    nmos_column(cell, 0.86, 0.84, JOIN[0])
    pmos_column(cell, 0, 0.42, 0)
    pmos_column(cell, 0.43, 0.42, JOIN[1])
    pmos_column(cell, 0.86, 0.42, 0)
    pad(cell, 0.09, LOW)
    pad(cell, 0.77, LOW)
    drop(cell, 0.77, LOW)

    # inverter
    cell.box("diff", 1.275, 3.67, 2.025, NMOS_TOP)
    cell.box("diff", 1.275, PMOS_BOTTOM, 2.025, 1.46)
    gate(cell, 1.65, long_pmos=True)
    bar(cell, 1.515, 1.785, 1.65)
    cell.box("li", 0.345, JOIN[0], 1.735, JOIN[1])
    nmos_column(cell, 1.42, 0.42, HEIGHT)
    pmos_column(cell, 1.42, 1.01, 0)
    output(cell, 1.88, 1.01, 0.42)
    return cell


def predecoder_q(layout):
    """Three-input nand of wl_en and two address lines, and its inverter in two fingers."""
    cell = Drawing(layout, "decoder_q")
    rails(cell, -0.145, 3.045)

    # nand
    # The wl_en pmos is twice the others, so the pmos diffusion steps up at 0.8.
    cell.box("diff", -0.145, 3.25, 1.565, NMOS_TOP)
    cell.box("diff", -0.145, PMOS_BOTTOM, 0.8, 0.87)
    cell.box("diff", 0.8, PMOS_BOTTOM, 1.565, 1.29)
    for x in (0.215, 0.645, 1.205):
        gate(cell, x)
    nmos_column(cell, 0, 0.84, HEIGHT)
    nmos_column(cell, 1.42, 0.84, JOIN[0])
    pmos_column(cell, 0, 0.42, 0)
    pmos_column(cell, 0.43, 0.42, JOIN[1])
    pmos_column(cell, 0.925, 0.84, 0)
    pmos_column(cell, 1.42, 0.84, JOIN[1])
    pad(cell, 0.09, LOW)
    pad(cell, 0.705, HIGH)
    pad(cell, 1.08, LOW)
    drop(cell, 1.08, LOW)

    # inverter
    cell.box("diff", 1.835, 3.09, 3.045, NMOS_TOP)
    cell.box("diff", 1.835, PMOS_BOTTOM, 3.045, PMOS_BOTTOM + Q_PULL_UP)
    gate(cell, 2.21, long_pmos=True)
    gate(cell, 2.67, long_pmos=True)
    bar(cell, 2.135, 2.745, 2.44)
    cell.box("li", 0.345, JOIN[0], 2.525, JOIN[1])
    for x in (1.98, 2.9):
        nmos_column(cell, x, 1.0, HEIGHT)
        pmos_column(cell, x, Q_PULL_UP, 0)
    output(cell, 2.44, Q_PULL_UP, 1.0)
    return cell


def replica_driver(layout):
    """rwl: the nand stack of the q predecoders with its lower gates at vdd, and a wordline inverter."""
    cell = Drawing(layout, "decoder_rwl")
    rails(cell, -0.145, 2.775)

    # stack, and the one pmos under the wl_en gate
    cell.box("diff", -0.145, 3.25, 1.295, NMOS_TOP)
    cell.box("diff", 0.575, PMOS_BOTTOM, 1.295, 1.71)
    gate(cell, 0.215, bottom=HIGH - 0.165)
    gate(cell, 0.575, bottom=HIGH - 0.165)
    gate(cell, 0.935)

    # lower gates tied to the vdd rail
    cell.box("poly", 0.14, HIGH - 0.165, 0.65, HIGH + 0.165)
    cell.licon(0.36, HIGH, poly=True)
    cell.box("li", 0.275, 0, 0.445, HIGH + 0.17)

    # drains
    nmos_column(cell, 0, 0.84, HEIGHT)
    nmos_column(cell, 1.15, 0.84, JOIN[0])
    pmos_column(cell, 0.72, 1.26, 0)
    pmos_column(cell, 1.15, 1.26, JOIN[1])
    pad(cell, 0.81, LOW)

    # inverter, up to met3
    cell.box("diff", 1.565, 3.09, 2.775, NMOS_TOP)
    cell.box("diff", 1.565, PMOS_BOTTOM, 2.775, 1.65)
    gate(cell, 1.94, long_pmos=True)
    gate(cell, 2.4, long_pmos=True)
    bar(cell, 1.865, 2.475, 2.17)
    cell.box("li", 1.065, JOIN[0], 2.255, JOIN[1])
    for x in (1.71, 2.63):
        nmos_column(cell, x, 1.0, HEIGHT)
        pmos_column(cell, x, 1.2, 0)
    output(cell, 2.17, 1.2, 1.0)
    cell.via(2.17, 1.0)
    cell.square("met2", 2.17, 1.0, 0.4)
    cell.square("via2", 2.17, 1.0, 0.2)
    return cell


def address_inverter(layout):
    """One address inverter, with its drains joined in li across the gap."""
    cell = Drawing(layout, "decoder_address")
    rails(cell, -0.145, 0.605, implant=(-0.27, INVERTER_PITCH - 0.27), well=(-0.325, INVERTER_PITCH - 0.2))
    cell.box("diff", -0.145, 3.67, 0.605, NMOS_TOP)
    cell.box("diff", -0.145, PMOS_BOTTOM, 0.605, 1.46)
    gate(cell, 0.23, long_pmos=True, step=LOW - 0.13)
    pad(cell, 0.105, LOW)
    cell.box("met1", -0.055, LOW - 0.13, 0.265, LOW + 0.13)
    nmos_column(cell, 0, 0.42, HEIGHT)
    pmos_column(cell, 0, 1.01, 0)
    pmos_column(cell, 0.46, 1.01)
    nmos_column(cell, 0.46, 0.42, 1.0)
    cell.mcon(0.46, 3.0)
    cell.box("met1", 0.315, 2.87, 0.72, 3.13)
    return cell


class Decoder:
    """The top cell, with slots counted as the array's physical rows (mirrored when odd)."""

    def __init__(self, layout):
        self.top = Drawing(layout, "decoder")

    @staticmethod
    def frame(slot):
        mirrored = slot % 2 == 1
        return ((slot + 1) * HEIGHT, -1) if mirrored else (slot * HEIGHT, 1)

    def y(self, slot, y):
        base, sign = self.frame(slot)
        return round(base + sign * y, 3)

    def place(self, cell, x, slot):
        base, sign = self.frame(slot)
        self.top.place(cell, x, base, sign < 0)

    def spur(self, slot, y, x0, x1):
        """A met1 spur at y in the slot, 0.26 tall."""
        centre = self.y(slot, y)
        self.top.box("met1", min(x0, x1), centre - 0.13, max(x0, x1), centre + 0.13)

    def via(self, x, y):
        self.top.via(x, y)
        self.top.box("met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)

    def line(self, x, y0, y1, layer="met2", width=0.14):
        self.top.box(layer, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


def decoder(layout):
    row = driver(layout)
    p_gate = predecoder_p(layout)
    q_gate = predecoder_q(layout)
    replica = replica_driver(layout)
    inverter = address_inverter(layout)
    top = Decoder(layout)
    draw = top.top
    lines = {}

    def connect(name, x, y):
        lines.setdefault(name, (x, []))[1].append(y)
        top.via(x, y)

    # address inverters and rwl in the slot below the array
    for index in range(4):
        x = ADDRESS_X + INVERTER_PITCH * index
        top.place(inverter, x, -1)
        lines[f"a{index}"] = (x + 0.105, [BOTTOM])
        connect(f"a{index}", x + 0.105, top.y(-1, LOW))
        connect(f"a{index}b", x + 0.56, top.y(-1, 3.0))
    lines["wl_en"] = (ENABLE_X, [BOTTOM])
    top.place(replica, GATE_X, -1)
    connect("wl_en", ENABLE_X, top.y(-1, LOW))
    top.spur(-1, LOW, ENABLE_X - 0.16, GATE_X + 0.81)
    draw.box("nwell", ADDRESS_X + INVERTER_PITCH * 4 - 0.3, -1.89, GATE_X + 0.3, 0.4)
    rwl_x = GATE_X + 2.17
    top.line(rwl_x, top.y(-1, 1.0) + 0.2, BOTTOM, "met3", 0.4)
    draw.label("met3", "rwl", rwl_x, BOTTOM + 0.2)

    # predecoders beside the lowest rows, outputs to their tracks
    tracks = {}
    for index in range(4):
        slot = index
        top.place(q_gate, GATE_X, slot)
        a2 = "a2" if index & 1 else "a2b"
        a3 = "a3" if index & 2 else "a3b"
        for name, y, x in ((a2, LOW, 0.09), (a3, HIGH, 0.705), ("wl_en", SPUR, 1.08)):
            connect(name, lines[name][0], top.y(slot, y))
            top.spur(slot, y, lines[name][0] - 0.16, GATE_X + x)
        top.spur(slot, OUTPUT, GATE_X + 2.44, Q_TRACKS[index] + 0.16)
        tracks[f"q{index}"] = (Q_TRACKS[index], [top.y(slot, OUTPUT)])

        slot = index + 4
        top.place(p_gate, GATE_X, slot)
        a0 = "a0" if index & 1 else "a0b"
        a1 = "a1" if index & 2 else "a1b"
        for name, y, x in ((a0, LOW, 0.09), (a1, SPUR, 0.77)):
            connect(name, lines[name][0], top.y(slot, y))
            top.spur(slot, y, lines[name][0] - 0.16, GATE_X + x)
        top.spur(slot, OUTPUT, GATE_X + 1.88, P_TRACKS[index] + 0.16)
        tracks[f"p{index}"] = (P_TRACKS[index], [top.y(slot, OUTPUT)])

    # row gates and wordline drivers beside their rows
    for word in range(ROWS):
        slot = word + 1
        top.place(row, DRIVER_X, slot)
        for name, y, x in ((f"p{word % 4}", LOW, 0.09), (f"q{word // 4}", SPUR, 0.82)):
            track = tracks[name]
            track[1].append(top.y(slot, y))
            top.spur(slot, y, track[0] - 0.16, DRIVER_X + x)
        y = wordline_y(slot)
        assert abs(y - top.y(slot, WORDLINE_Y)) < 1e-6
        draw.box("met2", DRIVER_X + 2.5, y - 0.13, 0.3, y + 0.13)
        draw.label("met2", f"wl{word}", -0.2, y)

    # predecoded tracks and address lines
    for x, places in tracks.values():
        for y in places:
            top.via(x, y)
        top.line(x, min(places), max(places))
    for name, (x, places) in lines.items():
        top.line(x, min(places), max(places))
        if name in ("a0", "a1", "a2", "a3", "wl_en"):
            draw.label("met2", name, x, BOTTOM + 0.1)

    # supply rails on every row edge, tied by met3 straps over the drivers and over the predecoders
    # Above the first row the rails stop short of the address lines and the tracks, since every crossing
    # loads a line. The predecoders' rails are tied by straps of their own, clear of their wl_en pads.
    left = ADDRESS_X - 0.4
    right = DRIVER_X + 2.6
    predecoder_top = 8
    straps = {"vdd": DRIVER_X + 0.5, "vss": DRIVER_X + 1.5}
    gate_straps = {"vdd": GATE_X + 2.13, "vss": GATE_X + 1.5}
    for edge in range(-1, ROWS + 2):
        y = edge * HEIGHT
        net = "vdd" if edge % 2 == 0 else "vss"
        stacks = [straps[net]]
        if edge <= 1:
            draw.box("met1", left, y - 0.17, right, y + 0.17)
        else:
            draw.box("met1", DRIVER_X - 0.3, y - 0.17, right, y + 0.17)
        if 1 < edge <= predecoder_top:
            draw.box("met1", GATE_X - 0.3, y - 0.17, GATE_X + 3.2, y + 0.17)
        if 0 <= edge <= predecoder_top:
            stacks.append(gate_straps[net])
        for x in stacks:
            draw.via(x, y)
            draw.square("met2", x, y, 0.4)
            draw.square("via2", x, y, 0.2)
    draw.box("met3", straps["vdd"] - 0.3, -0.3, straps["vdd"] + 0.3, ROWS * HEIGHT + 0.3)
    draw.box("met3", straps["vss"] - 0.3, -HEIGHT - 0.3, straps["vss"] + 0.3, (ROWS + 1) * HEIGHT + 0.3)
    x = gate_straps["vdd"]
    draw.box("met3", x - 0.165, -0.2, x + 0.165, predecoder_top * HEIGHT + 0.2)
    x = gate_straps["vss"]
    draw.box("met3", x - 0.165, HEIGHT - 0.2, x + 0.165, (predecoder_top - 1) * HEIGHT + 0.2)
    draw.label("met1", "vdd", left + 0.3, 0)
    draw.label("met1", "vss", left + 0.3, -HEIGHT)
    return top


if __name__ == "__main__":
    write("decoder", decoder)
