# Setup and hold slack of the routed rf_logic at one corner (the logic_flow bench, flow/run.sh): the flow's final
# odb and its extracted wires (SPEF), one kit Liberty loaded at a time, as sign-off judges a block.
# Run as: LIB=... ODB=... SDC=... SPEF=... CORNER=slow openroad -no_init -no_splash -exit flow/sta.tcl
read_db $::env(ODB)
read_liberty $::env(LIB)
read_sdc $::env(SDC)
read_spef $::env(SPEF)
set_propagated_clock [all_clocks]
set c $::env(CORNER)

# Setup on the whole clock network: the read latches' gate LG = !CLK & !CLK_D (u_lg) opens on the later input's
# fall (CLK_D, through the delay chain) and closes on the earlier input's rise (clk_b). STA launches through a
# latch at the latest opening and captures at the earliest closing: both right for setup.
report_checks -path_delay max -format full_clock_expanded -digits 3 -group_path_count 3
puts [format "setup_slack_%s_ns = %.3f" $c [worst_slack -max]]

# Hold: STA would capture at the latest arrival of LG's fall, through CLK_D, though LG falls on clk_b's rise, t_d
# sooner (about 1.7 ns at ss); the B input's arc is cut for hold alone, so the latches close on clk_b as drawn.
set_disable_timing -from B -to Y [get_cells u_lg]
report_checks -path_delay min -format full_clock_expanded -digits 3 -group_path_count 3
puts [format "hold_slack_%s_ns = %.3f" $c [worst_slack -min]]
report_check_types -max_slew -max_capacitance -violators
