# Before floorplan (PRE_FLOORPLAN_TCL): every instance and net of rf_logic dont_touch, so that no repair step
# buffers a net or resizes, swaps or removes a cell. The odb keeps the attribute for the later steps.
set_dont_touch [get_cells *]
set_dont_touch [get_nets *]
puts "keep.tcl: [llength [get_cells *]] cells and [llength [get_nets *]] nets dont_touch"
