import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from mekta import usertiming as timing
from mekta.waveform import WaveformError

CASES = Path(__file__).parent / "cases"
NS = 1e-9
VDD = 1.8


def search(found, threshold, larger_passes=True):
    for _ in range(found.runs()):
        if found.done():
            break
        at = found.probe()
        if isinstance(at, list):
            found.record(at, [(value >= threshold) == larger_passes for value in at])
        else:
            found.record(at, (at >= threshold) == larger_passes)
    return found.result()


# bisection

def test_bisection_finds_a_known_threshold():
    found = timing.Bisection("setup", -0.64, 0.64, 0.02)
    assert found.runs() == 6
    assert 0.137 <= search(found, 0.137) <= 0.157


def test_bisection_with_the_passing_end_below():
    found = timing.Bisection("falling", 1.0, -1.0, 0.02)
    assert -0.32 <= search(found, -0.3, larger_passes=False) <= -0.3


@pytest.mark.parametrize("threshold", [-5.0, 5.0])
def test_bisection_that_never_brackets_fails(threshold):
    with pytest.raises(timing.SearchError, match="never bracketed"):
        search(timing.Bisection("hold", -0.64, 0.64, 0.02), threshold)


def test_unfinished_bisection_fails():
    with pytest.raises(timing.SearchError, match="still wider"):
        timing.Bisection("hold", -0.64, 0.64, 0.02).result()


# sweep over alike pins

def test_sweep_finds_a_known_threshold_in_two_runs():
    found = timing.Sweep("din hold", -0.32, 1.28, 8, 0.02)
    assert found.runs() == 2
    assert 0.437 <= search(found, 0.437) <= 0.457


def test_sweep_rotates_its_offsets():
    found = timing.Sweep("din setup", 0.0, 0.9, 8, 0.02)
    first = found.probe()
    found.record(first, [True] * 8)
    assert sorted(first) == pytest.approx([0.1 * step for step in range(1, 9)])
    found = timing.Sweep("din setup", 0.0, 0.9, 8, 0.02)
    found.round = 1
    assert found.probe()[0] == pytest.approx(0.2)


def test_sweep_keeps_the_offset_above_every_failure():
    found = timing.Sweep("din setup", 0.0, 0.9, 8, 0.02)
    offsets = found.probe()
    # a pass at 0.2 below a failure at 0.4 does not count
    found.record(offsets, [at >= 0.5 or abs(at - 0.2) < 1e-9 for at in offsets])
    assert found.passing == pytest.approx(0.5)
    assert found.failing == pytest.approx(0.4)


@pytest.mark.parametrize("threshold", [-5.0, 5.0])
def test_sweep_that_never_brackets_fails(threshold):
    with pytest.raises(timing.SearchError, match="never bracketed"):
        search(timing.Sweep("din hold", -0.32, 1.28, 8, 0.02), threshold)


# sources

def crossing(points, after):
    """The first time after `after` at which a pin's source passes half rail."""
    for (start, first), (stop, second) in zip(points, points[1:]):
        if first != second and start >= after:
            return (start + stop) / 2
    raise AssertionError("no move")


def test_setup_moves_before_the_edge_and_hold_after_it():
    run = timing.address_run({pin: 0.3 for pin in timing.ADDRESS}, {pin: -0.1 for pin in timing.ADDRESS})
    edges = run.edges()
    wave = run.wave("a2")
    assert crossing(wave, 0) == pytest.approx(edges[0] - 0.3)
    assert crossing(wave, edges[0]) == pytest.approx(edges[1] - 0.1)
    assert wave[0][1] == 0 and wave[2][1] == 1


def test_clock_phases():
    run = timing.clock_run(2.5, 0.7)
    edges = run.edges()
    assert edges[1] - edges[0] == pytest.approx(3.2)
    clock = run.clock()
    assert crossing(clock, edges[0]) == pytest.approx(edges[0] + 2.5)


def test_moves_that_overlap_fail():
    run = timing.address_run({pin: 0.3 for pin in timing.ADDRESS}, {pin: 2.95 for pin in timing.ADDRESS})
    with pytest.raises(timing.SearchError, match="within one edge"):
        run.wave("a0")


def test_a_clock_phase_shorter_than_its_edges_fails():
    with pytest.raises(timing.SearchError, match="too short"):
        timing.clock_run(0.2, 6.0).clock()


# tables and verdicts

def write_run(name, run, words, late=()):
    """A table of a run in which dout shows each cycle's word from 1 ns after its edge, or, for the
    cycles in late, from 0.1 ns after the cycle's end."""
    edges, ends = run.edges(), run.ends()
    starts = [ends[index] + 0.1 if index in late else edges[index] + 1.0 for index in range(len(words))]
    time = np.array(sorted({0.0, run.stop_ns(), *starts, *(start - 0.01 for start in starts)}))
    columns = [time * NS, np.zeros_like(time), np.full_like(time, VDD)]
    for bit in range(8):
        level = np.full_like(time, float(run.dout >> bit & 1))
        for start, value in zip(starts, words):
            level[time >= start] = float(value >> bit & 1)
        columns.append(level * VDD)
    path = CASES / name
    path.mkdir(exist_ok=True)
    names = ["time", "clk", "vdd"] + [f"dout{bit}" for bit in range(8)]
    rows = [" ".join(f"{value:.9e}" for value in row) for row in np.column_stack(columns)]
    (path / "run.dat").write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")
    return path


def judged(name, run, words, late=()):
    table = timing.read_run(write_run(name, run, words, late), run)
    return timing.cycle_words(table, run, VDD)


def address_case():
    return timing.address_run({pin: 0.1 for pin in timing.ADDRESS}, {pin: 0.1 for pin in timing.ADDRESS})


def test_address_run_that_reads_every_word_right_passes():
    found = judged("usertiming_address", address_case(), [0xFF, 0xFF, 0x00, 0x00])
    assert timing.address_verdict(found) == {pin: (True, True) for pin in timing.ADDRESS}


def test_address_pin_that_misses_setup_fails_alone():
    # a1 latched 0 in the first read: word 13
    found = judged("usertiming_address_a1", address_case(), [0xDD, 0xFF, 0x00, 0x00])
    assert timing.address_verdict(found) == {"a0": (True, True), "a1": (False, True), "a2": (True, True), "a3": (True, True)}


def test_address_reads_in_swapped_order_fail():
    found = judged("usertiming_address_swapped", address_case(), [0x00, 0x00, 0xFF, 0xFF])
    assert not any(setup or hold for setup, hold in timing.address_verdict(found).values())


def test_dout_that_settles_after_the_cycle_end_fails():
    found = judged("usertiming_address_late", address_case(), [0xFF, 0xFF, 0x00, 0x00], late=(2,))
    verdict = timing.address_verdict(found)
    assert not any(setup for setup, _ in verdict.values())
    assert all(hold for _, hold in verdict.values())


def test_mid_rail_dout_fails_the_cycle():
    found = [[1] * 8, [1] * 8, [0, 0, None, 0, 0, 0, 0, 0], [0] * 8]
    assert not any(setup for setup, _ in timing.address_verdict(found).values())


def test_enable_verdicts():
    run = timing.enable_run(0.2, 0.2)
    assert timing.enable_verdict(judged("usertiming_enable", run, [0x55, 0xAA, 0xAA, 0xAA])) == {"ce": (True, True)}
    # a read at the falling ce of the third cycle fails setup; a missed read in the second fails hold
    assert timing.enable_verdict(judged("usertiming_enable_read", run, [0x55, 0xAA, 0x66, 0x66])) == {"ce": (False, True)}
    assert timing.enable_verdict(judged("usertiming_enable_missed", run, [0x55, 0x55, 0x55, 0x55])) == {"ce": (True, False)}


def test_write_enable_verdicts():
    run = timing.write_enable_run(0.2, 0.2)
    right = [0x11, 0xDD, 0x44, 0x44, 0x88, 0xCC]
    assert timing.write_enable_verdict(judged("usertiming_we", run, right)) == {"we": (True, True)}
    # the first write taken as a read: dout shows word 2, and reads back its old code
    assert timing.write_enable_verdict(judged("usertiming_we_read", run, [0x22, 0x22] + right[2:])) == {"we": (False, True)}
    # the last read taken as a write: dout keeps the word before
    assert timing.write_enable_verdict(judged("usertiming_we_write", run, right[:5] + [0x88])) == {"we": (True, False)}


def test_data_verdict_is_bit_by_bit():
    run = timing.data_run([0.0] * 8, [0.5] * 8)
    # din3 missed setup in the second write (bit 3 of word 11 kept its old 0)
    found = judged("usertiming_din", run, [0x11, 0x11, 0x11, 0x11, 0x55, 0xAA ^ 0x08, 0x55, 0xAA])
    verdict = timing.data_verdict(found)
    assert verdict[3] == (False, True)
    assert all(passed == (True, True) for index, passed in enumerate(verdict) if index != 3)


def test_clock_verdict():
    run = timing.clock_run(3.0, 6.0)
    assert timing.clock_verdict(judged("usertiming_clock", run, [0x33, 0xCC, 0x55]))
    assert not timing.clock_verdict(judged("usertiming_clock_stale", run, [0x33, 0x33, 0x55]))


def test_missing_garbled_and_short_tables_fail():
    run = address_case()
    with pytest.raises(WaveformError, match="no such table"):
        timing.read_run(CASES / "usertiming_absent", run)
    path = write_run("usertiming_garbled", run, [0xFF, 0xFF, 0x00, 0x00])
    text = (path / "run.dat").read_text().split("\n")
    text[3] = text[3].replace("e", "x", 1)
    (path / "run.dat").write_text("\n".join(text))
    with pytest.raises(WaveformError, match="expected"):
        timing.read_run(path, run)
    path = write_run("usertiming_short", run, [0xFF, 0xFF, 0x00, 0x00])
    text = (path / "run.dat").read_text().split("\n")
    (path / "run.dat").write_text("\n".join(text[:-3]) + "\n")
    with pytest.raises(WaveformError, match="cut short"):
        timing.read_run(path, run)


# input capacitance

def test_pin_capacitance_takes_the_larger_level():
    found = {"c_ce_low": [5.8e-15], "c_ce_high": [6.1e-15]}
    assert timing.pin_capacitance(found, "ce") == pytest.approx(6.1)
    with pytest.raises(timing.SearchError, match="printed no c_ce_high"):
        timing.pin_capacitance({"c_ce_low": [5.8e-15]}, "ce")
    with pytest.raises(timing.SearchError, match="reads"):
        timing.pin_capacitance({"c_ce_low": [5.8e-15], "c_ce_high": [-6.1e-15]}, "ce")


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_capacitance_deck_recovers_known_capacitors():
    # a stand-in macro: 20 fF on ce, 7 fF on din5 and 0.5 fF on every other input
    ports = ["clk", *timing.PINS] + [f"dout{bit}" for bit in range(8)] + ["vdd", "vss"]
    lines = [".subckt mekta " + " ".join(ports)]
    lines += [f"c{pin} {pin} vss {'20f' if pin == 'ce' else '7f' if pin == 'din5' else '0.5f'}" for pin in timing.PINS]
    lines += [f"r{bit} dout{bit} vss 1meg" for bit in range(8)] + [".ends", ""]
    folder = CASES / "usertiming_capacitance"
    folder.mkdir(exist_ok=True)
    (folder / "macro.spice").write_text("\n".join(lines))
    deck = timing.capacitance_deck(Path("macro.spice"), VDD).split("\n")
    (folder / "deck.sp").write_text("\n".join([deck[0], ".param vdd=1.8", *deck[1:]]))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    from mekta.spice import figures

    found = figures(done.stdout)
    assert timing.pin_capacitance(found, "ce") == pytest.approx(20.0, rel=0.01)
    assert timing.pin_capacitance(found, "din5") == pytest.approx(7.0, rel=0.01)
    assert timing.pin_capacitance(found, "a3") == pytest.approx(0.5, rel=0.01)
