"""Whole loads of rbl and the data bitlines in the macro, from the small-signal deck's log."""

import math
import re
from pathlib import Path

from . import sequence
from .waveform import WaveformError

BITLINES = [f"bl{bit}" for bit in range(sequence.BITS)] + [f"blb{bit}" for bit in range(sequence.BITS)]
LINES = [*BITLINES, "rbl"]
HIGH = ["pre_b"]
LOW = ["iso", "sae", "wen", "wl_en", "rwl", *(f"wl{row}" for row in range(sequence.WORDS))]
# controls count as held when within this share of vdd of their rail
RAIL = 0.05
# a line with less than this is no bitline: a source on a node that the macro does not hold sees nothing
LEAST_FF = 1.0

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ENTRY = re.compile(rf"^(state|capacitance)\s+(\S+)\s+({NUMBER})\s*$")


def read_log(path):
    """{'state': {net: volts}, 'capacitance': {line: fF}} from the 'state' and 'capacitance' lines of the log."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no run log")
    found = {"state": {}, "capacitance": {}}
    for number, line in enumerate(path.read_text(errors="replace").split("\n"), 1):
        if line.startswith("Error"):
            raise WaveformError(f"{path}, line {number}: {line.strip()[:120]}")
        if not line.startswith(("state", "capacitance")):
            continue
        match = ENTRY.match(line.strip())
        if not match:
            raise WaveformError(f"{path}, line {number}: cannot read {line.strip()[:80]!r}")
        kind, name, value = match[1], match[2].lower(), float(match[3])
        if not math.isfinite(value):
            raise WaveformError(f"{path}, line {number}: {name} is not finite")
        if name in found[kind]:
            raise WaveformError(f"{path}, line {number}: {kind} of {name} given twice")
        found[kind][name] = value
    return found


def check_controls(states):
    """The macro sits as rbl discharges in a read: precharge off, iso, sae and wen low, every wordline off."""
    missing = [net for net in ["vdd", *HIGH, *LOW] if net not in states]
    if missing:
        raise WaveformError(f"no operating point for {', '.join(missing)}")
    vdd = states["vdd"]
    if not 1.0 < vdd < 2.5:
        raise WaveformError(f"vdd reads {vdd:.3g} V")
    wrong = [f"{net} at {states[net]:.3g} V" for net in HIGH if states[net] < (1 - RAIL) * vdd]
    wrong += [f"{net} at {states[net]:.3g} V" for net in LOW if states[net] > RAIL * vdd]
    if wrong:
        raise WaveformError("controls off their read state: " + ", ".join(wrong))


def check_lines(capacitances, lines):
    missing = [line for line in lines if line not in capacitances]
    if missing:
        raise WaveformError(f"no capacitance for {', '.join(missing)}")
    small = [f"{line} {capacitances[line]:.3g} fF" for line in lines if capacitances[line] < LEAST_FF]
    if small:
        raise WaveformError("lines with almost no load: " + ", ".join(small))


def mismatch(capacitances):
    """rbl against the mean of the 16 data bitlines, in percent."""
    check_lines(capacitances, LINES)
    mean = sum(capacitances[line] for line in BITLINES) / len(BITLINES)
    return 100 * (capacitances["rbl"] / mean - 1), mean


def post_replica_load(folder):
    found = read_log(Path(folder) / "run.log")
    check_controls(found["state"])
    capacitances = found["capacitance"]
    pct, mean = mismatch(capacitances)
    return {"c_bitline_ff": [capacitances[line] for line in BITLINES], "c_mean_ff": mean,
            "c_rbl_ff": capacitances["rbl"], "rbl_mismatch_pct": pct}


# the budget and the model take the middle column's pair for a data bitline, within 0.01 % of the mean
# of all sixteen lines at tt
MIDDLE_LINES = ["bl3", "blb3", "rbl"]


def post_middle_lines(folder):
    """The middle column's mean bitline and rbl, from a replica_load run with every_line = 0."""
    found = read_log(Path(folder) / "run.log")
    check_controls(found["state"])
    capacitances = found["capacitance"]
    check_lines(capacitances, MIDDLE_LINES)
    return {"c_mean_ff": (capacitances["bl3"] + capacitances["blb3"]) / 2, "c_rbl_ff": capacitances["rbl"]}
