# rf_bitcell: the 8T register-file cell (cells/rf_bitcell.spice), 2.77 um x 5.32 um, drawn under the logic rules.
# Rows from the bottom: VSS tap and rail (shared with the row below, mirrored), the read stack, the RWL and WWL
# tracks, the nfet row (WBL | AXQ | Q | PDQ | VSS | PDQB | QB | AXQB | WBLB), the two cross-coupling tracks,
# the pfet row (Q | PUQ | VDD | PUQB | QB), the n-well tap and VDD rail (shared with the row above, mirrored).
# Gates are vertical poly; the pull-down and pull-up of each inverter share one poly line, and the inverter
# pair is mirrored about the centre line X0. The read bit line runs in met2 between the centre line and its drain
# contact, alone on its layer in the array; the write bit lines run on the cell's edges above it, WBL in met3 and
# WBLB in met4, so that none lies beside another on one layer (all three in met2 gave RBL 8.1 of its 22.5 fF from
# WBL and WBLB, and each WBLB about 7 fF from the next column's WBL); word lines and rails in met1.
# x in um from the centre line; y in um from the base Y0 of each group of rows (the nfet row sits 0.05 higher
# for 0.21 of poly between the RWL and WWL contacts, the pfet row 0.05 more for 0.235 from the Q contact to
# the p diffusion).
# The cell's edges (taps and rails) and its read stack are procs, which the replica column's cell (rf_repcell)
# draws too.
set CELL_W 2.77
set CELL_H 5.32

# VSS: p tap under the bottom rail, inset 0.18 from the sides; contacts kept 0.12 off the edge so that the mirrored
# row's contacts stay 0.24 away (licon 0.17, mcon 0.19).
proc cell_vss_edge {} {
    global CELL_W
    set hw [expr {$CELL_W / 2.0}]
    R psd   -1.205 0.00 1.205 0.36
    R psc   -1.00  0.12 1.00  0.29
    R li    -1.205 0.00 1.205 0.37
    R mcon  -1.00  0.12 1.00  0.29
    R m1    -$hw   0.00 $hw   0.32
}

# VDD: n tap under the top rail, and the n-well's top, both continued by the mirrored row above.
proc cell_vdd_edge {} {
    global CELL_W CELL_H
    set hw [expr {$CELL_W / 2.0}]
    set H $CELL_H
    R nsd   -1.205 [expr {$H - 0.36}] 1.205 $H
    R nsc   -1.00  [expr {$H - 0.29}] 1.00  [expr {$H - 0.12}]
    R li    -1.205 [expr {$H - 0.37}] 1.205 $H
    R mcon  -1.00  [expr {$H - 0.29}] 1.00  [expr {$H - 0.12}]
    R m1    -$hw   [expr {$H - 0.32}] $hw   $H
}

# The read stack (W 0.84 each, the plan's read current): VSS | XMRD | RN | XMRA (gate RWL) | RBL, with the RWL
# track and the read bit line. XMRD's gate line is drawn from 0.53 to 1.50; the caller carries it on to its gate
# (Q in the cell, VDD in the replica cell).
proc read_stack {} {
    global CELL_W CELL_H
    set hw [expr {$CELL_W / 2.0}]
    R ndiff -0.145 0.66 1.165 1.50
    R ndc   -0.085 0.72 0.085 1.44 ;# VSS, two cuts
    R ndc    0.935 0.72 1.105 1.30 ;# RBL, two cuts, kept 0.23 under the RWL pad
    R li    -0.085 0.00 0.085 1.52 ;# VSS from the tap up to the stack's source
    R poly   0.325 0.53  0.475 1.50 ;# XMRD
    R li     0.935 0.64 1.105 1.38
    R mcon   0.935 0.93 1.105 1.10
    # RBL: met1 from the drain contact, via1, and the met2 line at met2's least width (0.14), 0.26 over the via.
    # The line runs at x 0.62, 0.205 from WBLB's via pad: of the places tried, the nearer the drain the shorter
    # the met1 stub and the lower RBL's extracted total (make layout, 2026-12-25: the largest of the 16 RBLs
    # 19.98 fF at x 0, 18.91 at 0.40, 18.49 at 0.62, 18.47 at 0.68); the write bit lines above cost less than
    # the stub.
    R m1     0.46  0.87 1.165 1.13
    R v1     0.49  0.87 0.75  1.13
    R m2     0.49  0.84 0.75  1.16
    R m2     0.55  0.00 0.69  $CELL_H
    # XMRA gate, 0.25 after XMRD's (diffusion overhang), its RWL contact above the stack.
    R poly   0.725 0.53 0.875 1.94
    R poly   0.685 1.61 0.955 1.94
    R pc     0.735 1.69 0.905 1.86
    R li     0.735 1.61 0.905 1.94
    R mcon   0.735 1.69 0.905 1.86
    R m1    -$hw   1.66 $hw   1.89 ;# RWL
}

proc draw_rf_bitcell {} {
    global X0 Y0 CELL_W CELL_H
    new_cell rf_bitcell
    set X0 [expr {$CELL_W / 2.0}]
    set H $CELL_H
    set hw [expr {$CELL_W / 2.0}]
    set Y0 0.0

    cell_vss_edge
    read_stack

    set Y0 0.05
    R li    -0.085 1.40 0.085 3.08
    # nfet row: pull-downs W 1.00 on the wide middle, access devices W 0.60 on the narrow ends (top-aligned,
    # so the WWL contacts sit under the narrow ends).
    R ndiff -1.25  2.60 1.25  3.20
    R ndiff -0.725 2.20 0.725 3.20 ;# 0.25 beyond each pull-down gate (diffusion overhang)
    M ndc   -1.19  2.90 -1.02 3.07 ;# WBL, WBLB
    M ndc   -0.705 2.65 -0.535 3.16 ;# Q, QB: two cuts
    R ndc   -0.085 2.26 0.085 3.00 ;# VSS, shared by both pull-downs
    # Access gates (WWL), contacted below the narrow ends, 0.255 from the wide part.
    M poly  -0.96  2.12 -0.81  3.33
    M poly  -1.20  2.12 -0.93  2.45
    M pc    -1.15  2.20 -0.98  2.37
    M li    -1.15  2.12 -0.98  2.45
    M mcon  -1.15  2.20 -0.98  2.37
    R m1    -$hw   2.17 $hw   2.40 ;# WWL
    # Write bit lines: contact, met1 landing, via1 and via2 stacked on a met2 pad, WBL up to its met3 line and
    # WBLB on through a met3 pad (met3's least area) and via3 to its met4 line. Each line is 0.33 wide (via2 or
    # via3 and its surround); WBLB's stack sits 0.07 in from WBL's mirror image so that its met3 pad stays 0.30
    # from the next column's WBL.
    M li    -1.19  2.82 -1.02  3.15
    M mcon  -1.19  2.90 -1.02  3.07
    R m1    -1.235 2.80 -0.975 3.17
    R v1    -1.235 2.855 -0.975 3.115
    R m2    -1.245 2.80 -0.965 3.17
    R v2    -1.245 2.845 -0.965 3.125
    R m3    -1.27  -0.05 -0.94 [expr {$H - 0.05}] ;# WBL
    R m1     0.905 2.80  1.235 3.17
    R v1     0.905 2.855 1.165 3.115
    R m2     0.895 2.80  1.175 3.17
    R v2     0.895 2.845 1.175 3.125
    R m3     0.87  2.62  1.20  3.35
    R v3     0.875 2.825 1.195 3.145
    R m4     0.87  -0.05 1.20  [expr {$H - 0.05}] ;# WBLB

    # Inverter gates: L 0.15 over the nfet row, L 0.30 over the pfet row (the plan's pull-up ratio).
    # QB drives the left pair (PDQ, PUQ); Q drives the right pair (PDQB, PUQB) and runs down to XMRD.
    R poly  -0.475 2.07 -0.325 3.64
    R poly   0.325 1.40  0.475 3.64
    # Storage nodes: one li strip each from the nfet contact to the pfet contact.
    M li    -0.78  2.57 -0.535 4.595
    # Cross-coupling tracks: QB to the left gate at 3.39, Q to the right gate at 3.81; each contact sits 0.12
    # off its gate toward the centre so its li stays 0.17 from the other node's strip.
    R poly  -0.415 3.31 -0.145 3.64
    R pc    -0.365 3.39 -0.195 3.56
    R li    -0.365 3.31 -0.195 3.64
    R li    -0.365 3.39  0.78  3.56
    R poly   0.145 3.73  0.415 4.06
    R pc     0.195 3.81  0.365 3.98
    R li     0.195 3.73  0.365 4.06
    R li    -0.78  3.81  0.365 3.98

    # pfet row: pull-ups W 0.42, VDD shared in the middle; the gate lines widen to L 0.30 from the top
    # of the cross-coupling contacts.
    set Y0 0.10
    M poly  -0.55  3.59 -0.25  4.72
    R pdiff -0.84  4.17 0.84  4.59
    M pdc   -0.78  4.295 -0.61 4.465
    R pdc   -0.085 4.295 0.085 4.465
    R li    -0.085 4.215 0.085 [expr {$H - $Y0}]
    R nwell -$hw   3.99 $hw   [expr {$H - $Y0}]
    set Y0 0.0

    # VDD: n tap and rail, continued (with the n-well) by the mirrored row above.
    cell_vdd_edge
    save_cell rf_bitcell
}
