"""Per-bit read failure at low supply from block statistics with mismatch: the read cell on its column, the sense
amplifier's offset from rest, the replica's trip and the decoder's wordline edges (make yield)."""

import dataclasses
import datetime
import json
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import budget, decks, readout, runlog, sequence, spice
from .waveform import WaveformError, first_crossing, read_table, value_at

ROOT = spice.ROOT
DECKS = ROOT / "yield"
OUT = ROOT / "build" / "yield"
NS = 1e-9

# instances a deck, and one deck a seed. each mismatched device takes about 0.8 MB in ngspice, so a deck is
# kept near 3500 devices (2.7 GB)
CELL_COLUMNS = 130
AMPLIFIERS = 300
REPLICA_COLUMNS = 80
DECODERS = 16
SEEDS = {"cells": (1, 2), "offset": (21,), "replica": (11, 12), "decoder": (31, 32, 33)}
JOBS = int(os.environ.get("YIELD_JOBS", "2"))

BITS = 128
LEVEL = 0.95
# the share of its own peak at which a line counts as fully on
NEAR_PEAK = 0.95
AIM_SIGMA = 6.0
# the whole-macro read bench's step
READ_STEP_NS = 0.02

# successive approximation of each amplifier's offset, one decision from rest a run
OFFSET_RANGE = 64e-3
OFFSET_RUNS = 7
# bitlines below vdd while the offset is searched, as in the sa_offset bench
OFFSET_COMMON = 50e-3
# near balance the latch regenerates slowly at 1.5 V, so a decision is the sign of sn - snb 1.6 ns after sae
RESOLVED = 5e-3


class YieldError(RuntimeError):
    """A simulation the estimate needs failed, or its output does not hold what the estimate needs."""


# statistics

def normal_tail(x):
    """P(Z > x) of a standard normal."""
    return 0.5 * math.erfc(x / math.sqrt(2))


def _gamma_regularized(a, x):
    """P(a, x), the regularized lower incomplete gamma function."""
    if x <= 0:
        return 0.0
    scale = math.exp(a * math.log(x) - x - math.lgamma(a))
    if x < a + 1:
        term = total = 1.0 / a
        denominator = a
        while abs(term) > abs(total) * 1e-16:
            denominator += 1
            term *= x / denominator
            total += term
        return scale * total
    # continued fraction of the upper function (modified Lentz)
    tiny = 1e-300
    b = x + 1 - a
    c, d = 1 / tiny, 1 / b
    h = d
    for index in range(1, 100000):
        an = -index * (index - a)
        b += 2
        d = an * d + b
        d = 1 / (d if abs(d) > tiny else tiny)
        c = b + an / c
        c = c if abs(c) > tiny else tiny
        h *= d * c
        if abs(d * c - 1) < 1e-16:
            break
    return 1 - scale * h


def _beta_regularized(a, b, x):
    """I_x(a, b), the regularized incomplete beta function."""
    if x <= 0:
        return 0.0
    if x >= 1:
        return 1.0
    front = math.exp(math.lgamma(a + b) - math.lgamma(a) - math.lgamma(b) + a * math.log(x) + b * math.log1p(-x))
    if x > (a + 1) / (a + b + 2):
        return 1 - _beta_regularized(b, a, 1 - x)
    tiny = 1e-300
    c, d = 1.0, 1 - (a + b) * x / (a + 1)
    d = 1 / (d if abs(d) > tiny else tiny)
    h = d
    for m in range(1, 100000):
        for numerator in (m * (b - m) * x / ((a + 2 * m - 1) * (a + 2 * m)),
                          -(a + m) * (a + b + m) * x / ((a + 2 * m) * (a + 2 * m + 1))):
            d = 1 + numerator * d
            d = 1 / (d if abs(d) > tiny else tiny)
            c = 1 + numerator / c
            c = c if abs(c) > tiny else tiny
            h *= d * c
        if abs(d * c - 1) < 1e-16:
            break
    return front * h / a


def chi2_cdf(x, df):
    return _gamma_regularized(df / 2, x / 2)


def t_cdf(t, df):
    tail = 0.5 * _beta_regularized(df / 2, 0.5, df / (df + t * t))
    return 1 - tail if t > 0 else tail


def _solve(function, target, low, high):
    """x in [low, high] where an increasing function reaches target, by bisection to the last bit."""
    for _ in range(400):
        middle = (low + high) / 2
        if middle in (low, high):
            break
        if function(middle) < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def chi2_quantile(p, df):
    if not (0 < p < 1 and df >= 1):
        raise ValueError(f"chi-square quantile of p {p} with {df} degrees of freedom")
    return _solve(lambda x: chi2_cdf(x, df), p, 0.0, df + 200 * math.sqrt(df) + 200)


def t_quantile(p, df):
    if not (0 < p < 1 and df >= 1):
        raise ValueError(f"t quantile of p {p} with {df} degrees of freedom")
    if p < 0.5:
        return -t_quantile(1 - p, df)
    return _solve(lambda t: t_cdf(t, df), p, 0.0, 1e7)


@dataclasses.dataclass(frozen=True)
class Spread:
    """Count, mean and sample sigma of a set of samples, with one-sided bounds at a confidence level."""
    count: int
    mean: float
    sigma: float

    @classmethod
    def of(cls, samples, name="samples"):
        values = np.asarray(samples, dtype=float)
        if values.ndim != 1 or values.size < 2:
            raise YieldError(f"{name}: {values.size} values, at least 2 are needed for a sigma")
        if not np.all(np.isfinite(values)):
            raise YieldError(f"{name}: a value is not finite")
        return cls(int(values.size), float(values.mean()), float(values.std(ddof=1)))

    def mean_low(self, level):
        return self.mean - t_quantile(level, self.count - 1) * self.sigma / math.sqrt(self.count)

    def mean_high(self, level):
        return self.mean + t_quantile(level, self.count - 1) * self.sigma / math.sqrt(self.count)

    def magnitude_high(self, level):
        """Upper bound of |mean| from the two-sided interval at level."""
        tail = (1 + level) / 2
        return max(abs(self.mean_low(tail)), abs(self.mean_high(tail)))

    def sigma_high(self, level):
        """Upper bound of sigma, sigma sqrt((n - 1) / chi2 quantile at 1 - level)."""
        return self.sigma * math.sqrt((self.count - 1) / chi2_quantile(1 - level, self.count - 1))


def read_margin(cell, offset, timings, slope, noise):
    """Margin of a bit in sigmas.

    The bit's differential is the cell's, moved by the slope times each lengthening of the wordline window from
    its nominal length (timings, in seconds), and it meets the offset of either polarity: (mean differential -
    |mean offset|) / rss of the cell's, the offset's, each timing's (times the slope) and the noise's sigmas.
    """
    mean = cell.mean + sum(slope * timing.mean for timing in timings) - abs(offset.mean)
    spread = cell.sigma ** 2 + offset.sigma ** 2 + sum((slope * timing.sigma) ** 2 for timing in timings) + noise ** 2
    return mean / math.sqrt(spread)


def margin_bound(cell, offset, timings, slope, noise, level=LEVEL):
    """Lower bound of read_margin at level. Every mean and sigma is bounded at 1 - (1 - level) / k, where k counts
    them, so that all hold together (Bonferroni): t bounds on the means, chi-square bounds on the sigmas."""
    each = 1 - (1 - level) / (2 * (2 + len(timings)))
    shift = sum(min(slope * timing.mean_low(each), slope * timing.mean_high(each)) for timing in timings)
    mean = cell.mean_low(each) + shift - offset.magnitude_high(each)
    spread = (cell.sigma_high(each) ** 2 + offset.sigma_high(each) ** 2
              + sum((slope * timing.sigma_high(each)) ** 2 for timing in timings) + noise ** 2)
    return mean / math.sqrt(spread)


def tail_log10(x):
    """log10 P(Z > x) of a standard normal; past x = 30, where erfc underflows, from its asymptotic series."""
    if x < 30:
        return math.log10(normal_tail(x))
    series = 1 - 1 / x ** 2 + 3 / x ** 4 - 15 / x ** 6
    return (-x * x / 2 - math.log(x * math.sqrt(2 * math.pi)) + math.log(series)) / math.log(10)


def macro_failure_log10(bit_log10, bits=BITS):
    """log10 of 1 - (1 - p)^bits for a bit failure p = 10^bit_log10, without the rounding of 1 - p."""
    bit = 10.0 ** bit_log10
    if bit < 1e-12:
        return bit_log10 + math.log10(bits)
    return math.log10(-math.expm1(bits * math.log1p(-bit)))



# waveforms of the nominal read

WINDOW_NETS = ["clk", "xmacro.pre_b", "xmacro.wl_en", "xmacro.rwl", "xmacro.wl0", "xmacro.xcontrol.trip", "xmacro.iso", "xmacro.sae"]
# the nominal read starts from word 0 of a checkerboard, with dout holding its complement
WINDOW_WORD = 0


def peak(time, wave, after):
    """The highest level of a line after a time."""
    inside = time >= after
    if not inside.any():
        raise WaveformError(f"no samples after {after:.4g} s")
    return float(np.max(wave[inside]))


def window_events(table, vdd):
    """Times of the nominal read: the clock edge, pre_b, rwl and the wordline at 0.65 vdd, the trip, iso and sae."""
    time = table.scale
    clock = first_crossing(time, table["clk"], vdd / 2, "rise", name="clk")
    rwl, wordline, trip = table["xmacro.rwl"], table["xmacro.wl0"], table["xmacro.xcontrol.trip"]
    events = {"clk": clock}
    events["pre"] = first_crossing(time, table["xmacro.pre_b"], vdd / 2, "rise", clock, "pre_b")
    events["wl_en_on"] = first_crossing(time, table["xmacro.wl_en"], vdd / 2, "rise", clock, "wl_en")
    events["rwl_on"] = first_crossing(time, rwl, 0.65 * vdd, "rise", clock, "rwl")
    events["wl_on"] = first_crossing(time, wordline, 0.65 * vdd, "rise", clock, "wl0")
    # at 1.5 V the trip can end the wordline before it reaches the rail, so "full" is near its own peak
    events["wl_full"] = first_crossing(time, wordline, NEAR_PEAK * peak(time, wordline, clock), "rise", clock, "wl0")
    events["trip"] = first_crossing(time, trip, vdd / 2, "rise", events["rwl_on"], "trip")
    events["wl_fall"] = first_crossing(time, wordline, NEAR_PEAK * peak(time, wordline, clock), "fall", events["wl_full"], "wl0")
    events["wl_close"] = first_crossing(time, wordline, 0.65 * vdd, "fall", events["wl_on"], "wl0")
    events["rwl_fall"] = first_crossing(time, rwl, NEAR_PEAK * peak(time, rwl, clock), "fall", events["rwl_on"], "rwl")
    events["wl_en_off"] = first_crossing(time, table["xmacro.wl_en"], vdd / 2, "fall", events["trip"], "wl_en")
    events["iso"] = first_crossing(time, table["xmacro.iso"], vdd / 2, "rise", events["wl_on"], "iso")
    events["sae"] = first_crossing(time, table["xmacro.sae"], vdd / 2, "rise", events["iso"], "sae")
    # the trip may come before the wordline is fully on, at sf
    for chain in (["clk", "pre", "wl_en_on", "rwl_on", "wl_on", "wl_close", "iso", "sae"], ["wl_on", "wl_full", "wl_fall", "wl_close"],
                  ["rwl_on", "trip", "wl_en_off", "wl_close"]):
        for early, late in zip(chain, chain[1:]):
            if not events[early] < events[late]:
                raise WaveformError(f"{table.path}: {late} ({events[late] / NS:.3f} ns) is not after {early} ({events[early] / NS:.3f} ns)")
    return events


def thin(time, values, tolerance):
    """Indices of the points that a piecewise-linear line through them keeps within tolerance (Douglas-Peucker)."""
    keep = {0, len(time) - 1}
    stack = [(0, len(time) - 1)]
    while stack:
        first, last = stack.pop()
        if last - first < 2:
            continue
        inner = np.arange(first + 1, last)
        line = values[first] + (values[last] - values[first]) * (time[inner] - time[first]) / (time[last] - time[first])
        worst = int(np.argmax(np.abs(values[inner] - line)))
        if abs(values[inner[worst]] - line[worst]) > tolerance:
            split = int(inner[worst])
            keep.add(split)
            stack += [(first, split), (split, last)]
    return sorted(keep)


def pwl(time, values, start, stop, hold_after=None, tolerance=0.5e-3):
    """A pwl source's points for the waveform between start and stop, moved to begin at 0. Past hold_after the
    waveform keeps its highest value, so that a line the nominal read ended stays up."""
    inside = (time >= start) & (time <= stop)
    times = np.concatenate([[start], time[inside], [stop]])
    levels = np.interp(times, time, values)
    if hold_after is not None:
        later = times > hold_after
        if np.any(later):
            peak = float(np.max(levels[~later]))
            levels[later] = peak
    times, unique = np.unique(times, return_index=True)
    levels = levels[unique]
    points = thin(times, levels, tolerance)
    pairs = [f"{(times[index] - start) / NS:.5f}n {levels[index]:.5f}" for index in points]
    lines = [" ".join(pairs[index:index + 6]) for index in range(0, len(pairs), 6)]
    return "pwl(" + "\n+ ".join(lines) + ")"


# the column and the replica column of the top level

def top_lines():
    text = spice.TOP.read_text()
    match = re.search(r"(?ms)^\.subckt mekta\b.*?^\.ends", text)
    if not match:
        raise YieldError(f"{spice.TOP} has no subcircuit mekta")
    joined = re.sub(r"\n\+", " ", match[0])
    return [line.split() for line in joined.split("\n") if line.strip() and not line.startswith("*")]


def blocks_on(nets, lines):
    """Subcircuits of the top level with a port on any of nets."""
    return {words[-1] for words in lines if words[0].lower().startswith("x") and set(words[1:-1]) & set(nets)}


def check_columns(lines=None):
    """The decks hold the data column's and the replica column's periphery by hand; fail when the top level puts
    another block on a bitline or rbl."""
    lines = top_lines() if lines is None else lines
    found = blocks_on(("bl0", "blb0"), lines) - {"array"}
    if found != {"precharge", "write_driver", "sense_amp", "detector_dummy"}:
        raise YieldError(f"spice/mekta.spice puts {', '.join(sorted(found))} on bl0 and blb0, which yield/cells.sp does not match")
    found = blocks_on(("rbl", "sn_r", "snb_r"), lines) - {"array", "control"}
    if found != {"precharge", "write_driver", "sense_latch", "sense_output_dummy"}:
        raise YieldError(f"spice/mekta.spice puts {', '.join(sorted(found))} on rbl, which yield/replica.sp does not match")


def drawn_replicas(text):
    """Replica cells on rwl in the extracted array: access devices gated by rwl with a terminal on rbl."""
    count = 0
    for line in text.split("\n"):
        words = line.split()
        if len(words) > 5 and words[0].upper().startswith("X") and words[2] == "rwl" and "rbl" in (words[1], words[3]):
            count += 1
    return count


def check_replicas():
    """The replica deck takes its count from spice/array.py and the nominal read from the drawn array; both must
    hold the same."""
    count, drawn = budget.replicas(), drawn_replicas(spice.extracted_array().read_text())
    if count != drawn:
        raise YieldError(f"spice/array.py puts {count} replica cells on rwl and the extracted array {drawn}")
    return count


def control_devices():
    text = (ROOT / "spice" / "control.spice").read_text()
    devices = []
    for line in text.split("\n"):
        words = line.split("$")[0].split()
        if words and words[0].upper().startswith("XM"):
            devices.append(words)
    if not devices:
        raise YieldError("spice/control.spice holds no devices")
    return devices


def detector_lines(devices):
    """The detector's devices (gated by rbl) as drawn, and every device that trip gates, with its source and drain
    on its bulk, so that trip carries the control block's gate load."""
    detector = [words for words in devices if words[2] == "rbl"]
    if not detector or any(set(words[1:5]) - {"trip", "rbl", "vdd", "vss"} for words in detector):
        raise YieldError("spice/control.spice has no detector of rbl onto trip")
    load = [[f"xtrip_{words[0].lower()}", words[4], "trip", words[4], words[4], *words[5:]]
            for words in devices if words[2] == "trip"]
    if not load:
        raise YieldError("spice/control.spice gates nothing with trip")
    return [" ".join(words) for words in detector + load]


# decks

def insert(text, heading, lines):
    marker = f"* {heading}\n"
    if text.count(marker) != 1:
        raise YieldError(f"the deck has no single heading '* {heading}'")
    return text.replace(marker, marker + "".join(line + "\n" for line in lines))


def write_deck(template, folder, sections):
    text = (DECKS / template).read_text().replace("../spice/", str(ROOT / "spice") + "/")
    for heading, lines in sections.items():
        text = insert(text, heading, lines)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / template
    path.write_text(text)
    return path


def transient(table, saves, span, linear, cap="10p"):
    """Save the vectors, run the transient over span seconds with its step capped at cap, and write them to table
    at the linear step."""
    return [".save " + " ".join(saves), ".control", "set wr_singlescale", "set wr_vecnames",
            f"tran {linear} {span / NS:.4f}n 0 {cap}", "linearize", f"wrdata {table} " + " ".join(saves), ".endc"]


def cell_deck(folder, window, events, count):
    """count columns, even ones holding 0 (bl falls) and odd ones 1 (blb falls)."""
    start, stop = events["pre"] - 0.3 * NS, events["sae"] + 0.3 * NS
    time = window.scale
    drives = [f"v{name} {name}_drive 0 {pwl(time, window[net], start, stop)}"
              for name, net in (("pre", "xmacro.pre_b"), ("wl", "xmacro.wl0"), ("iso", "xmacro.iso"), ("sae", "xmacro.sae"))]
    columns, saves = [], ["v(xcolumn0.wl)", "v(xcolumn0.sae)"]
    for index in range(count):
        low, high = ("q", "qb") if index % 2 == 0 else ("qb", "q")
        columns += [f"xcolumn{index} pre_drive wl_drive iso_drive sae_drive vdd vss data_column",
                    f".ic v(xcolumn{index}.xcell.{low})=0 v(xcolumn{index}.xcell.{high})={{vdd}}"]
        saves += [f"v(xcolumn{index}.{node})" for node in ("bl", "blb", "xcell.q", "xcell.qb")]
    return write_deck("cells.sp", folder, {"control waveforms": drives,
                                            "columns": columns + transient("cells.dat", saves, stop - start, linear="10p")})


def cell_figures(table, count, vdd):
    """Each column's differential at sae, in the direction its cell pulls, and its rate while the wordline is
    above 0.95 of its peak, over at most the last 0.2 ns before it falls. A cell that ends flipped is counted; one near
    mid-rail fails the run."""
    time = table.scale
    sense = first_crossing(time, table["v(xcolumn0.sae)"], vdd / 2, "rise", name="sae")
    top = NEAR_PEAK * peak(time, table["v(xcolumn0.wl)"], time[0])
    full = first_crossing(time, table["v(xcolumn0.wl)"], top, "rise", name="wordline")
    fall = first_crossing(time, table["v(xcolumn0.wl)"], top, "fall", full, "wordline")
    before = max(full, fall - 0.2 * NS)
    if fall - before < 0.05 * NS:
        raise WaveformError(f"{table.path}: the wordline is near its peak for {(fall - full) / NS:.3f} ns, too short for its rate")
    differentials, slopes, flipped = [], [], 0
    for index in range(count):
        stored = index % 2
        bl, blb = table[f"v(xcolumn{index}.bl)"], table[f"v(xcolumn{index}.blb)"]
        split = bl - blb if stored else blb - bl
        differentials.append(value_at(time, split, sense))
        slopes.append((value_at(time, split, fall) - value_at(time, split, before)) / (fall - before))
        state = table[f"v(xcolumn{index}.xcell.q)"][-1] - table[f"v(xcolumn{index}.xcell.qb)"][-1]
        if abs(state) < 0.5 * vdd:
            raise WaveformError(f"{table.path}: cell {index} ends with q - qb at {state:.3f} V")
        flipped += int((state > 0) != bool(stored))
    return {"differential": np.array(differentials), "slope": np.array(slopes), "flipped": flipped}


def replica_deck(folder, window, events, count, replicas):
    """count replica columns. rwl follows the nominal read's rise and then stays up, so that a column slower than
    the nominal one still trips."""
    start, stop = events["pre"] - 0.3 * NS, events["trip"] + 0.6 * NS
    time = window.scale
    drives = [f"vpre pre_drive 0 {pwl(time, window['xmacro.pre_b'], start, stop)}",
              f"vrwl rwl_drive 0 {pwl(time, window['xmacro.rwl'], start, stop, hold_after=events['rwl_fall'])}"]
    cells = [f"xreplica{index} rbl vdd rwl vdd vss replica_cell" for index in range(replicas)]
    columns = [f"xcolumn{index} pre_drive rwl_drive vdd vss replica_column" for index in range(count)]
    saves = [f"v(xcolumn{index}.{node})" for index in range(count) for node in ("rwl", "trip")]
    return write_deck("replica.sp", folder, {"replica cells on rwl": cells, "detector": detector_lines(control_devices()),
                                              "control waveforms": drives,
                                              "columns": columns + transient("replica.dat", saves, stop - start, linear="2p")})


def trip_times(table, count, vdd):
    """Each replica column's trip (trip at vdd / 2, rising) after its rwl reaches 0.65 vdd."""
    time = table.scale
    found = []
    for index in range(count):
        start = first_crossing(time, table[f"v(xcolumn{index}.rwl)"], 0.65 * vdd, "rise", name=f"rwl of replica column {index}")
        trip = first_crossing(time, table[f"v(xcolumn{index}.trip)"], vdd / 2, "rise", start, f"trip of replica column {index}")
        found.append(trip - start)
    return np.array(found)


def decoder_deck(folder, window, events, count, replicas):
    """count decoders opening wl0 and rwl from the nominal read's wl_en, and closing them after it falls. wl0
    carries the data cells of word 0 holding its checkerboard word, and rwl the replica cells."""
    start, stop = events["wl_en_on"] - 0.3 * NS, events["wl_close"] + 0.4 * NS
    word = sequence.checkerboard_words()[WINDOW_WORD]
    cells = [f"xcell{bit} vdd vdd wl0 vdd vss bitcell" for bit in range(sequence.BITS)]
    cells += [f"xreplica{index} vdd vdd rwl vdd vss replica_cell" for index in range(replicas)]
    drives = [f"vwl_en wl_en_drive 0 {pwl(window.scale, window['xmacro.wl_en'], start, stop)}"]
    decoders, saves = [], []
    for index in range(count):
        decoders.append(f"xdecoder{index} wl_en_drive vdd vss decoder_rows")
        for bit in range(sequence.BITS):
            low, high = ("qb", "q") if word >> bit & 1 else ("q", "qb")
            decoders.append(f".ic v(xdecoder{index}.xcell{bit}.{low})=0 v(xdecoder{index}.xcell{bit}.{high})={{vdd}}")
        saves += [f"v(xdecoder{index}.{node})" for node in ("wl_en", "wl0", "rwl")]
    return write_deck("decoder.sp", folder, {"cells on the lines, bitlines precharged": cells, "control waveforms": drives,
                                              "decoders": decoders + transient("decoder.dat", saves, stop - start, linear="2p")})


def wiring(text, net):
    """The extracted capacitance of a net to every other, in farads."""
    total = 0.0
    for line in text.split("\n"):
        words = line.split()
        if len(words) == 4 and words[0].upper().startswith("C") and net in words[1:3]:
            total += float(words[3])
    if total <= 0:
        raise YieldError(f"the extracted array holds no capacitance on {net}")
    return total


def decoder_edges(table, count, vdd):
    """Each decoder's wordline opening after rwl's (both at 0.65 vdd, rising) and its closing (0.65 vdd, falling)
    after wl_en falls through vdd / 2."""
    time = table.scale
    opening, closing = [], []
    for index in range(count):
        name = f"xdecoder{index}"
        rwl = first_crossing(time, table[f"v({name}.rwl)"], 0.65 * vdd, "rise", name=f"rwl of decoder {index}")
        wordline = first_crossing(time, table[f"v({name}.wl0)"], 0.65 * vdd, "rise", name=f"wl0 of decoder {index}")
        ended = first_crossing(time, table[f"v({name}.wl_en)"], vdd / 2, "fall", wordline, f"wl_en of decoder {index}")
        close = first_crossing(time, table[f"v({name}.wl0)"], 0.65 * vdd, "fall", wordline, f"wl0 of decoder {index}")
        opening.append(wordline - rwl)
        closing.append(close - ended)
    return np.array(opening), np.array(closing)


def offset_deck(folder, window, events, differentials):
    """One amplifier for each differential (bl - blb, volts). Its bitlines step from vdd to their levels at
    0.1 ns, 0.8 ns before iso rises, and the decision is read 1.6 ns after sae."""
    start, stop = events["iso"] - 0.8 * NS, events["sae"] + 1.6 * NS
    time = window.scale
    drives = [f"v{name} {name}_drive 0 {pwl(time, window[net], start, stop)}" for name, net in (("iso", "xmacro.iso"), ("sae", "xmacro.sae"))]
    amplifiers, saves = [], []
    for index, split in enumerate(differentials):
        bl, blb = OFFSET_COMMON - split / 2, OFFSET_COMMON + split / 2
        amplifiers += [f"vbl{index} bl_drive{index} 0 pwl(0 {{vdd}} 0.1n {{vdd}} 0.3n {{vdd - {bl:.6f}}})",
                       f"vblb{index} blb_drive{index} 0 pwl(0 {{vdd}} 0.1n {{vdd}} 0.3n {{vdd - {blb:.6f}}})",
                       f"xamplifier{index} bl_drive{index} blb_drive{index} iso_drive sae_drive vdd vss offset_amplifier"]
        saves += [f"v(xamplifier{index}.{node})" for node in ("out", "outb", "xsa.sn", "xsa.snb", "xsa.xlatch.tail")]
    return write_deck("offset.sp", folder, {"control waveforms": drives,
                                             "amplifiers": amplifiers + transient("offset.dat", saves, stop - start, linear="0.1n")})


def decisions(table, count, vdd):
    """Each amplifier's decision at the end of the run, from its latch nodes: 1 where sn is above snb (bl read
    high), 0 where it is below, None where they are still within RESOLVED of each other, so the input sits at
    the offset. A latch whose nodes stayed up never fired, and outputs against a resolved latch are swapped;
    both fail the run. Also each tail's voltage at rest, which differs between mismatch draws."""
    found, tails = [], []
    for index in range(count):
        name = f"xamplifier{index}"
        sn, snb = table[f"v({name}.xsa.sn)"][-1], table[f"v({name}.xsa.snb)"][-1]
        out, outb = table[f"v({name}.out)"][-1], table[f"v({name}.outb)"][-1]
        tails.append(table[f"v({name}.xsa.xlatch.tail)"][0])
        if (sn + snb) / 2 > 0.8 * vdd:
            raise WaveformError(f"{table.path}: amplifier {index} never fired (sn {sn:.3f} V, snb {snb:.3f} V)")
        if abs(sn - snb) > 0.5 * vdd and (out > outb) != (sn > snb):
            raise WaveformError(f"{table.path}: amplifier {index} has out {out:.3f} V and outb {outb:.3f} V against sn {sn:.3f} V and snb {snb:.3f} V")
        found.append(None if abs(sn - snb) < RESOLVED else int(sn > snb))
    return found, np.array(tails)


class Search:
    """Successive approximation of each amplifier's offset within +-span. A decision of 1 (bl read high) puts the
    offset below the trial, and an undecided latch puts it at the trial."""

    def __init__(self, count, span=OFFSET_RANGE):
        self.span = span
        self.low = np.full(count, -span)
        self.high = np.full(count, span)
        self.seen = np.zeros((count, 2), dtype=bool)

    def trials(self):
        return (self.low + self.high) / 2

    def update(self, decided):
        trial = self.trials()
        if len(decided) != len(trial):
            raise YieldError(f"{len(decided)} decisions for {len(trial)} amplifiers")
        for index, decision in enumerate(decided):
            if decision is None:
                self.low[index] = self.high[index] = trial[index]
                self.seen[index] = True
            elif decision:
                self.high[index] = trial[index]
                self.seen[index, 1] = True
            else:
                self.low[index] = trial[index]
                self.seen[index, 0] = True

    def offsets(self):
        """The offsets, midway in each final bracket. One that never decided both ways lies at or beyond the span."""
        stuck = np.nonzero(~self.seen.all(axis=1))[0]
        if len(stuck):
            raise YieldError(f"{len(stuck)} amplifiers decided one way only, so their offset lies at or beyond "
                             f"+-{self.span * 1e3:.0f} mV (first: amplifier {stuck[0]})")
        return (self.low + self.high) / 2


# simulations at one point

def points():
    """The corners and conditions of the whole-macro mismatch rows in signoff/mekta.toml."""
    rows = [row for row in tomllib.loads((ROOT / "signoff" / "mekta.toml").read_text())["spec"]
            if row["figure"].startswith("read_mc.")]
    if not rows:
        raise YieldError("signoff/mekta.toml has no read_mc row")
    row = rows[0]
    temps = row["at"]["temp"] if isinstance(row["at"]["temp"], list) else [row["at"]["temp"]]
    found = []
    for name in row["corners"]:
        for temp in temps:
            base = spice.corner(name)
            found.append(base | {"name": f"{name}_{temp}c", "vdd": row["at"].get("vdd", base["vdd"]), "temp": temp})
    return found


def nominal_read(point, folder):
    """A whole-macro read of word 0 on the extracted array without mismatch: the control waveforms that the decks
    replay, the wordline window and each column's differential at sae."""
    cycles = [sequence.read(WINDOW_WORD)]
    stop = sequence.edge_ns(0) + sequence.PERIOD_NS / 2 - 0.5
    nets = WINDOW_NETS + [net for pair in readout.COLUMNS for net in pair]
    text = decks.deck("mekta nominal read, whose control waveforms the yield decks replay", cycles,
                      sequence.checkerboard_words(), stop, "window.dat", nets, READ_STEP_NS, macro=str(spice.TOP),
                      dout=sequence.checkerboard(WINDOW_WORD) ^ 0xFF)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "window.sp").write_text(text)
    spice.run(folder / "window.sp", point, folder, minutes=30)
    runlog.check_log(folder)
    table = read_table(folder / "window.dat", nets, until=stop * NS)
    # nodes.dat is linearized to the transient's 1 ns step
    readout.check_storage(folder, [math.floor(stop) * NS], point["vdd"], readout.STORAGE_NODES)
    events = window_events(table, point["vdd"])
    word = sequence.checkerboard_words()[WINDOW_WORD]
    return table, events, readout.differentials(table, events["sae"], readout.COLUMNS, word)


def share_figures(array, cell, replicas, where):
    """The extracted array's share of a data bitline (the largest of the 16, less the read cell's own) and of rbl
    (less the replica cells on rwl), in farads, from the figures of the bitline bench and of yield/cell_load.sp."""
    lines = array.get("c_bitline_ff", [])
    if len(lines) != 2 * sequence.BITS:
        raise YieldError(f"{where}: {len(lines)} data bitlines, {2 * sequence.BITS} expected")
    own = max(spice.one(cell, "c_cell_bl_ff", where), spice.one(cell, "c_cell_blb_ff", where))
    bitline = max(lines) - own
    replica = spice.one(array, "c_rbl_ff", where) - replicas * spice.one(cell, "c_replica_ff", where)
    if not (bitline > 0 and replica > 0):
        raise YieldError(f"{where}: no share left of the bitline ({bitline:.3g} fF) or of rbl ({replica:.3g} fF)")
    return {"bitline": bitline * 1e-15, "rbl": replica * 1e-15, "largest": max(lines) * 1e-15}


def shares(point, replicas, folder):
    array = spice.run(ROOT / "benches" / "bitline.sp", point, folder / "bitline", first=[spice.extracted_array()])
    cell = spice.run(DECKS / "cell_load.sp", point, folder / "cell_load")
    return share_figures(array, cell, replicas, f"the bitline decks at {point['name']}")


def simulate(deck, point, seed, params):
    spice.run(deck, point, deck.parent, seed=seed, params=params, minutes=30)
    runlog.check_log(deck.parent)


def check_draws(first, tails, where):
    """The search needs the same draws in every run; a tail that rests elsewhere than in the first run shows
    another draw."""
    if len(first) != len(tails) or not np.allclose(tails, first, rtol=0, atol=1e-4):
        raise YieldError(f"{where}: the tails rest at other voltages than in the first run, so the runs drew other mismatch")


def offsets(point, window, events, c_bitline, folder, seed):
    """Each amplifier's offset from OFFSET_RUNS decisions from rest, every run with the same draws."""
    search = Search(AMPLIFIERS)
    rest = None
    for step in range(OFFSET_RUNS):
        deck = offset_deck(folder / f"run{step}", window, events, search.trials())
        simulate(deck, point, seed, {"c_bitline": f"{c_bitline:.4g}"})
        found, tails = decisions(read_table(deck.parent / "offset.dat"), AMPLIFIERS, point["vdd"])
        rest = tails if rest is None else rest
        check_draws(rest, tails, deck.parent)
        search.update(found)
    return search.offsets()


def nominal_and_samples(build, measure, count, point, folder, seeds, params):
    """measure() of a deck with one instance and no mismatch, and of a deck with count instances at each seed."""
    deck = build(folder / "nominal", 1)
    spice.run(deck, point, deck.parent, params=params)
    runlog.check_log(deck.parent)
    nominal = measure(read_table(deck.with_suffix(".dat")), 1)
    found = []
    for seed in seeds:
        deck = build(folder / f"seed{seed}", count)
        simulate(deck, point, seed, params)
        found.append(measure(read_table(deck.with_suffix(".dat")), count))
    return nominal, found


def estimate(point):
    """Every simulation at one point, and its margin."""
    folder = OUT / point["name"]
    vdd = point["vdd"]
    replicas = check_replicas()
    window, events, macro_dv = nominal_read(point, folder / "window")
    loads = shares(point, replicas, folder / "shares")
    sense = spice.run(budget.DECKS / "sense.sp", point, folder / "sense")
    noise = budget.kt_c_noise(spice.one(sense, "c_node", f"budget/sense.sp at {point['name']}"), point["temp"])
    drawn = spice.extracted_array().read_text()
    route_rbl = budget.wire_load("rbl")

    # replica trip
    trip_nominal, trips = nominal_and_samples(
        lambda where, count: replica_deck(where, window, events, count, replicas),
        lambda table, count: trip_times(table, count, vdd), REPLICA_COLUMNS, point, folder / "replica", SEEDS["replica"],
        {"c_share": f"{loads['rbl']:.4g}", "c_route": f"{route_rbl:.4g}"})
    trip = Spread.of(np.concatenate(trips) - trip_nominal[0], "trip shift")

    # wordline opening after rwl, and closing after wl_en
    edges_nominal, edges = nominal_and_samples(
        lambda where, count: decoder_deck(where, window, events, count, replicas),
        lambda table, count: decoder_edges(table, count, vdd), DECODERS, point, folder / "decoder", SEEDS["decoder"],
        {"c_wl": f"{wiring(drawn, 'wl0'):.4g}", "c_rwl": f"{wiring(drawn, 'rwl') + budget.wire_load('rwl'):.4g}"})
    opening = np.concatenate([found[0] for found in edges]) - edges_nominal[0][0]
    closing = np.concatenate([found[1] for found in edges]) - edges_nominal[1][0]
    decoder = Spread.of(closing - opening, "decoder's lengthening of the window")

    # read cells
    cell_nominal, found = nominal_and_samples(
        lambda where, count: cell_deck(where, window, events, count),
        lambda table, count: cell_figures(table, count, vdd), CELL_COLUMNS, point, folder / "cells", SEEDS["cells"],
        {"c_share": f"{loads['bitline']:.4g}"})
    differentials = np.concatenate([part["differential"] for part in found])
    slope = float(np.mean(np.concatenate([part["slope"] for part in found])))
    cell = Spread.of(differentials, "differential at sae")

    found_offsets = np.concatenate([offsets(point, window, events, loads["bitline"], folder / f"offset{seed}", seed)
                                    for seed in SEEDS["offset"]])
    offset = Spread.of(found_offsets, "offset")

    margin = read_margin(cell, offset, (trip, decoder), slope, noise)
    bound = margin_bound(cell, offset, (trip, decoder), slope, noise)
    np.savetxt(folder / "differential_mv.txt", differentials * 1e3, fmt="%.4f")
    np.savetxt(folder / "offset_mv.txt", found_offsets * 1e3, fmt="%.4f")
    np.savetxt(folder / "trip_shift_ps.txt", (np.concatenate(trips) - trip_nominal[0]) * 1e12, fmt="%.3f")
    np.savetxt(folder / "decoder_shift_ps.txt", np.column_stack([opening, closing]) * 1e12, fmt="%.3f",
               header="opening after rwl, closing after wl_en, each less its nominal (ps)")
    return {"point": point["name"], "corner": point["process"], "vdd": vdd, "temp": point["temp"], "replicas": replicas,
            "bitline_share_ff": loads["bitline"] * 1e15, "bitline_largest_ff": loads["largest"] * 1e15,
            "rbl_share_ff": loads["rbl"] * 1e15, "rbl_route_ff": route_rbl * 1e15,
            "window_ns": (events["wl_close"] - events["wl_on"]) / NS,
            "trip_macro_ns": (events["trip"] - events["rwl_on"]) / NS, "trip_nominal_ns": trip_nominal[0] / NS,
            "opening_macro_ns": (events["wl_on"] - events["rwl_on"]) / NS, "opening_nominal_ns": edges_nominal[0][0] / NS,
            "closing_macro_ns": (events["wl_close"] - events["wl_en_off"]) / NS, "closing_nominal_ns": edges_nominal[1][0] / NS,
            "macro_dv_mv": [value * 1e3 for value in macro_dv],
            "nominal_dv_mv": float(cell_nominal["differential"][0]) * 1e3,
            "cells": cell.count, "dv_mean_mv": cell.mean * 1e3, "dv_sigma_mv": cell.sigma * 1e3,
            "dv_least_mv": float(differentials.min()) * 1e3, "flipped": sum(part["flipped"] for part in found),
            "slope_mv_per_ns": slope * 1e3 * NS,
            "amplifiers": offset.count, "offset_mean_mv": offset.mean * 1e3, "offset_sigma_mv": offset.sigma * 1e3,
            "offset_largest_mv": float(np.max(np.abs(found_offsets))) * 1e3,
            "replica_columns": trip.count, "trip_shift_mean_ps": trip.mean * 1e12, "trip_sigma_ps": trip.sigma * 1e12,
            "trip_sigma_mv": slope * trip.sigma * 1e3,
            "decoders": decoder.count, "decoder_shift_mean_ps": decoder.mean * 1e12, "decoder_sigma_ps": decoder.sigma * 1e12,
            "opening_sigma_ps": float(np.std(opening, ddof=1)) * 1e12, "closing_sigma_ps": float(np.std(closing, ddof=1)) * 1e12,
            "decoder_sigma_mv": slope * decoder.sigma * 1e3, "noise_mv": noise * 1e3,
            "margin_sigma": margin, "margin_low_sigma": bound,
            "bit_failure_log10": tail_log10(margin), "bit_failure_high_log10": tail_log10(bound),
            "macro_failure_log10": macro_failure_log10(tail_log10(margin)),
            "macro_failure_high_log10": macro_failure_log10(tail_log10(bound))}


# report

def probability(log10):
    mantissa, exponent = math.modf(log10)
    if mantissa < 0:
        mantissa, exponent = mantissa + 1, exponent - 1
    return f"{10 ** mantissa:.1f}e{int(exponent)}"


def run_record():
    def git(*words):
        done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
        return done.stdout.strip() if done.returncode == 0 else "unknown"
    dirty = git("status", "--porcelain", "--untracked-files=no")
    return {"command": "make yield", "date": datetime.date.today().isoformat(), "commit": git("rev-parse", "--short", "HEAD"),
            "modified": bool(dirty and dirty != "unknown")}


def table(found):
    rows = ["| Point | dV mean (mV) | sigma | Offset mean (mV) | sigma | Trip sigma (ps) | Decoder sigma (ps) "
            "| Timing as dV (mV) | Noise (mV) | Margin (sigma) | 95 % lower bound | Bit failure | at the bound "
            "| Read yield of 128 bits | at the bound |",
            "|" + "---|" * 15]
    for point in found:
        timing = math.hypot(point["trip_sigma_mv"], point["decoder_sigma_mv"])
        rows.append(f"| {point['corner']}, {point['vdd']} V, {point['temp']} C | {point['dv_mean_mv']:.1f} | {point['dv_sigma_mv']:.2f} "
                    f"| {point['offset_mean_mv']:+.2f} | {point['offset_sigma_mv']:.2f} | {point['trip_sigma_ps']:.1f} "
                    f"| {point['decoder_sigma_ps']:.1f} | {timing:.1f} | {point['noise_mv']:.2f} | {point['margin_sigma']:.1f} "
                    f"| {point['margin_low_sigma']:.1f} | {probability(point['bit_failure_log10'])} "
                    f"| {probability(point['bit_failure_high_log10'])} | 1 - {probability(point['macro_failure_log10'])} "
                    f"| 1 - {probability(point['macro_failure_high_log10'])} |")
    return rows


def checks(found):
    """The decks' nominal figures beside the whole-macro read they replay."""
    rows = ["| Point | Replicas | Bitline share (fF) | rbl share (fF) | Window (ns) | Trip after rwl, read / deck (ns) "
            "| Wordline after rwl, read / deck (ns) | Close after wl_en, read / deck (ns) | Slope (mV/ns) | dV nominal (mV) "
            "| Least dV (mV) | Cells flipped | Largest offset (mV) | Read's dV (mV) |",
            "|" + "---|" * 14]
    for point in found:
        macro = point["macro_dv_mv"]
        rows.append(f"| {point['corner']}, {point['vdd']} V, {point['temp']} C | {point['replicas']} | {point['bitline_share_ff']:.2f} "
                    f"| {point['rbl_share_ff']:.2f} | {point['window_ns']:.3f} | {point['trip_macro_ns']:.3f} / {point['trip_nominal_ns']:.3f} "
                    f"| {point['opening_macro_ns']:.3f} / {point['opening_nominal_ns']:.3f} "
                    f"| {point['closing_macro_ns']:.3f} / {point['closing_nominal_ns']:.3f} | {point['slope_mv_per_ns']:.0f} "
                    f"| {point['nominal_dv_mv']:.1f} | {point['dv_least_mv']:.1f} | {point['flipped']} "
                    f"| {point['offset_largest_mv']:.1f} | {min(macro):.1f} to {max(macro):.1f} |")
    return rows


def main():
    check_columns()
    check_replicas()
    record = run_record()
    started = time.monotonic()
    with ThreadPoolExecutor(JOBS) as pool:
        found = list(pool.map(estimate, points()))
    record |= {"minutes": (time.monotonic() - started) / 60, "jobs": JOBS}
    samples = {"cells": CELL_COLUMNS * len(SEEDS["cells"]), "amplifiers": AMPLIFIERS * len(SEEDS["offset"]),
               "replica_columns": REPLICA_COLUMNS * len(SEEDS["replica"]), "decoders": DECODERS * len(SEEDS["decoder"])}
    lines = [f"Read margin a bit from block statistics ({record['command']}, {record['date']}, commit {record['commit']}"
             f"{' with local changes' if record['modified'] else ''}, {record['minutes']:.1f} minutes with {JOBS} simulations at once)",
             f"{samples['cells']} cells, {samples['amplifiers']} amplifiers, {samples['replica_columns']} replica columns and "
             f"{samples['decoders']} decoders a point, seeds {SEEDS}", "", *table(found), "", *checks(found), ""]
    short = [point["point"] for point in found if point["margin_low_sigma"] < AIM_SIGMA]
    lines.append(f"The 95 % lower bound falls short of {AIM_SIGMA:g} sigma a bit at {', '.join(short)}." if short else
                 f"The 95 % lower bound is at least {AIM_SIGMA:g} sigma a bit at every point.")
    OUT.mkdir(parents=True, exist_ok=True)
    print("\n".join(lines))
    (OUT / "table.md").write_text("\n".join(lines) + "\n")
    (OUT / "yield.json").write_text(json.dumps({"run": record, "samples": samples, "points": found}, indent=1,
                                               default=lambda value: value.item()) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
