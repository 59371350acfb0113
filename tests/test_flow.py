import json
import shutil
from pathlib import Path

import pytest

from mekta.flow import FlowError, constraints, figures, macro_timing

CASES = Path(__file__).resolve().parent / "cases"

PINS = ["a0", "a1", "a2", "a3", "ce", "we"] + [f"din{bit}" for bit in range(8)]


def corners(tt, ss, ff):
    return f"{{tt = {tt}, ss = {ss}, ff = {ff}}}"


def write_macro(name, pins=PINS, setup=(0.6, 0.6, 0.6), hold=(0.4, 0.4, 0.4), capacitance=(6, 6, 6),
                high=(5.0, 5.0, 5.0), low=(3.0, 3.0, 3.0)):
    lines = ['run = "typed by tests/test_flow.py"', "[clock]", f"high_ns = {corners(*high)}",
             f"low_ns = {corners(*low)}"]
    for pin in pins:
        lines += [f"[pin.{pin}]", f"setup_ns = {corners(*setup)}", f"hold_ns = {corners(*hold)}",
                  f"capacitance_ff = {corners(*capacitance)}"]
    path = CASES / f"{name}.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def write_logs(name, finish, route):
    folder = CASES / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir()
    if finish is not None:
        (folder / "6_report.json").write_text(finish if isinstance(finish, str) else json.dumps(finish, indent=2))
    if route is not None:
        (folder / "5_2_route.json").write_text(route if isinstance(route, str) else json.dumps(route, indent=2))
    return folder


FINISH = {"finish__timing__setup__ws": 1.38752, "finish__timing__hold__ws": 0.185032,
          "finish__design__instance__count__stdcell": 427}
ROUTE = {"detailedroute__route__drc_errors__iter:0": 120, "detailedroute__route__drc_errors": 0,
         "detailedroute__antenna__violating__nets": 0}


def test_macro_worst_corner_either_order():
    for name, setup, hold in (("flow_macro_rising", (0.2, 0.9, 0.5), (0.1, 0.3, 1.2)),
                              ("flow_macro_falling", (0.9, 0.5, 0.2), (1.2, 0.3, 0.1))):
        timing = macro_timing(write_macro(name, setup=setup, hold=hold))
        assert timing["pins"]["a2"]["setup_ns"] == 0.9
        assert timing["pins"]["din5"]["hold_ns"] == 1.2


def test_macro_constraints_signs_and_units():
    timing = macro_timing(write_macro("flow_macro_provisional"))
    sdc = constraints(timing).splitlines()
    assert "set_output_delay -clock clk -max 0.600 [get_ports a0]" in sdc
    assert "set_output_delay -clock clk -min -0.400 [get_ports a0]" in sdc
    assert "set_load 0.0060 [get_ports din7]" in sdc
    assert "create_clock -name clk -period 20.0 [get_ports clk]" in sdc
    assert "set_timing_derate -early 0.95" in sdc
    assert "set_timing_derate -late 1.05" in sdc


def test_macro_negative_hold_gives_positive_min_delay():
    timing = macro_timing(write_macro("flow_macro_negative", hold=(-0.3, -0.2, -0.5)))
    assert "set_output_delay -clock clk -min 0.200 [get_ports ce]" in constraints(timing).splitlines()


def test_macro_clock_phase_too_long():
    timing = macro_timing(write_macro("flow_macro_phase", high=(5.0, 10.5, 5.0)))
    with pytest.raises(FlowError):
        constraints(timing)


def test_macro_missing_pin():
    with pytest.raises(FlowError):
        macro_timing(write_macro("flow_macro_no_din3", pins=[pin for pin in PINS if pin != "din3"]))


def test_macro_missing_corner():
    path = CASES / "flow_macro_no_ff.toml"
    path.write_text(write_macro("flow_macro_no_ff").read_text().replace(", ff = 6", ""))
    with pytest.raises(FlowError):
        macro_timing(path)


def test_macro_garbled():
    path = CASES / "flow_macro_garbled.toml"
    path.write_text("[clock]\nhigh_ns = {tt = 5.0, ss = \n")
    with pytest.raises(FlowError):
        macro_timing(path)
    with pytest.raises(FlowError):
        macro_timing(CASES / "flow_macro_absent.toml")


def test_figures_known():
    assert figures(write_logs("flow_clean", FINISH, ROUTE)) == {
        "setup_slack_ns": 1.38752, "hold_slack_ns": 0.185032, "route_violations": 0}


def test_figures_violations_and_negative_slack():
    finish = dict(FINISH, **{"finish__timing__hold__ws": -0.042})
    route = dict(ROUTE, **{"detailedroute__route__drc_errors": 3,
                           "detailedroute__antenna__violating__nets": 2})
    result = figures(write_logs("flow_violations", finish, route))
    assert result["hold_slack_ns"] == -0.042
    assert result["setup_slack_ns"] == 1.38752
    assert result["route_violations"] == 5


@pytest.mark.parametrize("name, finish, route", [
    ("flow_no_finish", None, ROUTE),
    ("flow_no_route", FINISH, None),
    ("flow_no_hold", {"finish__timing__setup__ws": 1.0}, ROUTE),
    ("flow_no_antenna", FINISH, {"detailedroute__route__drc_errors": 0}),
    ("flow_text_slack", dict(FINISH, **{"finish__timing__setup__ws": "N/A"}), ROUTE),
    ("flow_truncated", '{"finish__timing__setup__ws": 1.3, "finish__tim', ROUTE),
])
def test_figures_fail(name, finish, route):
    with pytest.raises(FlowError):
        figures(write_logs(name, finish, route))
