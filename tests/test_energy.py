import os
import numpy as np
import pytest

from mekta import energy, netlist
from mekta.waveform import read_table

from test_readout import CASES, NS, write_case

NETLIST = """* two-level netlist with a stack
.subckt inv a y vdd vss
XM1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM2 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
.subckt nor a b y vdd vss
XM1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM2 y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM3 top a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 $ stack, top
XM4 mid b top vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XM5 y b mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
.subckt top a b out vdd vss
x1 a b n vdd vss nor
x2 n out vdd vss inv
cwire n vss 4f
.ends
"""


def flat_case(name="energy_netlist.spice"):
    path = CASES / name
    path.write_text(NETLIST)
    return path


def test_stack_charge_goes_to_its_output():
    text, meters = netlist.metered(flat_case(), "top")
    # the three-high stack of the nor charges n, the inverter's pull-up charges out
    assert sorted(meters.values()) == ["n", "out"]
    assert "x1.xm3" in text and "x2.xm2" in text
    assert text.count(" vdd vdd_") == 2


def test_every_vdd_terminal_is_metered():
    text, meters = netlist.metered(flat_case(), "top")
    devices = [line.split() for line in text.split("\n") if line.startswith("x")]
    assert not any("vdd" in words[1:5] for words in devices)
    assert sum(words[1:5].count(f"vdd_{meter[1:]}") for words in devices for meter in meters) == 4 + 2


def test_unknown_element_fails():
    path = CASES / "energy_bad.spice"
    path.write_text(NETLIST.replace("cwire n vss 4f", "lwire n vss 1n"))
    with pytest.raises(netlist.NetlistError, match="lwire"):
        netlist.metered(path, "top")


def test_charges_of_known_currents_add_up_by_family():
    time = np.linspace(0, 10 * NS, 101)
    # 1 mA for 1 ns into bl0 and bl1, 3 mA for 1 ns into sae; the supply carries the sum out of its positive node
    pulse = np.where((time >= 2 * NS) & (time <= 3 * NS), 1e-3, 0.0)
    columns = {"vdd": np.full_like(time, 1.8), "i(vsupply)": -5 * pulse, "i(v.xmacro.vq0)": pulse,
               "i(v.xmacro.vq1)": pulse, "i(v.xmacro.vq2)": 3 * pulse}
    table = read_table(write_case("energy_meters.dat", ["time", *columns], np.column_stack([time, *columns.values()])))
    by_net, supply = energy.charges(table, {"vq0": "bl0", "vq1": "bl1", "vq2": "sae"}, 0, 10 * NS)
    assert by_net["sae"] == pytest.approx(3e-12, rel=0.02)
    assert supply == pytest.approx(5e-12, rel=0.02)
    lines = energy.ranking(by_net, 1.8)
    assert [(name, count) for name, count, _ in lines] == [("sae", 1), ("bl*", 2)]
    assert lines[1][2] == pytest.approx(1.8 * 2e-12, rel=0.02)


def test_wire_loads_and_their_energy():
    assert netlist.wire_loads(flat_case(), "top") == {"n": pytest.approx(4e-15)}
    time = np.linspace(0, 10 * NS, 11)
    # rises by 1.8 V, falls, then rises by 0.9 V
    level = np.array([0, 1.8, 1.8, 0, 0, 0.9, 0.9, 0.9, 0.9, 0.9, 0.9])
    table = read_table(write_case("energy_wire.dat", ["time", "xmacro.n"], np.column_stack([time, level])))
    assert energy.wire_energy(table, {"n": 4e-15}, 1.8, 0, 10 * NS) == pytest.approx(4e-15 * 2.7 * 1.8)
    assert energy.wire_energy(table, {"n": 4e-15}, 1.8, 4 * NS, 10 * NS) == pytest.approx(4e-15 * 0.9 * 1.8)


def _values(folder, name, lines, when):
    path = folder / "build" / "signoff" / name / "spec" / "values.csv"
    path.parent.mkdir(parents=True)
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    os.utime(path, (when, when))
    return path


def test_bench_differentials_ranges_by_corner_from_the_newest_run(tmp_path):
    _values(tmp_path, "old", ["differential,tt,300.0,mV,schematic"], 1000)
    _values(tmp_path, "new", ["differential,tt,230.5,mV,schematic", "differential,tt,227.0,mV,schematic",
                              "differential,sf,181.0,mV,schematic", "differential,sf,175.2,mV,schematic",
                              "access,tt,2.3,ns,schematic"], 2000)
    by_corner, where = energy.bench_differentials(tmp_path)
    assert by_corner == {"tt": (227.0, 230.5), "sf": (175.2, 181.0)}
    assert where.parts[2] == "new"


def test_bench_differentials_none_without_a_run(tmp_path):
    assert energy.bench_differentials(tmp_path) is None


def test_bench_differentials_garbled_value_fails(tmp_path):
    _values(tmp_path, "bad", ["differential,tt,lots,mV,schematic"], 1000)
    with pytest.raises(ValueError):
        energy.bench_differentials(tmp_path)


def test_bench_figure_worst_read_of_the_newest_run(tmp_path):
    _values(tmp_path, "old", ["read_energy,tt,1.5,pJ,schematic"], 1000)
    _values(tmp_path, "new", ["read_energy,tt,1.90,pJ,schematic", "read_energy,tt,1.96,pJ,schematic",
                              "read_energy,ss,2.5,pJ,schematic"], 2000)
    worst, where = energy.bench_figure(tmp_path)
    assert worst == pytest.approx(1.96)
    assert where.parts[2] == "new"
