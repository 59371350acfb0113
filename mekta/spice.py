"""Short ngspice runs for the budget: model headers for a corner, and the figures that a deck prints."""

import dataclasses
import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "mekta.limits.toml"
EXTRACTED = ROOT / "build" / "extracted"
EXTRACTED_ARRAY = EXTRACTED / "array.spice"
CONFIG = ROOT / "signoff" / "mekta.toml"
SCHEMATICS = ROOT / "spice"
TOP = SCHEMATICS / "mekta.spice"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SimulationError(RuntimeError):
    """ngspice failed, or a figure that the budget needs was not printed."""


def extracted_array():
    """The drawn array as signoff extracts it (make extract), which the macro's simulations use."""
    if not EXTRACTED_ARRAY.is_file():
        raise SimulationError(f"{EXTRACTED_ARRAY}: no extracted array; run make extract")
    return EXTRACTED_ARRAY


def drawn_cells():
    """The blocks that signoff/mekta.toml gives a layout, so that its benches simulate their extraction."""
    cells = tomllib.loads(CONFIG.read_text()).get("cell", [])
    return [cell["name"] for cell in cells if cell.get("layout")]


def listed_cells():
    """The blocks of signoff/mekta.toml's library, whose netlists signoff supplies to its benches."""
    return tomllib.loads(CONFIG.read_text())["library"]["cells"]


def extracted_cells():
    """Every drawn block as signoff extracts it (make extract), which the project's own decks include first."""
    paths = [EXTRACTED / f"{name}.spice" for name in drawn_cells()]
    missing = [path.name for path in paths if not path.is_file()]
    if missing:
        raise SimulationError(f"no extraction of {', '.join(missing)} in {EXTRACTED}; run make extract")
    return paths


@dataclasses.dataclass(frozen=True)
class Kit:
    """The model header and cell netlist that signoff writes for one corner. Under a kit a deck includes
    these in place of the kit's library, the block schematics and the extracted array."""
    header: Path
    netlist: Path
    top: Path

    @classmethod
    def from_environment(cls, folder):
        """signoff's files for a command bench; the top level is copied into folder without its includes."""
        found = {}
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            value = os.environ.get(name)
            if not value or not Path(value).is_file():
                raise SimulationError(f"{name} names no file ({value!r})")
            found[name] = Path(value)
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        top = folder / "mekta_top.spice"
        listed = set(listed_cells())
        lines = []
        for line in TOP.read_text().split("\n"):
            # signoff's netlist holds the listed blocks; the levels above them (sense_amp) stay included
            match = re.match(r"\.include\s+(\S+)", line, re.I)
            if match:
                if Path(match[1]).stem in listed:
                    continue
                line = f".include {(SCHEMATICS / match[1]).resolve()}"
            lines.append(line)
        top.write_text("\n".join(lines))
        return cls(found["SIGNOFF_HEADER"], found["SIGNOFF_NETLIST"], top)

    def include(self, path):
        """The include line that stands for path under this kit, or None where the netlist holds it."""
        path = Path(path).resolve()
        if path == TOP:
            return f".include {self.top}"
        if path.parent == EXTRACTED or (path.parent == SCHEMATICS and path.stem in listed_cells()):
            return None
        return f".include {path}"


def environment_corner():
    """The corner of a command bench, from signoff's variables."""
    try:
        return {"name": os.environ["SIGNOFF_CORNER"], "process": os.environ["SIGNOFF_PROCESS"],
                "vdd": float(os.environ["SIGNOFF_VDD"]), "temp": float(os.environ["SIGNOFF_TEMP"]),
                "res": os.environ.get("SIGNOFF_RES", "typ"), "cap": os.environ.get("SIGNOFF_CAP", "typ")}
    except (KeyError, ValueError) as error:
        raise SimulationError(f"signoff's corner variables are missing or garbled: {error}") from None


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


def deck_text(path, corner, seed=None, params=None, first=None, kit=None):
    """A deck with its includes made absolute, behind the corner's header and the files in first (extracted
    layouts, whose subcircuits ngspice then keeps in place of the schematic's; every drawn block unless
    given). Under a kit, signoff's header and netlist stand for the kit's library, the schematics and first."""
    path = Path(path)
    if first is None and not kit:
        first = extracted_cells()
    body = path.read_text().split("\n")
    if kit:
        out = [body[0], f".include {kit.header}", f".include {kit.netlist}"]
    else:
        out = [body[0], header(corner, seed), *(f".include {Path(file).resolve()}" for file in first)]
    for line in body[1:]:
        match = re.match(r"""(\.include\s+)['"]?([^'"\s]+)['"]?""", line, re.I)
        if match:
            target = Path(match[2])
            if not target.is_absolute():
                # beside the deck, as ngspice reads it, unless only the project's root holds it; a file that a
                # build makes later (the extracted array) still resolves beside the deck
                beside, rooted = (path.parent / target).resolve(), (ROOT / target).resolve()
                target = rooted if not beside.exists() and rooted.exists() else beside
            line = f"{match[1]}{target}"
            if kit:
                line = kit.include(target) or f"* {target.name} is in the netlist"
        out.append(line)
    # ngspice takes the last .param of a name, so the given values go after the deck's own defaults
    end = max((index for index, line in enumerate(out) if line.strip().lower() == ".end"), default=len(out))
    out[end:end] = [f".param {name}={value}" for name, value in (params or {}).items()]
    return "\n".join(out)


def run(path, corner, folder, seed=None, params=None, minutes=10, first=None, kit=None):
    """Run a deck at a corner in its own folder; return {name: [values]} of its 'name = number' lines."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "deck.sp"
    deck.write_text(deck_text(path, corner, seed, params, first, kit))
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
