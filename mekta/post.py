"""Figures of a bench run, from the tables that its deck wrote in $SIGNOFF_DIR (or the folder given)."""

import importlib
import os
import sys
from pathlib import Path

from .waveform import WaveformError

BENCHES = {
    "snm": "mekta.margins:post_snm",
    "write_trip": "mekta.margins:post_write_trip",
    "sa_offset": "mekta.offset:post_sa_offset",
    "read": "mekta.readout:post_read",
    "read_mc": "mekta.readout:post_read_mc",
    "pattern": "mekta.readout:post_pattern",
    "standby": "mekta.readout:post_standby",
    "restore_split": "mekta.readout:post_restore_split",
    "replica_load": "mekta.loads:post_replica_load",
}


def main(argv):
    if len(argv) not in (1, 2) or argv[0] not in BENCHES:
        print(f"usage: python3 -m mekta.post {{{','.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    module, function = BENCHES[argv[0]].split(":")
    try:
        figures = getattr(importlib.import_module(module), function)(folder)
    except WaveformError as error:
        print(f"post {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, values in figures.items():
        for value in values if isinstance(values, list) else [values]:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
