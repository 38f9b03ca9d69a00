# rf_logic through OpenROAD-flow-scripts on sky130hd, to GDS (flow/run.sh runs it; the plan, section Blocks).
# The flow places and routes the cells that rtl/synth.tcl maps and adds no logic: every instance and net is
# dont_touch (flow/keep.tcl), so no repair step buffers, resizes or removes a cell; there is no clock-tree
# synthesis (flow/no_cts.tcl: the clock tree is the hand-made one of rtl/rf_logic.sv); no antenna diodes.
# Only tap and fill cells are added: neither holds a transistor. The macro's benches simulate exactly these
# cells (cells/rf_logic.spice, written from this flow's final netlist by flow/flow.sh, which rtl/build.sh runs).
export DESIGN_NAME     = rf_logic
export DESIGN_NICKNAME = rf_logic
export PLATFORM        = sky130hd

# Synthesis is rtl/synth.tcl's (the netlist that the macro simulates), handed to the flow as a netlist.
export SYNTH_NETLIST_FILES = $(LOGIC_NETLIST)
export SDC_FILE            = $(LOGIC_FLOW)/constraint.sdc

# Slow and fast corners for timing (signoff help closing): the kit's ss at -40 C and 1.60 V (the specification's
# slow corner, 1.62 V, -40 C) and ff at -40 C and 1.95 V (the fastest kit library near the fast corner's 1.98 V:
# the worst case for hold).
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
# Asked for by signoff help closing; no repair runs here (all cells dont_touch), so it only documents the aim.
export HOLD_SLACK_MARGIN = 0.1

# 45 cells, about 620 um2 of cells: a 40 % core keeps routing short and clean. The block's own pins on all sides.
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# No logic added: ports unbuffered, no buffer removal, no repair, no clock-tree buffers, no diodes.
export DONT_BUFFER_PORTS       = 1
export REMOVE_ABC_BUFFERS      = 0
export SKIP_CTS_REPAIR_TIMING  = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_LAST_GASP          = 1
export SKIP_REPAIR_TIE_FANOUT  = 1
export SKIP_ANTENNA_REPAIR     = 1
export GPL_TIMING_DRIVEN       = 0
export PRE_FLOORPLAN_TCL       = $(LOGIC_FLOW)/keep.tcl
export PRE_CTS_TCL             = $(LOGIC_FLOW)/no_cts.tcl
