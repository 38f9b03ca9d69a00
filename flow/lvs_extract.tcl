# Magic extraction of the routed rf_logic GDS for LVS (flow/lvs.sh): kit cells as subcircuits, ports labelled.
gds read $::env(GDS)
load rf_logic
select top cell
extract no all
extract do local
extract all
ext2spice lvs
ext2spice -o rf_logic.layout.spice
quit -noprompt
