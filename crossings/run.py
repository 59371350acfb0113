"""Block benches, and the whole-macro read and pattern, at the crossings of the supply and temperature
ranges (make crossings). Each crossing is one `signoff sim` call a bench group; doc/crossings.rst is
written from the tables that those calls leave. With --report, the doc is written again from the
last run's records without simulating."""

import datetime
import json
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

# bench groups: (label, benches, samples), longest first; a bitcell sample already holds 100 cells.
# signoff sim runs every bench of a call with mismatch once samples are asked for, so benches
# without such rows go in calls of their own.
GROUPS = [
    ("read", ["read"], None),
    ("periphery", ["column", "control", "write_clock"], None),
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
    planned = [(corner, "pattern", ["pattern"], None) for corner in crossings() if corner["name"] in PATTERN_AT]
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
    (OUT / corner["name"] / f"{label}.log").write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    print(f"{datetime.datetime.now():%H:%M:%S} {corner['name']} {label}: exit {done.returncode} after {seconds:.0f} s", flush=True)
    record = {"corner": corner["name"], "label": label, "benches": benches, "samples": samples,
              "started": started.isoformat(timespec="seconds"), "seconds": seconds, "code": done.returncode,
              "lines": [line for line in (done.stdout + done.stderr).split("\n")
                        if line.startswith("row ") or "SIGNOFF ERROR" in line]}
    (OUT / corner["name"] / f"{label}.json").write_text(json.dumps(record, indent=1) + "\n")
    return record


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


def binds_elsewhere(row):
    """Where a row binds, when that is narrower than every corner at its own supply and temperature."""
    if "at" in row:
        points = [f"{value} V" if name == "vdd" else f"{' and '.join(map(str, value)) if isinstance(value, list) else value} C"
                  for name, value in row["at"].items()]
        return f"binds at {', '.join(points)}"
    if "corners" in row:
        return f"binds at {', '.join(row['corners'])} only"
    return ""


def list_table(header, lines, widths):
    text = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for line in [header] + lines:
        text.append(f"   * - {line[0]}")
        text += [f"     - {cell}" for cell in line[1:]]
    return text + [""]


def report(results, revision, wall):
    known = rows()
    corners = crossings()
    order = {corner["name"]: index for index, corner in enumerate(corners)}
    results = sorted(results, key=lambda result: (order[result["corner"]], result["label"]))
    first = min(datetime.datetime.fromisoformat(result["started"]) for result in results)
    samples = {label: count for label, _, count in GROUPS}
    text = [
        "Crossings",
        "=========",
        "",
        "The five corners of the specification pair slow devices with low supply and cold, and fast devices with "
        "high supply and heat. The supply range (1.5 to 1.95 V) and the temperature range (0 to 85 C) also allow "
        "the crossings below, and the kit's capacitors can sit at the other end from the transistors. Each block's "
        "shortest bench runs once at every crossing, outside CI, through the crossings configuration, which holds "
        "every row of the sign-off configuration and one of its own on the column bench. The whole-macro read runs "
        f"at every crossing and the pattern at {' and '.join(PATTERN_AT)}. The capacitor corners reach the MIM "
        "capacitors of the bitline loads (column_load) in the read and pattern benches, and the bench capacitors "
        "of the column and offset benches.",
        "",
        "Every row is held to its limit at each crossing. Some rows bind only at one point of the ranges "
        "(read_snm, write_trip and write_at_speed at 1.5 V, read_energy and pattern_tt at tt), and a figure outside "
        "such a limit at a crossing is listed apart, as a finding. The whole-macro benches simulate the extracted "
        "array, and the blocks are schematics with estimated wire loads.",
        "",
        f"This file is written by crossings/run.py (``make crossings``). The run started on {first:%Y-%m-%d %H:%M} "
        f"on commit {revision}, with {WORKERS} ngspice runs at a time, and took {wall / 60:.0f} minutes of wall time.",
        "",
        "Crossing points",
        "---------------",
        "",
    ]
    text += list_table(["Crossing", "Process", "Supply (V)", "Temperature (C)", "Resistors and capacitors"],
                       [[corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
                         corner.get("cap", "typical")] for corner in corners], [20, 15, 15, 20, 30])

    text += ["Runs", "----", "",
             f"The bitcell rows draw {samples['bitcell']} samples of 100 cells each and the offset rows "
             f"{samples['sense']} samples, so their sigma is a rough figure. The other benches run without mismatch.", ""]
    text += list_table(["Crossing", "Benches", "Started", "Wall time (s)", "Exit"],
                       [[result["corner"], " ".join(result["benches"]), result["started"].replace("T", " ")[:16],
                         f"{result['seconds']:.0f}", str(result["code"])] for result in results], [20, 35, 20, 12, 8])

    lines, missed, findings = [], [], []
    for result in results:
        table = read_table(OUT / result["corner"] / result["label"] / "spec" / "table.md")
        if not table and result["code"]:
            missed.append(f"{result['corner']}: signoff sim on {' '.join(result['benches'])} exited with {result['code']}")
        for entry in table:
            row = known.get(entry["Row"], {"name": entry["Row"]})
            status = entry["Status"]
            lines.append([result["corner"], row["name"], row.get("figure", "").split(".")[0], entry["Limit"], figure(entry), status])
            if status.startswith("met"):
                continue
            said = [line for line in result["lines"] if line.startswith(f"row {row['name']},")]
            account = said[0] if said else f"row {row['name']}, {status}"
            note = binds_elsewhere(row)
            if note:
                findings.append(f"{result['corner']} ({note}): ``{account}``")
            else:
                missed.append(f"{result['corner']}: ``{account}``")
        missed += [f"{result['corner']}: ``{line}``" for line in result["lines"] if "SIGNOFF ERROR" in line]
    text += ["Results", "-------", ""]
    text += list_table(["Crossing", "Row", "Bench", "Limit", "Figure, worst (range)", "Status"], lines, [16, 18, 12, 14, 26, 14])

    text += ["Failures", "--------", ""]
    if missed:
        text += ["Rows missed, or giving no value, where they bind (signoff's own account):", ""]
        text += [f"- {line}" for line in missed] + [""]
    else:
        text += ["Every row was met at every crossing where it binds.", ""]
    if findings:
        text += ["Figures outside the limit of a row that binds elsewhere:", ""]
        text += [f"- {line}" for line in findings] + [""]
    REPORT.write_text("\n".join(text).rstrip() + "\n")
    return len(missed)


def main(argv):
    OUT.mkdir(parents=True, exist_ok=True)
    if argv == ["--report"]:
        results = [json.loads(path.read_text()) for path in sorted(OUT.glob("*/*.json"))]
        if not results:
            print(f"no records under {OUT}: run make crossings first", file=sys.stderr)
            return 2
        summary = json.loads((OUT / "run.json").read_text())
        revision, wall = summary["commit"], summary["wall"]
    else:
        for old in OUT.glob("*/*.json"):
            old.unlink()
        revision = commit()
        begin = time.monotonic()
        with ThreadPoolExecutor(WORKERS) as pool:
            results = list(pool.map(run, jobs()))
        wall = time.monotonic() - begin
        (OUT / "run.json").write_text(json.dumps({"commit": revision, "wall": wall}) + "\n")
    missed = report(results, revision, wall)
    print(f"{REPORT.relative_to(ROOT)} written: {missed} rows missed where they bind, {wall / 60:.1f} minutes")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
