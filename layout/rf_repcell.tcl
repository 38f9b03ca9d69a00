# rf_repcell: the replica column's cell (cells/rf_repcell.spice), rf_bitcell's footprint and rails with its read
# stack alone: XMRA (gate RWL) and XMRD (gate tied to VDD), so that every read of any row discharges RBLR as a
# stored 1 does. The read stack, the RWL track, the taps and the rails are rf_bitcell's, at the same places; the
# XMRD gate line is contacted above the RWL track and goes up in li to the VDD tap.
proc draw_rf_repcell {} {
    global X0 Y0 CELL_W CELL_H
    new_cell rf_repcell
    set X0 [expr {$CELL_W / 2.0}]
    set Y0 0.0
    set H $CELL_H
    set hw [expr {$CELL_W / 2.0}]

    # VSS tap and rail (as rf_bitcell).
    R psd   -1.205 0.00 1.205 0.36
    R psc   -1.00  0.12 1.00  0.29
    R li    -1.205 0.00 1.205 0.37
    R mcon  -1.00  0.12 1.00  0.29
    R m1    -$hw   0.00 $hw   0.32

    # Read stack (as rf_bitcell): VSS | XMRD (VDD) | RN | XMRA (RWL) | RBLR.
    R ndiff -0.145 0.66 1.165 1.50
    R ndc   -0.085 0.72 0.085 1.44
    R ndc    0.935 0.72 1.105 1.30
    R li    -0.085 0.00 0.085 1.52
    R li     0.935 0.64 1.105 1.38
    R mcon   0.935 0.93 1.105 1.10
    R m1    -0.16  0.87 1.165 1.13
    R v1    -0.13  0.87 0.13  1.13
    R m2    -0.13  0.00 0.13  $H    ;# RBLR
    R poly   0.725 0.53 0.875 1.94
    R poly   0.685 1.61 0.955 1.94
    R pc     0.735 1.69 0.905 1.86
    R li     0.735 1.61 0.905 1.94
    R mcon   0.735 1.69 0.905 1.86
    R m1    -$hw   1.66 $hw   1.89 ;# RWL
    # XMRD gate to VDD: contact 0.23 above the RWL contact's poly, li up to the n tap.
    R poly   0.325 0.53 0.475 2.65
    R poly   0.265 2.32 0.535 2.65
    R pc     0.315 2.40 0.485 2.57
    R li     0.315 2.32 0.485 [expr {$H - 0.36}]

    # n-well, VDD tap and rail (as rf_bitcell).
    R nwell -$hw   4.09 $hw   $H
    R nsd   -1.205 [expr {$H - 0.36}] 1.205 $H
    R nsc   -1.00  [expr {$H - 0.29}] 1.00  [expr {$H - 0.12}]
    R li    -1.205 [expr {$H - 0.37}] 1.205 $H
    R mcon  -1.00  [expr {$H - 0.29}] 1.00  [expr {$H - 0.12}]
    R m1    -$hw   [expr {$H - 0.32}] $hw   $H
    save_cell rf_repcell
}
