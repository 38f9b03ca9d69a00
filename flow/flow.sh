#!/usr/bin/env bash
# rf_logic from RTL to routed GDS, and the SPICE that the macro's benches simulate, written from the routed netlist:
#   1. rtl/synth.tcl maps rtl/rf_logic.sv onto kit cells (Yosys);
#   2. OpenROAD-flow-scripts (flow/config.mk) places and routes those cells on sky130hd, adding only tap and fill
#      cells (neither holds a transistor) and changing none;
#   3. the final netlist (6_final.v, tap and fill cells left out by the flow) becomes SPICE of kit cells with the
#      estimated wire loads (scripts/netlist_logic.py, rtl/wire_loads.txt), in the interface's port order:
#      OUTDIR/rf_logic.spice; and without the wire loads, for LVS: OUTDIR/rf_logic.nowire.spice.
# The flow's results lie in OUTDIR/orfs/results/sky130hd/rf_logic/base. Exits non-zero if a step fails.
# Usage: flow/flow.sh OUTDIR   (NUM_CORES from the environment, default 2)
set -euo pipefail
out=${1:?usage: flow/flow.sh OUTDIR}
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$out"; out=$(cd "$out" && pwd)
: "${PDK_ROOT:?PDK_ROOT is not set}" "${FLOW_HOME:?FLOW_HOME is not set: the flow folder of OpenROAD-flow-scripts}"
ref=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd
cd "$root"

SRC=rtl/rf_logic.sv OUT="$out/rf_logic.json" VOUT="$out/rf_logic.v" TMPDIR=/tmp \
  yosys -q -l "$out/yosys.log" -c rtl/synth.tcl >/dev/null 2>&1 \
  || { echo "flow.sh: Yosys failed on rtl/rf_logic.sv" >&2; tail -n 20 "$out/yosys.log" >&2; exit 1; }

rm -rf "$out/orfs"
# The flow's make must not inherit a calling make's flags or command-line variables (make netlists, make rebuilt).
unset MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES
if ! LOGIC_FLOW="$root/flow" LOGIC_NETLIST="$out/rf_logic.v" make -f "$FLOW_HOME/Makefile" \
     DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out/orfs" NUM_CORES="${NUM_CORES:-2}" > "$out/flow.log" 2>&1; then
  echo "flow.sh: the flow failed; its log's last lines:" >&2; tail -n 30 "$out/flow.log" >&2; exit 1
fi
res="$out/orfs/results/sky130hd/rf_logic/base"

TMPDIR=/tmp yosys -q -l "$out/final.log" -p "read_verilog -lib $ref/verilog/sky130_fd_sc_hd__blackbox.v; \
  read_verilog $res/6_final.v; hierarchy -check -top rf_logic; write_json $out/final.json" >/dev/null 2>&1 \
  || { echo "flow.sh: Yosys could not read the final netlist" >&2; tail -n 20 "$out/final.log" >&2; exit 1; }
python3 scripts/netlist_logic.py "$out/final.json" "$ref/spice/sky130_fd_sc_hd.spice" "$out/rf_logic.spice" \
  --wires rtl/wire_loads.txt --ports-like "$out/rf_logic.json"
python3 scripts/netlist_logic.py "$out/final.json" "$ref/spice/sky130_fd_sc_hd.spice" "$out/rf_logic.nowire.spice" \
  --ports-like "$out/rf_logic.json"
