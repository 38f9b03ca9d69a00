# rf_rcol: the read column under one cell column (cells/rf_rcol.spice), 2.77 um wide like rf_bitcell, its top edge
# on the array's bottom edge (y = 0 here, the rows go down). Devices stand in rows of horizontal diffusion with
# vertical gates; every signal goes to its own met2 track, one per net across the column:
#   SO -0.8, RBL 0 (the cell column's line at +0.62 comes down and jogs onto it under the top tap), LB +0.4,
#   RD +0.8
# (x in um from the centre line); -0.4 holds only RLEQB's upper via stack. Full-width met1: VSS rails (top, under
# the nfet rows), RLE, PRE_B, VDD rails; full-width met4: the two RLEQB rails (rleqb_rails).
# Supplies reach each row's source contacts in li from the tap beside it; each gate has its contact in the gap
# beside its row, one contact level per track it goes to.
set RCOL_H 22.28
# Rail centres (y from the top edge) and half heights, for the straps in rf_core; the signal rails' centres.
set RCOL_VSS_RAILS {{-4.29 0.16}}
set RCOL_VDD_RAILS {{-10.23 0.16} {-16.895 0.16} {-21.92 0.16}}
set RCOL_RLE -1.885
set RCOL_PRE_B -7.545

# RLEQB, from the replica read column to the two clear-path gates of each column (XMFN2 in Rn3, XMCP2 in Rp3): two
# met4 rails across the whole read row, each right over its gates' contact, reached by a via stack (via1 from the
# caller's met1, via2 on a met2 pad, via3 on a met3 pad of met3's least area): the upper one in the RLEQB slot
# (-0.41), the lower one on the centre line, below the end of the RBL track. In met1 across the row and met2 down
# each column it took 57.8 fF, 17.5 of them from the 16 columns' SO tracks beside it; in met3 rails 41.4 fF, in
# met4 39.2; with the XMFN2 contact moved up under its row, 36.0, of which about 1.8 a column is the clear-path
# gates' own poly, contacts and pads. The design review's DR10 puts this net in the read access of a 0.
set RCOL_RLEQB_Y {-5.445 -13.585}
proc rleqb_rails {} {
    global CELL_W RCOL_RLEQB_Y
    set hw [expr {$CELL_W / 2.0}]
    foreach yc $RCOL_RLEQB_Y xc {-0.41 0.0} {
        R m2    [expr {$xc - 0.14}] [expr {$yc - 0.185}] [expr {$xc + 0.14}] [expr {$yc + 0.185}]
        R v2    [expr {$xc - 0.14}] [expr {$yc - 0.14}]  [expr {$xc + 0.14}] [expr {$yc + 0.14}]
        R m3    [expr {$xc - 0.17}] [expr {$yc - 0.36}]  [expr {$xc + 0.17}] [expr {$yc + 0.36}]
        R v3    [expr {$xc - 0.16}] [expr {$yc - 0.16}]  [expr {$xc + 0.16}] [expr {$yc + 0.16}]
        R m4    -$hw  [expr {$yc - 0.165}] $hw   [expr {$yc + 0.165}]
    }
}

# A supply tap across the column, centred on yc: p tap (VSS) or n tap (VDD), 0.36 high, inset 0.18 from the sides,
# with its li, contacts and a full-width met1 rail 0.32 high (which the straps of rf_core join).
proc tap_strip {kind yc} {
    global CELL_W
    set hw [expr {$CELL_W / 2.0}]
    if {$kind eq "VSS"} { set sd psd; set sc psc } else { set sd nsd; set sc nsc }
    R $sd   -1.205 [expr {$yc - 0.18}]  1.205 [expr {$yc + 0.18}]
    R $sc   -1.00  [expr {$yc - 0.085}] 1.00  [expr {$yc + 0.085}]
    R li    -1.205 [expr {$yc - 0.19}]  1.205 [expr {$yc + 0.19}]
    R mcon  -1.00  [expr {$yc - 0.085}] 1.00  [expr {$yc + 0.085}]
    R m1    -$hw   [expr {$yc - 0.16}]  $hw   [expr {$yc + 0.16}]
}

# The four-finger p row of Rp3 (XMCP1 and XMCP2) and of the replica's XMNP1 (the same pitch and place): fingers
# W 2.0, L 0.2, 0.49 apart, from under the row up to -13.96, where the callers join and contact them; five
# contact columns (x -0.98, -0.49, 0, 0.49, 0.98), kept 0.235 under a gate contact at -14.21, with their li.
proc p4_row {} {
    R pdiff -1.125 -16.445 1.125 -14.445
    foreach x {-0.98 -0.49 0.0 0.49 0.98} {
        R pdc   [expr {$x - 0.085}] -16.385 [expr {$x + 0.085}] -14.60
        R li    [expr {$x - 0.085}] -16.465 [expr {$x + 0.085}] -14.52
    }
    foreach x {-0.735 -0.245 0.245 0.735} {
        R poly  [expr {$x - 0.10}] -16.575 [expr {$x + 0.10}] -13.96
    }
}

# The sense rows (the VSS tap on the array's edge, XMSN, XMPRE with the keeper, XMSP), the supply taps and the
# full-width rails are drawn by read_sense_rows, which the replica read column (rf_rrep) shares.

proc read_sense_rows {} {
    global X0 Y0 CELL_W RCOL_H
    set X0 [expr {$CELL_W / 2.0}]
    set Y0 0.0
    set hw [expr {$CELL_W / 2.0}]

    # --- VSS tap on the array's bottom edge (the mirror of the cell's, so the two merge) ---
    R psd   -1.205 -0.36 1.205 0.00
    R psc   -1.00  -0.29 1.00 -0.12
    R li    -1.205 -0.37 1.205 0.00
    R mcon  -1.00  -0.29 1.00 -0.12
    R m1    -$hw   -0.32 $hw   0.00

    # --- Rn1: XMSN (W 0.42, the skewed sense inverter's weak pull-down): SO | RBL | VSS ---
    R ndiff -0.945 -1.07 -0.215 -0.65
    R ndc   -0.885 -0.945 -0.715 -0.775 ;# SO
    R ndc   -0.445 -0.945 -0.275 -0.775 ;# VSS
    R li    -0.525 -0.945 -0.195 -0.37  ;# VSS up to the tap
    R li    -0.885 -1.025 -0.715 -0.695
    R mcon  -0.885 -0.945 -0.715 -0.775
    R m1    -0.93  -1.02 -0.67 -0.70
    R v1    -0.93  -0.99 -0.67 -0.73
    R m2    -0.93  -1.02 -0.67 -0.70
    # XMSN gate (RBL), contact below, met1 to the RBL line.
    R poly  -0.655 -1.23 -0.505 -0.52
    R poly  -0.715 -1.56 -0.445 -1.23
    R pc    -0.665 -1.48 -0.495 -1.31
    R li    -0.665 -1.56 -0.495 -1.23
    R mcon  -0.665 -1.48 -0.495 -1.31
    R m1    -0.695 -1.555 0.16 -1.235
    R v1    -0.13  -1.525 0.13 -1.265
    R m2    -0.13  -1.555 0.13 -1.235
    R m1    -$hw   -2.00 $hw   -1.77   ;# RLE

    # --- PRE_B rail and the gate contacts of Rp1 ---
    R m1    -$hw   -7.66 $hw   -7.43   ;# PRE_B
    R poly  -0.655 -7.71 -0.385 -7.38
    R pc    -0.605 -7.63 -0.435 -7.46
    R li    -0.605 -7.71 -0.435 -7.38
    R mcon  -0.605 -7.63 -0.435 -7.46
    R poly   0.25  -8.125 0.52 -7.795
    R pc     0.30  -8.045 0.47 -7.875
    R li     0.30  -8.125 0.47 -7.795
    R mcon   0.30  -8.045 0.47 -7.875
    R m1    -0.93  -8.12 0.50 -7.80
    R v1    -0.93  -8.09 -0.67 -7.83
    R m2    -0.93  -8.12 -0.67 -7.80

    # --- n-well over every pfet row, down to the bottom edge ---
    R nwell -$hw -$RCOL_H $hw -7.30

    # --- Rp1: XMPRE (PRE_B, W 1.5) and the keeper XMKEEP (SO, W 0.42, L 1.0), on one diffusion:
    #     VDD | PRE_B | RBL | SO | VDD ---
    R pdiff -0.885 -9.78 -0.175 -8.28
    R pdiff -0.885 -8.70 1.19 -8.28
    R pdc   -0.825 -9.72 -0.655 -8.34   ;# VDD
    R pdc   -0.385 -9.72 -0.215 -8.34   ;# RBL
    R pdc    0.96  -8.575 1.13 -8.405   ;# VDD
    R poly  -0.595 -9.91 -0.445 -7.38   ;# PRE_B
    R poly  -0.10  -8.83 0.90 -7.795    ;# SO, L 1.0 (keeper)
    R li    -0.825 -10.04 -0.655 -8.26
    R li    -0.385 -9.80 -0.215 -8.26
    R li     0.96  -10.04 1.13 -8.325
    R mcon  -0.385 -9.10 -0.215 -8.93
    R m1    -0.415 -9.175 0.16 -8.855
    R v1    -0.13  -9.145 0.13 -8.885
    R m2    -0.13  -9.175 0.13 -8.855

    # --- VDD tap between Rp1 and Rp2 ---
    tap_strip VDD -10.23

    # --- Rp2: XMSP, the sense inverter's strong pull-up (W 4.0 as two fingers of 2.0, L 0.2):
    #     SO | RBL | VDD | RBL | SO ---
    R pdiff -0.945 -12.68 0.325 -10.68
    R pdc   -0.885 -12.62 -0.715 -10.74
    R pdc   -0.395 -12.62 -0.225 -10.74
    R pdc    0.095 -12.62 0.265 -10.74
    R poly  -0.655 -13.00 -0.455 -10.55
    R poly  -0.165 -13.00 0.035 -10.55
    R poly  -0.655 -13.00 0.135 -12.80  ;# joins both fingers below the row
    R li    -0.885 -12.70 -0.715 -10.66
    R li    -0.395 -12.70 -0.225 -10.42
    R li     0.095 -12.70 0.265 -10.66
    R mcon  -0.885 -11.725 -0.715 -11.555
    R mcon   0.095 -11.725 0.265 -11.555
    R m1    -0.93  -11.80 0.295 -11.48
    R v1    -0.93  -11.77 -0.67 -11.51
    R m2    -0.93  -11.80 -0.67 -11.48
    R poly  -0.135 -13.21 0.135 -12.88
    R pc    -0.085 -13.13 0.085 -12.96
    R li    -0.085 -13.21 0.085 -12.88
    R mcon  -0.085 -13.13 0.085 -12.96
    R m1    -0.13  -13.205 0.13 -12.885
    R v1    -0.13  -13.175 0.13 -12.915
    R m2    -0.13  -13.205 0.13 -12.885
    R m2    -0.07  -13.205 0.07 -0.16   ;# RBL, from the array's line at x 0.62 by a jog under the tap
    R m2    -0.07  -0.30 0.69 -0.16
    R m2     0.55  -0.30 0.69 0.00

    # --- VDD tap between Rp3 and Rp4 ---
    tap_strip VDD -16.895

    # --- VDD tap on the bottom edge ---
    tap_strip VDD -21.92

}

proc draw_rf_rcol {} {
    global X0 Y0 CELL_W RCOL_H
    new_cell rf_rcol
    read_sense_rows
    rleqb_rails
    set hw [expr {$CELL_W / 2.0}]

    # --- RLE: XMCN1's gate, contacted on the RLE rail between Rn1 and Rn2 ---
    R poly  -0.215 -3.97 -0.065 -1.72
    R poly  -0.295 -2.05 -0.025 -1.72
    R pc    -0.245 -1.97 -0.075 -1.80
    R li    -0.245 -2.05 -0.075 -1.72
    R mcon  -0.245 -1.97 -0.075 -1.80

    # --- Rn2: XMCN1 (RLE) and XMCN2 (SO) in series, W 1.26: VSS | RLE | CN | SO | LB ---
    R ndiff -0.51  -3.84 0.625 -2.58
    R ndc   -0.45  -3.78 -0.28 -2.64   ;# VSS
    R ndc    0.395 -3.78 0.565 -2.80   ;# LB, kept 0.25 under the SO contact's li
    R li    -0.45  -4.10 -0.28 -2.56
    R li     0.395 -3.86 0.565 -2.72
    R mcon   0.395 -3.27 0.565 -3.10
    R m1     0.27  -3.345 0.595 -3.025
    R v1     0.27  -3.315 0.53 -3.055
    R m2     0.27  -3.345 0.53 -3.025
    # XMCN2 gate (SO), contact above, met1 to the SO track.
    R poly   0.185 -3.97 0.335 -2.135
    R poly   0.20  -2.465 0.47 -2.135
    R pc     0.25  -2.385 0.42 -2.215
    R li     0.25  -2.465 0.42 -2.135
    R mcon   0.25  -2.385 0.42 -2.215
    R m1    -0.93  -2.46 0.45 -2.14
    R v1    -0.93  -2.43 -0.67 -2.17
    R m2    -0.93  -2.46 -0.67 -2.14

    # --- VSS tap between Rn2 and Rn3 ---
    tap_strip VSS -4.29

    # --- Rn3: XMFN2 (RLEQB) and XMFN1 (RD) in series, W 0.42, then XMDRN (LB), W 1.5 on the wide part:
    #     LB | RLEQB | FN | RD | VSS | LB | RD ---
    R ndiff -0.69  -5.16 0.945 -4.74
    R ndiff  0.225 -6.24 0.945 -4.74   ;# 0.28 before the XMDRN gate, 0.075 from the XMFN1 gate line
    R ndc   -0.63  -5.035 -0.46 -4.865 ;# LB
    R ndc    0.275 -6.00 0.445 -4.80   ;# VSS
    R ndc    0.715 -6.00 0.885 -4.80   ;# RD
    R li     0.275 -6.08 0.445 -4.48
    R li     0.715 -6.08 0.885 -4.72
    R li    -0.63  -5.115 -0.46 -4.785
    R mcon  -0.63  -5.035 -0.46 -4.865
    R m1    -0.66  -5.11 0.53 -4.79
    R v1     0.27  -5.08 0.53 -4.82
    R m2     0.27  -5.11 0.53 -4.79
    R mcon   0.715 -5.035 0.885 -4.865
    R m1     0.67  -5.11 0.93 -4.79
    R v1     0.67  -5.08 0.93 -4.82
    R m2     0.67  -5.11 0.93 -4.79
    # Gates, contacted below: RLEQB right under the row (0.205 from the diffusion, 0.17 of li from the LB contact's),
    # up to the upper RLEQB rail (rleqb_rails); LB one level lower, RD on the next.
    R poly  -0.40  -5.615 -0.25 -4.61
    R poly  -0.50  -5.615 -0.23 -5.285
    R pc    -0.45  -5.535 -0.28 -5.365
    R li    -0.45  -5.615 -0.28 -5.285
    R mcon  -0.45  -5.535 -0.28 -5.365
    R m1    -0.53  -5.605 -0.25 -5.285
    R v1    -0.53  -5.575 -0.27 -5.315
    R poly   0.505 -6.68 0.655 -4.61
    R poly   0.445 -6.68 0.715 -6.35
    R pc     0.495 -6.60 0.665 -6.43
    R li     0.495 -6.68 0.665 -6.35
    R mcon   0.495 -6.60 0.665 -6.43
    R m1     0.27  -6.675 0.695 -6.355
    R v1     0.27  -6.645 0.53 -6.385
    R m2     0.27  -6.675 0.53 -6.355
    R poly   0.00  -7.22 0.15 -4.61
    R poly  -0.05  -7.22 0.22 -6.89
    R pc     0.00  -7.14 0.17 -6.97
    R li     0.00  -7.22 0.17 -6.89
    R mcon   0.00  -7.14 0.17 -6.97
    R m1    -0.03  -7.215 0.93 -6.895
    R v1     0.67  -7.185 0.93 -6.925
    R m2     0.67  -7.215 0.93 -6.895

    # --- gate contacts of Rp3: RLEQB up to the lower RLEQB rail (rleqb_rails), then SO ---
    R poly  -0.835 -13.57 0.835 -13.42   ;# joins both XMCP2 fingers (RLEQB), at poly's least width over the n-well
    R poly  -0.135 -13.75 0.135 -13.42   ;# the contact's pad
    R pc    -0.085 -13.67 0.085 -13.50
    R li    -0.085 -13.75 0.085 -13.42
    R mcon  -0.085 -13.67 0.085 -13.50
    R m1    -0.16  -13.745 0.16 -13.425
    R v1    -0.13  -13.715 0.13 -13.455
    R poly  -0.345 -14.29 0.345 -13.96   ;# joins both XMCP1 fingers (SO)
    R pc    -0.085 -14.21 0.085 -14.04
    R li    -0.085 -14.29 0.085 -13.96
    R mcon  -0.085 -14.21 0.085 -14.04
    R m1    -0.93  -14.285 0.115 -13.965
    R v1    -0.93  -14.255 -0.67 -13.995
    R m2    -0.93  -14.285 -0.67 -13.965

    # --- Rp3: XMCP1 (SO) and XMCP2 (RLEQB) in series, W 4.0 each as two fingers of 2.0, L 0.2, sharing
    #     the VDD contact: LB | RLEQB | CP | SO | VDD | SO | CP | RLEQB | LB. The two CP nodes are contacted
    #     and joined, so that the fingers are parallel devices, as in the schematic. ---
    p4_row
    R poly  -0.835 -13.96 -0.635 -13.42   ;# the XMCP2 fingers on up to their join
    R poly   0.635 -13.96 0.835 -13.42
    R li    -0.085 -17.085 0.085 -14.52   ;# VDD down to the tap
    R mcon  -0.575 -15.02 -0.405 -14.85
    R mcon   0.405 -15.02 0.575 -14.85
    R m1    -0.605 -15.095 0.605 -14.775   ;# CP
    R mcon  -1.065 -15.50 -0.895 -15.33
    R mcon   0.895 -15.50 1.065 -15.33
    R m1    -1.095 -15.575 1.095 -15.255   ;# LB
    R v1     0.27  -15.545 0.53 -15.285
    R m2     0.27  -15.575 0.53 -15.255

    # --- Rp4: XMDRP, the RD driver's pull-up (W 6.0 as three fingers of 2.0, L 0.2):
    #     VDD | LB | RD | LB | VDD | LB | RD ---
    R pdiff -0.88 -19.345 0.88 -17.345
    R pdc   -0.82 -19.285 -0.65 -17.405
    R pdc   -0.33 -19.285 -0.16 -17.405
    R pdc   0.16 -19.285 0.33 -17.405
    R pdc   0.65 -19.285 0.82 -17.405
    R poly  -0.59 -19.625 -0.39 -17.215
    R poly  -0.10 -19.625 0.10 -17.215
    R poly  0.39 -19.625 0.59 -17.215
    R poly  -0.59 -19.625 0.59 -19.425 ;# joins the three fingers below the row
    R li    -0.82 -19.365 -0.65 -17.085
    R li    -0.33 -19.365 -0.16 -17.325
    R li    0.16 -19.365 0.33 -17.085
    R li    0.65 -19.365 0.82 -17.325
    R mcon  -0.33 -18.43 -0.16 -18.26
    R mcon  0.65 -18.43 0.82 -18.26
    R m1    -0.36 -18.505 0.93 -18.185
    R v1    0.67 -18.475 0.93 -18.215
    R m2    0.67 -18.505 0.93 -18.185
    R poly  0.25 -19.865 0.52 -19.535
    R pc    0.30 -19.785 0.47 -19.615
    R li    0.30 -19.865 0.47 -19.535
    R mcon  0.30 -19.785 0.47 -19.615
    R m1    0.27 -19.86 0.53 -19.54
    R v1    0.27 -19.83 0.53 -19.57
    R m2    0.27 -19.86 0.53 -19.54

    # --- gate contacts of Rp5: SO, then RD ---
    R poly  0.12 -20.405 0.39 -20.075
    R pc    0.17 -20.325 0.34 -20.155
    R li    0.17 -20.405 0.34 -20.075
    R mcon  0.17 -20.325 0.34 -20.155
    R m1    -0.93 -20.4 0.37 -20.08
    R v1    -0.93 -20.37 -0.67 -20.11
    R m2    -0.93 -20.4 -0.67 -20.08
    R poly  -0.33 -20.895 -0.06 -20.565
    R pc    -0.28 -20.815 -0.11 -20.645
    R li    -0.28 -20.895 -0.11 -20.565
    R mcon  -0.28 -20.815 -0.11 -20.645
    R m1    -0.31 -20.89 0.93 -20.57
    R v1    0.67 -20.86 0.93 -20.6
    R m2    0.67 -20.89 0.93 -20.57

    # --- Rp5: XMFP1 (RD) and XMFP2 (SO) in series, W 0.42, L 0.2 (the latch's feedback pull-up):
    #     VDD | RD | FP | SO | LB ---
    R pdiff -0.585 -21.47 0.645 -21.05
    R pdc   -0.525 -21.345 -0.355 -21.175 ;# VDD
    R pdc   0.415 -21.345 0.585 -21.175 ;# LB
    R poly  -0.295 -21.6 -0.095 -20.565 ;# RD
    R poly  0.155 -21.6 0.355 -20.075  ;# SO
    R li    -0.525 -21.73 -0.355 -21.095
    R li    0.415 -21.425 0.585 -21.095
    R mcon  0.415 -21.345 0.585 -21.175
    R m1    0.27 -21.42 0.615 -21.1
    R v1    0.27 -21.39 0.53 -21.13
    R m2    0.27 -21.42 0.53 -21.1

    # --- met2 tracks ---
    R m2    -0.87  -20.40 -0.73 -0.70     ;# SO
    R m2     0.33  -21.42 0.47 -3.025     ;# LB
    R m2     0.73  -$RCOL_H 0.87 -4.79    ;# RD, down to the bottom edge
    save_cell rf_rcol
}
