"""Whole-macro figures: read access, bitline differential at sense enable, read energy, bit errors, standby current."""

import math
import re

import numpy as np

from . import sequence
from .runlog import check_log
from .waveform import WaveformError, crossings, first_crossing, read_table, value_at

NS = 1e-9
MIDRAIL = (0.2, 0.8)
CYCLE_END_NS = 0.2


def supply(table):
    """The supply voltage of the run, from the vdd column."""
    level = float(np.median(table["vdd"]))
    if not 1.0 < level < 2.5:
        raise WaveformError(f"{table.path}: vdd reads {level:.3g} V")
    return level


def word_at(table, names, at, vdd):
    """The word on the named outputs at a time; an output between the rails is an error."""
    word = 0
    for bit, name in enumerate(names):
        level = value_at(table.scale, table[name], at) / vdd
        if MIDRAIL[0] < level < MIDRAIL[1]:
            raise WaveformError(f"{name} sits at {level:.0%} of vdd at {at / NS:.2f} ns")
        word |= (level >= 0.5) << bit
    return word


def cycle_ends(cycles):
    """The time at which each cycle's outputs and storage nodes are judged: 0.2 ns before the next edge."""
    return [sequence.edge_ns(index + 1) * NS - CYCLE_END_NS * NS for index in range(len(cycles))]


def bit_errors(table, cycles, names, vdd, start=None):
    """Wrong bits of dout at the end of each cycle, from the first read on."""
    errors = []
    for (index, wanted), at in zip(enumerate(sequence.expected(cycles, start)), cycle_ends(cycles)):
        if wanted is None:
            continue
        found = word_at(table, names, at, vdd)
        for bit in range(len(names)):
            if (found ^ wanted) >> bit & 1:
                errors.append((index, bit, (wanted >> bit) & 1))
    return errors


def access_times(table, edge, names, vdd, window):
    """Clock edge (clk at half rail) to each output's half-rail crossing, in seconds; each output must cross."""
    times = []
    for name in names:
        found = crossings(table.scale, table[name], vdd / 2, after=edge)
        found = [at for at in found if at < edge + window]
        if not found:
            raise WaveformError(f"{name} does not cross half rail within {window / NS:.3g} ns of {edge / NS:.3f} ns")
        times.append(found[0] - edge)
    return times


def differentials(table, at, columns, word):
    """The differential of each bitline pair at a time, positive when it points to the stored bit."""
    found = []
    for column, (true, complement) in enumerate(columns):
        split = value_at(table.scale, table[true], at) - value_at(table.scale, table[complement], at)
        found.append(split if word >> column & 1 else -split)
    return found


def energy(table, current, vdd, start, stop):
    """Energy drawn from the supply between two times; the source's current flows into its positive node."""
    time = table.scale
    slack = 1e-6 * (time[-1] - time[0])
    if not time[0] - slack <= start < stop <= time[-1] + slack:
        raise WaveformError(f"the window {start / NS:.3f} to {stop / NS:.3f} ns lies outside the table")
    start, stop = max(start, time[0]), min(stop, time[-1])
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    drawn = -np.interp(points, time, table[current])
    return vdd * float(np.sum((drawn[1:] + drawn[:-1]) * np.diff(points)) / 2)


def is_storage(name):
    """x.r0.q in the schematic, x.r0_q once the array is extracted."""
    return re.search(r"[._]qb?$", name) is not None


def midrail_nodes(table, times, vdd):
    """Storage nodes (columns ending in q or qb after a dot or an underscore) between 20 and 80 % of vdd at the given times."""
    nodes = [name for name in table.names if is_storage(name)]
    if not nodes:
        raise WaveformError(f"{table.path}: no storage node was written")
    found = []
    for at in times:
        for name in nodes:
            level = value_at(table.scale, table[name], at) / vdd
            if MIDRAIL[0] < level < MIDRAIL[1]:
                found.append((name, at, level))
    return found


def check_storage(folder, times, vdd, nodes_expected):
    table = read_table(folder / "nodes.dat", until=max(times))
    count = sum(map(is_storage, table.names))
    if count < nodes_expected:
        raise WaveformError(f"{table.path}: {count} storage nodes, {nodes_expected} expected")
    if found := midrail_nodes(table, times, vdd):
        name, at, level = found[0]
        raise WaveformError(f"{len(found)} storage node samples sit mid-rail, first {name} at {level:.0%} of vdd, {at / NS:.1f} ns")


def read_order_errors(table, edge, stop, wordlines, outputs, vdd):
    """Events of one read out of their order, from half-rail crossings between the clock edge and stop.

    The order is the one the control is built for: pre_b rises before the selected wordline and rwl;
    both are up before iso; iso rises before sae (the latch resolves on its own nodes); the wordline,
    rwl and every output settle before pre_b falls, so the precharge neither fights a cell nor draws
    its current while the output latches switch. The selected wordline is the one that rises; every
    event must occur once in the window, or the read fails.
    """
    def first(name, edge_kind):
        found = [at for at in crossings(table.scale, table[name], vdd / 2, edge_kind, edge) if at < stop]
        if not found:
            raise WaveformError(f"{name} does not {edge_kind} through half rail between {edge / NS:.3f} and {stop / NS:.3f} ns")
        return found[0]

    rising = [name for name in wordlines
              if any(at < stop for at in crossings(table.scale, table[name], vdd / 2, "rise", edge))]
    if len(rising) != 1:
        raise WaveformError(f"{len(rising)} of the saved wordlines rise in the read at {edge / NS:.3f} ns, one expected")
    wordline = rising[0]
    pre_up, pre_down = first("xmacro.pre_b", "rise"), first("xmacro.pre_b", "fall")
    word_up, word_down = first(wordline, "rise"), first(wordline, "fall")
    rwl_up, rwl_down = first("xmacro.rwl", "rise"), first("xmacro.rwl", "fall")
    iso, sae = first("xmacro.iso", "rise"), first(SAE, "rise")
    settled = max(first(name, "either") for name in outputs)
    pairs = [(pre_up, word_up), (pre_up, rwl_up), (word_up, iso), (rwl_up, iso), (iso, sae),
             (sae, pre_down), (word_down, pre_down), (rwl_down, pre_down), (settled, pre_down)]
    return sum(not before < after for before, after in pairs)


DOUT = [f"dout{bit}" for bit in range(sequence.BITS)]
COLUMNS = [(f"xmacro.bl{bit}", f"xmacro.blb{bit}") for bit in range(sequence.BITS)]
SAE = "xmacro.sae"
TIMING = [f"xmacro.{net}" for net in ("pre_b", "wl_en", "wl0", "wl15", "rwl", "rbl", "iso", "wen")]
STORAGE_NODES = 2 * sequence.WORDS * sequence.BITS
WORDLINES = ["xmacro.wl0", "xmacro.wl15"]


def post_read(folder):
    check_log(folder)
    cycles = sequence.read_cycles()
    table = read_table(folder / "read.dat", ["clk", SAE, "vdd", "i(vsupply)", *DOUT, *sum(COLUMNS, ()), *TIMING],
                       until=sequence.end_ns(cycles) * NS)
    vdd = supply(table)
    words = sequence.expected(cycles, sequence.READ_START)
    figures = {"access_ns": [], "dv_sense_mv": [], "energy_pj": [], "order_errors": []}
    for index in sequence.measured_reads(cycles):
        start, stop = sequence.edge_ns(index) * NS, sequence.edge_ns(index + 1) * NS
        edge = first_crossing(table.scale, table["clk"], vdd / 2, "rise", start - 1 * NS, "clk")
        figures["access_ns"] += [time / NS for time in access_times(table, edge, DOUT, vdd, stop - edge)]
        sense = first_crossing(table.scale, table[SAE], vdd / 2, "rise", edge, "sae")
        figures["dv_sense_mv"] += [split * 1e3 for split in differentials(table, sense, COLUMNS, words[index])]
        figures["energy_pj"].append(energy(table, "i(vsupply)", vdd, start, stop) * 1e12)
        figures["order_errors"].append(read_order_errors(table, edge, stop, WORDLINES, DOUT, vdd))
    errors = bit_errors(table, cycles, DOUT, vdd, sequence.READ_START)
    check_storage(folder, cycle_ends(cycles), vdd, STORAGE_NODES)
    return figures | {"bit_errors": len(errors)}


def post_read_mc(folder):
    """One mismatch sample: bit errors, the differential of every column in both reads, and its extremes once each."""
    check_log(folder)
    cycles = sequence.monte_carlo_cycles()
    table = read_table(folder / "read_mc.dat", ["clk", SAE, "vdd", *DOUT, *sum(COLUMNS, ())], until=sequence.end_ns(cycles) * NS)
    vdd = supply(table)
    start_words = sequence.checkerboard_words()
    words = sequence.expected(cycles, start_words)
    found = []
    for index in range(len(cycles)):
        start = sequence.edge_ns(index) * NS
        edge = first_crossing(table.scale, table["clk"], vdd / 2, "rise", start - 1 * NS, "clk")
        sense = first_crossing(table.scale, table[SAE], vdd / 2, "rise", edge, "sae")
        if sense > sequence.edge_ns(index + 1) * NS:
            raise WaveformError(f"sae does not rise in the read at {edge / NS:.3f} ns")
        found += [split * 1e3 for split in differentials(table, sense, COLUMNS, words[index])]
    errors = bit_errors(table, cycles, DOUT, vdd, start_words)
    check_storage(folder, cycle_ends(cycles), vdd, STORAGE_NODES)
    return {"bit_errors": len(errors), "dv_sense_mv": found, "dv_min_mv": min(found), "dv_max_mv": max(found)}


def post_pattern(folder):
    check_log(folder)
    cycles = sequence.pattern_cycles()
    table = read_table(folder / "pattern.dat", ["clk", "vdd", *DOUT], until=sequence.end_ns(cycles) * NS)
    vdd = supply(table)
    errors = bit_errors(table, cycles, DOUT, vdd)
    check_storage(folder, cycle_ends(cycles), vdd, STORAGE_NODES)
    return {"bit_errors": len(errors), "cycles": len(cycles)}


STANDBY_WINDOW_NS = (150.0, 250.0)


def post_standby(folder):
    check_log(folder)
    start, stop = (time * NS for time in STANDBY_WINDOW_NS)
    table = read_table(folder / "standby.dat", ["vdd", "i(vsupply)"], until=stop)
    vdd = supply(table)
    current = energy(table, "i(vsupply)", vdd, start, stop) / vdd / (stop - start)
    check_storage(folder, [start, stop], vdd, STORAGE_NODES)
    return {"leakage_ua": current * 1e6}


def post_model_read(folder):
    """The transistor read beside the model: the slowest output of each read, every column's differential at
    sae, and each read's energy; both reads change every bit of dout."""
    check_log(folder)
    cycles = sequence.monte_carlo_cycles()
    table = read_table(folder / "model_read.dat", ["clk", SAE, "vdd", "i(vsupply)", *DOUT, *sum(COLUMNS, ())],
                       until=sequence.end_ns(cycles) * NS)
    vdd = supply(table)
    start_words = sequence.checkerboard_words()
    words = sequence.expected(cycles, start_words)
    figures = {"access_ns": [], "dv_sense_mv": [], "energy_pj": []}
    for index in range(len(cycles)):
        start, stop = sequence.edge_ns(index) * NS, sequence.edge_ns(index + 1) * NS
        edge = first_crossing(table.scale, table["clk"], vdd / 2, "rise", start - 1 * NS, "clk")
        figures["access_ns"].append(max(access_times(table, edge, DOUT, vdd, stop - edge)) / NS)
        sense = first_crossing(table.scale, table[SAE], vdd / 2, "rise", edge, "sae")
        if sense > stop:
            raise WaveformError(f"sae does not rise in the read at {edge / NS:.3f} ns")
        figures["dv_sense_mv"] += [split * 1e3 for split in differentials(table, sense, COLUMNS, words[index])]
        figures["energy_pj"].append(energy(table, "i(vsupply)", vdd, start, stop) * 1e12)
    errors = bit_errors(table, cycles, DOUT, vdd, start_words)
    check_storage(folder, cycle_ends(cycles), vdd, STORAGE_NODES)
    return figures | {"bit_errors": len(errors)}


# a column counts as written when its split in the write reaches this share of vdd in the written direction
WRITTEN_SPLIT = 0.8
# The residue is taken as the read's pre_b passes 0.9 vdd, where the equalizer is within 0.1 vdd of cutting
# off and the bitlines start to float. Later in the read the split moves for reasons of the read's own: rbl's
# fall couples into the column beside it, and the access devices of the read cells form their channels,
# which lift the read side by about 20 mV at tt by the wordline's half-rail crossing.
PRECHARGE_OFF = 0.9
# the selected wordline must still be below this share of vdd when the residue is taken
WORDLINE_IDLE = 0.1


def restore_stop_ns(timing):
    """The restore deck ends at the first whole ns after the last read's clock fall, since the storage
    nodes are written at a 1 ns step."""
    edge, high = timing[-1]
    return float(math.ceil(edge + high))


def post_restore_split(folder):
    """The split that a write leaves on each column as the next read releases the precharge, with the clock
    low before that read for the time that the deck gives it."""
    check_log(folder)
    cycles = sequence.restore_cycles()
    start_words = sequence.checkerboard_words()
    wordlines = [f"xmacro.wl{cycle.address}" for cycle in cycles if cycle.is_read]
    table = read_table(folder / "restore_split.dat", ["clk", "vdd", "xmacro.pre_b", *DOUT, *sum(COLUMNS, ()), *wordlines])
    vdd = supply(table)
    rises = crossings(table.scale, table["clk"], vdd / 2, "rise")
    falls = crossings(table.scale, table["clk"], vdd / 2, "fall")
    if len(rises) != len(cycles):
        raise WaveformError(f"{table.path}: {len(rises)} rising clock edges, {len(cycles)} expected")
    ends = [at - CYCLE_END_NS * NS for at in rises[1:]] + [table.scale[-1] - CYCLE_END_NS * NS]

    figures = {"split_mv": [], "written_split_mv": [], "low_before_read_ns": []}
    words = sequence.expected(cycles, start_words)
    for index, cycle in enumerate(cycles):
        if not cycle.is_read or index == 0 or not cycles[index - 1].is_write:
            continue
        written, edge = cycles[index - 1], rises[index]
        window = (table.scale >= rises[index - 1]) & (table.scale <= edge)
        for column, (true, complement) in enumerate(COLUMNS):
            split = table[true][window] - table[complement][window]
            # din = 1 drives blb low
            toward = split if written.data >> column & 1 else -split
            reached = float(np.max(toward))
            if reached < WRITTEN_SPLIT * vdd:
                raise WaveformError(f"column {column} reaches {reached * 1e3:.0f} mV of split in the write at "
                                    f"{rises[index - 1] / NS:.3f} ns, below {WRITTEN_SPLIT:.0%} of vdd")
            figures["written_split_mv"].append(reached * 1e3)
        before = [at for at in falls if rises[index - 1] < at < edge]
        if len(before) != 1:
            raise WaveformError(f"{len(before)} clock falls between the write at {rises[index - 1] / NS:.3f} ns and the read")
        figures["low_before_read_ns"].append((edge - before[0]) / NS)
        release = first_crossing(table.scale, table["xmacro.pre_b"], PRECHARGE_OFF * vdd, "rise", edge, "pre_b")
        if release > ends[index]:
            raise WaveformError(f"pre_b does not rise in the read at {edge / NS:.3f} ns")
        wordline = f"xmacro.wl{cycle.address}"
        if value_at(table.scale, table[wordline], release) > WORDLINE_IDLE * vdd:
            raise WaveformError(f"{wordline} is above {WORDLINE_IDLE:.0%} of vdd when pre_b releases the bitlines "
                                f"at {release / NS:.3f} ns")
        figures["split_mv"] += [abs(split) * 1e3 for split in differentials(table, release, COLUMNS, 0)]

    errors = 0
    for index, cycle in enumerate(cycles):
        if cycle.is_read:
            errors += bin(word_at(table, DOUT, ends[index], vdd) ^ words[index]).count("1")
    check_cells(folder, cycles, ends, vdd, start_words)
    return figures | {"bit_errors": errors}


def check_cells(folder, cycles, ends, vdd, start_words):
    """Every data cell holds its word at each cycle's end. A cell written in the run needs only its low node
    below 0.2 vdd and its high node above it, since after a write cut by the clock fall the cell's long pull-up
    takes over 10 ns at ss to lift the high node from the level that the access device left."""
    from .decks import cell_node, data_cells

    cells = data_cells()
    table = read_table(folder / "nodes.dat", [cell_node(name, node) for name in cells.values() for node in ("q", "qb")],
                       until=max(ends))
    memory, written = dict(start_words), set()
    for cycle, at in zip(cycles, ends):
        if cycle.is_write:
            memory[cycle.address] = cycle.data
            written.add(cycle.address)
        for (row, column), name in sorted(cells.items()):
            q, qb = (value_at(table.scale, table[cell_node(name, node)], at) / vdd for node in ("q", "qb"))
            low, high = (qb, q) if memory[row] >> column & 1 else (q, qb)
            if low > MIDRAIL[0] or (high <= low if row in written else high < MIDRAIL[1]):
                raise WaveformError(f"{name} does not hold {memory[row] >> column & 1} at {at / NS:.2f} ns "
                                    f"(q at {q:.0%}, qb at {qb:.0%} of vdd)")
