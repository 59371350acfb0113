#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
work="${SIGNOFF_DIR:-build/bist}"
mkdir -p "$work"

for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "bist: $tool is not on PATH" >&2; exit 1; }
done

# the controller as RTL, or as a gate netlist with the kit's cell models
design=(rtl/mbist.sv)
if [ $# -gt 0 ]; then
  cells="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
  [ -f "$1" ] || { echo "bist: no netlist $1" >&2; exit 1; }
  design=(-DFUNCTIONAL "-DUNIT_DELAY=#0.1" -I "$cells" "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" "$1")
fi

run() {
  local bench=$1 figure=$2
  iverilog -g2012 -o "$work/$bench.vvp" "${design[@]}" model/mekta.sv "tb/$bench.sv"
  vvp -n "$work/$bench.vvp" > "$work/$bench.log"
  cat "$work/$bench.log"
  if [ "$(grep -cE "^$figure = [0-9]+\$" "$work/$bench.log")" -ne 1 ]; then
    echo "bist: $bench printed no single $figure" >&2
    exit 1
  fi
}

run mbist_tb failures
run mbist_reset_tb unknown_outputs
