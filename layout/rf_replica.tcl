# The replica column, added to rf_core by layout/rf_core.tcl: 16 rf_repcell at the far end of the RWLs (after
# column 15), mirrored row by row as the cells are, over one rf_rrep, whose RLEQB rails run under the 16 rf_rcol.
source $ROOT/layout/rf_repcell.tcl
source $ROOT/layout/rf_rrep.tcl

proc draw_replica_cells {} {
    draw_rf_repcell
    draw_rf_rrep
}

proc place_replica {x rcol_h} {
    global ROWS CELL_H CELL_W extra_vss
    for {set r 0} {$r < $ROWS} {incr r} {
        set y [expr {$rcol_h + $r * $CELL_H}]
        box ${x}um ${y}um ${x}um ${y}um
        if {$r % 2} { getcell rf_repcell v } else { getcell rf_repcell }
        identify xrep$r
    }
    box ${x}um 0um ${x}um 0um
    getcell rf_rrep
    identify xrrep
    # rf_rrep's own VSS tap under its NAND
    lappend extra_vss [list [expr {$rcol_h - 5.565}] 0.16]
}
