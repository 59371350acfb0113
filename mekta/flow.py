"""OpenROAD flow on the March C- controller, with the macro's pin timing as its port constraints."""

import argparse
import json
import os
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PERIOD_NS = 20.0
DERATE = 0.05
CORNERS = ("tt", "ss", "ff")
ADDRESS_PINS = ("a0", "a1", "a2", "a3", "ce", "we")
DATA_PINS = tuple(f"din{bit}" for bit in range(8))

# dout: the specification's access limit, which the access row holds at every corner, is the latest
# arrival; it is taken to change as early as the read's own edge, a bound below every corner's access
DOUT_MAX_NS = 6.0
DOUT_MIN_NS = 0.0

# host side, a fifth of the period
HOST_DELAY_NS = 4.0
HOST_LOAD_PF = 0.01
DRIVING_CELL = "sky130_fd_sc_hd__inv_2"


class FlowError(Exception):
    pass


def worst(table, name, pick):
    values = []
    for corner in CORNERS:
        value = table.get(corner)
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise FlowError(f"{name} has no number at corner {corner}")
        values.append(float(value))
    return pick(values)


def macro_timing(path):
    """Worst setup, hold and pin capacitance of each macro input over the corners, and the clock's shortest phases."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise FlowError(f"cannot read {path}: {error}") from error

    clock = data.get("clock", {})
    pins = data.get("pin", {})
    timing = {
        "high_ns": worst(clock.get("high_ns", {}), "clock.high_ns", max),
        "low_ns": worst(clock.get("low_ns", {}), "clock.low_ns", max),
        "pins": {},
    }
    for pin in ADDRESS_PINS + DATA_PINS:
        if pin not in pins:
            raise FlowError(f"{path} has no pin.{pin}")
        entry = pins[pin]
        timing["pins"][pin] = {
            "setup_ns": worst(entry.get("setup_ns", {}), f"pin.{pin}.setup_ns", max),
            "hold_ns": worst(entry.get("hold_ns", {}), f"pin.{pin}.hold_ns", max),
            "capacitance_ff": worst(entry.get("capacitance_ff", {}), f"pin.{pin}.capacitance_ff", max),
        }
    return timing


def constraints(timing):
    half = PERIOD_NS / 2
    if timing["high_ns"] > half or timing["low_ns"] > half:
        raise FlowError(f"the macro needs {timing['high_ns']} ns high and {timing['low_ns']} ns low, "
                        f"more than half of the {PERIOD_NS} ns period")

    lines = [
        "current_design mbist",
        f"create_clock -name clk -period {PERIOD_NS} [get_ports clk]",
        "set_timing_derate -early " + f"{1 - DERATE:.2f}",
        "set_timing_derate -late " + f"{1 + DERATE:.2f}",
        "",
        "# macro inputs, against the macro's rising edge",
    ]
    for pin, entry in timing["pins"].items():
        lines.append(f"set_output_delay -clock clk -max {entry['setup_ns']:.3f} [get_ports {pin}]")
        lines.append(f"set_output_delay -clock clk -min {-entry['hold_ns']:.3f} [get_ports {pin}]")
        lines.append(f"set_load {entry['capacitance_ff'] / 1000:.4f} [get_ports {pin}]")

    lines += [
        "",
        "# macro outputs",
        "set dout [get_ports {dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7}]",
        f"set_input_delay -clock clk -max {DOUT_MAX_NS} $dout",
        f"set_input_delay -clock clk -min {DOUT_MIN_NS} $dout",
        "",
        "# host",
        "set host_inputs [get_ports {rst_n start}]",
        "set host_outputs [get_ports {done fail fail_address* fail_bit*}]",
        f"set_input_delay -clock clk -max {HOST_DELAY_NS} $host_inputs",
        "set_input_delay -clock clk -min 0 $host_inputs",
        f"set_output_delay -clock clk -max {HOST_DELAY_NS} $host_outputs",
        "set_output_delay -clock clk -min 0 $host_outputs",
        f"set_load {HOST_LOAD_PF} $host_outputs",
        f"set_driving_cell -lib_cell {DRIVING_CELL} [all_inputs -no_clocks]",
        "",
    ]
    return "\n".join(lines)


def metric(metrics, key, source):
    if key not in metrics:
        raise FlowError(f"{source} has no {key}")
    value = metrics[key]
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise FlowError(f"{source}: {key} is {value!r}, not a number")
    return value


def read_metrics(path):
    try:
        with open(path) as handle:
            data = json.load(handle)
    except (OSError, ValueError) as error:
        raise FlowError(f"cannot read {path}: {error}") from error
    if not isinstance(data, dict):
        raise FlowError(f"{path} is not a table of metrics")
    return data


def figures(logs):
    """Slack and routing figures of the routed design, from the flow's own metrics."""
    logs = Path(logs)
    finish = read_metrics(logs / "6_report.json")
    route = read_metrics(logs / "5_2_route.json")

    # the finish report times both corners in one session, so its worst slack is over slow and fast
    setup = metric(finish, "finish__timing__setup__ws", "6_report.json")
    hold = metric(finish, "finish__timing__hold__ws", "6_report.json")
    drc = metric(route, "detailedroute__route__drc_errors", "5_2_route.json")
    antenna = metric(route, "detailedroute__antenna__violating__nets", "5_2_route.json")
    if drc < 0 or antenna < 0:
        raise FlowError("5_2_route.json has a negative violation count")

    return {
        "setup_slack_ns": float(setup),
        "hold_slack_ns": float(hold),
        "route_violations": int(drc) + int(antenna),
    }


def flow(work, cores):
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    (work / "mbist.sdc").write_text(constraints(macro_timing(ROOT / "timing" / "macro.toml")))

    flow_home = os.environ.get("FLOW_HOME") or "/opt/orfs/flow"
    if not Path(flow_home, "Makefile").is_file():
        raise FlowError(f"no flow at {flow_home}")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")

    environment = dict(os.environ, FLOW_HOME=flow_home, TMPDIR="/tmp", MEKTA_ROOT=str(ROOT),
                       MEKTA_FLOW=str(work))
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
               f"WORK_HOME={work}", f"NUM_CORES={cores}", "finish"]
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, env=environment, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"the flow stopped with status {result.returncode}; see {work / 'flow.log'}")
    return work / "logs" / "sky130hd" / "mbist" / "base"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    parser.add_argument("--cores", type=int, default=int(os.environ.get("NUM_CORES", "2")))
    parser.add_argument("--logs", help="read the figures of a finished run from this folder")
    parser.add_argument("--sdc", action="store_true", help="print the constraints and stop")
    arguments = parser.parse_args()

    try:
        if arguments.sdc:
            print(constraints(macro_timing(ROOT / "timing" / "macro.toml")))
            return 0
        logs = arguments.logs or flow(arguments.work, arguments.cores)
        results = figures(logs)
        area = read_metrics(Path(logs) / "6_report.json")
        print(f"cells {area.get('finish__design__instance__count__stdcell')}, "
              f"area {area.get('finish__design__instance__area__stdcell')} um2")
        for name, value in results.items():
            print(f"{name} = {value}")
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
