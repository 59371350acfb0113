from pathlib import Path

import numpy as np
import pytest

from mekta.offset import STROBES, post_sa_offset, strobe_record, switching_point
from mekta.waveform import WaveformError, read_table

CASES = Path(__file__).parent / "cases"
SUPPLY = 1.8
PERIOD = 3e-9


def pulse(time, start, width, edge=0.2e-9):
    """Trapezoid from 0 to 1 that starts rising at start and starts falling at start + edge + width."""
    rise = np.clip((time - start) / edge, 0, 1)
    fall = np.clip((time - start - edge - width) / edge, 0, 1)
    return rise - fall


def record(differentials, decide, swap=False):
    """Rows of a strobed-ramp table at the corners of its piecewise-linear waveforms, one strobe every PERIOD."""
    count = len(differentials)
    corners = np.array([0, 1.1, 1.2, 1.3, 1.5, 1.8, 1.9, 2.5, 2.7, 2.9]) * 1e-9
    time = np.append((np.arange(count)[:, None] * PERIOD + corners).ravel(), count * PERIOD)
    phase = time - np.minimum(time // PERIOD, count - 1) * PERIOD
    ramp = np.interp(time, (np.arange(count) + 0.4) * PERIOD, differentials)
    iso = SUPPLY * pulse(phase, 1.1e-9, 1.4e-9)
    sae = SUPPLY * pulse(phase, 1.3e-9, 1.0e-9)

    # dout settles on each decision 0.5 ns after sae rises
    decisions = [decide(value) != swap for value in differentials]
    dout = np.empty_like(time)
    level = 0.0
    for index, when in enumerate(time):
        strobe = min(int(when // PERIOD), count - 1)
        if when - strobe * PERIOD >= 1.9e-9 - 1e-15:
            level = SUPPLY if decisions[strobe] else 0.0
        dout[index] = level
    return np.column_stack([time, SUPPLY - 0.05 + ramp / 2, SUPPLY - 0.05 - ramp / 2, iso, sae, dout])


def write(name, rows, cut=None):
    path = CASES / name
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [" time v(bl) v(blb) v(iso) v(sae) v(dout)"]
    lines += [" ".join(f"{value: .10e}" for value in row) for row in rows]
    text = "\n".join(lines) + "\n"
    path.write_text(text if cut is None else text[:cut])
    return path


def ramp(start_mv, stop_mv, count=STROBES):
    return np.linspace(start_mv, stop_mv, count) * 1e-3


def offset_of(path):
    differentials, decisions = strobe_record(read_table(path))
    return switching_point(differentials, decisions) * 1e3


def test_rising_ramp_recovers_a_positive_offset():
    path = write("offset_rising.dat", record(ramp(-60, 60), lambda d: d > 7.3e-3))
    assert offset_of(path) == pytest.approx(7.3, abs=0.75)


def test_falling_ramp_recovers_a_negative_offset():
    path = write("offset_falling.dat", record(ramp(60, -60), lambda d: d > -4.1e-3))
    assert offset_of(path) == pytest.approx(-4.1, abs=0.75)


def test_record_reads_every_strobe_in_order():
    differentials = ramp(-60, 60)
    path = write("offset_order.dat", record(differentials, lambda d: d > 0.02))
    measured, decisions = strobe_record(read_table(path))
    assert len(measured) == STROBES
    assert measured == pytest.approx(differentials, abs=0.2e-3)
    assert list(decisions) == [value > 0.02 for value in differentials]


def test_post_prints_offset_and_strobes():
    write("offset_post/strobes.dat", record(ramp(-60, 60), lambda d: d > -12.4e-3))
    figures = post_sa_offset(CASES / "offset_post")
    assert figures["offset_mv"] == pytest.approx(-12.4, abs=0.75)
    assert figures["strobes"] == STROBES


def test_stuck_decision_fails():
    path = write("offset_stuck.dat", record(ramp(-60, 60), lambda d: True))
    with pytest.raises(WaveformError, match="never changes"):
        offset_of(path)


@pytest.mark.parametrize("threshold_mv", [-59.5, 59.5])
def test_change_at_either_bound_fails(threshold_mv):
    path = write("offset_bound.dat", record(ramp(-60, 60), lambda d: d > threshold_mv * 1e-3))
    with pytest.raises(WaveformError, match="first or last"):
        offset_of(path)


def test_several_changes_fail():
    path = write("offset_dither.dat", record(ramp(-60, 60), lambda d: d > 0 or -6e-3 < d < -3e-3))
    with pytest.raises(WaveformError, match="changes 3 times"):
        offset_of(path)


@pytest.mark.parametrize("differentials", [ramp(-60, 60), ramp(60, -60)])
def test_swapped_outputs_fail(differentials):
    path = write("offset_swapped.dat", record(differentials, lambda d: d > 5e-3, swap=True))
    with pytest.raises(WaveformError, match="swapped"):
        offset_of(path)


def test_undecided_dout_fails():
    rows = record(ramp(-60, 60), lambda d: d > 0)
    rows[:, 5] = SUPPLY / 2
    with pytest.raises(WaveformError, match="no decision"):
        offset_of(write("offset_undecided.dat", rows))


def test_table_cut_inside_a_strobe_fails():
    rows = record(ramp(-60, 60), lambda d: d > 0)
    cut = rows[rows[:, 0] < 40.6 * PERIOD]
    with pytest.raises(WaveformError, match="single sae pulse"):
        offset_of(write("offset_cut.dat", cut))


def test_table_cut_between_strobes_fails_in_post():
    rows = record(ramp(-60, 60), lambda d: d > 0)
    write("offset_short/strobes.dat", rows[rows[:, 0] <= 60 * PERIOD])
    with pytest.raises(WaveformError, match="60 strobes, 81 expected"):
        post_sa_offset(CASES / "offset_short")


def test_table_cut_inside_a_line_fails():
    rows = record(ramp(-60, 60), lambda d: d > 0)
    path = write("offset_torn.dat", rows)
    text = path.read_text()
    middle = text.index("\n", len(text) // 2) + 1
    path.write_text(text[: middle + 25])
    with pytest.raises(WaveformError):
        offset_of(path)


def test_garbled_table_fails():
    path = write("offset_garbled.dat", record(ramp(-60, 60), lambda d: d > 0))
    lines = path.read_text().split("\n")
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(WaveformError, match="line 501"):
        offset_of(path)


def test_missing_table_fails():
    with pytest.raises(WaveformError, match="no such table"):
        post_sa_offset(CASES / "offset_absent")


def test_flat_differential_fails():
    with pytest.raises(WaveformError, match="monotonically"):
        switching_point(np.zeros(5), [False, False, True, True, True])
