#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
work="${SIGNOFF_DIR:-build/bist}"
mkdir -p "$work"

for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "bist: $tool is not on PATH" >&2; exit 1; }
done

run() {
  local bench=$1 figure=$2
  iverilog -g2012 -Wall -o "$work/$bench.vvp" model/mekta.sv rtl/mbist.sv "tb/$bench.sv"
  vvp -n "$work/$bench.vvp" > "$work/$bench.log"
  cat "$work/$bench.log"
  if [ "$(grep -cE "^$figure = [0-9]+\$" "$work/$bench.log")" -ne 1 ]; then
    echo "bist: $bench printed no single $figure" >&2
    exit 1
  fi
}

run mbist_tb failures
run mbist_reset_tb unknown_outputs
