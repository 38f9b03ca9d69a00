#!/usr/bin/env bash
# Writes OUTDIR/rf_logic.spice, the SPICE of kit cells that the macro's benches simulate, from the routed netlist
# of rf_logic: flow/flow.sh synthesises rtl/rf_logic.sv (rtl/synth.tcl), places and routes it with
# OpenROAD-flow-scripts (flow/config.mk: no cell added or changed but tap and fill), and writes the final netlist
# as SPICE with the estimated wire loads (scripts/netlist_logic.py, rtl/wire_loads.txt). About a minute on two
# cores. Stops with a non-zero status if a step fails, or if the subcircuit's ports are not in the interface order.
# Usage: rtl/build.sh OUTDIR   (NUM_CORES from the environment, default 2)
set -euo pipefail
out=${1:?usage: rtl/build.sh OUTDIR}
root=$(cd "$(dirname "$0")/.." && pwd)
: "${PDK_ROOT:?PDK_ROOT is not set}" "${FLOW_HOME:?FLOW_HOME is not set}"
mkdir -p "$out"
out=$(cd "$out" && pwd)
tmp=$(mktemp -d)
trap 'rm -rf "$tmp"' EXIT

cd "$root"
flow/flow.sh "$tmp/flow"

want=".subckt rf_logic CLK WE WA0 WA1 WA2 WA3 $(printf 'WD%d ' $(seq 0 15))RE RA0 RA1 RA2 RA3"
want+=" WAQ0 WAQ1 WAQ2 WAQ3 $(printf 'WDQ%d ' $(seq 0 15))WEN WEND RAQ0 RAQ1 RAQ2 RAQ3 REN RLE PRE_B VDD VSS"
if ! grep -qxF "$want" "$tmp/flow/rf_logic.spice"; then
  echo "build.sh: rf_logic ports are not in the interface order; got:" >&2
  grep '^\.subckt' "$tmp/flow/rf_logic.spice" >&2; exit 1
fi
mv "$tmp/flow/rf_logic.spice" "$out/rf_logic.spice"
