"""Tables that ngspice writes with wrdata (wr_singlescale and wr_vecnames set)."""

import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A table that is missing, garbled, cut short or lacks a wanted column."""


class Table:
    def __init__(self, path, names, data):
        self.path = Path(path)
        self.names = names
        self.data = data

    @property
    def scale(self):
        return self.data[:, 0]

    def __contains__(self, name):
        return name.lower() in self.names

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.names:
            raise WaveformError(f"{self.path}: no column {name!r} (there are {', '.join(self.names)})")
        return self.data[:, self.names.index(key)]


def read_table(path, columns=(), until=None, rows=2):
    """Read a wrdata table; `until` is the last scale value that the run must have reached."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such table")
    lines = path.read_text(errors="replace").split("\n")
    names = lines[0].split()
    if not names or any(_is_number(name) for name in names):
        raise WaveformError(f"{path}: the first line holds no column names")
    names = [name.lower() for name in names]
    values = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(names) or not all(map(_is_number, words)):
            raise WaveformError(f"{path}, line {number}: expected {len(names)} numbers, read {line.strip()[:80]!r}")
        values.append([float(word) for word in words])
    if len(values) < rows:
        raise WaveformError(f"{path}: {len(values)} rows, at least {rows} needed")
    data = np.array(values)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: a value is not finite")
    if until is not None and data[-1, 0] < until * (1 - 1e-6) - 1e-15:
        raise WaveformError(f"{path}: ends at {data[-1, 0]:.6g}, before {until:.6g}; the run was cut short")
    table = Table(path, names, data)
    for name in columns:
        table[name]
    return table


def _is_number(word):
    try:
        return not math.isnan(float(word))
    except ValueError:
        return False


def crossings(time, signal, level, edge="either", after=0.0):
    """Times at which signal crosses level, linearly interpolated; edge is 'rise', 'fall' or 'either'."""
    time, signal = np.asarray(time), np.asarray(signal)
    above = signal >= level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        rising = bool(above[index + 1])
        if edge == "rise" and not rising or edge == "fall" and rising:
            continue
        t0, t1, v0, v1 = time[index], time[index + 1], signal[index], signal[index + 1]
        at = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if at >= after:
            found.append(float(at))
    return found


def first_crossing(time, signal, level, edge="either", after=0.0, name="signal"):
    found = crossings(time, signal, level, edge, after)
    if not found:
        raise WaveformError(f"{name} never crosses {level:.4g} ({edge}) after {after:.4g}")
    return found[0]


def value_at(time, signal, at):
    time = np.asarray(time)
    slack = 1e-9 * (time[-1] - time[0])
    if not time[0] - slack <= at <= time[-1] + slack:
        raise WaveformError(f"{at:.6g} lies outside the table ({time[0]:.6g} to {time[-1]:.6g})")
    return float(np.interp(at, time, signal))
