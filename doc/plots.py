#!/usr/bin/env python3
"""Plots for the datasheet, from the tables of a read bench run (default: the last sign-off run at tt).

Use: python3 doc/plots.py [READ_FOLDER] [RUN_LABEL]; the label names the run in the title."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

from mekta import sequence  # noqa: E402
from mekta.waveform import read_table  # noqa: E402

SIGNALS = [("clk", "clk"), ("xmacro.pre_b", "pre_b"), ("xmacro.wl_en", "wl_en"), ("xmacro.wl15", "wl15"), ("xmacro.rwl", "rwl"),
           ("xmacro.rbl", "rbl"), ("xmacro.bl0", "bl0"), ("xmacro.blb0", "blb0"), ("xmacro.iso", "iso"), ("xmacro.sae", "sae"),
           ("dout0", "dout0")]


def read_waveform(folder, path, run):
    table = read_table(Path(folder) / "read.dat", [name for name, _ in SIGNALS])
    index = sequence.measured_reads(sequence.read_cycles())[1]
    start = sequence.edge_ns(index) - 0.5
    shown = (table.scale > start * 1e-9) & (table.scale < (start + 3.5) * 1e-9)
    figure, axes = plt.subplots(len(SIGNALS), 1, figsize=(6.5, 7), sharex=True)
    for axis, (name, label) in zip(axes, SIGNALS):
        axis.plot(table.scale[shown] * 1e9, table[name][shown], linewidth=1)
        axis.set_ylabel(label, rotation=0, ha="right", va="center", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("time (ns)", fontsize=8)
    figure.suptitle(f"read of word 15 after a write to word 0, tt, 1.8 V, 27 C; {run}", fontsize=7)
    figure.savefig(path, dpi=80, bbox_inches="tight")


if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/mekta/spec/read/tt"
    run = sys.argv[2] if len(sys.argv) > 2 else "read bench, last sign-off run"
    read_waveform(folder, HERE / "read_tt.png", run)
