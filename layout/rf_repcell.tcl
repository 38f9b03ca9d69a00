# rf_repcell: the replica column's cell (cells/rf_repcell.spice), rf_bitcell's footprint and rails with its read
# stack alone: XMRA (gate RWL) and XMRD (gate tied to VDD), so that every read of any row discharges RBLR as a
# stored 1 does. The taps, rails, read stack, RWL track and met2 read bit line are rf_bitcell's procs, at the same
# places; the XMRD gate line is contacted above the RWL track and goes up in li to the VDD tap.
proc draw_rf_repcell {} {
    global X0 Y0 CELL_W CELL_H
    new_cell rf_repcell
    set X0 [expr {$CELL_W / 2.0}]
    set Y0 0.0
    set H $CELL_H
    set hw [expr {$CELL_W / 2.0}]

    cell_vss_edge
    read_stack
    # XMRD gate to VDD: contact 0.23 above the RWL contact's poly, li up to the n tap.
    R poly   0.325 1.40 0.475 2.65
    R poly   0.265 2.32 0.535 2.65
    R pc     0.315 2.40 0.485 2.57
    R li     0.315 2.32 0.485 [expr {$H - 0.36}]
    R nwell -$hw   4.09 $hw   $H
    cell_vdd_edge
    save_cell rf_repcell
}
