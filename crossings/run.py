"""Block benches, and the whole-macro read and pattern, at the crossings of the supply and temperature
ranges (make crossings). Each crossing is one `signoff sim` call a bench group; doc/crossings.rst is
written from the tables that those calls leave."""

import datetime
import os
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/crossings.toml"
OUT = ROOT / "build" / "crossings"
REPORT = ROOT / "doc" / "crossings.rst"
WORKERS = int(os.environ.get("CROSSING_JOBS", "2"))
PATTERN_AT = ("ss_1v95_0c", "ff_1v5_85c")

# bench groups: (label, benches, samples); a bitcell sample already holds 100 cells. signoff sim runs
# every bench of a call with mismatch once samples are asked for, so benches without such rows go alone.
GROUPS = [
    ("read", ["read"], None),
    ("periphery", ["column", "control"], None),
    ("sense", ["sa_offset"], 8),
    ("bitcell", ["snm", "write_trip"], 2),
]


def load(path):
    return tomllib.loads((ROOT / path).read_text())


def crossings():
    return load(CONFIG)["corner"]


def rows():
    """Every row that the crossings configuration holds, by its about text."""
    found = {}
    for path in ("signoff/mekta.limits.toml", "signoff/mekta.toml", CONFIG):
        for row in load(path).get("spec", []):
            found[row.get("about", row["name"])] = row
    return found


def jobs():
    planned = []
    for corner in crossings():
        if corner["name"] in PATTERN_AT:
            planned.append((corner, "pattern", ["pattern"], None))
    for label, benches, samples in GROUPS:
        planned += [(corner, label, benches, samples) for corner in crossings()]
    return planned


def run(job):
    corner, label, benches, samples = job
    out = OUT / corner["name"] / label
    command = ["signoff", "sim", CONFIG, *benches, "--corner", corner["name"],
               "--at", f"vdd={corner['vdd']}", "--at", f"temp={corner['temp']}", "-j", "1", "--out", str(out)]
    if samples:
        command += ["--samples", str(samples)]
    started = datetime.datetime.now()
    print(f"{started:%H:%M:%S} {corner['name']} {label}: {' '.join(benches)}", flush=True)
    begin = time.monotonic()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - begin
    log = OUT / corner["name"] / f"{label}.log"
    log.write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    print(f"{datetime.datetime.now():%H:%M:%S} {corner['name']} {label}: exit {done.returncode} after {seconds:.0f} s", flush=True)
    return {"corner": corner, "label": label, "benches": benches, "samples": samples, "started": started,
            "seconds": seconds, "code": done.returncode, "table": read_table(out / "spec" / "table.md"),
            "failures": [line for line in done.stdout.split("\n")
                         if line.startswith("row ") and " met on " not in line.split(":")[0]],
            "errors": [line for line in (done.stdout + done.stderr).split("\n") if "SIGNOFF ERROR" in line]}


def read_table(path):
    if not path.is_file():
        return []
    lines = [line for line in path.read_text().split("\n") if line.startswith("|")]
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    return [dict(zip(header, (cell.strip() for cell in line.strip("|").split("|")))) for line in lines[2:]]


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return f"{head or 'unknown'}{' with uncommitted changes' if dirty else ''}"


def figure(entry):
    worst, least, greatest, unit = entry["Worst"], entry["Least"], entry["Greatest"], entry["Unit"]
    if not worst:
        return "none"
    if least and greatest and least != greatest:
        return f"{worst} ({least} to {greatest}) {unit}"
    return f"{worst} {unit}"


def list_table(header, lines, widths):
    text = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for line in [header] + lines:
        text.append(f"   * - {line[0]}")
        text += [f"     - {cell}" for cell in line[1:]]
    return text + [""]


def report(results, revision, wall):
    known = rows()
    first = min(result["started"] for result in results)
    corners = crossings()
    text = [
        "Crossings",
        "=========",
        "",
        "The five corners of the specification pair slow devices with low supply and cold, and fast devices with "
        "high supply and heat. The supply range (1.5 to 1.95 V) and the temperature range (0 to 85 C) also allow "
        "the crossings below, and the kit's capacitors can sit at the other end from the transistors. Each block's "
        "shortest bench runs once at every crossing, outside CI, through the crossings configuration, which holds "
        "every row of the sign-off configuration and one of its own on the column bench. The whole-macro read runs at every crossing and the pattern at "
        f"{' and '.join(PATTERN_AT)}. The capacitor corners reach the MIM capacitors of the bitline and rbl loads "
        "(column_load and replica_load) in the read and pattern benches, and the bench capacitors of the column "
        "and offset benches.",
        "",
        "Rows are held to the specification's limits at the crossing even where the specification states them at "
        "one point only (read_snm and write_trip at 1.5 V, read_energy at 1.8 V, 27 C and typical process), so a "
        "figure outside such a limit at a crossing is a finding, not a missed row. Figures are from the schematic "
        "with estimated wire loads.",
        "",
        f"This file is written by crossings/run.py (``make crossings``). The run started on {first:%Y-%m-%d %H:%M} on "
        f"commit {revision}, with {WORKERS} ngspice runs at a time, and took {wall / 60:.0f} minutes of wall time.",
        "",
        "Crossing points",
        "---------------",
        "",
    ]
    text += list_table(["Crossing", "Process", "Supply (V)", "Temperature (C)", "Resistors and capacitors"],
                       [[corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
                         corner.get("cap", "typical")] for corner in corners], [20, 15, 15, 20, 30])

    samples = {label: count for label, _, count in GROUPS}
    text += ["Runs", "----", "",
             f"The bitcell rows draw {samples['bitcell']} samples of 100 cells each and the offset rows {samples['sense']} samples, "
             "so their sigma is a rough figure. The other benches run without mismatch.", ""]
    order = {corner["name"]: index for index, corner in enumerate(corners)}
    results = sorted(results, key=lambda result: (order[result["corner"]["name"]], result["label"]))
    text += list_table(["Crossing", "Benches", "Started", "Wall time (s)", "Exit"],
                       [[result["corner"]["name"], " ".join(result["benches"]), f"{result['started']:%Y-%m-%d %H:%M}",
                         f"{result['seconds']:.0f}", str(result["code"])] for result in results], [20, 35, 20, 12, 8])

    lines = []
    for result in results:
        for entry in result["table"]:
            row = known.get(entry["Row"], {"name": entry["Row"]})
            bench = row.get("figure", "").split(".")[0]
            lines.append([result["corner"]["name"], row["name"], bench, entry["Limit"], figure(entry), entry["Status"]])
    text += ["Results", "-------", ""]
    text += list_table(["Crossing", "Row", "Bench", "Limit", "Figure, worst (range)", "Status"], lines, [16, 18, 12, 14, 26, 14])

    text += ["Failures", "--------", ""]
    failures = [(result["corner"]["name"], line) for result in results for line in result["failures"] + result["errors"]]
    failures += [(result["corner"]["name"], f"signoff sim exited with {result['code']} on {' '.join(result['benches'])}")
                 for result in results if result["code"] and not result["failures"] and not result["errors"]]
    if failures:
        text += ["Each line is signoff's own account of a row that was missed or gave no value.", ""]
        text += [f"- {name}: ``{line.strip()}``" for name, line in failures]
    else:
        text.append("Every row was met at every crossing.")
    REPORT.write_text("\n".join(text).rstrip() + "\n")
    return len(failures)


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    revision = commit()
    begin = time.monotonic()
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(run, jobs()))
    wall = time.monotonic() - begin
    failed = report(results, revision, wall)
    print(f"{REPORT.relative_to(ROOT)} written: {failed} failures, {wall / 60:.1f} minutes")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
