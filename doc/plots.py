#!/usr/bin/env python3
"""Datasheet plots from a sign-off output folder (build/signoff/mekta after signoff run, or
build/signoff/mekta.sim.BENCH after signoff sim). Each plot is drawn when the folder holds its bench.

Use: python3 doc/plots.py FOLDER --run "LABEL" [--model SWEEP --model-run "LABEL"] [--out doc]; the label names
the run in every title. SWEEP is the output folder of a model_blocks run over corners and supplies
(signoff sim signoff/mekta.toml model_blocks --corner tt,ss,ff,sf,fs --at vdd=1.5,1.65,1.8,1.95 --out SWEEP)."""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

from mekta import sequence, spice  # noqa: E402
from mekta.margins import cell_names  # noqa: E402
from mekta.waveform import WaveformError, read_table  # noqa: E402

SIGNALS = [("clk", "clk"), ("xmacro.pre_b", "pre_b"), ("xmacro.wl_en", "wl_en"), ("xmacro.wl15", "wl15"), ("xmacro.rwl", "rwl"),
           ("xmacro.rbl", "rbl"), ("xmacro.bl0", "bl0"), ("xmacro.blb0", "blb0"), ("xmacro.iso", "iso"), ("xmacro.sae", "sae"),
           ("dout0", "dout0")]
CORNER_ORDER = [corner["name"] for corner in spice.corners()]
DPI = 80
COLOURS = dict(zip(CORNER_ORDER, ("tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple")))


def title(figure, text, run):
    figure.suptitle(f"{text}\n{run}", fontsize=7)


def save(figure, path):
    figure.savefig(path, dpi=DPI, bbox_inches="tight")
    plt.close(figure)
    print(f"wrote {path}")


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
    title(figure, "read of word 15 after a write to word 0, tt, 1.8 V, 27 C", run)
    save(figure, path)


def values(folder):
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise WaveformError(f"{path}: no values table")
    with path.open(newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows or not {"row", "where", "value"} <= set(rows[0]):
        raise WaveformError(f"{path}: no rows, or not the columns row, where and value")
    return rows


def corner_of(where):
    """(corner, supply) of a values.csv place such as 'ss' or 'tt vdd=1.5 sample 2'."""
    words = where.replace(",", " ").split()
    supply = next((float(word.split("=")[1]) for word in words if word.startswith("vdd=")), None)
    if supply is None and words and words[0] in CORNER_ORDER:
        supply = spice.corner(words[0])["vdd"]
    return (words[0] if words else ""), supply


def by_corner(folder, row):
    found = {}
    for entry in values(folder):
        if entry["row"] == row:
            found.setdefault(corner_of(entry["where"]), []).append(float(entry["value"]))
    return found


def model_points(folder):
    """{figure: {corner: [(supply, value)]}} of the model's access_ns and dv_mv in a model_blocks sweep."""
    found = {"access_ns": {}, "dv_mv": {}}
    logs = sorted((Path(folder) / "spec" / "model_blocks").glob("*_vdd_*/command.log"))
    if not logs:
        raise WaveformError(f"{folder}: no model_blocks runs over supplies")
    for log in logs:
        corner, supply = re.fullmatch(r"(\w+?)_vdd_([\d.]+)", log.parent.name).groups()
        text = log.read_text()
        for name, points in found.items():
            match = re.search(rf"(?m)^{name} = (\S+)$", text)
            if not match:
                raise WaveformError(f"{log}: no {name}")
            points.setdefault(corner, []).append((float(supply), float(match[1])))
    return found


def access_and_differential(folder, path, run, model=None, model_run=""):
    """Read access and bitline differential at each corner of a read bench run, with the supply beside it;
    points of one process at several supplies are joined. With a model sweep, the model's curves are
    dotted in the same colours."""
    curves = model_points(model) if model else None
    figure, axes = plt.subplots(1, 2, figsize=(7.5, 3))
    for axis, (row, figure_name, label, limits) in zip(axes, (("access", "access_ns", "read access (ns)", spice.limit("access")),
                                                              ("differential", "dv_mv", "differential at sae (mV)", spice.limit("differential")))):
        found = by_corner(folder, row)
        if not found:
            raise WaveformError(f"{folder}: values.csv holds no {row} row")
        for corner in sorted({corner for corner, _ in found}, key=lambda name: CORNER_ORDER.index(name) if name in CORNER_ORDER else 99):
            points = sorted((supply, min(found[corner, supply]), max(found[corner, supply])) for name, supply in found if name == corner)
            supplies = [supply for supply, _, _ in points]
            middles = [(low + high) / 2 for _, low, high in points]
            line, = axis.plot(supplies, middles, marker="o", markersize=4, linewidth=1, label=corner, color=COLOURS.get(corner))
            axis.vlines(supplies, [low for _, low, _ in points], [high for _, _, high in points], linewidth=2, color=line.get_color())
            axis.annotate(corner, (supplies[-1], middles[-1]), xytext=(4, 2), textcoords="offset points", fontsize=6)
        for corner, points in (curves or {}).get(figure_name, {}).items():
            points.sort()
            axis.plot([supply for supply, _ in points], [value for _, value in points], linestyle=":", linewidth=1,
                      color=COLOURS.get(corner, "gray"), label=f"{corner} model")
        for bound in limits:
            if bound is not None:
                axis.axhline(bound, color="red", linewidth=0.8, linestyle="--")
        axis.set_xlabel("supply (V)", fontsize=8)
        axis.set_ylabel(label, fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
        axis.legend(fontsize=6)
    text = "read bench on the extracted array, range of the reads at each corner; dashed: the specification's limits"
    if curves:
        text += f"\ndotted: the model against supply at each process and temperature corner, {model_run}"
    title(figure, text, run)
    save(figure, path)


def place(name):
    """'tt_temp_85_vdd_1.5_sample_1' as 'tt, 1.5 V, 85 C, sample 1'."""
    match = re.fullmatch(r"(\w+?)_temp_([-\d.]+)_vdd_([\d.]+)(?:_sample_(\d+))?", name)
    if not match:
        return name
    return f"{match[1]}, {match[3]} V, {match[2]} C" + (f", mismatch sample {match[4]}" if match[4] else "")


def butterfly(folder, path, run):
    table = read_table(Path(folder) / "snm.dat", ["v(in)"], rows=20)
    sweep = table["v(in)"]
    figure, axis = plt.subplots(figsize=(3.6, 3.6))
    for cell in cell_names(table, r"v\((.+)\.qa\)"):
        axis.plot(sweep, table[f"v({cell}.qa)"], color="tab:blue", linewidth=0.3, alpha=0.5)
        axis.plot(table[f"v({cell}.qb)"], sweep, color="tab:orange", linewidth=0.3, alpha=0.5)
    axis.set_xlabel("q (V)", fontsize=8)
    axis.set_ylabel("qb (V)", fontsize=8)
    axis.set_aspect("equal")
    axis.tick_params(labelsize=7)
    axis.grid(alpha=0.3)
    title(figure, f"read butterflies of 100 cells, {place(Path(folder).name)}", run)
    save(figure, path)


def offsets(folder):
    found = []
    for log in sorted(Path(folder).glob("*/post.log")):
        match = re.search(r"(?m)^offset_mv = (\S+)$", log.read_text())
        if not match:
            raise WaveformError(f"{log}: no offset_mv")
        found.append(float(match[1]))
    if len(found) < 2:
        raise WaveformError(f"{folder}: {len(found)} offset samples")
    return found


def offset_histogram(folder, path, run):
    found = offsets(folder)
    mean = sum(found) / len(found)
    sigma = (sum((value - mean) ** 2 for value in found) / (len(found) - 1)) ** 0.5
    figure, axis = plt.subplots(figsize=(4.5, 3))
    axis.hist(found, bins=15, color="tab:blue", edgecolor="white")
    axis.set_xlabel("input offset (mV)", fontsize=8)
    axis.set_ylabel("samples", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(alpha=0.3)
    title(figure, f"sense-amplifier offset, {len(found)} samples, mean {mean:.2f} mV, sigma {sigma:.2f} mV", run)
    save(figure, path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path)
    parser.add_argument("--run", required=True, help="the run's name for the titles, such as its date, commit and command")
    parser.add_argument("--out", type=Path, default=HERE)
    parser.add_argument("--model", type=Path, help="a model_blocks sweep over corners and supplies")
    parser.add_argument("--model-run", default="", help="the model sweep's name for the title")
    parser.add_argument("--snm", default="tt_temp_85_vdd_1.5_sample_1", help="the snm run to draw")
    arguments = parser.parse_args()
    spec = arguments.folder / "spec"
    if not spec.is_dir():
        raise SystemExit(f"{arguments.folder}: not a sign-off output folder (no spec/)")

    drawn = 0
    if (spec / "read" / "tt" / "read.dat").is_file():
        read_waveform(spec / "read" / "tt", arguments.out / "read_tt.png", arguments.run)
        drawn += 1
    if any(entry["row"] == "access" for entry in values(arguments.folder)):
        access_and_differential(arguments.folder, arguments.out / "access_corners.png", arguments.run, arguments.model, arguments.model_run)
        drawn += 1
    if (spec / "snm").is_dir():
        butterfly(spec / "snm" / arguments.snm, arguments.out / "butterfly_1v5.png", arguments.run)
        drawn += 1
    if (spec / "sa_offset").is_dir():
        offset_histogram(spec / "sa_offset", arguments.out / "sa_offset.png", arguments.run)
        drawn += 1
    if not drawn:
        raise SystemExit(f"{arguments.folder} holds no read, snm or sa_offset run")


if __name__ == "__main__":
    try:
        main()
    except WaveformError as error:
        raise SystemExit(f"plots: {error}")
