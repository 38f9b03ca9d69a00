# Synthesis of rf_logic onto sky130_fd_sc_hd with the kit's tt 25 C 1.80 V Liberty.
# Run by flow/flow.sh (which rtl/build.sh runs) and rtl/tb/run.sh as: yosys -c rtl/synth.tcl, with SRC
# (rtl/rf_logic.sv) and OUT (JSON) set; VOUT, if set, also names a structural Verilog netlist of the same cells
# (the OpenROAD flow's input, and the logic bench's netlist), Yosys's own cell names kept (-norename).
# The phase gates and delay chains are kit cells instantiated and kept in the source; synthesis
# maps the write flops (dfxtp) and read latches (dlxtp). The low-power-flow cells (lpflow_*) are
# left out: the benches and the lead's netlists carry only the plain kit cells.
yosys -import
set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

read_liberty -lib $lib
read_slang $::env(SRC) --top rf_logic
hierarchy -check -top rf_logic
synth -top rf_logic -flatten
dfflibmap -liberty $lib -dont_use *lpflow*
abc -liberty $lib -dont_use *lpflow*
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean -purge
check -assert
stat -liberty $lib
write_json $::env(OUT)
if {[info exists ::env(VOUT)]} { write_verilog -noattr -noexpr -nohex -nodec -norename $::env(VOUT) }
