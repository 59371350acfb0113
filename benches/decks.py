#!/usr/bin/env python3
"""Types out the whole-macro benches read.sp, read_mc.sp, model_read.sp, pattern.sp, standby.sp and restore_split.sp
from the sequences in mekta.sequence."""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

from mekta import readout, sequence  # noqa: E402
from mekta.decks import deck  # noqa: E402
from mekta.flow import macro_timing  # noqa: E402


def main():
    everything = sequence.checkerboard_words()
    inverse = {word: data ^ 0xFF for word, data in everything.items()}
    bitlines = [net for pair in readout.COLUMNS for net in pair]
    cycles = sequence.read_cycles()
    (HERE / "read.sp").write_text(deck(
        "mekta read access, bitline differential and read energy", cycles, everything | sequence.READ_START,
        sequence.end_ns(cycles) + 2, "read.dat", ["clk", "vdd", "i(vsupply)", readout.SAE, *readout.DOUT, *bitlines, *readout.TIMING], 0.02))
    cycles = sequence.monte_carlo_cycles()
    (HERE / "read_mc.sp").write_text(deck(
        "mekta read under mismatch, two reads of unlike words", cycles, everything, sequence.end_ns(cycles) + 2,
        "read_mc.dat", ["clk", "vdd", readout.SAE, *readout.DOUT, *bitlines], 0.02, dout=sequence.MONTE_CARLO_DOUT))
    cycles = sequence.monte_carlo_cycles()
    (HERE / "model_read.sp").write_text(deck(
        "mekta read beside the model, two reads of unlike words", cycles, everything, sequence.end_ns(cycles) + 2,
        "model_read.dat", ["clk", "vdd", "i(vsupply)", readout.SAE, *readout.DOUT, *bitlines, *readout.TIMING], 0.05,
        dout=sequence.MONTE_CARLO_DOUT))
    cycles = sequence.pattern_cycles()
    (HERE / "pattern.sp").write_text(deck(
        "mekta checkerboard pattern at 50 mhz", cycles, inverse, sequence.end_ns(cycles) + 2, "pattern.dat",
        ["clk", "vdd", *readout.DOUT], 0.05))
    cycles = sequence.standby_cycles()
    (HERE / "standby.sp").write_text(deck(
        "mekta standby current with the clock stopped", cycles, everything, readout.STANDBY_WINDOW_NS[1] + 2, "standby.dat",
        ["clk", "vdd", "i(vsupply)"], 0.1))
    # Writes are held high for the macro's shortest high time over the corners, so the clock fall ends
    # every write and the restore has exactly the shortest low time before the read. The residue is read
    # in a quiet window, where 0.02 ns or reltol = 1e-4 moved it by under 0.02 mV at ss.
    cycles = sequence.restore_cycles()
    clock = macro_timing(HERE.parent / "timing" / "macro.toml")
    timing = sequence.restore_timing(cycles, clock["high_ns"], clock["low_ns"])
    (HERE / "restore_split.sp").write_text(deck(
        "mekta bitline split left by a write at the next read, shortest clock phases", cycles, everything,
        readout.restore_stop_ns(timing), "restore_split.dat",
        ["clk", "vdd", readout.SAE, *readout.DOUT, *bitlines, *readout.TIMING, "xmacro.wl2"], 0.05,
        dout=sequence.RESTORE_DOUT, timing=timing))


if __name__ == "__main__":
    main()
