#!/usr/bin/env bash
# LVS of the routed rf_logic: Magic extracts the GDS, Netgen matches it against the flow's final netlist written
# as SPICE of kit cells (scripts/netlist_logic.py, without wire loads: what the macro simulates); the kit's SPICE
# gives the cells, and the kit's setup ignores tap and fill cells.
# Usage: flow/lvs.sh GDS SPICE OUTDIR; prints lvs_violations = N (0 when the netlists match uniquely).
set -euo pipefail
abs() { echo "$(cd "$(dirname "$1")" && pwd)/$(basename "$1")"; }
gds=$(abs "$1"); schem=$(abs "$2"); out=$3; here=$(cd "$(dirname "$0")" && pwd)
kit=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
mkdir -p "$out"; cd "$out"
GDS="$gds" magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" "$here/lvs_extract.tcl" \
  < /dev/null > extract.log 2>&1 || { echo "lvs.sh: Magic failed" >&2; tail -n 20 extract.log >&2; exit 1; }
# The layout's bus pins are labelled WA[0]; the SPICE flattens them as WA0 (scripts/netlist_logic.py).
sed -E 's/\[([0-9]+)\]/\1/g' rf_logic.layout.spice > rf_logic.layout.flat.spice
cat > netgen.tcl <<NG
set layout [readnet spice rf_logic.layout.flat.spice]
set schem [readnet spice $kit]
readnet spice $schem \$schem
lvs "\$layout rf_logic" "\$schem rf_logic" $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl lvs.out -json
NG
netgen -batch source netgen.tcl > netgen.log 2>&1 || { echo "lvs.sh: Netgen failed" >&2; tail -n 20 netgen.log >&2; exit 1; }
python3 "$here/lvs_count.py" lvs.json lvs.out
