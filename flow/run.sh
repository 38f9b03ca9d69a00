#!/usr/bin/env bash
# The logic_flow bench: rf_logic to GDS (flow/flow.sh), then the routed block's own checks, each printed as
# `name = number`:
#   setup and hold slack at the slow and fast corners, one Liberty loaded at a time, on the flow's extracted
#   wires (flow/sta.tcl); Magic's full DRC (flow/drc.sh); Magic-extract against Netgen LVS (flow/lvs.sh);
#   the lines in which the SPICE written from the routed netlist differs from the committed cells/rf_logic.spice
#   (what every macro bench simulates); the flow's run time.
# Exits non-zero if a step fails. Usage: flow/run.sh OUTDIR   (NUM_CORES from the environment, default 2)
set -euo pipefail
out=${1:?usage: flow/run.sh OUTDIR}
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$out"; out=$(cd "$out" && pwd)
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
cd "$root"
start=$(date +%s)
flow/flow.sh "$out"
echo "flow_minutes = $(awk -v s="$(( $(date +%s) - start ))" 'BEGIN {printf "%.2f", s / 60}')"
res="$out/orfs/results/sky130hd/rf_logic/base"

# The corners of flow/config.mk (CORNERS = slow fast).
for c in slow:ss_n40C_1v60 fast:ff_n40C_1v95; do
  LIB="$lib/sky130_fd_sc_hd__${c#*:}.lib" ODB="$res/6_final.odb" SDC="$root/flow/constraint.sdc" \
    SPEF="$res/6_final.spef" CORNER="${c%%:*}" openroad -no_init -no_splash -exit flow/sta.tcl > "$out/sta_${c%%:*}.log" 2>&1 \
    || { echo "run.sh: STA at ${c%%:*} failed" >&2; tail -n 20 "$out/sta_${c%%:*}.log" >&2; exit 1; }
  grep -E '^(setup|hold)_slack_.*_ns = ' "$out/sta_${c%%:*}.log"
done

flow/drc.sh "$res/6_final.gds" "$out/drc"
flow/lvs.sh "$res/6_final.gds" "$out/rf_logic.nowire.spice" "$out/lvs"
echo "netlist_changed_lines = $(diff "$out/rf_logic.spice" cells/rf_logic.spice | grep -c '^[<>]' || true)"
echo "flow_checks_minutes = $(awk -v s="$(( $(date +%s) - start ))" 'BEGIN {printf "%.2f", s / 60}')"
