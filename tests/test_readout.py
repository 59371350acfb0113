from pathlib import Path

import numpy as np
import pytest

from mekta import readout, sequence
from mekta.waveform import WaveformError, crossings, first_crossing, read_table

CASES = Path(__file__).parent / "cases"
NS = 1e-9


def write_case(name, columns, rows):
    path = CASES / name
    lines = [" ".join(columns)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def ramp_case(name="readout_ramp.dat"):
    time = np.linspace(0, 10 * NS, 101)
    rising = np.clip((time - 2 * NS) / (2 * NS), 0, 1) * 1.8
    falling = 1.8 - np.clip((time - 5 * NS) / (1 * NS), 0, 1) * 1.8
    return write_case(name, ["time", "up", "down"], np.column_stack([time, rising, falling]))


def test_table_reads_columns():
    table = read_table(ramp_case(), ["up", "down"], until=10 * NS)
    assert table["UP"][-1] == pytest.approx(1.8)
    assert len(table.scale) == 101


def test_missing_table_fails():
    with pytest.raises(WaveformError, match="no such table"):
        read_table(CASES / "readout_absent.dat")


def test_garbled_table_fails():
    path = CASES / "readout_garbled.dat"
    path.write_text("time v(a)\n0 1.0\n1e-9 1.0e\n2e-9 0.5\n")
    with pytest.raises(WaveformError, match="line 3"):
        read_table(path)


def test_truncated_table_fails():
    path = ramp_case("readout_truncated.dat")
    lines = path.read_text().split("\n")
    path.write_text("\n".join(lines[:60]) + "\n")
    with pytest.raises(WaveformError, match="cut short"):
        read_table(path, until=10 * NS)


def test_missing_column_fails():
    with pytest.raises(WaveformError, match="no column"):
        read_table(ramp_case(), ["sideways"])


def test_crossings_tell_rise_from_fall():
    table = read_table(ramp_case())
    assert first_crossing(table.scale, table["up"], 0.9, "rise") == pytest.approx(3 * NS)
    assert first_crossing(table.scale, table["down"], 0.9, "fall") == pytest.approx(5.5 * NS)
    assert crossings(table.scale, table["up"], 0.9, "fall") == []
    with pytest.raises(WaveformError):
        first_crossing(table.scale, table["down"], 0.9, "rise")


def test_access_times_per_output():
    table = read_table(ramp_case())
    times = readout.access_times(table, 1 * NS, ["up", "down"], 1.8, 8 * NS)
    assert times[0] == pytest.approx(2 * NS)
    assert times[1] == pytest.approx(4.5 * NS)
    times = readout.access_times(table, 1 * NS, ["down", "up"], 1.8, 8 * NS)
    assert times == pytest.approx([4.5 * NS, 2 * NS])


def test_output_that_never_moves_fails():
    table = read_table(ramp_case())
    with pytest.raises(WaveformError, match="does not cross"):
        readout.access_times(table, 1 * NS, ["up"], 1.8, 1.5 * NS)


def bitline_case(name, first, second):
    time = np.linspace(0, 4 * NS, 41)
    high = np.full_like(time, 1.8)
    low = 1.8 - np.clip(time / (2 * NS), 0, 1) * 0.3
    pairs = [(high, low), (low, high)]
    columns = [pairs[first][0], pairs[first][1], pairs[second][0], pairs[second][1]]
    return read_table(write_case(name, ["time", "bl0", "blb0", "bl1", "blb1"], np.column_stack([time, *columns])))


def test_known_differential_either_order():
    table = bitline_case("readout_bitlines.dat", 0, 1)
    columns = [("bl0", "blb0"), ("bl1", "blb1")]
    # bl0 high holds a 1, bl1 low holds a 0: both point the right way
    assert readout.differentials(table, 1 * NS, columns, 0b01) == pytest.approx([0.15, 0.15])
    # the opposite word reads the same split as wrong-way
    assert readout.differentials(table, 1 * NS, columns, 0b10) == pytest.approx([-0.15, -0.15])
    table = bitline_case("readout_bitlines_swapped.dat", 1, 0)
    assert readout.differentials(table, 3 * NS, columns, 0b10) == pytest.approx([0.3, 0.3])


def test_energy_of_a_known_current():
    time = np.linspace(0, 20 * NS, 201)
    current = np.where((time > 5 * NS) & (time < 15 * NS), -1e-4, -1e-6)
    table = read_table(write_case("readout_supply.dat", ["time", "i(vsupply)"], np.column_stack([time, current])))
    assert readout.energy(table, "i(vsupply)", 1.8, 0, 20 * NS) == pytest.approx(1.8 * (1e-4 * 10e-9 + 1e-6 * 10e-9), rel=0.02)
    assert readout.energy(table, "i(vsupply)", 1.8, 0, 5 * NS) == pytest.approx(1.8 * 1e-6 * 5e-9, rel=0.05)
    with pytest.raises(WaveformError):
        readout.energy(table, "i(vsupply)", 1.8, 10 * NS, 30 * NS)


def test_midrail_storage_node_found():
    time = np.linspace(0, 10 * NS, 11)
    good, bad = np.full_like(time, 1.8), np.where(time < 5 * NS, 0.0, 0.9)
    table = read_table(write_case("readout_nodes.dat", ["time", "x.r0.q", "x.r0.qb"], np.column_stack([time, good, bad])))
    assert readout.midrail_nodes(table, [2 * NS], 1.8) == []
    found = readout.midrail_nodes(table, [2 * NS, 8 * NS], 1.8)
    assert [(name, at) for name, at, _ in found] == [("x.r0.qb", 8 * NS)]


def dout_case(name, words, bad_bit=None):
    """dout settles on each cycle's expected word 5 ns after the cycle's edge."""
    cycles = [sequence.write(0, 0x5A), sequence.read(0), sequence.idle(we=1, data=0xFF), sequence.read(0)]
    wanted = sequence.expected(cycles)
    time = np.arange(0, sequence.end_ns(cycles) + 1, 0.5) * NS
    columns = []
    for bit in range(8):
        level = np.zeros_like(time)
        for index, word in enumerate(wanted):
            if word is not None:
                value = word >> bit & 1
                if index == 3 and bit == bad_bit:
                    value ^= 1
                level[time >= (sequence.edge_ns(index) + 5) * NS] = value * 1.8
        columns.append(level)
    table = read_table(write_case(name, ["time", *readout.DOUT], np.column_stack([time, *columns])))
    return table, cycles


def test_pattern_without_errors():
    table, cycles = dout_case("readout_dout.dat", None)
    assert readout.bit_errors(table, cycles, readout.DOUT, 1.8) == []


def test_pattern_counts_a_wrong_bit():
    table, cycles = dout_case("readout_dout_error.dat", None, bad_bit=6)
    assert readout.bit_errors(table, cycles, readout.DOUT, 1.8) == [(3, 6, 1)]


def test_expected_dout_holds_through_writes():
    cycles = [sequence.write(3, 0x11), sequence.read(3), sequence.write(3, 0x22), sequence.idle(we=1, address=3, data=0x33), sequence.read(3)]
    assert sequence.expected(cycles) == [None, 0x11, 0x11, 0x11, 0x22]
    with pytest.raises(ValueError):
        sequence.expected([sequence.read(4)])


ORDER_NOMINAL = {"xmacro.pre_b": (1.3, 2.8), "xmacro.wl15": (1.8, 2.6), "xmacro.rwl": (1.7, 2.4), "xmacro.iso": (2.3, 9.0),
                 "xmacro.sae": (2.45, 9.0), "dout0": (2.7, None), "dout1": (2.75, None)}


def order_case(name, changes=None):
    """One read from 1 ns on: (rise, fall) of each control in ns; a dout falls at its time; wl0 stays low."""
    events = ORDER_NOMINAL | (changes or {})
    # the signals are piecewise linear, so the coarse grid plus every ramp's ends holds them exactly
    corners = [at for pair in events.values() for at in pair if at is not None]
    time = np.unique(np.concatenate([np.linspace(0, 10, 101), corners, np.add(corners, 0.02)])) * NS
    columns = {"xmacro.wl0": np.zeros_like(time)}
    for name_, (up, down) in events.items():
        if name_.startswith("dout"):
            columns[name_] = 1.8 - np.clip((time - up * NS) / (0.02 * NS), 0, 1) * 1.8 if up is not None else np.full_like(time, 1.8)
        else:
            rise = np.clip((time - up * NS) / (0.02 * NS), 0, 1)
            fall = np.clip((time - down * NS) / (0.02 * NS), 0, 1)
            columns[name_] = (rise - fall) * 1.8
    table = read_table(write_case(name, ["time", *columns], np.column_stack([time, *columns.values()])))
    return readout.read_order_errors(table, 1 * NS, 9.5 * NS, readout.WORDLINES, ["dout0", "dout1"], 1.8)


def test_read_order_nominal():
    assert order_case("readout_order.dat") == 0


def test_read_order_precharge_before_the_last_output():
    # pre_b falls between the two outputs, with the late output first or second in the list
    assert order_case("readout_order_late1.dat", {"xmacro.pre_b": (1.3, 2.72)}) == 1
    assert order_case("readout_order_late0.dat", {"xmacro.pre_b": (1.3, 2.72), "dout0": (2.75, None), "dout1": (2.7, None)}) == 1


def test_read_order_swapped_edges():
    # sae before iso is one error; pre_b falling before the wordline and both outputs is two
    assert order_case("readout_order_sae.dat", {"xmacro.sae": (2.2, 9.0)}) == 1
    assert order_case("readout_order_early.dat", {"xmacro.pre_b": (1.3, 2.5)}) == 2


def test_read_order_missing_event_fails():
    with pytest.raises(WaveformError, match="dout1 does not"):
        order_case("readout_order_stuck.dat", {"dout1": (None, None)})
    with pytest.raises(WaveformError, match="0 of the saved wordlines"):
        order_case("readout_order_nowl.dat", {"xmacro.wl15": (9.7, 9.8)})
