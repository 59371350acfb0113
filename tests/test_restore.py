import numpy as np
import pytest

from mekta import decks, readout, sequence
from mekta.waveform import WaveformError

from test_readout import CASES, NS
from test_runlog import CLEAN

VDD = 1.8
HIGH_NS, LOW_NS = 3.32, 3.92
# residues left on each column by the first and the second write, in mV, rising in one and falling in the other
RESIDUES = [[0.1 * (column + 1) for column in range(8)], [2.9 - 0.2 * column for column in range(8)]]
# the read side's lift as the read cells' access devices switch on, which the figure must leave out
KICK_MV = 20.0


class Waves:
    """Signals as sums of piecewise-linear parts, each given by its breakpoints in ns and held at its ends."""

    def __init__(self, stop_ns):
        self.stop_ns = stop_ns
        self.parts = {}

    def add(self, name, points):
        self.parts.setdefault(name, []).append(points)

    def table(self):
        corners = {at for parts in self.parts.values() for points in parts for at, _ in points}
        time = np.unique([0.0, self.stop_ns, *corners])
        time = time[(time >= 0) & (time <= self.stop_ns)]
        columns = {name: sum(np.interp(time, *zip(*points)) for points in parts) for name, parts in self.parts.items()}
        return time * NS, columns


def pulse(start, stop, level, ramp=0.2):
    return [(start, 0), (start + ramp, level), (stop, level), (stop + ramp, 0)]


def restore_case(name, residues=RESIDUES, written_low=0.0, wordline_at=1.0, wrong_bit=None, swap_write=False,
                 cut_ns=None, log=CLEAN, stuck=None):
    """The restore deck's run: each write takes one side of every column to written_low until its clock
    fall, which restores it to the residue below vdd until after the next read's wordline has risen, and
    the read lifts every bl by KICK_MV once its wordline is up."""
    cycles = sequence.restore_cycles()
    timing = sequence.restore_timing(cycles, HIGH_NS, LOW_NS)
    stop = readout.restore_stop_ns(timing)
    waves = Waves(stop)
    waves.add("vdd", [(0, VDD)])
    for (edge, high), cycle in zip(timing, cycles):
        waves.add("clk", pulse(edge - 0.1, edge + high - 0.1, VDD))
        waves.add("xmacro.pre_b", pulse(edge + 0.2, edge + high + 0.3, VDD))
        rise = edge + (wordline_at if cycle.is_read else 1.0)
        waves.add(f"xmacro.wl{cycle.address}", pulse(rise, edge + 2.0, VDD))
    for row in (0, 2, 15):
        waves.add(f"xmacro.wl{row}", [(0, 0)])

    for net in (net for pair in readout.COLUMNS for net in pair):
        waves.add(net, [(0, VDD)])
    writes = [index for index, cycle in enumerate(cycles) if cycle.is_write]
    for order, index in enumerate(writes):
        (edge, high), data = timing[index], cycles[index].data
        read_edge = timing[index + 1][0]
        for column, (true, complement) in enumerate(readout.COLUMNS):
            low = complement if bool(data >> column & 1) ^ swap_write else true
            residue = residues[order][column] * 1e-3
            waves.add(low, [(edge + 0.5, 0), (edge + 1.0, written_low - VDD), (edge + high + 0.3, written_low - VDD),
                            (edge + high + 2.3, -residue), (read_edge + 2.5, -residue), (read_edge + 2.7, 0)])
            waves.add(true, pulse(read_edge + wordline_at + 0.05, read_edge + 2.4, KICK_MV * 1e-3, 0.1))

    words = sequence.expected(cycles, sequence.checkerboard_words())
    for bit, name_ in enumerate(readout.DOUT):
        level = sequence.RESTORE_DOUT >> bit & 1
        points = [(0, VDD * level)]
        for index, cycle in enumerate(cycles):
            if cycle.is_read:
                settled = words[index] >> bit & 1 ^ (index == 3 and bit == wrong_bit)
                points += [(timing[index][0] + 3.0, VDD * level), (timing[index][0] + 3.2, VDD * settled)]
                level = settled
        waves.add(name_, points)

    time, columns = waves.table()
    if cut_ns is not None:
        keep = time <= cut_ns * NS
        time, columns = time[keep], {name_: values[keep] for name_, values in columns.items()}
    folder = CASES / name
    folder.mkdir(exist_ok=True)
    write(folder / "restore_split.dat", ["time", *columns], np.column_stack([time, *columns.values()]))
    write_nodes(folder / "nodes.dat", cycles, timing, stop, stuck)
    if log is not None:
        (folder / "run.log").write_text(log)
    return folder


def write_nodes(path, cycles, timing, stop, stuck=None):
    """Storage nodes at 1 ns: a written cell's low node falls at once and its high node climbs from 0.2 to
    1 of vdd over 15 ns from the clock fall; stuck = (row, column, level) holds one cell's q at a level and
    qb at its complement."""
    time = np.arange(0, stop + 1, 1.0)
    cells = decks.data_cells()
    columns = {}
    for (row, column), name in sorted(cells.items()):
        bit = np.full_like(time, sequence.checkerboard(row) >> column & 1)
        climb = np.ones_like(time)
        for (edge, high), cycle in zip(timing, cycles):
            if cycle.is_write and cycle.address == row:
                fall = edge + high
                bit[time >= fall] = cycle.data >> column & 1
                climb = np.where(time >= fall, np.clip(0.2 + 0.8 * (time - fall) / 15, 0, 1), climb)
        columns[decks.cell_node(name, "q")] = np.where(bit == 1, climb, 0) * VDD
        columns[decks.cell_node(name, "qb")] = np.where(bit == 0, climb, 0) * VDD
        if stuck and stuck[:2] == (row, column):
            columns[decks.cell_node(name, "q")] = np.full_like(time, stuck[2] * VDD)
            columns[decks.cell_node(name, "qb")] = np.full_like(time, (1 - stuck[2]) * VDD)
    write(path, ["time", *columns], np.column_stack([time * NS, *columns.values()]), "{:.4g}")


def write(path, names, rows, form="{:.9e}"):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(form.format(value) for value in row) for row in rows) + "\n")


def test_known_residues_of_both_writes():
    figures = readout.post_restore_split(restore_case("restore_known"))
    assert figures["split_mv"] == pytest.approx(RESIDUES[0] + RESIDUES[1], abs=1e-4)
    assert figures["low_before_read_ns"] == pytest.approx([LOW_NS, LOW_NS], abs=1e-6)
    assert min(figures["written_split_mv"]) == pytest.approx(VDD * 1e3)
    assert figures["bit_errors"] == 0


def test_residues_in_the_other_order():
    figures = readout.post_restore_split(restore_case("restore_order", [RESIDUES[1], RESIDUES[0]]))
    assert figures["split_mv"] == pytest.approx(RESIDUES[1] + RESIDUES[0], abs=1e-4)
    assert max(figures["split_mv"]) == pytest.approx(2.9)


def test_short_write_fails():
    with pytest.raises(WaveformError, match="column 0 reaches 1200 mV"):
        readout.post_restore_split(restore_case("restore_short_write", written_low=0.6))


def test_write_to_the_wrong_side_fails():
    with pytest.raises(WaveformError, match="column 0 reaches -?0 mV"):
        readout.post_restore_split(restore_case("restore_wrong_side", swap_write=True))


def test_wordline_before_the_release_fails():
    with pytest.raises(WaveformError, match="xmacro.wl15 is above 10% of vdd"):
        readout.post_restore_split(restore_case("restore_early_wordline", wordline_at=0.15))


def test_wrong_read_is_counted():
    assert readout.post_restore_split(restore_case("restore_wrong_bit", wrong_bit=5))["bit_errors"] == 1


def test_truncated_run_fails():
    with pytest.raises(WaveformError, match="3 rising clock edges, 4 expected"):
        readout.post_restore_split(restore_case("restore_truncated", cut_ns=40.0))


def test_garbled_table_fails():
    folder = restore_case("restore_garbled")
    path = folder / "restore_split.dat"
    lines = path.read_text().split("\n")
    lines[7] = lines[7].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(WaveformError, match="line 8"):
        readout.post_restore_split(folder)


def test_missing_log_fails():
    with pytest.raises(WaveformError, match="no run log"):
        readout.post_restore_split(restore_case("restore_nolog", log=None))


def test_written_cell_that_kept_its_value_fails():
    # word 0 takes 0xaa, so bit 1 must go to 1; its q stays low
    with pytest.raises(WaveformError, match="xr0c1 does not hold 1 at 17.04 ns"):
        readout.post_restore_split(restore_case("restore_unwritten", stuck=(0, 1, 0.0)))


def test_midrail_cell_fails():
    # word 5 is never written, so its cells must stay at the rails
    with pytest.raises(WaveformError, match="xr5c3 does not hold"):
        readout.post_restore_split(restore_case("restore_midrail", stuck=(5, 3, 0.5)))
