#!/usr/bin/env python3
"""Searches the macro's setup and hold times, minimum clock high and low times and input capacitance at
tt, ss and ff, on the transistors with the extracted array, and writes timing/macro.toml (make timing)."""

import argparse
import concurrent.futures
import datetime
import subprocess
import sys
import threading
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT))

from mekta import spice, usertiming as timing  # noqa: E402
from mekta.runlog import check_log  # noqa: E402
from mekta.waveform import WaveformError  # noqa: E402

# A run passes when the macro does exactly what each cycle asks of it. At the end of every cycle,
# 0.2 ns before the next rising edge, every dout bit must sit below 20 % or above 80 % of vdd and show
# the word that the cycle reads, or the word that dout held before when the cycle writes or is disabled.
# Every word written must read back exactly in a later cycle. Address and data pins are judged bit by
# bit, since the word on dout tells which bit went wrong, and a word with a bit between the rails fails
# every address pin of its cycle. Times run between the midpoints of the source edges, ahead of the
# 1 kohm source resistance, and every figure is the passing end of its final bracket.

CORNERS = ["tt", "ss", "ff"]
RESOLUTION_NS = 0.02
# the pattern bench's step; a 0.1 ns step moved read access by 25 ps at tt
STEP_NS = 0.05

# brackets as (failing end, passing end) in ns; a figure outside its bracket fails the search
SETUP = (-0.64, 1.92)
HOLD = (-0.64, 1.92)
DATA_SETUP = (-1.28, 0.32)
DATA_HOLD = (-0.32, 1.28)
HIGH = (0.4, 5.52)
LOW = (0.3, 5.42)
# the setup and hold runs' clock phases must exceed the minimum ones by this much
PHASE_MARGIN_NS = 0.5

MACRO = ROOT / "spice" / "mekta.spice"
BUILD = ROOT / "build" / "timing"
OUTPUT = HERE / "macro.toml"
# set on the first failure, so that the other searches stop at their next run
STOP = threading.Event()


def simulate(run, corner, folder):
    """dout's bits at the end of each cycle of a run; a run that fails to simulate raises."""
    folder.mkdir(parents=True, exist_ok=True)
    source = folder / "timing.sp"
    source.write_text(timing.deck(run, MACRO, STEP_NS))
    spice.run(source, spice.corner(corner), folder, minutes=60)
    check_log(folder)
    table = timing.read_run(folder, run)
    return timing.cycle_words(table, run, spice.corner(corner)["vdd"])


class Chain:
    """One corner's searches that share runs, run one after another on one core."""

    def __init__(self, corner, kind):
        self.corner, self.kind = corner, kind
        self.folder = BUILD / corner / kind
        if kind == "address":
            self.searches = {(pin, side): timing.Bisection(f"{corner} {pin} {side}", *bracket, RESOLUTION_NS)
                             for pin in timing.ADDRESS for side, bracket in (("setup", SETUP), ("hold", HOLD))}
        elif kind in ("ce", "we"):
            self.searches = {(kind, side): timing.Bisection(f"{corner} {kind} {side}", *bracket, RESOLUTION_NS)
                             for side, bracket in (("setup", SETUP), ("hold", HOLD))}
        elif kind == "din":
            # din0 to din7 are searched together, one offset a pin in each run: their latches are the
            # same subcircuit on the one dclk net with the same wire loads, and differ only in the
            # column that their write driver pulls
            self.searches = {("din", side): timing.Sweep(f"{corner} din {side}", *bracket, len(timing.DATA), RESOLUTION_NS)
                             for side, bracket in (("setup", DATA_SETUP), ("hold", DATA_HOLD))}
        elif kind in ("high", "low"):
            self.searches = {("clock", kind): timing.Bisection(f"{corner} clock {kind}", *(HIGH if kind == "high" else LOW), RESOLUTION_NS)}
        self.count = max(search.runs() for search in self.searches.values())
        self.lines = []

    def step(self, index):
        probe = {key: search.probe() for key, search in self.searches.items()}
        if self.kind == "address":
            run = timing.address_run({pin: probe[pin, "setup"] for pin in timing.ADDRESS}, {pin: probe[pin, "hold"] for pin in timing.ADDRESS})
        elif self.kind == "ce":
            run = timing.enable_run(probe["ce", "setup"], probe["ce", "hold"])
        elif self.kind == "we":
            run = timing.write_enable_run(probe["we", "setup"], probe["we", "hold"])
        elif self.kind == "din":
            run = timing.data_run(probe["din", "setup"], probe["din", "hold"])
        elif self.kind == "high":
            run = timing.clock_run(probe["clock", "high"], timing.LOW_FOR_HIGH_NS)
        else:
            run = timing.clock_run(timing.HIGH_FOR_LOW_NS, probe["clock", "low"])
        found = simulate(run, self.corner, self.folder / f"run{index}")
        if self.kind == "address":
            verdicts = {(pin, side): passed[number] for pin, passed in timing.address_verdict(found).items()
                        for number, side in enumerate(("setup", "hold"))}
        elif self.kind == "ce":
            verdicts = dict(zip([("ce", "setup"), ("ce", "hold")], timing.enable_verdict(found)["ce"]))
        elif self.kind == "we":
            verdicts = dict(zip([("we", "setup"), ("we", "hold")], timing.write_enable_verdict(found)["we"]))
        elif self.kind == "din":
            per_pin = timing.data_verdict(found)
            verdicts = {("din", side): [passed[number] for passed in per_pin] for number, side in enumerate(("setup", "hold"))}
        else:
            verdicts = {("clock", self.kind): timing.clock_verdict(found)}
        for key, search in self.searches.items():
            if search.done():
                continue
            search.record(probe[key], verdicts[key])
            self.lines.append(f"{self.corner} {' '.join(key)} run {index}: {describe(probe[key], verdicts[key])}")

    def __call__(self):
        for index in range(self.count):
            if all(search.done() for search in self.searches.values()):
                break
            if STOP.is_set():
                raise timing.SearchError("stopped after a failure elsewhere")
            self.step(index)
        return {key: search.result() for key, search in self.searches.items()}


def describe(offset, passed):
    if isinstance(offset, list):
        return ", ".join(f"{at:+.4f} {'pass' if good else 'fail'}" for at, good in sorted(zip(offset, passed)))
    return f"{offset:+.4f} {'pass' if passed else 'fail'}"


def capacitance(corner):
    folder = BUILD / corner / "capacitance"
    folder.mkdir(parents=True, exist_ok=True)
    source = folder / "capacitance.sp"
    source.write_text(timing.capacitance_deck(MACRO, spice.corner(corner)["vdd"]))
    found = spice.run(source, spice.corner(corner), folder, minutes=60)
    return {pin: timing.pin_capacitance(found, pin) for pin in timing.PINS}


def stamp():
    commit = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", "spice", "mekta", "timing/search.py", "layout"],
                           cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    day = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    return f"make timing on {day}, commit {commit}" + (" with local changes" if dirty else "")


def table(values):
    return "{" + ", ".join(f"{corner} = {values[corner]:.2f}" for corner in CORNERS) + "}"


def write(figures, caps, run):
    lines = ["# written by timing/search.py (make timing); do not edit", f'run = "{run}"', "[clock]",
             f"high_ns = {table({corner: figures[corner]['clock', 'high'] for corner in CORNERS})}     # minimum clock high time",
             f"low_ns = {table({corner: figures[corner]['clock', 'low'] for corner in CORNERS})}      # minimum clock low time"]
    for number, pin in enumerate(timing.PINS):
        group = "din" if pin in timing.DATA else pin
        setup = table({corner: figures[corner][group, "setup"] for corner in CORNERS})
        hold = table({corner: figures[corner][group, "hold"] for corner in CORNERS})
        notes = ("     # against clk's rising edge; may be negative", "      # after clk's rising edge; may be negative") if not number else ("", "")
        lines += [f"[pin.{pin}]", f"setup_ns = {setup}{notes[0]}", f"hold_ns = {hold}{notes[1]}",
                  f"capacitance_ff = {table({corner: caps[corner][pin] for corner in CORNERS})}"]
    OUTPUT.write_text("\n".join(lines) + "\n")


def write_clock(figures, run):
    """Only the [clock] table, with a run line of its own; the pins keep the figures of their own run."""
    lines = OUTPUT.read_text().split("\n")
    start = lines.index("[clock]")
    lines[start + 1] = f"high_ns = {table({corner: figures[corner]['clock', 'high'] for corner in CORNERS})}     # minimum clock high time"
    lines[start + 2] = f"low_ns = {table({corner: figures[corner]['clock', 'low'] for corner in CORNERS})}      # minimum clock low time"
    lines = [line for line in lines if not line.startswith("clock_run = ")]
    lines.insert(start, f'clock_run = "{run}, clock only"')
    OUTPUT.write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=3, help="ngspice runs at once, one core each")
    parser.add_argument("--corner", action="append", choices=CORNERS, help="search these corners only, and write nothing")
    parser.add_argument("--clock", action="store_true", help="search the clock's high and low times only, and rewrite only those")
    arguments = parser.parse_args()
    corners = arguments.corner or CORNERS
    spice.extracted_cells()
    run = stamp()
    started = time.time()

    # the slow corner and the searches with the widest brackets go first, so that a failure shows early
    order = sorted(corners, key=["ss", "tt", "ff"].index)
    kinds = ("high", "low") if arguments.clock else ("high", "low", "din")
    chains = [Chain(corner, kind) for kind in kinds for corner in order]
    if not arguments.clock:
        chains += [Chain(corner, kind) for corner in order for kind in ("we", "address", "ce")]
    print(f"{sum(chain.count for chain in chains) + len(corners)} runs at most, {arguments.jobs} at a time", flush=True)
    figures = {corner: {} for corner in corners}
    caps, failures = {}, []
    with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
        jobs = {pool.submit(chain): chain for chain in chains}
        if not arguments.clock:
            jobs |= {pool.submit(capacitance, corner): corner for corner in corners}
        for job in concurrent.futures.as_completed(jobs):
            owner = jobs[job]
            try:
                found = job.result()
            except Exception as error:
                STOP.set()
                failures.append(f"{owner.corner} {owner.kind}" if isinstance(owner, Chain) else f"{owner} capacitance")
                print(f"failed: {failures[-1]}: {error}", flush=True)
                continue
            if isinstance(owner, Chain):
                print("\n".join(owner.lines), flush=True)
                figures[owner.corner] |= found
            else:
                caps[owner] = found
            print(f"done: {owner.corner + ' ' + owner.kind if isinstance(owner, Chain) else owner + ' capacitance'} "
                  f"after {time.time() - started:.0f} s", flush=True)

    for corner in corners:
        if failures:
            break
        found = figures[corner]
        for side, least in (("high", found["clock", "high"]), ("low", found["clock", "low"])):
            if timing.HALF_PERIOD_NS < least + PHASE_MARGIN_NS:
                failures.append(f"{corner}: the setup and hold runs' clock {side} of {timing.HALF_PERIOD_NS} ns is within "
                                f"{PHASE_MARGIN_NS} ns of the minimum, {least:.2f} ns")
    for corner in corners:
        if corner in figures and figures[corner]:
            print(f"{corner}: " + ", ".join(f"{' '.join(key)} {value:+.3f}" for key, value in sorted(figures[corner].items())))
        if corner in caps:
            print(f"{corner} capacitance (fF): " + ", ".join(f"{pin} {value:.2f}" for pin, value in caps[corner].items()))
    print(f"{time.time() - started:.0f} s on {arguments.jobs} cores")
    if failures:
        print("make timing failed: " + "; ".join(failures), file=sys.stderr)
        return 1
    if arguments.corner:
        print("some corners only, so timing/macro.toml is left as it was")
        return 0
    if arguments.clock:
        write_clock(figures, run)
        print(f"wrote the clock times of {OUTPUT.relative_to(ROOT)} ({run})")
        return 0
    write(figures, caps, run)
    print(f"wrote {OUTPUT.relative_to(ROOT)} ({run})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
