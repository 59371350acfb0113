from pathlib import Path

import pytest

from mekta import spice

from test_readout import CASES


def kit_case(monkeypatch, run):
    folder = CASES / "kit"
    folder.mkdir(exist_ok=True)
    (folder / "header.spice").write_text("* tt\n.param vdd=1.8\n")
    (folder / "cells.spice").write_text(".subckt control clk vdd vss\n.ends\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "cells.spice"))
    return spice.Kit.from_environment(run)


def test_kit_stands_for_schematics_and_extraction(monkeypatch, tmp_path):
    kit = kit_case(monkeypatch, tmp_path)
    text = spice.deck_text(spice.ROOT / "budget" / "capacitance.sp", {"name": "tt"}, kit=kit)
    includes = [line.split()[1] for line in text.split("\n") if line.lower().startswith(".include")]
    assert includes == [str(kit.header), str(kit.netlist), str(kit.top)]
    top = kit.top.read_text()
    assert ".subckt mekta" in top
    # only the level above the listed blocks stays included
    kept = [line.split()[1] for line in top.split("\n") if line.lower().startswith(".include")]
    assert [Path(name).name for name in kept] == ["sense_amp.spice"]


def test_kit_keeps_other_files(monkeypatch, tmp_path):
    kit = kit_case(monkeypatch, tmp_path)
    assert kit.include(spice.ROOT / "spice" / "control.spice") is None
    assert kit.include(spice.EXTRACTED_ARRAY) is None
    assert kit.include(spice.ROOT / "spice" / "sense_amp.spice") == f".include {spice.ROOT / 'spice' / 'sense_amp.spice'}"
    assert kit.include(CASES / "kit" / "header.spice") == f".include {(CASES / 'kit' / 'header.spice').resolve()}"


def test_kit_needs_both_files(monkeypatch, tmp_path):
    kit_case(monkeypatch, tmp_path)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "kit" / "absent.spice"))
    with pytest.raises(spice.SimulationError, match="SIGNOFF_NETLIST"):
        spice.Kit.from_environment(tmp_path)


def test_given_parameters_follow_the_defaults():
    text = spice.deck_text(spice.ROOT / "budget" / "detector.sp", spice.corner("tt"), params={"c_rbl": "20f"}, first=[])
    lines = text.split("\n")
    default = max(index for index, line in enumerate(lines) if "c_rbl=30f" in line)
    given = lines.index(".param c_rbl=20f")
    assert default < given < lines.index(".end")


def test_corner_from_signoff(monkeypatch):
    for name, value in {"SIGNOFF_CORNER": "ss", "SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "1.5", "SIGNOFF_TEMP": "0",
                        "SIGNOFF_RES": "high", "SIGNOFF_CAP": "high"}.items():
        monkeypatch.setenv(name, value)
    assert spice.environment_corner() == {"name": "ss", "process": "ss", "vdd": 1.5, "temp": 0.0, "res": "high", "cap": "high"}
    monkeypatch.setenv("SIGNOFF_VDD", "high")
    with pytest.raises(spice.SimulationError):
        spice.environment_corner()


def test_drawn_blocks_are_the_configuration_layouts():
    drawn = spice.drawn_cells()
    assert "array" in drawn and "decoder" in drawn and "sense_latch" in drawn
    assert "control" not in drawn and "sense_amp" not in drawn
