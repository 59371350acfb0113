import numpy as np
import pytest

from mekta import readout, sequence
from mekta.waveform import WaveformError

from test_readout import CASES, NS
from test_runlog import CLEAN, IC_MISSED

VDD = 1.5
SENSE_NS = 1.5


def ramp(time, start_ns, stop_ns):
    return np.clip((time - start_ns * NS) / ((stop_ns - start_ns) * NS), 0, 1)


def monte_carlo_case(name, splits_mv, wrong_bit=None, log=CLEAN):
    """Two reads; column c of read k splits by splits_mv[k][c] at sae, the side that the stored bit pulls down falling."""
    cycles = sequence.monte_carlo_cycles()
    words = sequence.expected(cycles, sequence.checkerboard_words())
    edges = [sequence.edge_ns(index) for index in range(len(cycles))]
    marks = [at + offset for at in edges for offset in (-0.1, 0.1, 0.5, SENSE_NS - 0.05, SENSE_NS, SENSE_NS + 0.05, 2.0, 9.9, 10.1)]
    time = np.unique(np.concatenate([np.arange(0, sequence.end_ns(cycles) + 2.5, 0.5), marks])) * NS
    columns = {"clk": sum((ramp(time, at - 0.1, at + 0.1) - ramp(time, at + 9.9, at + 10.1)) for at in edges) * VDD,
               "vdd": np.full_like(time, VDD), readout.SAE: np.zeros_like(time)}
    for at in edges:
        columns[readout.SAE] += (ramp(time, at + SENSE_NS - 0.05, at + SENSE_NS + 0.05) - ramp(time, at + 9.9, at + 10.1)) * VDD
    dout = np.zeros((sequence.BITS, len(time)))
    bitlines = {net: np.full_like(time, VDD) for pair in readout.COLUMNS for net in pair}
    for read, (at, word) in enumerate(zip(edges, words)):
        for bit, (true, complement) in enumerate(readout.COLUMNS):
            one = word >> bit & 1
            # linear from 0.5 ns after the edge, so the split at sae is exactly the one asked for
            fall = ramp(time, at + 0.5, at + SENSE_NS) - ramp(time, at + 9.9, at + 10.1)
            bitlines[complement if one else true] -= fall * splits_mv[read][bit] * 1e-3
            level = one ^ (read == 1 and bit == wrong_bit)
            dout[bit] = np.where(time >= (at + 2.0) * NS, level * VDD, dout[bit])
    first = sequence.MONTE_CARLO_DOUT
    for bit in range(sequence.BITS):
        dout[bit] = np.where(time < (edges[0] + 2.0) * NS, (first >> bit & 1) * VDD, dout[bit])
    table = {**columns, **{name_: dout[bit] for bit, name_ in enumerate(readout.DOUT)}, **bitlines}

    folder = CASES / name
    folder.mkdir(exist_ok=True)
    write(folder / "read_mc.dat", ["time", *table], np.column_stack([time, *table.values()]))
    nodes = [f"xmacro.xarray.xr{row}c{column}.{node}" for row in range(sequence.WORDS) for column in range(sequence.BITS) for node in ("q", "qb")]
    coarse = np.arange(0, sequence.end_ns(cycles) + 10, 10) * NS
    levels = [np.full_like(coarse, VDD * (index % 2)) for index in range(len(nodes))]
    write(folder / "nodes.dat", ["time", *nodes], np.column_stack([coarse, *levels]))
    if log is not None:
        (folder / "run.log").write_text(log)
    return folder


def write(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n")


SPLITS = [[150, 160, 170, 180, 190, 200, 210, 220], [225, 215, 205, 195, 185, 175, 165, 155]]


def test_differentials_of_both_reads():
    figures = readout.post_read_mc(monte_carlo_case("read_mc_nominal", SPLITS))
    assert figures["dv_sense_mv"] == pytest.approx(SPLITS[0] + SPLITS[1], abs=0.01)
    assert figures["dv_min_mv"] == pytest.approx(150, abs=0.01)
    assert figures["dv_max_mv"] == pytest.approx(225, abs=0.01)
    assert figures["bit_errors"] == 0


def test_extremes_in_either_read():
    figures = readout.post_read_mc(monte_carlo_case("read_mc_order", [SPLITS[1], SPLITS[0]]))
    assert (figures["dv_min_mv"], figures["dv_max_mv"]) == pytest.approx((150, 225), abs=0.01)


def test_wrong_bit_is_counted():
    assert readout.post_read_mc(monte_carlo_case("read_mc_error", SPLITS, wrong_bit=3))["bit_errors"] == 1


def test_missed_initial_condition_fails():
    with pytest.raises(WaveformError, match="initial condition"):
        readout.post_read_mc(monte_carlo_case("read_mc_ic", SPLITS, log=IC_MISSED + CLEAN))


def test_missing_log_fails():
    with pytest.raises(WaveformError, match="no run log"):
        readout.post_read_mc(monte_carlo_case("read_mc_nolog", SPLITS, log=None))
