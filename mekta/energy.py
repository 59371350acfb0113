"""Read energy net by net: the read bench's measured read, simulated on the flattened macro with a meter on each net's supply."""

import re
from pathlib import Path

import numpy as np

from . import decks, netlist, readout, sequence, spice
from .waveform import read_table

NS = 1e-9
TABLE = "energy.dat"


def measured_read():
    """(cycles, index): the read bench's first measured read and the cycles up to the one after it, whose inputs
    change inside the read's window."""
    cycles = sequence.read_cycles()
    index = sequence.measured_reads(cycles)[0]
    return cycles[:index + 2], index


def write_deck(folder):
    """The short read deck and its metered macro in folder; returns the meters ({name: net})."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text, meters = netlist.metered(netlist.spice_path(), drawn=spice.extracted_cells())
    (folder / "mekta_metered.spice").write_text(text)
    cycles, index = measured_read()
    currents = [f"i(v.xmacro.{meter})" for meter in meters]
    wires = [_probe(net) for net in netlist.wire_loads(netlist.spice_path())]
    body = decks.deck("mekta read energy by net, the read bench's first measured read", cycles,
                      sequence.checkerboard_words() | sequence.READ_START,
                      sequence.edge_ns(index + 1) + 0.5, TABLE, ["clk", "vdd", "i(vsupply)"], 0.02,
                      macro=str((folder / "mekta_metered.spice").resolve()), extra_saves=currents + wires)
    (folder / "energy.sp").write_text(body)
    return meters


def _probe(net):
    return net if re.fullmatch(r"dout\d+", net) else f"xmacro.{net}"


def wire_energy(table, loads, vdd, start, stop):
    """Energy that the estimated wire loads take: each capacitor times the sum of its net's rises, times vdd."""
    time = table.scale
    inside = (time >= start) & (time <= stop)
    total = 0.0
    for net, capacitance in loads.items():
        rises = np.diff(table[_probe(net)][inside])
        total += capacitance * float(np.sum(rises[rises > 0])) * vdd
    return total


def charges(table, meters, start, stop):
    """{net: charge drawn from vdd into it between start and stop}, and the supply's own charge."""
    found = {}
    for meter, net in meters.items():
        found[net] = found.get(net, 0.0) + _integral(table, f"i(v.xmacro.{meter})", start, stop)
    return found, -_integral(table, "i(vsupply)", start, stop)


def _integral(table, column, start, stop):
    time = table.scale
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    current = np.interp(points, time, table[column])
    return float(np.sum((current[1:] + current[:-1]) * np.diff(points)) / 2)


def ranking(by_net, vdd):
    """[(family, nets, energy)] largest first; a family is a net name with its indices as '*'."""
    families = {}
    for net, charge in by_net.items():
        name = netlist.family(net)
        count, energy = families.get(name, (0, 0.0))
        families[name] = (count + 1, energy + charge * vdd)
    return sorted(((name, count, energy) for name, (count, energy) in families.items()), key=lambda line: -line[2])


def run(corner, folder):
    """Simulate the metered read at a corner: {'lines': ranking, 'total': sum of nets, 'supply': vsupply's energy,
    'nets': each net's energy}."""
    folder = Path(folder)
    meters = write_deck(folder)
    spice.run(folder / "energy.sp", corner, folder, minutes=30)
    cycles, index = measured_read()
    start, stop = sequence.edge_ns(index) * NS, sequence.edge_ns(index + 1) * NS
    table = read_table(folder / TABLE, ["vdd", "i(vsupply)"], until=stop)
    vdd = readout.supply(table)
    by_net, supply = charges(table, meters, start, stop)
    lines = ranking(by_net, vdd)
    wires = wire_energy(table, netlist.wire_loads(netlist.spice_path()), vdd, start, stop)
    return {"lines": lines, "total": sum(energy for _, _, energy in lines), "supply": supply * vdd, "wires": wires,
            "window_ns": (start / NS, stop / NS), "nets": {net: charge * vdd for net, charge in by_net.items()}}


def _bench_rows(prefix, root):
    """The rows starting with prefix in the newest signoff values.csv under build/signoff that holds any, as (rows, path), or None."""
    found = []
    for values in Path(root, "build", "signoff").glob("*/spec/values.csv"):
        rows = [line.split(",") for line in values.read_text().split("\n")[1:] if line.startswith(prefix)]
        if rows:
            found.append((values.stat().st_mtime, rows, values))
    if not found:
        return None
    _, rows, values = max(found, key=lambda entry: entry[0])
    return rows, values.relative_to(root)


def bench_differentials(root=spice.ROOT):
    """The read bench's differential by corner from the last signoff run or sim that left it, as ({corner: (least, most)}, where), or None."""
    if (found := _bench_rows("differential,", root)) is None:
        return None
    by_corner = {}
    for row in found[0]:
        corner, value = row[1].split()[0], float(row[2])
        low, high = by_corner.get(corner, (value, value))
        by_corner[corner] = (min(low, value), max(high, value))
    return by_corner, found[1]


def bench_figure(root=spice.ROOT):
    """The read bench's energy at tt from the last signoff run or sim that left one, as (worst pJ, where), or None."""
    if (found := _bench_rows("read_energy,tt,", root)) is None:
        return None
    return max(float(row[2]) for row in found[0]), found[1]
