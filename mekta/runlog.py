"""The ngspice log of a whole-macro run: an .ic or a saved vector that landed on no node fails the run."""

import re
from pathlib import Path

from .waveform import WaveformError

# ngspice only warns on an .ic (or .nodeset) whose node is missing, and goes on from the operating point;
# wrdata names every saved vector in the decks, so a .save that landed nowhere ends in this error
MISSES = {
    "an initial condition on a missing node": re.compile(r"on non-existent node", re.I),
    "a saved vector on a missing node": re.compile(r"no such vector", re.I),
}


def check_log(folder, name="run.log"):
    """Raise WaveformError when the log is missing or empty, or shows a condition or a save that landed nowhere."""
    path = Path(folder) / name
    if not path.is_file():
        raise WaveformError(f"{path}: no run log, so the initial conditions and saves cannot be checked")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise WaveformError(f"{path}: the run log is empty")
    for what, pattern in MISSES.items():
        found = [line.strip() for line in text.split("\n") if pattern.search(line)]
        if found:
            raise WaveformError(f"{path}: {len(found)} lines show {what}, first: {found[0][:160]}")
