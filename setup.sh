#!/usr/bin/env bash
# Installs what the make targets use where the machine lacks it, and checks the tools that
# come with the design machines. make check and make sim run it first.
set -euo pipefail
cd "$(dirname "$0")"

# system packages
need=()
for tool in ngspice make git iverilog python3; do
  command -v "$tool" >/dev/null 2>&1 || need+=("$tool")
done
python3 -c 'import ensurepip, venv' >/dev/null 2>&1 || need+=(python3-venv)
if [ "${#need[@]}" -gt 0 ]; then
  sudo=()
  [ "$(id -u)" -eq 0 ] || sudo=(sudo)
  "${sudo[@]}" apt-get update -qq
  DEBIAN_FRONTEND=noninteractive "${sudo[@]}" apt-get install -y -qq "${need[@]}"
fi

# python packages, in a virtual environment of the project's own, since a distribution's python3
# refuses pip installs (externally managed); every make target runs the project's python from it
venv=build/venv
[ -x "$venv/bin/python3" ] || python3 -m venv "$venv"
"$venv/bin/python3" -c 'import numpy, pytest' >/dev/null 2>&1 ||
  "$venv/bin/python3" -m pip install --quiet --disable-pip-version-check --no-input pytest numpy
"$venv/bin/python3" -c 'import numpy, pytest' || { echo "setup: numpy or pytest did not install in $venv" >&2; exit 1; }

# the layout script needs klayout's python module: the kit's python where it has one, else the environment's
python="${PYTHON_EXE:-}"
if [ -z "$python" ] || ! "$python" -c 'import klayout.db' >/dev/null 2>&1; then
  "$venv/bin/python3" -c 'import klayout.db' >/dev/null 2>&1 ||
    "$venv/bin/python3" -m pip install --quiet --disable-pip-version-check --no-input klayout
  python="$venv/bin/python3"
fi
"$python" -c 'import klayout.db' || { echo "setup: no python with the klayout module" >&2; exit 1; }
echo "KLAYOUT_PYTHON := $python" > build/setup.mk

# tools of the design machines
missing=0
for tool in ngspice signoff python3 make git sed iverilog vvp yosys openroad klayout; do
  if ! command -v "$tool" >/dev/null 2>&1; then
    echo "setup: $tool is not on PATH; the checks need it" >&2
    missing=1
  fi
done
flow_home="${FLOW_HOME:-/opt/orfs/flow}"
if [ ! -f "$flow_home/Makefile" ] || [ ! -d "$flow_home/platforms/sky130hd" ]; then
  echo "setup: no OpenROAD flow with the sky130hd platform at $flow_home; the flow bench needs it" >&2
  missing=1
fi
if [ ! -d "${PDK_ROOT:-/opt/pdk}/sky130A" ]; then
  echo "setup: no sky130A under ${PDK_ROOT:-/opt/pdk}" >&2
  missing=1
fi
exit "$missing"
