#!/usr/bin/env bash
# The logic bench: rf_logic against a reference of its interface (rtl/tb/tb_rf_logic.sv), in Icarus with the
# kit's cell models (timing views, specify paths) and SDF delays that OpenSTA computes from the kit's Liberty
# (rtl/tb/sdf.tcl). Four runs:
#   rtl_tt   rtl/rf_logic.sv as written (its flops and latches behavioural, its phase cells the kit's) at tt;
#   net_tt, net_ss, net_ff   the netlist that rtl/synth.tcl maps (the cells that the flow places and that
#            cells/rf_logic.spice holds) at the kit's tt 25 C 1.80 V, ss -40 C 1.60 V and ff -40 C 1.95 V.
# Prints failures = N and checks = N over all four (and each run's own), cycles = N; exits non-zero if a compile
# or a run fails, or prints no count.
# Usage: rtl/tb/run.sh OUTDIR
set -euo pipefail
out=${1:?usage: rtl/tb/run.sh OUTDIR}
root=$(cd "$(dirname "$0")/../.." && pwd)
mkdir -p "$out"; out=$(cd "$out" && pwd)
ref=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd
models=("$ref/verilog/primitives.v" "$ref/verilog/sky130_fd_sc_hd.v")
cd "$root"

SRC=rtl/rf_logic.sv OUT="$out/rf_logic.json" VOUT="$out/rf_logic.v" TMPDIR=/tmp \
  yosys -q -l "$out/yosys.log" -c rtl/synth.tcl >/dev/null 2>&1 \
  || { echo "run.sh: Yosys failed on rtl/rf_logic.sv" >&2; tail -n 20 "$out/yosys.log" >&2; exit 1; }

for c in tt:tt_025C_1v80 ss:ss_n40C_1v60 ff:ff_n40C_1v95; do
  LIB="$ref/lib/sky130_fd_sc_hd__${c#*:}.lib" NETLIST="$out/rf_logic.v" SDC=flow/constraint.sdc \
    SDF="$out/${c%%:*}.sdf" sta -no_init -no_splash -exit rtl/tb/sdf.tcl > "$out/sdf_${c%%:*}.log" 2>&1 \
    || { echo "run.sh: OpenSTA failed at ${c%%:*}" >&2; tail -n 20 "$out/sdf_${c%%:*}.log" >&2; exit 1; }
done

compile() {  # NAME SOURCE
  iverilog -g2012 -gspecify -o "$out/$1.vvp" -s tb_rf_logic "${models[@]}" "$2" rtl/tb/tb_rf_logic.sv \
    > "$out/$1.compile.log" 2>&1 || { echo "run.sh: iverilog failed on $2" >&2; tail -n 20 "$out/$1.compile.log" >&2; exit 1; }
}
compile rtl rtl/rf_logic.sv
compile net "$out/rf_logic.v"

total_f=0; total_c=0
for run in rtl:tt net:tt net:ss net:ff; do
  name=${run%%:*}_${run#*:}
  (cd "$out" && vvp -n "${run%%:*}.vvp" +sdf="${run#*:}.sdf" > "$name.log" 2>&1) \
    || { echo "run.sh: $name did not finish" >&2; tail -n 20 "$out/$name.log" >&2; exit 1; }
  f=$(sed -n 's/^failures = //p' "$out/$name.log"); c=$(sed -n 's/^checks = //p' "$out/$name.log")
  [ -n "$f" ] && [ -n "$c" ] || { echo "run.sh: $name printed no counts" >&2; tail -n 20 "$out/$name.log" >&2; exit 1; }
  grep '^FAIL' "$out/$name.log" | head -n 10 | sed "s/^/$name: /" || true
  echo "failures_$name = $f"; echo "checks_$name = $c"
  sed -n "s/^\(wen_width_min_ns\|wend_hold_min_ns\|wend_fall_after_clk_rise_max_ns\) = /\1_$name = /p" "$out/$name.log"
  total_f=$((total_f + f)); total_c=$((total_c + c))
done
sed -n "s/^cycles = /cycles = /p" "$out/rtl_tt.log"
echo "checks = $total_c"
echo "failures = $total_f"
