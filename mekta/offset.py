"""Sense-amplifier input offset from a strobed differential ramp."""

from pathlib import Path

import numpy as np

from .waveform import WaveformError, crossings, read_table

COLUMNS = ("v(bl)", "v(blb)", "v(iso)", "v(sae)", "v(dout)")

# benches/sa_offset.sp strobes this many times; fewer means the run was cut short
STROBES = 81


def strobe_record(table):
    """Bitline differential at each iso edge and the decision (dout) that the strobe leaves."""
    time = table.scale
    differential = table["v(bl)"] - table["v(blb)"]
    iso, sae, dout = table["v(iso)"], table["v(sae)"], table["v(dout)"]

    # full swing taken from sae, which is driven rail to rail
    supply = float(np.max(sae))
    if supply < 0.5:
        raise WaveformError(f"{table.path}: sae never rises (peak {supply:.3g} V)")
    half = supply / 2
    iso_rises = crossings(time, iso, half, "rise")
    sae_rises = crossings(time, sae, half, "rise")
    sae_falls = crossings(time, sae, half, "fall")
    if not iso_rises:
        raise WaveformError(f"{table.path}: no strobe found")

    differentials, decisions = [], []
    for index, start in enumerate(iso_rises):
        end = iso_rises[index + 1] if index + 1 < len(iso_rises) else time[-1]
        fire = [at for at in sae_rises if start < at < end]
        release = [at for at in sae_falls if fire and fire[0] < at <= end]
        if len(fire) != 1 or len(release) != 1:
            raise WaveformError(f"{table.path}: strobe {index} at {start:.4g} s has no single sae pulse after iso")
        # read dout just before the next strobe, so that a slow decision near balance has settled
        level = float(np.interp(end, time, dout))
        if abs(level - half) < 0.25 * supply:
            raise WaveformError(f"{table.path}: dout is {level:.3g} V at the end of strobe {index}, no decision")
        differentials.append(float(np.interp(start, time, differential)))
        decisions.append(level > half)
    return np.array(differentials), np.array(decisions)


def switching_point(differentials, decisions):
    """Differential at which the decision turns from 0 to 1, halfway between the two strobes that bracket it."""
    differentials = np.asarray(differentials, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if len(differentials) != len(decisions) or len(differentials) < 3:
        raise WaveformError(f"{len(differentials)} strobes, at least 3 needed")
    steps = np.diff(differentials)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise WaveformError("the differential does not ramp monotonically across the strobes")

    changes = np.nonzero(decisions[1:] != decisions[:-1])[0]
    if len(changes) == 0:
        raise WaveformError(f"the decision never changes over {differentials[0] * 1e3:.4g} to {differentials[-1] * 1e3:.4g} mV")
    if len(changes) > 1:
        raise WaveformError(f"the decision changes {len(changes)} times along the ramp")
    index = int(changes[0])
    if index == 0 or index == len(decisions) - 2:
        raise WaveformError("the decision changes at the first or last strobe, so the offset lies at or beyond the ramp's bound")

    # a 1 on the lower side means the outputs are swapped
    higher = index + 1 if differentials[index + 1] > differentials[index] else index
    if not decisions[higher]:
        raise WaveformError("the decision falls as bl - blb rises (out and outb swapped)")
    return (differentials[index] + differentials[index + 1]) / 2


def post_sa_offset(folder):
    table = read_table(Path(folder) / "strobes.dat", COLUMNS)
    differentials, decisions = strobe_record(table)
    if len(decisions) != STROBES:
        raise WaveformError(f"{table.path}: {len(decisions)} strobes, {STROBES} expected")
    return {"offset_mv": switching_point(differentials, decisions) * 1e3, "strobes": len(decisions)}
