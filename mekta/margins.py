"""Bitcell read noise margin and write trip voltage, from the tables of the snm and write_trip benches."""

import re
from pathlib import Path

import numpy as np

from .waveform import WaveformError, crossings, read_table, value_at

SIGMAS = 4

# schedule of benches/write_trip.sp, in seconds
TRIP_RAMPS = {"bl": (6e-9, 56e-9), "blb": (60e-9, 110e-9)}
WRITE_CHECKS = {"bl": 121e-9, "blb": 134e-9}
TRIP_END = 136e-9


def butterfly_lobes(sweep, first, second):
    """Sides of the largest squares in the two lobes of a butterfly, in volts.

    Both transfer curves are taken against the same input sweep. The first is drawn as y = first(x) and
    the second mirrored, as x = second(y). The result is (upper left, lower right), so swapping the curves
    swaps the lobes. A closed lobe comes out as zero or below.
    """
    sweep, first, second = (np.asarray(values, dtype=float) for values in (sweep, first, second))
    if sweep.ndim != 1 or not sweep.shape == first.shape == second.shape or len(sweep) < 3:
        raise WaveformError("transfer curves need three or more points on one sweep")
    if not np.all(np.diff(sweep) > 0):
        raise WaveformError("the input sweep does not rise monotonically")

    # rotate by 45 degrees, so that the diagonal of every square lies on a line of constant u
    u_first, v_first = (sweep - first) / np.sqrt(2), (sweep + first) / np.sqrt(2)
    u_second, v_second = (second - sweep) / np.sqrt(2), (second + sweep) / np.sqrt(2)
    low = max(u_first.min(), u_second.min())
    high = min(u_first.max(), u_second.max())
    if not high > low:
        raise WaveformError("the transfer curves do not overlap")
    grid = np.union1d(u_first, u_second)
    grid = grid[(grid >= low) & (grid <= high)]
    order_first, order_second = np.argsort(u_first), np.argsort(u_second)
    gap = np.interp(grid, u_first[order_first], v_first[order_first]) - np.interp(
        grid, u_second[order_second], v_second[order_second]
    )

    # Split the lobes where the gap falls through zero, at the metastable point. A cell with no such
    # point has no second state, and is split on the diagonal so that both lobes read zero or below.
    falling = crossings(grid, gap, 0.0, edge="fall", after=-np.inf)
    split = min(falling, key=abs) if falling else float(np.clip(0.0, low, high))
    at_split = np.interp(split, grid, gap)
    upper_left = np.append(gap[grid < split], at_split).max()
    lower_right = -np.append(gap[grid > split], at_split).min()

    # the diagonal of a square of side s is s * sqrt(2) long
    return float(upper_left / np.sqrt(2)), float(lower_right / np.sqrt(2))


def statistics(samples):
    samples = np.asarray(samples, dtype=float)
    if samples.size < 2:
        raise WaveformError(f"{samples.size} samples, at least 2 are needed for a sigma")
    mean, sigma = float(samples.mean()), float(samples.std(ddof=1))
    return {"mean": mean, "sigma": sigma, "mean_minus_4sigma": mean - SIGMAS * sigma}


def summary_mv(samples):
    """The bench figures of a set of margins in volts: mean minus 4 sigma, mean and sigma, in mV."""
    figures = statistics(samples)
    return {"mean_minus_4sigma_mv": 1e3 * figures["mean_minus_4sigma"], "mean_mv": 1e3 * figures["mean"],
            "sigma_mv": 1e3 * figures["sigma"]}


def trip_voltage(time, bitline, node, other, start, end, name="cell"):
    """Bitline voltage at which a cell flips while that bitline ramps down from start to end.

    node is the storage node on the ramped side, high before the ramp. The cell has flipped where node
    falls through other.
    """
    time = np.asarray(time, dtype=float)
    difference = np.asarray(node, dtype=float) - np.asarray(other, dtype=float)
    if not time[0] <= start < end <= time[-1]:
        raise WaveformError(f"{name}: the record does not cover the ramp from {start:.4g} to {end:.4g} s")
    if not value_at(time, difference, start) > 0:
        raise WaveformError(f"{name}: the ramped side is not high when the ramp starts")
    found = [at for at in crossings(time, difference, 0.0, edge="fall", after=start) if at <= end]
    if not found:
        raise WaveformError(f"{name}: never flips between {start:.4g} and {end:.4g} s")

    # a flip at the top of the ramp is a cell that did not hold its state, not a trip voltage
    trip, top = value_at(time, bitline, found[0]), value_at(time, bitline, start)
    if trip > 0.98 * top:
        raise WaveformError(f"{name}: flips at {trip:.4g} V, the top of the ramp")
    return trip


def cell_names(table, pattern):
    """Cells of a table, from its columns that match pattern (one group, the cell), in table order."""
    cells = []
    for column in table.names:
        match = re.fullmatch(pattern, column)
        if match and match.group(1) not in cells:
            cells.append(match.group(1))
    if not cells:
        raise WaveformError(f"{table.path}: no column matches {pattern}")
    return cells


def post_snm(folder):
    """Read noise margin figures in mV. Both lobes of every cell are samples of the statistic."""
    table = read_table(Path(folder) / "snm.dat", columns=("v(in)",), rows=20)
    sweep = table["v(in)"]
    cells = cell_names(table, r"v\((.+)\.qa\)")

    # every output starts at the supply, so the sweep must start at 0 and end there too
    supply = max(table[f"v({cell}.qa)"][0] for cell in cells)
    if abs(sweep[0]) > 0.01 * supply or sweep[-1] < 0.99 * supply:
        raise WaveformError(
            f"{table.path}: the sweep runs from {sweep[0]:.4g} to {sweep[-1]:.4g} V, not over the {supply:.4g} V supply"
        )

    lobes, margins = [], []
    for cell in cells:
        pair = butterfly_lobes(sweep, table[f"v({cell}.qa)"], table[f"v({cell}.qb)"])
        lobes.extend(pair)
        margins.append(min(pair))

    return summary_mv(lobes) | {"min_cell_mv": 1e3 * min(margins), "cells": len(margins)}


def post_write_trip(folder):
    """Write trip figures in mV, both sides of every cell as samples, and the at-speed write failures."""
    table = read_table(Path(folder) / "write_trip.dat", until=TRIP_END)
    time = table.scale

    trips, failures = [], 0
    for cell in cell_names(table, r"v\((.+)\.xcell\.q\)"):
        node, other = table[f"v({cell}.xcell.q)"], table[f"v({cell}.xcell.qb)"]
        for side, high, low in (("bl", node, other), ("blb", other, node)):
            start, end = TRIP_RAMPS[side]
            trips.append(trip_voltage(time, table[f"v({cell}.{side})"], high, low, start, end, f"{cell} {side}"))

            # after the at-speed write on this side, its storage node must be the low one
            if value_at(time, high, WRITE_CHECKS[side]) >= value_at(time, low, WRITE_CHECKS[side]):
                failures += 1

    return summary_mv(trips) | {"min_mv": 1e3 * min(trips), "write_fails": failures, "cells": len(trips) // 2}
