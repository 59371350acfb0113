"""Sense-amplifier input offset from a strobed differential ramp and from single strobes at rest."""

from pathlib import Path

import numpy as np

from .waveform import WaveformError, crossings, read_table

COLUMNS = ("v(bl)", "v(blb)", "v(iso)", "v(sae)", "v(dout)")

# benches/sa_offset.sp strobes this many times along the ramp, then strobes from rest at the ramp's
# two bounds and bisects nine times between them; fewer means the run was cut short
STROBES = 101
TRIALS = 11
RESOLUTION = 0.5e-3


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


def rest_point(table, supply):
    """Differential at which single strobes from rest turn from 0 to 1.

    Halfway between the closest pair of trials that brackets it, or at the one trial that the latch
    left unresolved, since a noiseless latch stays balanced for nanoseconds only that close to its
    switching point. The decided trials must then fall on either side of it.
    """
    differentials = table["differential"]
    split = table["out"] - table["outb"]
    if len(differentials) < 3:
        raise WaveformError(f"{table.path}: {len(differentials)} trials from rest, at least 3 needed")
    decided = np.abs(split) >= 0.5 * supply
    decisions = split > 0

    # the first two trials are the bounds
    low, high = sorted(differentials[:2])
    if not low < high:
        raise WaveformError(f"{table.path}: the bounds of the search from rest are equal")
    if np.any(differentials < low) or np.any(differentials > high):
        raise WaveformError(f"{table.path}: a trial from rest lies outside the bounds {low * 1e3:.4g} to {high * 1e3:.4g} mV")
    if not np.all(decided[:2]):
        raise WaveformError(f"{table.path}: out - outb is {split[0]:.3g} and {split[1]:.3g} V at the bounds of the search from rest, no decision")
    at_low, at_high = decisions[differentials == low][0], decisions[differentials == high][0]
    if at_low == at_high:
        raise WaveformError(f"{table.path}: from rest the decision is {int(at_low)} at both {low * 1e3:.4g} and {high * 1e3:.4g} mV, so it never changes")
    if at_low:
        raise WaveformError(f"{table.path}: from rest the decision falls as bl - blb rises (out and outb swapped)")
    if np.count_nonzero(~decided) > 1:
        raise WaveformError(f"{table.path}: {np.count_nonzero(~decided)} strobes from rest left out - outb under half the supply, no decision")

    ones = differentials[decided & decisions]
    zeros = differentials[decided & ~decisions]
    below, above = zeros.max(), ones.min()
    if below > above:
        raise WaveformError(f"{table.path}: from rest a 0 at {below * 1e3:.4g} mV lies above a 1 at {above * 1e3:.4g} mV")
    if not np.all(decided):
        balanced = float(differentials[~decided][0])
        if not below < balanced < above:
            raise WaveformError(f"{table.path}: the strobe from rest at {balanced * 1e3:.4g} mV left no decision, "
                                f"outside the bracket {below * 1e3:.4g} to {above * 1e3:.4g} mV")
        return balanced
    if above - below > RESOLUTION * (1 + 1e-6):
        raise WaveformError(f"{table.path}: the search from rest ends {(above - below) * 1e3:.3g} mV wide, "
                            f"at most {RESOLUTION * 1e3:.3g} mV wanted")
    if below == low or above == high:
        raise WaveformError(f"{table.path}: the search from rest ends at its bound, so the offset lies at or beyond it")
    return (below + above) / 2


def larger(first, second):
    """The offset of larger magnitude, the first on a tie."""
    return first if abs(first) >= abs(second) else second


def post_sa_offset(folder):
    """The ramp's and the rest's switching points, and the larger in magnitude as the sample's offset."""
    table = read_table(Path(folder) / "strobes.dat", COLUMNS)
    differentials, decisions = strobe_record(table)
    if len(decisions) != STROBES:
        raise WaveformError(f"{table.path}: {len(decisions)} strobes, {STROBES} expected")
    ramp = switching_point(differentials, decisions)

    trials = read_table(Path(folder) / "rest.dat", ("differential", "out", "outb"))
    if len(trials.data) != TRIALS:
        raise WaveformError(f"{trials.path}: {len(trials.data)} trials from rest, {TRIALS} expected")
    rest = rest_point(trials, float(np.max(table["v(sae)"])))

    return {"offset_mv": larger(ramp, rest) * 1e3, "offset_ramp_mv": ramp * 1e3, "offset_rest_mv": rest * 1e3, "strobes": len(decisions)}
