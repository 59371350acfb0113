"""The real-number model's parameters from block simulations at one corner, the model run in Icarus, and the
transistor read beside it (python3 -m mekta.model blocks|compare, the command benches model_blocks and model)."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from . import budget, readout, spice
from .waveform import WaveformError

ROOT = spice.ROOT
SOURCES = [ROOT / "model" / "mekta.sv", ROOT / "tb" / "model_tb.sv"]
READ_DECK = ROOT / "benches" / "model_read.sp"
OUTPUT_DECK = ROOT / "budget" / "output.sp"
WRITE_CLOCK_DECK = ROOT / "benches" / "write_clock.sp"

# the model's parameter file, in the order the model lists them; SI units
PARAMETERS = ["vdd", "replicas", "t_pre", "t_wl", "t_sae", "sense_time", "t_out", "i_cell", "bl", "rbl", "v_trip",
              "dv", "wl", "rwl", "pre_b", "iso", "sae", "wl_en", "clk_int", "sense", "dout", "t_capture"]
NUMBER = spice.NUMBER


class ModelError(RuntimeError):
    """The model could not be built or run, or printed something that is not a figure."""


def parameters(corner, figures, count):
    """The model's parameters from the budget's block figures and the read chain's delays at a corner."""
    dv = budget.differential(corner, figures, count)[0]
    values = {name: figures[name] for name in PARAMETERS if name in figures}
    values |= {"vdd": corner["vdd"], "replicas": count, "dv": dv,
               "sense_time": budget.sense_time(figures["c_node"], figures["gm"], corner["vdd"], dv)}
    return {name: values[name] for name in PARAMETERS}


def write_parameters(path, values):
    """'name = value' lines that the model reads; every parameter must be there and finite."""
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise ModelError(f"no value for {', '.join(missing)}")
    bad = [name for name in PARAMETERS if not math.isfinite(values[name])]
    if bad:
        raise ModelError(f"{', '.join(bad)} not finite")
    Path(path).write_text("".join(f"{name} = {values[name]:.6g}\n" for name in PARAMETERS))


def output_delay(corner, dv, folder, kit=None):
    """The falling latch node to dout at half rail, the slower of the two polarities."""
    found = spice.run(OUTPUT_DECK, corner, folder, params={"dv": f"{dv:.4g}"}, kit=kit)
    where = f"budget/output.sp at {corner['name']}"
    return max(spice.one(found, "t_out_fall", where), spice.one(found, "t_out_rise", where))


def capture_time(corner, folder, kit=None):
    """The data latches' close after a write's edge, the later of the write_clock bench's two writes."""
    found = spice.run(WRITE_CLOCK_DECK, corner, folder, kit=kit)
    where = f"benches/write_clock.sp at {corner['name']}"
    if spice.one(found, "capture_errors", where):
        raise spice.SimulationError(f"{where}: the data latches miss a write's data or open on a read")
    return spice.one(found, "close_ns", where) * 1e-9


def block_parameters(corner, folder, kit=None):
    count = budget.replicas()
    figures = budget.block_figures(corner, kit=kit, out=folder)
    figures |= budget.detector(corner, figures, count, kit=kit, out=folder)
    dv = budget.differential(corner, figures, count)[0]
    figures["t_out"] = output_delay(corner, dv, folder / corner["name"] / "output", kit)
    figures["t_capture"] = capture_time(corner, folder / corner["name"] / "write_clock", kit)
    return parameters(corner, figures, count)


def model_figures(text):
    """{name: [values]} of the model testbench's output, in which every line must be a figure."""
    found = {}
    for line in text.split("\n"):
        if not line.strip():
            continue
        match = re.fullmatch(rf"\s*([a-z_]\w*)\s*=\s*({NUMBER})\s*", line)
        if not match:
            raise ModelError(f"the model printed a line that is not a figure: {line.strip()[:120]}")
        found.setdefault(match[1], []).append(float(match[2]))
    for name in ("access_ns", "dv_mv", "energy_pj", "read_errors"):
        if name not in found:
            raise ModelError(f"the model printed no {name}")
    return found


def run_model(folder, parameter_file):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    build = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "model.vvp"), *map(str, SOURCES)],
                           capture_output=True, text=True)
    if build.returncode:
        raise ModelError(f"iverilog: {(build.stdout + build.stderr).strip()[:400]}")
    done = subprocess.run(["vvp", "-n", str(folder / "model.vvp"), f"+parameters={Path(parameter_file).resolve()}"],
                          capture_output=True, text=True, timeout=60)
    (folder / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode or done.stderr.strip():
        raise ModelError(f"vvp: {(done.stdout + done.stderr).strip()[:400]}")
    found = model_figures(done.stdout)
    if found["read_errors"] != [0]:
        raise ModelError(f"the model read {found['read_errors'][0]:g} words wrong")
    return found


def access_error_pct(model_ns, transistor_ns):
    """The model's access against the transistors', as a magnitude in percent."""
    if not (model_ns > 0 and transistor_ns > 0):
        raise ValueError(f"access times {model_ns} and {transistor_ns} ns")
    return abs(model_ns - transistor_ns) / transistor_ns * 100


def transistor_read(corner, folder, kit=None):
    folder = Path(folder)
    spice.run(READ_DECK, corner, folder, minutes=20, kit=kit)
    found = readout.post_model_read(folder)
    if found["bit_errors"]:
        raise WaveformError(f"the transistor read has {found['bit_errors']} bit errors")
    return found


def report(values, model, transistor=None):
    """The figures that the benches print."""
    lines = {f"{name}_ns": values[name] * 1e9 for name in ("t_pre", "t_wl", "t_sae", "sense_time", "t_out")}
    lines |= {"access_ns": max(model["access_ns"]), "dv_mv": max(model["dv_mv"]), "energy_pj": max(model["energy_pj"])}
    if transistor:
        lines |= {"transistor_access_ns": max(transistor["access_ns"]),
                  "transistor_dv_min_mv": min(transistor["dv_sense_mv"]),
                  "transistor_dv_max_mv": max(transistor["dv_sense_mv"]),
                  "transistor_energy_pj": max(transistor["energy_pj"]),
                  "access_error_pct": access_error_pct(lines["access_ns"], max(transistor["access_ns"]))}
    return lines


def main(argv):
    if argv not in (["blocks"], ["compare"]):
        print("usage: python3 -m mekta.model blocks|compare (as a signoff command bench)", file=sys.stderr)
        return 2
    try:
        folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "model")).resolve()
        corner = spice.environment_corner()
        kit = spice.Kit.from_environment(folder)
        # one simulation at a time: signoff gives a bench one core, and the whole-macro decks take 1.5 to 2.7 GB each
        values = block_parameters(corner, folder / "blocks", kit)
        write_parameters(folder / "parameters.txt", values)
        model = run_model(folder / "model", folder / "parameters.txt")
        transistor = transistor_read(corner, folder / "read", kit) if argv == ["compare"] else None
    except (spice.SimulationError, ModelError, WaveformError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in report(values, model, transistor).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
