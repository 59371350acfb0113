from pathlib import Path

import numpy as np
import pytest

from mekta.offset import STROBES, TRIALS, larger, post_sa_offset, rest_point, strobe_record, switching_point
from mekta.waveform import WaveformError, read_table

CASES = Path(__file__).parent / "cases"
SUPPLY = 1.8
PERIOD = 3e-9
SPAN_MV = 100
STEP_MV = 2 * SPAN_MV / (STROBES - 1)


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


def search(decide, low=-SPAN_MV * 1e-3, high=SPAN_MV * 1e-3, steps=TRIALS - 2, swap=False):
    """Trials from rest as the bench's control block runs them: both bounds, then a bisection on out against outb.

    decide may return None for a strobe that the latch leaves balanced, out and outb both near 0.88 V.
    """
    rows = []

    def trial(differential):
        one = decide(differential)
        if one is None:
            rows.append([differential, 0.88, 0.88])
            return False
        one = one != swap
        rows.append([differential, SUPPLY if one else 0.0, 0.0 if one else SUPPLY])
        return one

    for differential in (low, high):
        trial(differential)
    for _ in range(steps):
        middle = (low + high) / 2
        if trial(middle):
            high = middle
        else:
            low = middle
    return np.array(rows)


def write_rest(name, rows):
    path = CASES / name
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = ["differential out outb"] + [" ".join(f"{value:.6g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def rest_of(path):
    return rest_point(read_table(path), SUPPLY) * 1e3


def offset_of(path):
    differentials, decisions = strobe_record(read_table(path))
    return switching_point(differentials, decisions) * 1e3


def test_rising_ramp_recovers_a_positive_offset():
    path = write("offset_rising.dat", record(ramp(-SPAN_MV, SPAN_MV), lambda d: d > 7.3e-3))
    assert offset_of(path) == pytest.approx(7.3, abs=STEP_MV / 2)


def test_falling_ramp_recovers_a_negative_offset():
    path = write("offset_falling.dat", record(ramp(SPAN_MV, -SPAN_MV), lambda d: d > -4.1e-3))
    assert offset_of(path) == pytest.approx(-4.1, abs=STEP_MV / 2)


def test_record_reads_every_strobe_in_order():
    differentials = ramp(-SPAN_MV, SPAN_MV)
    path = write("offset_order.dat", record(differentials, lambda d: d > 0.02))
    measured, decisions = strobe_record(read_table(path))
    assert len(measured) == STROBES
    assert measured == pytest.approx(differentials, abs=0.2e-3)
    assert list(decisions) == [value > 0.02 for value in differentials]


def test_post_prints_both_offsets_and_strobes():
    write("offset_post/strobes.dat", record(ramp(-SPAN_MV, SPAN_MV), lambda d: d > -12.4e-3))
    write_rest("offset_post/rest.dat", search(lambda d: d > -3.1e-3))
    figures = post_sa_offset(CASES / "offset_post")
    assert figures["offset_ramp_mv"] == pytest.approx(-12.4, abs=STEP_MV / 2)
    assert figures["offset_rest_mv"] == pytest.approx(-3.1, abs=0.25)
    assert figures["offset_mv"] == figures["offset_ramp_mv"]
    assert figures["strobes"] == STROBES


def test_post_takes_the_rest_figure_when_it_is_larger():
    write("offset_post_rest/strobes.dat", record(ramp(-SPAN_MV, SPAN_MV), lambda d: d > 4.2e-3))
    write_rest("offset_post_rest/rest.dat", search(lambda d: d > -9.7e-3))
    figures = post_sa_offset(CASES / "offset_post_rest")
    assert figures["offset_ramp_mv"] == pytest.approx(4.2, abs=STEP_MV / 2)
    assert figures["offset_rest_mv"] == pytest.approx(-9.7, abs=0.25)
    assert figures["offset_mv"] == figures["offset_rest_mv"]


@pytest.mark.parametrize("first, second, expected", [(4.2, -9.7, -9.7), (-9.7, 4.2, -9.7), (9.7, -4.2, 9.7),
                                                     (-4.2, 9.7, 9.7), (3.0, 8.0, 8.0), (-8.0, -3.0, -8.0)])
def test_larger_takes_the_larger_magnitude_in_either_order(first, second, expected):
    assert larger(first, second) == expected


@pytest.mark.parametrize("threshold_mv", [27.3, -41.9, 0.2])
def test_rest_search_recovers_the_threshold(threshold_mv):
    path = write_rest("offset_rest.dat", search(lambda d: d > threshold_mv * 1e-3))
    assert rest_of(path) == pytest.approx(threshold_mv, abs=0.25)


def test_rest_search_in_any_order_gives_the_same_point():
    rows = search(lambda d: d > 5.5e-3)
    shuffled = np.vstack([rows[:2], rows[2:][::-1]])
    assert rest_of(write_rest("offset_rest_shuffled.dat", shuffled)) == rest_of(write_rest("offset_rest.dat", rows))


@pytest.mark.parametrize("decide", [lambda d: True, lambda d: False])
def test_rest_search_without_a_change_fails(decide):
    with pytest.raises(WaveformError, match="never changes"):
        rest_of(write_rest("offset_rest_stuck.dat", search(decide)))


@pytest.mark.parametrize("threshold_mv", [-SPAN_MV + 0.1, SPAN_MV - 0.1])
def test_rest_search_at_either_bound_fails(threshold_mv):
    with pytest.raises(WaveformError, match="at its bound"):
        rest_of(write_rest("offset_rest_bound.dat", search(lambda d: d > threshold_mv * 1e-3)))


def test_rest_search_with_swapped_outputs_fails():
    with pytest.raises(WaveformError, match="swapped"):
        rest_of(write_rest("offset_rest_swapped.dat", search(lambda d: d > 5e-3, swap=True)))


def test_rest_search_with_a_one_below_a_zero_fails():
    rows = search(lambda d: d > 5e-3)
    rows = np.vstack([rows, [[-20e-3, SUPPLY, 0.0]]])
    with pytest.raises(WaveformError, match="lies above"):
        rest_of(write_rest("offset_rest_disorder.dat", rows))


def test_rest_search_too_short_fails():
    with pytest.raises(WaveformError, match="wide"):
        rest_of(write_rest("offset_rest_coarse.dat", search(lambda d: d > 5e-3, steps=TRIALS - 4)))


def test_rest_trial_outside_the_bounds_fails():
    rows = search(lambda d: d > 5e-3)
    rows[5, 0] = (SPAN_MV + 30) * 1e-3
    with pytest.raises(WaveformError, match="outside the bounds"):
        rest_of(write_rest("offset_rest_outside.dat", rows))


def balanced_at(point, threshold=None):
    """A latch that switches at threshold and is left balanced by a strobe at exactly point."""
    threshold = point if threshold is None else threshold
    return lambda d: None if abs(d - point) < 1e-9 else d > threshold


def test_balanced_trial_from_rest_is_the_switching_point():
    rows = search(balanced_at(2.34375e-3))
    assert rest_of(write_rest("offset_rest_balanced.dat", rows)) == pytest.approx(2.34375, abs=1e-6)


@pytest.mark.parametrize("point", [-0.1, 0.1])
def test_balanced_bound_fails(point):
    rows = search(balanced_at(point, threshold=0.0))
    with pytest.raises(WaveformError, match="at the bounds of the search from rest, no decision"):
        rest_of(write_rest("offset_rest_balanced_bound.dat", rows))


def test_two_balanced_trials_fail():
    rows = search(lambda d: d > 5e-3)
    rows[4, 1:] = rows[6, 1:] = 0.9, 0.8
    with pytest.raises(WaveformError, match="2 strobes from rest left out - outb under half the supply"):
        rest_of(write_rest("offset_rest_two_balanced.dat", rows))


@pytest.mark.parametrize("out, outb", [(1.2, 0.5), (0.5, 1.2), (0.9, 0.9)])
def test_balanced_trial_away_from_the_switching_point_fails(out, outb):
    rows = search(lambda d: d > 5e-3)
    rows[2, 1:] = out, outb
    with pytest.raises(WaveformError, match="left no decision, outside the bracket"):
        rest_of(write_rest("offset_rest_undecided.dat", rows))


def test_rest_trial_half_resolved_but_apart_counts():
    rows = search(lambda d: d > 5e-3)
    rows[-1, 1:] = (1.6, 0.5) if rows[-1, 1] > rows[-1, 2] else (0.5, 1.6)
    assert rest_of(write_rest("offset_rest_apart.dat", rows)) == pytest.approx(5, abs=0.25)


def test_missing_rest_table_fails_in_post():
    write("offset_no_rest/strobes.dat", record(ramp(-SPAN_MV, SPAN_MV), lambda d: d > 0))
    with pytest.raises(WaveformError, match="rest.dat: no such table"):
        post_sa_offset(CASES / "offset_no_rest")


def test_rest_table_cut_short_fails_in_post():
    write("offset_rest_short/strobes.dat", record(ramp(-SPAN_MV, SPAN_MV), lambda d: d > 0))
    write_rest("offset_rest_short/rest.dat", search(lambda d: d > 3e-3)[:7])
    with pytest.raises(WaveformError, match=f"7 trials from rest, {TRIALS} expected"):
        post_sa_offset(CASES / "offset_rest_short")


def test_garbled_rest_table_fails():
    path = write_rest("offset_rest_garbled.dat", search(lambda d: d > 3e-3))
    lines = path.read_text().split("\n")
    lines[6] = lines[6].replace(" ", " x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(WaveformError, match="line 7"):
        rest_of(path)


def test_stuck_decision_fails():
    path = write("offset_stuck.dat", record(ramp(-SPAN_MV, SPAN_MV), lambda d: True))
    with pytest.raises(WaveformError, match="never changes"):
        offset_of(path)


@pytest.mark.parametrize("threshold_mv", [-SPAN_MV + 0.5, SPAN_MV - 0.5])
def test_change_at_either_bound_fails(threshold_mv):
    path = write("offset_bound.dat", record(ramp(-SPAN_MV, SPAN_MV), lambda d: d > threshold_mv * 1e-3))
    with pytest.raises(WaveformError, match="first or last"):
        offset_of(path)


def test_several_changes_fail():
    path = write("offset_dither.dat", record(ramp(-SPAN_MV, SPAN_MV), lambda d: d > 0 or -6e-3 < d < -3e-3))
    with pytest.raises(WaveformError, match="changes 3 times"):
        offset_of(path)


@pytest.mark.parametrize("differentials", [ramp(-SPAN_MV, SPAN_MV), ramp(SPAN_MV, -SPAN_MV)])
def test_swapped_outputs_fail(differentials):
    path = write("offset_swapped.dat", record(differentials, lambda d: d > 5e-3, swap=True))
    with pytest.raises(WaveformError, match="swapped"):
        offset_of(path)


def test_undecided_dout_fails():
    rows = record(ramp(-SPAN_MV, SPAN_MV), lambda d: d > 0)
    rows[:, 5] = SUPPLY / 2
    with pytest.raises(WaveformError, match="no decision"):
        offset_of(write("offset_undecided.dat", rows))


def test_table_cut_inside_a_strobe_fails():
    rows = record(ramp(-SPAN_MV, SPAN_MV), lambda d: d > 0)
    cut = rows[rows[:, 0] < 40.6 * PERIOD]
    with pytest.raises(WaveformError, match="single sae pulse"):
        offset_of(write("offset_cut.dat", cut))


def test_table_cut_between_strobes_fails_in_post():
    rows = record(ramp(-SPAN_MV, SPAN_MV), lambda d: d > 0)
    write("offset_short/strobes.dat", rows[rows[:, 0] <= 60 * PERIOD])
    write_rest("offset_short/rest.dat", search(lambda d: d > 0.3e-3))
    with pytest.raises(WaveformError, match=f"60 strobes, {STROBES} expected"):
        post_sa_offset(CASES / "offset_short")


def test_table_cut_inside_a_line_fails():
    rows = record(ramp(-SPAN_MV, SPAN_MV), lambda d: d > 0)
    path = write("offset_torn.dat", rows)
    text = path.read_text()
    middle = text.index("\n", len(text) // 2) + 1
    path.write_text(text[: middle + 25])
    with pytest.raises(WaveformError):
        offset_of(path)


def test_garbled_table_fails():
    path = write("offset_garbled.dat", record(ramp(-SPAN_MV, SPAN_MV), lambda d: d > 0))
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
