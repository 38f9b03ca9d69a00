# Before CTS (PRE_CTS_TCL): rf_logic's clock tree is drawn by hand in rtl/rf_logic.sv (clkbuf_16 to the 21 flops,
# clkbuf_4 to the phase gates, the CLK pin straight to REN, RLE and PRE_B); the flow adds no buffer to it.
# The stock step's inverter cloning and tree synthesis become no-ops; detailed placement still runs.
proc repair_clock_inverters { args } { puts "no_cts.tcl: repair_clock_inverters skipped" }
rename clock_tree_synthesis {}
proc clock_tree_synthesis { args } { puts "no_cts.tcl: clock_tree_synthesis skipped (hand-made clock tree)" }
set_propagated_clock [all_clocks]
