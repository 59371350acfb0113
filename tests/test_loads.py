import pytest

from mekta import loads
from mekta.waveform import WaveformError

from test_readout import CASES

VDD = 1.8
CONTROLS = {"pre_b": VDD, "iso": 9.1e-9, "sae": 1.0e-8, "wen": 4.7e-9, "wl_en": 2.2e-8, "rwl": 1.5e-9,
            **{f"wl{row}": 1.0e-9 for row in range(16)}}
# bitlines from 40 to 47 fF, so that their mean is 43.5 fF
BITLINES = {f"bl{bit}": 40.0 + bit for bit in range(8)} | {f"blb{bit}": 47.0 - bit for bit in range(8)}


def log_text(capacitances, controls=None, vdd=VDD):
    """A run log as the replica_load deck prints it."""
    lines = ["Note: Compatibility modes selected: hs a", "", "Using KLU as Direct Linear Solver", "No. of Data Rows : 1",
             f"state vdd {vdd:g}"]
    lines += [f"state {net} {level:.6G}" for net, level in (controls or CONTROLS).items()]
    for line, value in capacitances.items():
        lines += ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "No. of Data Rows : 1", f"capacitance {line} {value:g}"]
    return "\n".join(lines + ["Note: Simulation executed from .control section", ""])


def load_case(name, text):
    folder = CASES / name
    folder.mkdir(exist_ok=True)
    (folder / "run.log").write_text(text)
    return folder


def test_known_mismatch():
    figures = loads.post_replica_load(load_case("loads_known", log_text(BITLINES | {"rbl": 44.805})))
    assert figures["c_mean_ff"] == pytest.approx(43.5)
    assert figures["rbl_mismatch_pct"] == pytest.approx(3.0)
    assert figures["c_rbl_ff"] == pytest.approx(44.805)
    assert figures["c_bitline_ff"][0] == pytest.approx(40.0)
    assert figures["c_bitline_ff"][8] == pytest.approx(47.0)


def test_light_replica_reads_negative_in_either_order():
    # the lines printed in reverse order, with rbl first, give the same figure
    reverse = dict(reversed(list((BITLINES | {"rbl": 29.0}).items())))
    figures = loads.post_replica_load(load_case("loads_reverse", log_text(reverse)))
    assert figures["rbl_mismatch_pct"] == pytest.approx(100 * (29.0 / 43.5 - 1))
    assert figures["rbl_mismatch_pct"] < -33


def test_precharge_left_on_fails():
    controls = CONTROLS | {"pre_b": 0.02}
    with pytest.raises(WaveformError, match="pre_b at 0.02"):
        loads.post_replica_load(load_case("loads_precharge", log_text(BITLINES | {"rbl": 43.5}, controls)))


def test_wordline_on_fails():
    controls = CONTROLS | {"wl7": 1.79}
    with pytest.raises(WaveformError, match="wl7"):
        loads.post_replica_load(load_case("loads_wordline", log_text(BITLINES | {"rbl": 43.5}, controls)))


def test_missing_line_fails():
    lines = {line: value for line, value in BITLINES.items() if line != "blb3"} | {"rbl": 43.5}
    with pytest.raises(WaveformError, match="no capacitance for blb3"):
        loads.post_replica_load(load_case("loads_missing", log_text(lines)))


def test_truncated_log_fails():
    text = log_text(BITLINES | {"rbl": 43.5})
    with pytest.raises(WaveformError, match="no capacitance for .*rbl"):
        loads.post_replica_load(load_case("loads_truncated", text[:text.index("capacitance bl5")]))
    with pytest.raises(WaveformError, match="no operating point for"):
        loads.post_replica_load(load_case("loads_no_state", text[text.index("Doing analysis"):]))


def test_garbled_line_fails():
    text = log_text(BITLINES | {"rbl": 43.5}).replace("capacitance bl2 42", "capacitance bl2 4.2e+0x1")
    with pytest.raises(WaveformError, match="cannot read"):
        loads.post_replica_load(load_case("loads_garbled", text))


def test_line_on_no_node_fails():
    # a source on a node that the macro does not hold sees no load
    with pytest.raises(WaveformError, match="almost no load: rbl"):
        loads.post_replica_load(load_case("loads_dangling", log_text(BITLINES | {"rbl": 1e-12})))


def test_line_given_twice_fails():
    text = log_text(BITLINES | {"rbl": 43.5}) + "capacitance rbl 43.5\n"
    with pytest.raises(WaveformError, match="twice"):
        loads.post_replica_load(load_case("loads_twice", text))


def test_missing_log_fails():
    with pytest.raises(WaveformError, match="no run log"):
        loads.post_replica_load(CASES / "loads_absent")


def test_simulator_error_fails():
    # a probe on a net that the macro lacks leaves an error and a state line without a number
    text = log_text(BITLINES | {"rbl": 43.5}).replace("state iso 9.1E-09", 'Error: RHS "v(xmacro.iso)" invalid\nstate iso')
    with pytest.raises(WaveformError, match="RHS"):
        loads.post_replica_load(load_case("loads_error", text))
    with pytest.raises(WaveformError, match="cannot read 'state iso'"):
        loads.post_replica_load(load_case("loads_no_number", text.replace('Error: RHS "v(xmacro.iso)" invalid\n', "")))


def test_middle_lines():
    middle = {"bl3": 43.0, "blb3": 44.0, "rbl": 44.2}
    figures = loads.post_middle_lines(load_case("loads_middle", log_text(middle)))
    assert figures["c_mean_ff"] == pytest.approx(43.5)
    assert figures["c_rbl_ff"] == pytest.approx(44.2)
    with pytest.raises(WaveformError, match="no capacitance for blb3"):
        loads.post_middle_lines(load_case("loads_middle_missing", log_text({"bl3": 43.0, "rbl": 44.2})))
    with pytest.raises(WaveformError, match="almost no load: rbl"):
        loads.post_middle_lines(load_case("loads_middle_empty", log_text(middle | {"rbl": 0.2})))
