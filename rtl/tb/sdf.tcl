# Writes the SDF of rf_logic's synthesised netlist at one kit corner, for the logic's own bench (rtl/tb/run.sh).
# Cell delays from the kit's Liberty with the block's output loads (flow/constraint.sdc); no wires.
# Run as: LIB=... NETLIST=... SDF=... openroad -no_init -no_splash -exit rtl/tb/sdf.tcl
read_liberty $::env(LIB)
read_verilog $::env(NETLIST)
link_design rf_logic
read_sdc $::env(SDC)
write_sdf -divider . -digits 4 -include_typ -no_timestamp $::env(SDF)
