#!/usr/bin/env bash
# Magic's full DRC of a routed rf_logic GDS, in batch on one thread (flow/drc.tcl).
# Usage: flow/drc.sh GDS OUTDIR; prints drc_violations = N.
set -euo pipefail
gds=$(cd "$(dirname "$1")" && pwd)/$(basename "$1"); out=$2; here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$out"; cd "$out"
GDS="$gds" magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" "$here/drc.tcl" \
  < /dev/null > drc.log 2>&1 || { echo "drc.sh: Magic failed" >&2; tail -n 20 drc.log >&2; exit 1; }
grep '^drc: ' drc.log || true
grep '^drc_violations = ' drc.log || { echo "drc.sh: no count in drc.log" >&2; tail -n 20 drc.log >&2; exit 1; }
