import math

import numpy as np
import pytest

from mekta import budget, model, readout, sequence
from mekta.waveform import WaveformError

from test_read_mc import SPLITS, VDD, monte_carlo_case, write
from test_readout import CASES, NS

# known read chain: rbl falls 1.0 V at 3 x 20 uA on 30 fF in 0.5 ns, so access is 0.3 + 0.4 + 0.5 + 0.5 + 0.1 + 0.2 ns
KNOWN = {"vdd": 1.8, "replicas": 3, "t_pre": 0.3e-9, "t_wl": 0.4e-9, "t_sae": 0.5e-9, "sense_time": 0.1e-9,
         "t_out": 0.2e-9, "i_cell": 20e-6, "bl": 50e-15, "rbl": 30e-15, "v_trip": 0.8, "dv": 0.2, "wl": 50e-15,
         "rwl": 20e-15, "pre_b": 20e-15, "iso": 20e-15, "sae": 10e-15, "wl_en": 10e-15, "clk_int": 20e-15,
         "sense": 10e-15, "dout": 10e-15, "t_capture": 0.5e-9}


def known_energy(rises):
    vdd = KNOWN["vdd"]
    lines = sum(KNOWN[name] for name in ("wl", "rwl", "pre_b", "iso", "sae", "wl_en", "clk_int"))
    return (vdd * (8 * KNOWN["bl"] * KNOWN["dv"] + KNOWN["rbl"] * (vdd - KNOWN["v_trip"]))
            + vdd ** 2 * (lines + 8 * KNOWN["sense"] + rises * KNOWN["dout"]))


def parameter_case(name, values=KNOWN, text=None):
    path = CASES / name
    if text is None:
        model.write_parameters(path, values)
    else:
        path.write_text(text)
    return path


def test_sense_time_known_answer():
    # tau 100 ps, ln(1.8 / 0.18) = ln 10
    assert budget.sense_time(10e-15, 100e-6, 1.8, 0.18) == pytest.approx(100e-12 * math.log(10))
    with pytest.raises(ValueError):
        budget.sense_time(10e-15, 100e-6, 1.8, 2.0)


def test_access_error_both_ways():
    assert model.access_error_pct(2.0, 2.5) == pytest.approx(20.0)
    assert model.access_error_pct(2.5, 2.0) == pytest.approx(25.0)
    with pytest.raises(ValueError):
        model.access_error_pct(2.0, 0.0)


def test_parameters_take_the_budget_equations():
    corner = {"name": "tt", "vdd": 1.8}
    figures = {name: value for name, value in KNOWN.items() if name not in ("vdd", "replicas", "dv", "sense_time")}
    figures |= {"t_w": 100e-12, "c_node": 10e-15, "gm": 100e-6}
    values = model.parameters(corner, figures, 3)
    # 1.0 V x 30 fF / (3 x 50 fF) tracked, 20 uA x 100 ps / 50 fF untracked
    assert values["dv"] == pytest.approx(0.2 + 0.04)
    assert values["sense_time"] == pytest.approx(100e-12 * math.log(1.8 / 0.24))
    assert list(values) == model.PARAMETERS


def test_parameter_file_must_be_whole():
    with pytest.raises(model.ModelError, match="t_out"):
        model.write_parameters(CASES / "model_parameters_unused", {k: v for k, v in KNOWN.items() if k != "t_out"})
    with pytest.raises(model.ModelError, match="dv"):
        model.write_parameters(CASES / "model_parameters_unused", KNOWN | {"dv": float("nan")})


def test_model_known_answer(tmp_path):
    found = model.run_model(tmp_path, parameter_case("model_parameters_known"))
    assert found["access_ns"] == pytest.approx([2.0, 2.0], abs=1e-3)
    assert found["dv_mv"] == pytest.approx([200.0, 200.0])
    # every bit of dout changes in each read, so four rise
    assert found["energy_pj"] == pytest.approx([known_energy(4) * 1e12] * 2, abs=1e-4)


def test_model_slower_replica(tmp_path):
    found = model.run_model(tmp_path, parameter_case("model_parameters_one_replica", KNOWN | {"replicas": 1}))
    assert found["access_ns"] == pytest.approx([3.0, 3.0], abs=1e-3)


def test_model_fails_on_missing_parameter(tmp_path):
    text = "".join(f"{name} = {value:g}\n" for name, value in KNOWN.items() if name != "rbl")
    with pytest.raises(model.ModelError, match="rbl"):
        model.run_model(tmp_path, parameter_case("model_parameters_missing", text=text))


def test_model_fails_on_garbled_line(tmp_path):
    text = "".join(f"{name} = {value:g}\n" for name, value in KNOWN.items()) + "t_out 0.2e-9\n"
    with pytest.raises(model.ModelError, match="not a known"):
        model.run_model(tmp_path, parameter_case("model_parameters_garbled", text=text))


def test_model_output_must_be_figures():
    with pytest.raises(model.ModelError, match="not a figure"):
        model.model_figures("access_ns = 2.0\nWARNING: something\n")
    with pytest.raises(model.ModelError, match="energy_pj"):
        model.model_figures("access_ns = 2.0\ndv_mv = 200\nread_errors = 0\n")


def model_read_case(name, delays_ns, current=-1e-4):
    """The read_mc case with dout bit b of both reads crossing at the edge plus delays_ns[b], and a steady supply current."""
    folder = monte_carlo_case(name, SPLITS)
    lines = (folder / "read_mc.dat").read_text().split("\n")
    names = lines[0].split()
    rows = np.loadtxt(folder / "read_mc.dat", skiprows=1)
    time = rows[:, 0]
    cycles = sequence.monte_carlo_cycles()
    edges = [sequence.edge_ns(index) for index in range(len(cycles))]
    marks = [at + delay + offset for at in edges for delay in delays_ns for offset in (-0.01, 0.0, 0.01)]
    fine = np.unique(np.concatenate([time / NS, marks])) * NS
    columns = {column: np.interp(fine, time, rows[:, index]) for index, column in enumerate(names) if column != "time"}
    words = sequence.expected(cycles, sequence.checkerboard_words())
    before = sequence.MONTE_CARLO_DOUT
    for bit, (column, delay) in enumerate(zip(readout.DOUT, delays_ns)):
        level = np.full_like(fine, (before >> bit & 1) * VDD)
        for at, word in zip(edges, words):
            step = np.clip((fine - (at + delay - 0.01) * NS) / (0.02 * NS), 0, 1)
            level = level + step * ((word >> bit & 1) * VDD - level)
        columns[column] = level
    columns["i(vsupply)"] = np.full_like(fine, current)
    write(folder / "model_read.dat", ["time", *columns], np.column_stack([fine, *columns.values()]))
    (folder / "read_mc.dat").unlink()
    return folder


def test_transistor_read_takes_the_slowest_output():
    delays = [2.0, 2.1, 2.2, 2.45, 2.3, 2.0, 2.1, 2.2]
    figures = readout.post_model_read(model_read_case("model_read_outputs", delays))
    assert figures["access_ns"] == pytest.approx([2.45, 2.45], abs=0.01)
    assert figures["dv_sense_mv"] == pytest.approx(SPLITS[0] + SPLITS[1], abs=0.01)
    # 100 uA from 1.5 V over a 20 ns cycle
    assert figures["energy_pj"] == pytest.approx([3.0, 3.0], rel=1e-3)
    assert figures["bit_errors"] == 0


def test_transistor_read_slowest_output_in_either_place():
    delays = [2.45, 2.1, 2.2, 2.0, 2.3, 2.0, 2.1, 2.2]
    assert readout.post_model_read(model_read_case("model_read_first", delays))["access_ns"] == pytest.approx([2.45, 2.45], abs=0.01)


def test_transistor_read_needs_its_table():
    folder = model_read_case("model_read_missing", [2.0] * 8)
    (folder / "model_read.dat").unlink()
    with pytest.raises(WaveformError):
        readout.post_model_read(folder)
