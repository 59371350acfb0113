"""Short ngspice runs for the budget: model headers for a corner, and the figures that a deck prints."""

import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "mekta.limits.toml"
EXTRACTED_ARRAY = ROOT / "build" / "extracted" / "array.spice"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SimulationError(RuntimeError):
    """ngspice failed, or a figure that the budget needs was not printed."""


def extracted_array():
    """The drawn array as signoff extracts it (make extract), which the macro's simulations use."""
    if not EXTRACTED_ARRAY.is_file():
        raise SimulationError(f"{EXTRACTED_ARRAY}: no extracted array; run make extract")
    return EXTRACTED_ARRAY


def corners():
    """The specification's corners, in its order, as dicts with name, process, vdd, temp, res and cap."""
    found = []
    for corner in tomllib.loads(LIMITS.read_text())["corner"]:
        found.append({"res": "typ", "cap": "typ"} | corner)
    return found


def limit(name):
    """(min, max) of a row of the specification's limits file, None where the row has no such bound."""
    for row in tomllib.loads(LIMITS.read_text())["spec"]:
        if row["name"] == name:
            return row.get("min"), row.get("max")
    raise KeyError(f"{LIMITS} has no row {name}")


def corner(name):
    for one in corners():
        if one["name"] == name:
            return one
    raise KeyError(f"no corner {name}")


def models(corner, mismatch=False):
    """The kit's model cards for a corner, with its passives' corner put in place of the typical ones."""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise SimulationError(f"{library}: no such model library (is PDK_ROOT set?)")
    section = corner["process"] + ("_mm" if mismatch else "")
    match = re.search(rf"^\.lib {section}[ \t]*$(.*?)^\.endl", library.read_text(), re.S | re.M)
    if not match:
        raise SimulationError(f"{library} has no section {section}")
    lines = []
    for line in match[1].split("\n"):
        words = line.split()
        if words and words[0] in (".include", ".param"):
            if words[0] == ".include":
                words[1] = str(library.parent / words[1])
            lines.append(" ".join(words))
    text = "\n".join(lines)
    if corner["res"] != "typ":
        text = text.replace("res_nom", f"res_{corner['res']}").replace("res_typical", f"res_{corner['res']}")
    if corner["cap"] != "typ":
        text = text.replace("cap_nom", f"cap_{corner['cap']}").replace("cap_typical", f"cap_{corner['cap']}")
    return text


def header(corner, seed=None):
    lines = [models(corner, seed is not None), f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


def deck_text(path, corner, seed=None, params=None, first=()):
    """A deck with its includes made absolute, behind the corner's header and the files in first (extracted
    layouts, whose subcircuits ngspice then keeps in place of the schematic's)."""
    path = Path(path)
    body = path.read_text().split("\n")
    out = [body[0], header(corner, seed), *(f".include {Path(file).resolve()}" for file in first)]
    for line in body[1:]:
        match = re.match(r"""(\.include\s+)['"]?([^'"\s]+)['"]?""", line, re.I)
        if match and not Path(match[2]).is_absolute():
            beside = path.parent / match[2]
            line = f"{match[1]}{(beside if beside.exists() else ROOT / match[2]).resolve()}"
        out.append(line)
    for name, value in (params or {}).items():
        out.insert(2, f".param {name}={value}")
    return "\n".join(out)


def run(path, corner, folder, seed=None, params=None, minutes=10, first=()):
    """Run a deck at a corner in its own folder; return {name: [values]} of its 'name = number' lines."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "deck.sp"
    deck.write_text(deck_text(path, corner, seed, params, first))
    log = folder / "run.log"
    environment = os.environ | {"OMP_NUM_THREADS": "1"}
    init = folder / ".spiceinit"
    init.write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment | {"SPICE_USERINIT_DIR": str(folder)},
                              capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck} had not finished after {minutes} minutes") from None
    log.write_text(done.stdout + done.stderr)
    errors = [line for line in (done.stdout + done.stderr).split("\n")
              if re.search(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|Unable to open", line)]
    if done.returncode or errors:
        raise SimulationError(f"{deck}: {errors[0] if errors else f'exit code {done.returncode}'}; see {log}")
    return figures(done.stdout)


def figures(text):
    found = {}
    for name, value in re.findall(rf"(?m)^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$", text):
        found.setdefault(name.lower(), []).append(float(value))
    return found


def one(found, name, where):
    values = found.get(name.lower())
    if not values:
        raise SimulationError(f"{where} printed no {name}")
    return values[-1]
