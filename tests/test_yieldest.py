import math
import re
from pathlib import Path

import numpy as np
import pytest

from mekta import spice, yieldest
from mekta.waveform import WaveformError, read_table
from mekta.yieldest import Search, Spread, YieldError

CASES = Path(__file__).parent / "cases"
NS = 1e-9
VDD = 1.5


def write_case(name, columns):
    """A wrdata table with the given columns (the first is the scale)."""
    path = CASES / name
    names = list(columns)
    rows = np.column_stack([columns[key] for key in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.7e}" for value in row) for row in rows) + "\n")
    return path


def edge(time, start_ns, stop_ns):
    return np.clip((time - start_ns * NS) / ((stop_ns - start_ns) * NS), 0, 1)


# quantiles against printed tables

@pytest.mark.parametrize("p, df, value", [(0.05, 10, 3.940), (0.95, 10, 18.307), (0.05, 3, 0.352), (0.025, 100, 74.222),
                                          (0.99, 1, 6.635), (0.01, 100, 70.065)])
def test_chi_square_quantiles(p, df, value):
    assert yieldest.chi2_quantile(p, df) == pytest.approx(value, abs=0.001)


@pytest.mark.parametrize("p, df, value", [(0.95, 10, 1.812), (0.975, 3, 3.182), (0.995, 30, 2.750), (0.95, 1, 6.314),
                                          (0.05, 10, -1.812)])
def test_t_quantiles(p, df, value):
    assert yieldest.t_quantile(p, df) == pytest.approx(value, abs=0.001)


def test_quantiles_refuse_bad_arguments():
    with pytest.raises(ValueError):
        yieldest.chi2_quantile(1.0, 10)
    with pytest.raises(ValueError):
        yieldest.t_quantile(0.95, 0)


def test_sigma_of_four_samples_may_be_three_times_larger():
    # 3 degrees of freedom: sqrt(3 / 0.3518) = 2.92
    assert Spread(4, 0.0, 1.0).sigma_high(0.95) == pytest.approx(2.920, abs=0.002)


def test_spread_and_mean_bounds_of_known_samples():
    spread = Spread.of([1, 2, 3, 4, 5])
    assert (spread.count, spread.mean, spread.sigma) == (5, 3.0, pytest.approx(1.5811, abs=1e-4))
    # t(0.95, 4) = 2.132
    assert spread.mean_low(0.95) == pytest.approx(3 - 2.132 * 1.5811 / math.sqrt(5), abs=1e-3)
    assert spread.mean_high(0.95) == pytest.approx(3 + 2.132 * 1.5811 / math.sqrt(5), abs=1e-3)
    # |mean| from the two-sided 90 % interval, the same t of 2.132, whichever sign the mean has
    assert Spread.of([-1, -2, -3, -4, -5]).magnitude_high(0.9) == pytest.approx(3 + 2.132 * 1.5811 / math.sqrt(5), abs=1e-3)


@pytest.mark.parametrize("samples", [[1.0], [1.0, float("nan")], []])
def test_spread_refuses_too_few_or_unfinished_samples(samples):
    with pytest.raises(YieldError):
        Spread.of(samples)


# margin

CELL = Spread(11, 0.100, 0.006)
OFFSET = Spread(11, 0.002, 0.008)
TRIP = Spread(11, 0.0, 10e-12)
SLOPE = 0.3e-3 / 1e-12


def test_margin_of_known_spreads():
    # (100 - 2) / sqrt(6^2 + 8^2 + 3^2) mV
    assert yieldest.read_margin(CELL, OFFSET, [TRIP], SLOPE, 0.0) == pytest.approx(98 / math.sqrt(109))
    assert yieldest.read_margin(CELL, OFFSET, [TRIP], SLOPE, 0.004) == pytest.approx(98 / math.sqrt(125))
    # a later trip lengthens the window: +5 ps is +1.5 mV
    later = Spread(11, 5e-12, 10e-12)
    assert yieldest.read_margin(CELL, OFFSET, [later], SLOPE, 0.0) == pytest.approx(99.5 / math.sqrt(109))
    # a second timing, 20 ps of sigma opening 2 ps late on average: -0.6 mV and 6 mV
    opening = Spread(11, -2e-12, 20e-12)
    assert yieldest.read_margin(CELL, OFFSET, [TRIP, opening], SLOPE, 0.0) == pytest.approx(97.4 / math.sqrt(145))


def test_margin_takes_either_offset_sign_and_any_order_of_sigmas():
    negative = Spread(11, -0.002, 0.008)
    assert yieldest.read_margin(CELL, negative, [TRIP], SLOPE, 0.0) == yieldest.read_margin(CELL, OFFSET, [TRIP], SLOPE, 0.0)
    swapped = yieldest.read_margin(Spread(11, 0.100, 0.008), Spread(11, 0.002, 0.006), [TRIP], SLOPE, 0.0)
    assert swapped == pytest.approx(yieldest.read_margin(CELL, OFFSET, [TRIP], SLOPE, 0.0))
    opening = Spread(11, -2e-12, 20e-12)
    assert yieldest.read_margin(CELL, OFFSET, [opening, TRIP], SLOPE, 0.0) == pytest.approx(
        yieldest.read_margin(CELL, OFFSET, [TRIP, opening], SLOPE, 0.0))


def test_margin_bound_from_tabulated_quantiles():
    # at 94 % each of the six estimates is bounded at 99 %: t(0.99, 10) = 2.764, t(0.995, 10) = 3.169 for the
    # two-sided offset, chi2(0.01, 10) = 2.558
    root = math.sqrt(11)
    widen = math.sqrt(10 / 2.558)
    mean = 100 - 2.764 * 6 / root + 0.3 * (0 - 2.764 * 10 / root) - (2 + 3.169 * 8 / root)
    spread = math.sqrt((6 * widen) ** 2 + (8 * widen) ** 2 + (3 * widen) ** 2)
    found = yieldest.margin_bound(CELL, OFFSET, [TRIP], SLOPE, 0.0, level=0.94)
    assert found == pytest.approx(mean / spread, rel=2e-3)
    assert found < yieldest.read_margin(CELL, OFFSET, [TRIP], SLOPE, 0.0)


def test_margin_bound_counts_every_estimate():
    # two timings make eight estimates: at 92 % each is bounded at 99 %, as above
    root = math.sqrt(11)
    widen = math.sqrt(10 / 2.558)
    mean = 100 - 2.764 * 6 / root + 2 * 0.3 * (0 - 2.764 * 10 / root) - (2 + 3.169 * 8 / root)
    spread = math.sqrt((6 * widen) ** 2 + (8 * widen) ** 2 + 2 * (3 * widen) ** 2)
    found = yieldest.margin_bound(CELL, OFFSET, [TRIP, TRIP], SLOPE, 0.0, level=0.92)
    assert found == pytest.approx(mean / spread, rel=2e-3)


def test_margin_bound_approaches_the_margin_with_many_samples():
    cell, offset, trip = [Spread(10 ** 7, spread.mean, spread.sigma) for spread in (CELL, OFFSET, TRIP)]
    assert yieldest.margin_bound(cell, offset, [trip], SLOPE, 0.0) == pytest.approx(
        yieldest.read_margin(cell, offset, [trip], SLOPE, 0.0), rel=2e-3)


def test_failure_probabilities():
    # P(Z > 6) = 9.866e-10, P(Z > 30) = 4.907e-198, P(Z > 40) = 3.656e-350
    assert 10 ** yieldest.tail_log10(6) == pytest.approx(9.866e-10, rel=1e-3)
    assert yieldest.tail_log10(30) == pytest.approx(math.log10(4.907e-198), abs=1e-3)
    assert yieldest.tail_log10(40) == pytest.approx(-350 + math.log10(3.656), abs=1e-3)
    # 1 - 0.99^128 = 0.7237, and 128 times a small p
    assert 10 ** yieldest.macro_failure_log10(math.log10(0.01)) == pytest.approx(0.7237, abs=1e-4)
    assert yieldest.macro_failure_log10(-9) == pytest.approx(math.log10(1.28e-7))
    assert yieldest.probability(math.log10(1.28e-7)) == "1.3e-7"


# waveforms

def window_case(name, order=True):
    time = np.arange(0, 6.001, 0.05) * NS
    trip_ns = 2.6 if order else 1.2
    columns = {"time": time, "clk": VDD * edge(time, 0.9, 1.1), "xmacro.pre_b": VDD * edge(time, 1.2, 1.4),
               "xmacro.wl_en": VDD * (edge(time, 1.4, 1.5) - edge(time, 2.7, 2.8)),
               "xmacro.rwl": VDD * (edge(time, 1.5, 1.7) - edge(time, 2.8, 3.0)),
               "xmacro.wl0": VDD * (edge(time, 1.8, 2.0) - edge(time, 3.0, 3.2)),
               "xmacro.xcontrol.trip": VDD * edge(time, trip_ns, trip_ns + 0.1), "xmacro.iso": VDD * edge(time, 3.4, 3.6),
               "xmacro.sae": VDD * edge(time, 3.8, 4.0)}
    return read_table(write_case(name, columns))


def test_window_events_of_a_known_read():
    events = yieldest.window_events(window_case("yield_window.dat"), VDD)
    expected = {"clk": 1.0, "pre": 1.3, "wl_en_on": 1.45, "rwl_on": 1.63, "wl_on": 1.93, "wl_full": 1.99, "trip": 2.65,
                "wl_en_off": 2.75, "wl_fall": 3.01, "wl_close": 3.07, "rwl_fall": 2.81, "iso": 3.5, "sae": 3.9}
    assert {key: value / NS for key, value in events.items()} == pytest.approx(expected, abs=1e-6)


def test_window_out_of_order_fails():
    with pytest.raises(WaveformError, match="trip"):
        yieldest.window_events(window_case("yield_window_order.dat", order=False), VDD)


def test_replayed_waveform_within_tolerance_and_held():
    time = np.linspace(0, 4, 4001) * NS
    wave = VDD * (edge(time, 1.0, 1.5) - edge(time, 2.5, 3.0)) + 0.01 * np.sin(time / NS * 7)
    text = yieldest.pwl(time, wave, 0.5 * NS, 3.5 * NS, tolerance=0.5e-3)
    numbers = [float(word.rstrip("n")) for word in re.findall(r"[-\d.e]+n?", text.replace("pwl(", " ").replace("+", " "))]
    times, levels = np.array(numbers[0::2]) * NS, np.array(numbers[1::2])
    assert times[0] == 0 and times[-1] == pytest.approx(3 * NS)
    inside = (time >= 0.5 * NS) & (time <= 3.5 * NS)
    assert np.max(np.abs(np.interp(time[inside] - 0.5 * NS, times, levels) - wave[inside])) < 0.6e-3
    assert len(times) < 400
    held = yieldest.pwl(time, wave, 0.5 * NS, 3.5 * NS, hold_after=2.4 * NS)
    last = [float(word) for word in held.rstrip(")").split()[-1:]]
    assert last[0] == pytest.approx(np.max(wave[(time >= 0.5 * NS) & (time <= 2.4 * NS)]), abs=1e-5)


def cell_case(name, rates, stored=None, end=None, full_ns=(1.2, 2.0)):
    """Columns whose falling line drops at rates (V/s) from 1.1 ns until the wordline has closed at 2.1 ns."""
    time = np.arange(0, 3.001, 0.05) * NS
    columns = {"time": time, "v(xcolumn0.wl)": VDD * (edge(time, full_ns[0] - 0.2, full_ns[0]) - edge(time, full_ns[1], full_ns[1] + 0.2)),
               "v(xcolumn0.sae)": VDD * edge(time, 2.5, 2.7)}
    stored = stored or [index % 2 for index in range(len(rates))]
    for index, rate in enumerate(rates):
        fall = VDD - rate * (np.clip(time, 1.1 * NS, 2.1 * NS) - 1.1 * NS)
        falling = "blb" if stored[index] else "bl"
        columns[f"v(xcolumn{index}.bl)"] = fall if falling == "bl" else np.full_like(time, VDD)
        columns[f"v(xcolumn{index}.blb)"] = fall if falling == "blb" else np.full_like(time, VDD)
        q = (end or {}).get(index, index % 2)
        level = VDD * q if q in (0, 1) else q
        columns[f"v(xcolumn{index}.xcell.q)"] = np.full_like(time, level)
        columns[f"v(xcolumn{index}.xcell.qb)"] = np.full_like(time, VDD - level if q in (0, 1) else q)
    return read_table(write_case(name, columns))


def test_cell_differentials_and_slopes():
    rates = [0.15 / NS, 0.12 / NS, 0.3 / NS, 0.2 / NS]
    found = yieldest.cell_figures(cell_case("yield_cells.dat", rates), 4, VDD)
    # the lines fall for 1 ns before sae, and the rate is taken over the 0.2 ns before the wordline falls
    assert found["differential"] == pytest.approx([0.15, 0.12, 0.3, 0.2], abs=1e-6)
    assert found["slope"] == pytest.approx(rates, rel=1e-6)
    assert found["flipped"] == 0


def test_cell_on_the_wrong_line_reads_negative():
    found = yieldest.cell_figures(cell_case("yield_cells_wrong.dat", [0.15 / NS, 0.12 / NS], stored=[1, 1]), 2, VDD)
    assert found["differential"] == pytest.approx([-0.15, 0.12], abs=1e-6)


def test_flipped_cell_is_counted_and_midrail_fails():
    found = yieldest.cell_figures(cell_case("yield_cells_flipped.dat", [0.15 / NS, 0.12 / NS], end={1: 0}), 2, VDD)
    assert found["flipped"] == 1 and type(found["flipped"]) is int
    with pytest.raises(WaveformError, match="cell 0"):
        yieldest.cell_figures(cell_case("yield_cells_midrail.dat", [0.15 / NS, 0.12 / NS], end={0: 0.7}), 2, VDD)


def test_rate_over_a_short_top_of_the_wordline():
    # above 0.95 vdd from 1.19 to 1.31 ns only, so the rate is taken over those 0.12 ns
    found = yieldest.cell_figures(cell_case("yield_cells_brief.dat", [0.15 / NS], full_ns=(1.2, 1.3)), 1, VDD)
    assert found["slope"] == pytest.approx([0.15 / NS], rel=1e-6)


def test_short_wordline_and_missing_column_fail():
    with pytest.raises(WaveformError, match="too short"):
        yieldest.cell_figures(cell_case("yield_cells_short.dat", [0.15 / NS], full_ns=(1.2, 1.22)), 1, VDD)
    with pytest.raises(WaveformError, match="xcolumn2"):
        yieldest.cell_figures(cell_case("yield_cells.dat", [0.15 / NS] * 2), 3, VDD)


def replica_case(name, starts_ns, trips_ns):
    time = np.arange(0, 4.001, 0.05) * NS
    columns = {"time": time}
    for index, (start, trip) in enumerate(zip(starts_ns, trips_ns)):
        columns[f"v(xcolumn{index}.rwl)"] = VDD * edge(time, start, start + 0.2)
        columns[f"v(xcolumn{index}.trip)"] = VDD * edge(time, trip - 0.05, trip + 0.05) if trip else np.zeros_like(time)
    return read_table(write_case(name, columns))


def test_trip_times_of_known_columns():
    # rwl passes 0.65 vdd 0.13 ns into its 0.2 ns edge
    found = yieldest.trip_times(replica_case("yield_replica.dat", [1.0, 1.0, 1.1], [2.3, 2.1, 2.43]), 3, VDD)
    assert found / NS == pytest.approx([1.17, 0.97, 1.2], abs=1e-6)


def test_replica_that_never_trips_fails():
    with pytest.raises(WaveformError, match="trip of replica column 1"):
        yieldest.trip_times(replica_case("yield_replica_stuck.dat", [1.0, 1.0], [2.3, None]), 2, VDD)


def offset_case(name, nodes, tails=None):
    """Two rows, rest and the end of the run; nodes holds (sn, snb, out, outb) of each amplifier at the end."""
    columns = {"time": np.array([0.0, 3 * NS])}
    for index, (sn, snb, out, outb) in enumerate(nodes):
        for node, level, rest in (("out", out, 0), ("outb", outb, 0), ("xsa.sn", sn, VDD), ("xsa.snb", snb, VDD)):
            columns[f"v(xamplifier{index}.{node})"] = np.array([rest, level])
        tail = (tails or {}).get(index, 1.0 + 0.01 * index)
        columns[f"v(xamplifier{index}.xsa.xlatch.tail)"] = np.array([tail, 0.0])
    return read_table(write_case(name, columns))


def test_decisions_in_both_directions():
    nodes = [(VDD, 0, VDD, 0), (0, VDD, 0, VDD), (0.66, 0.64, 0.7, 0.7), (0.64, 0.66, 0.7, 0.7), (0.651, 0.649, 0.7, 0.7)]
    found, tails = yieldest.decisions(offset_case("yield_offset.dat", nodes), 5, VDD)
    assert found == [1, 0, 1, 0, None]
    assert tails == pytest.approx([1.0, 1.01, 1.02, 1.03, 1.04])


def test_unfired_and_swapped_amplifiers_fail():
    with pytest.raises(WaveformError, match="never fired"):
        yieldest.decisions(offset_case("yield_offset_unfired.dat", [(VDD, 0, VDD, 0), (1.45, 1.44, 0, 0)]), 2, VDD)
    with pytest.raises(WaveformError, match="amplifier 0 has out"):
        yieldest.decisions(offset_case("yield_offset_swapped.dat", [(VDD, 0, 0, VDD)]), 1, VDD)


def test_garbled_and_missing_offset_tables_fail():
    path = CASES / "yield_offset_garbled.dat"
    path.write_text("time v(xamplifier0.out)\n0 0\n3e-9 nan?\n")
    with pytest.raises(WaveformError):
        read_table(path)
    with pytest.raises(WaveformError, match="no such table"):
        read_table(CASES / "yield_offset_missing.dat")


def test_search_finds_offsets_of_either_sign():
    truth = np.array([10.3e-3, -25.1e-3, 0.2e-3, -0.2e-3, 47.9e-3])
    search = Search(len(truth))
    for _ in range(7):
        search.update([int(trial > offset) for trial, offset in zip(search.trials(), truth)])
    assert search.offsets() == pytest.approx(truth, abs=0.5e-3)


def test_search_takes_a_balanced_latch_as_its_offset():
    search = Search(2)
    search.update([None, 1])
    search.update([None, 0])
    assert search.offsets() == pytest.approx([0.0, -16e-3])


@pytest.mark.parametrize("decide", [lambda trial, offset: int(trial > offset), lambda trial, offset: int(trial < offset)])
def test_search_fails_beyond_its_span_or_swapped(decide):
    truth = [70e-3, -5e-3] if decide(1, 0) else [5e-3, -5e-3]
    search = Search(2)
    for _ in range(7):
        search.update([decide(trial, offset) for trial, offset in zip(search.trials(), truth)])
    with pytest.raises(YieldError, match="one way only"):
        search.offsets()


def test_search_refuses_a_short_run():
    with pytest.raises(YieldError):
        Search(3).update([1, 0])


def test_runs_with_other_draws_fail():
    yieldest.check_draws(np.array([1.0, 1.1]), np.array([1.00001, 1.1]), "run")
    with pytest.raises(YieldError, match="other mismatch"):
        yieldest.check_draws(np.array([1.0, 1.1]), np.array([1.1, 1.0]), "run")


# the project's files

def test_bitline_share_takes_the_largest_line_in_either_order():
    lines = [17.1 + 0.01 * index for index in range(16)]
    cell = {"c_cell_bl_ff": [0.31], "c_cell_blb_ff": [0.30], "c_replica_ff": [0.31]}
    for order in (lines, lines[::-1]):
        found = yieldest.share_figures({"c_bitline_ff": order, "c_rbl_ff": [17.5]}, cell, 3, "case")
        assert found["bitline"] == pytest.approx((17.25 - 0.31) * 1e-15)
        assert found["rbl"] == pytest.approx((17.5 - 3 * 0.31) * 1e-15)


def test_bitline_share_needs_every_figure():
    cell = {"c_cell_bl_ff": [0.31], "c_cell_blb_ff": [0.30], "c_replica_ff": [0.31]}
    with pytest.raises(YieldError, match="15 data bitlines"):
        yieldest.share_figures({"c_bitline_ff": [17.0] * 15, "c_rbl_ff": [17.5]}, cell, 3, "case")
    with pytest.raises(spice.SimulationError, match="c_rbl_ff"):
        yieldest.share_figures({"c_bitline_ff": [17.0] * 16}, cell, 3, "case")


def top(extra=""):
    text = """xpre0 bl0 blb0 pre_b vdd precharge
xwd0 bl0 blb0 din0_q wen vdd vss write_driver
xsa0 bl0 blb0 iso sae out0 outb0 vdd vss sense_amp
xdet0 bl0 vdd vss detector_dummy
xdetb0 blb0 vdd vss detector_dummy
xarray bl0 blb0 wl0 rwl rbl vdd vss array
xcontrol clk rbl vdd vss control
xpre_r rbl vdd pre_b vdd precharge
xwd_r rbl vdd vss vss vdd vss write_driver
xsa_r rbl vdd vss vss sn_r snb_r vdd vss sense_latch
xso_r sn_r snb_r vdd vss sense_output_dummy
cbl0 bl0 vss 4f
""" + extra
    return [line.split() for line in text.split("\n") if line.strip()]


def test_columns_match_the_top_level():
    yieldest.check_columns(top())
    with pytest.raises(YieldError, match="bl0"):
        yieldest.check_columns([words for words in top() if words[-1] != "detector_dummy"])
    with pytest.raises(YieldError, match="keeper"):
        yieldest.check_columns(top("xkeep0 bl0 blb0 vdd keeper\n"))
    with pytest.raises(YieldError, match="rbl"):
        yieldest.check_columns(top("xcap_r rbl vss replica_load\n"))


def test_detector_and_its_load_from_the_control_block():
    devices = [line.split() for line in ("XM73 trip rbl vss vss nfet w=0.42", "XM74 trip rbl vdd vdd pfet w=3",
                                         "XM79 wl_en trip wl_en_n vss nfet w=1.68", "XM83 wl_en trip wl_en_p vdd pfet w=1.2",
                                         "XM9 idle1 sae vss vss nfet w=0.42")]
    assert yieldest.detector_lines(devices) == ["XM73 trip rbl vss vss nfet w=0.42", "XM74 trip rbl vdd vdd pfet w=3",
                                                "xtrip_xm79 vss trip vss vss nfet w=1.68", "xtrip_xm83 vdd trip vdd vdd pfet w=1.2"]
    with pytest.raises(YieldError, match="no detector"):
        yieldest.detector_lines(devices[2:])


# decks

def test_offset_deck_puts_bl_above_blb_for_a_positive_differential(tmp_path):
    window = window_case("yield_window.dat")
    deck = yieldest.offset_deck(tmp_path, window, yieldest.window_events(window, VDD), [0.01, -0.02]).read_text()
    # 50 mV below vdd, split by the differential
    assert "vbl0 bl_drive0 0 pwl(0 {vdd} 0.1n {vdd} 0.3n {vdd - 0.045000})" in deck
    assert "vblb0 blb_drive0 0 pwl(0 {vdd} 0.1n {vdd} 0.3n {vdd - 0.055000})" in deck
    assert "vbl1 bl_drive1 0 pwl(0 {vdd} 0.1n {vdd} 0.3n {vdd - 0.060000})" in deck
    assert deck.count("offset_amplifier\n") == 2 and deck.splitlines()[0].startswith("mekta")


def test_cell_deck_sets_both_polarities(tmp_path):
    window = window_case("yield_window.dat")
    deck = yieldest.cell_deck(tmp_path, window, yieldest.window_events(window, VDD), 3).read_text()
    assert ".ic v(xcolumn0.xcell.q)=0 v(xcolumn0.xcell.qb)={vdd}" in deck
    assert ".ic v(xcolumn1.xcell.qb)=0 v(xcolumn1.xcell.q)={vdd}" in deck
    assert deck.count(" data_column\n") == 3
    assert "../spice/" not in deck


def test_replica_deck_holds_the_arrays_replica_count_and_the_detector(tmp_path):
    window = window_case("yield_window.dat")
    deck = yieldest.replica_deck(tmp_path, window, yieldest.window_events(window, VDD), 2, 5).read_text()
    assert deck.count("rbl vdd rwl vdd vss replica_cell\n") == 5
    assert re.search(r"(?m)^XM73 trip rbl vss vss ", deck) and re.search(r"(?m)^xtrip_xm79 vss trip vss vss ", deck)
    assert deck.count(" replica_column\n") == 2


def test_replica_cells_of_the_drawn_array():
    text = """.subckt array bl0 wl0 rwl rbl vdd vss
X1 rbl rwl net_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2
X2 net_2 rwl rbl vss sky130_fd_pr__nfet_01v8 w=0.42 l=2
X3 rbl vss net_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2
X4 bl0 wl0 net_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2
Cw1 rbl rwl 4.8e-16
.ends
"""
    assert yieldest.drawn_replicas(text) == 2
    assert yieldest.drawn_replicas(text.replace("X2 net_2 rwl rbl", "X2 net_2 vss rbl")) == 1


def decoder_case(name, opens_ns, closes_ns):
    time = np.arange(0, 4.001, 0.05) * NS
    columns = {"time": time}
    for index, (opening, closing) in enumerate(zip(opens_ns, closes_ns)):
        columns[f"v(xdecoder{index}.wl_en)"] = VDD * (edge(time, 0.5, 0.6) - edge(time, 2.0, 2.1))
        columns[f"v(xdecoder{index}.rwl)"] = VDD * (edge(time, 1.0, 1.2) - edge(time, 2.2, 2.4))
        columns[f"v(xdecoder{index}.wl0)"] = VDD * (edge(time, opening, opening + 0.2) - edge(time, closing, closing + 0.2))
    return read_table(write_case(name, columns))


def test_decoder_edges_of_known_lines():
    # rwl passes 0.65 vdd at 1.13 ns and wl_en half rail at 2.05 ns; the wordline's 0.65 vdd is 0.13 ns into its
    # rise and 0.07 ns into its fall
    opening, closing = yieldest.decoder_edges(decoder_case("yield_decoder.dat", [1.5, 1.6], [2.5, 2.4]), 2, VDD)
    assert opening / NS == pytest.approx([0.5, 0.6], abs=1e-6)
    assert closing / NS == pytest.approx([0.52, 0.42], abs=1e-6)


def test_decoder_that_never_opens_fails():
    with pytest.raises(WaveformError, match="wl0 of decoder 1"):
        yieldest.decoder_edges(decoder_case("yield_decoder_stuck.dat", [1.5, 9.0], [2.5, 9.5]), 2, VDD)


def test_wiring_of_a_net():
    text = "Cw1 wl0 bl0 1e-16\nCw2 vss wl0 2.5e-15\nCw3 wl1 bl0 7e-16\nX1 wl0 bl0 q vss nfet\n"
    assert yieldest.wiring(text, "wl0") == pytest.approx(2.6e-15)
    with pytest.raises(YieldError, match="rwl"):
        yieldest.wiring(text, "rwl")


def test_decoder_deck_loads_wl0_with_its_word(tmp_path):
    window = window_case("yield_window.dat")
    deck = yieldest.decoder_deck(tmp_path, window, yieldest.window_events(window, VDD), 2, 3).read_text()
    assert deck.count("vdd vdd wl0 vdd vss bitcell\n") == 8 and deck.count("vdd vdd rwl vdd vss replica_cell\n") == 3
    # word 0 of the checkerboard is 0x55: bit 0 holds 1, bit 1 holds 0
    assert ".ic v(xdecoder1.xcell0.qb)=0 v(xdecoder1.xcell0.q)={vdd}" in deck
    assert ".ic v(xdecoder1.xcell1.q)=0 v(xdecoder1.xcell1.qb)={vdd}" in deck


def test_peak_after_a_time():
    time = np.linspace(0, 4e-9, 401)
    wave = 1.2 * np.exp(-((time - 2e-9) / 0.5e-9) ** 2) + 0.3 * (time > 3.5e-9)
    assert yieldest.peak(time, wave, 0.0) == pytest.approx(1.2, rel=1e-3)
    assert yieldest.peak(time, wave, 3.6e-9) == pytest.approx(0.3, abs=0.01)
    with pytest.raises(WaveformError):
        yieldest.peak(time, wave, 5e-9)
