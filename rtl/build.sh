#!/usr/bin/env bash
# Synthesises rf_logic (rtl/rf_logic.sv, rtl/synth.tcl) and writes it as SPICE of kit cells into
# OUTDIR/rf_logic.spice (scripts/netlist_logic.py). Stops with a non-zero status if Yosys or the
# script fails, or if the subcircuit's ports are not in the interface order.
# Usage: rtl/build.sh OUTDIR
set -euo pipefail
out=${1:?usage: rtl/build.sh OUTDIR}
root=$(cd "$(dirname "$0")/.." && pwd)
kit=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
mkdir -p "$out"
out=$(cd "$out" && pwd)
tmp=$(mktemp -d)
trap 'rm -rf "$tmp"' EXIT

cd "$root"
if ! SRC=rtl/rf_logic.sv OUT="$tmp/rf_logic.json" TMPDIR=/tmp \
     yosys -q -l "$tmp/yosys.log" -c rtl/synth.tcl >/dev/null 2>&1; then
  echo "build.sh: Yosys failed on rtl/rf_logic.sv:" >&2; tail -n 30 "$tmp/yosys.log" >&2; exit 1
fi
python3 scripts/netlist_logic.py "$tmp/rf_logic.json" "$kit" "$tmp/rf_logic.spice" --wires rtl/wire_loads.txt

want=".subckt rf_logic CLK WE WA0 WA1 WA2 WA3 $(printf 'WD%d ' $(seq 0 15))RE RA0 RA1 RA2 RA3"
want+=" WAQ0 WAQ1 WAQ2 WAQ3 $(printf 'WDQ%d ' $(seq 0 15))WEN WEND RAQ0 RAQ1 RAQ2 RAQ3 REN RLE PRE_B VDD VSS"
if ! grep -qxF "$want" "$tmp/rf_logic.spice"; then
  echo "build.sh: rf_logic ports are not in the interface order; got:" >&2
  grep '^\.subckt' "$tmp/rf_logic.spice" >&2; exit 1
fi
mv "$tmp/rf_logic.spice" "$out/rf_logic.spice"
