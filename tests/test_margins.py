from pathlib import Path

import numpy as np
import pytest

from mekta import margins
from mekta.waveform import WaveformError

CASES = Path(__file__).parent / "cases"
NS = 1e-9
VDD = 1.5


def write_table(folder, name, columns, rows):
    path = CASES / folder / name
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [" ".join(columns)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path.parent


def inverter(sweep, threshold, gain, supply=1.0):
    """Piecewise-linear inverter through (threshold, threshold) with the given gain."""
    return np.clip(threshold - gain * (sweep - threshold), 0.0, supply)


# butterfly


def test_symmetric_inverters_give_the_known_square():
    # each lobe of two equal inverters of gain g holds a square of side vdd (g - 1) / (2 g)
    sweep = np.linspace(0, VDD, 1501)
    curve = inverter(sweep, VDD / 2, 5.0, VDD)
    assert margins.butterfly_lobes(sweep, curve, curve) == pytest.approx((0.6, 0.6), abs=1e-6)


def test_unequal_lobes_in_either_order():
    # near-ideal inverters switching at 0.40 and 0.45 leave lobes of 0.40 and 0.45
    sweep = np.linspace(0, 1, 1001)
    early, late = inverter(sweep, 0.40, 1000.0), inverter(sweep, 0.45, 1000.0)
    assert margins.butterfly_lobes(sweep, early, late) == pytest.approx((0.40, 0.45), abs=2e-3)
    assert margins.butterfly_lobes(sweep, late, early) == pytest.approx((0.45, 0.40), abs=2e-3)


def test_inverters_without_gain_have_no_lobe():
    sweep = np.linspace(0, 1, 1001)
    curve = inverter(sweep, 0.5, 0.5)
    assert max(margins.butterfly_lobes(sweep, curve, curve)) <= 1e-9


def test_curves_of_unequal_length_fail():
    sweep = np.linspace(0, 1, 11)
    with pytest.raises(WaveformError):
        margins.butterfly_lobes(sweep, inverter(sweep, 0.5, 4)[:-1], inverter(sweep, 0.5, 4))


# snm bench tables


def snm_case(folder, thresholds, points=1001):
    """One cell per threshold pair; each column pair is the transfer curve of the two halves."""
    sweep = np.linspace(0, 1, points)
    columns, curves = ["v-sweep", "v(in)"], [sweep, sweep]
    for index, (first, second) in enumerate(thresholds):
        columns += [f"v(x{index}.qa)", f"v(x{index}.qb)"]
        curves += [inverter(sweep, first, 1000.0), inverter(sweep, second, 1000.0)]
    return write_table(folder, "snm.dat", columns, np.column_stack(curves))


def test_snm_counts_both_lobes_of_anticorrelated_cells():
    # cell k has lobes 0.5 + d and 0.5 - d, so its smaller lobe alone would report a higher mean minus 4 sigma
    offsets = 0.02 * np.arange(10)
    folder = snm_case("margins_snm_anticorrelated", [(0.5 + d, 0.5 - d) for d in offsets])
    figures = margins.post_snm(folder)

    lobes = np.concatenate([0.5 + offsets, 0.5 - offsets])
    minima = 0.5 - offsets
    assert figures["cells"] == 10
    assert figures["mean_mv"] == pytest.approx(500, abs=2)
    assert figures["sigma_mv"] == pytest.approx(1e3 * lobes.std(ddof=1), abs=2)
    assert figures["mean_minus_4sigma_mv"] == pytest.approx(1e3 * (0.5 - 4 * lobes.std(ddof=1)), abs=8)
    assert figures["mean_minus_4sigma_mv"] < 1e3 * (minima.mean() - 4 * minima.std(ddof=1)) - 100
    assert figures["min_cell_mv"] == pytest.approx(320, abs=2)


def test_snm_smallest_cell_in_either_order():
    for thresholds in ([(0.5, 0.5), (0.42, 0.42)], [(0.42, 0.42), (0.5, 0.5)]):
        figures = margins.post_snm(snm_case("margins_snm_order", thresholds))
        assert figures["min_cell_mv"] == pytest.approx(420, abs=2)


def test_snm_missing_table_fails():
    with pytest.raises(WaveformError, match="no such table"):
        margins.post_snm(CASES / "margins_snm_absent")


def test_snm_garbled_table_fails():
    folder = snm_case("margins_snm_garbled", [(0.5, 0.5)] * 2)
    path = folder / "snm.dat"
    lines = path.read_text().split("\n")
    lines[30] = lines[30].replace("e-", "x-", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(WaveformError, match="line 31"):
        margins.post_snm(folder)


def test_snm_sweep_cut_short_fails():
    folder = snm_case("margins_snm_truncated", [(0.5, 0.5)] * 2)
    path = folder / "snm.dat"
    lines = path.read_text().split("\n")
    path.write_text("\n".join(lines[:700]) + "\n")
    with pytest.raises(WaveformError, match="supply"):
        margins.post_snm(folder)


# write_trip bench tables


def trip_case(folder, cells, step=0.1 * NS):
    """cells: (bl trip, blb trip, writes at speed) each, on the schedule of the write_trip bench."""
    time = np.arange(0, margins.TRIP_END + step / 2, step)
    edge = 0.2 * NS

    def wave(points):
        return np.interp(time, [at for at, _ in points], [level for _, level in points])

    (bl_start, bl_end), (blb_start, blb_end) = margins.TRIP_RAMPS["bl"], margins.TRIP_RAMPS["blb"]
    bl = wave([(0, VDD), (bl_start, VDD), (bl_end, 0), (57 * NS, 0), (57 * NS + edge, VDD)])
    blb = wave([(0, VDD), (blb_start, VDD), (blb_end, 0), (111 * NS, 0), (111 * NS + edge, VDD)])

    columns, records = ["time"], [time]
    for index, (bl_trip, blb_trip, writes) in enumerate(cells):
        # the cell flips where its bitline passes the trip voltage, with a 0.3 ns transition centred there
        flips = [
            bl_start + (bl_end - bl_start) * (1 - bl_trip / VDD),
            blb_start + (blb_end - blb_start) * (1 - blb_trip / VDD),
        ]
        # a cell that writes too slowly keeps its state until the long write between the two short ones
        flips += [117 * NS, 130 * NS] if writes else [123 * NS]
        points, level = [(0, VDD)], VDD
        for at in flips:
            points += [(at - 0.15 * NS, level), (at + 0.15 * NS, VDD - level)]
            level = VDD - level
        q = wave(points)
        columns += [f"v(x{index}.bl)", f"v(x{index}.blb)", f"v(x{index}.xcell.q)", f"v(x{index}.xcell.qb)"]
        records += [bl, blb, q, VDD - q]
    return write_table(folder, "write_trip.dat", columns, np.column_stack(records))


@pytest.mark.parametrize("sides", [(0.3, 0.5), (0.5, 0.3)])
def test_write_trip_of_both_sides(sides):
    folder = trip_case("margins_trip_sides", [(*sides, True), (0.45, 0.45, True)])
    figures = margins.post_write_trip(folder)
    trips = np.array([*sides, 0.45, 0.45])
    assert figures["min_mv"] == pytest.approx(300, abs=1)
    assert figures["mean_mv"] == pytest.approx(1e3 * trips.mean(), abs=1)
    assert figures["sigma_mv"] == pytest.approx(1e3 * trips.std(ddof=1), abs=1)
    assert figures["mean_minus_4sigma_mv"] == pytest.approx(1e3 * (trips.mean() - 4 * trips.std(ddof=1)), abs=4)
    assert figures["write_fails"] == 0
    assert figures["cells"] == 2


def test_write_at_speed_failures_are_counted():
    folder = trip_case("margins_trip_slow_write", [(0.4, 0.4, False), (0.4, 0.4, True)])
    assert margins.post_write_trip(folder)["write_fails"] == 2


def test_cell_that_never_flips_fails():
    folder = trip_case("margins_trip_stuck", [(0.4, 0.4, True), (-0.5, 0.4, True)])
    with pytest.raises(WaveformError, match="never flips"):
        margins.post_write_trip(folder)


def test_cell_that_flips_at_the_top_of_the_ramp_fails():
    folder = trip_case("margins_trip_unstable", [(0.4, 0.4, True), (1.48, 0.4, True)])
    with pytest.raises(WaveformError, match="top of the ramp"):
        margins.post_write_trip(folder)


def test_trip_voltage_on_a_ramp():
    time = np.linspace(0, 10 * NS, 101)
    bitline = VDD * (1 - time / (10 * NS))
    node = np.where(bitline > 0.6, VDD, 0.0)
    assert margins.trip_voltage(time, bitline, node, VDD - node, 0, 10 * NS) == pytest.approx(0.6, abs=0.08)
    with pytest.raises(WaveformError, match="not high"):
        margins.trip_voltage(time, bitline, VDD - node, node, 0, 10 * NS)


def test_write_trip_truncated_table_fails():
    folder = trip_case("margins_trip_truncated", [(0.4, 0.4, True)])
    path = folder / "write_trip.dat"
    lines = path.read_text().split("\n")
    path.write_text("\n".join(lines[:900]) + "\n")
    with pytest.raises(WaveformError, match="cut short"):
        margins.post_write_trip(folder)


def test_write_trip_garbled_table_fails():
    folder = trip_case("margins_trip_garbled", [(0.4, 0.4, True)])
    path = folder / "write_trip.dat"
    lines = path.read_text().split("\n")
    lines[500] = " ".join(lines[500].split()[:-1])
    path.write_text("\n".join(lines))
    with pytest.raises(WaveformError, match="line 501"):
        margins.post_write_trip(folder)


def test_write_trip_missing_table_fails():
    with pytest.raises(WaveformError, match="no such table"):
        margins.post_write_trip(CASES / "margins_trip_absent")
