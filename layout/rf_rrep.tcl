# rf_rrep: the replica read column (cells/rf_rrep.spice) under the replica cells, rf_rcol's width and height.
# Its sense rows (XMSN, XMPRE with the keeper, XMSP), taps and rails are rf_rcol's (read_sense_rows), so the
# replica sense node SOR sees what a column's SO sees; below them, the gate that gives RLEQB = NAND(SOR, RLE):
# XMNN1 (SOR) over XMNN2 (RLE), W 4.0 each, and XMNP1 (RLE, W 8.0) beside XMNP2 (SOR, W 0.42).
# met2 tracks (x in um from the centre line): SOR -0.8, RLEQB -0.4, RBLR 0, RLE +0.8; RLEQB goes up to the two
# met4 rails (rleqb_rails) that run under the 16 rf_rcol. Taps and the four-finger p row are rf_rcol's procs.
proc draw_rf_rrep {} {
    global X0 Y0 CELL_W RCOL_H RCOL_RLEQB_Y
    new_cell rf_rrep
    read_sense_rows
    rleqb_rails
    set hw [expr {$CELL_W / 2.0}]

    # --- the NAND's gate contacts above its nfet row: SOR (outer fingers, far level) to the SOR track, RLE
    #     (inner fingers, near level) in li straight up to the RLE rail; RLE also goes down the RLE track ---
    R poly  -0.735 -2.465 0.735 -2.135   ;# joins the XMNN1 fingers (SOR)
    R pc    -0.535 -2.385 -0.365 -2.215
    R li    -0.535 -2.465 -0.365 -2.135
    R mcon  -0.535 -2.385 -0.365 -2.215
    R m1    -0.93  -2.46 -0.335 -2.14
    R v1    -0.93  -2.43 -0.67 -2.17
    R m2    -0.93  -2.46 -0.67 -2.14
    R poly  -0.295 -3.005 0.295 -2.675   ;# joins the XMNN2 fingers (RLE)
    R pc    -0.085 -2.925 0.085 -2.755
    R li    -0.085 -3.005 0.085 -1.80
    R mcon  -0.085 -1.97 0.085 -1.80
    R m1     0.64  -2.045 0.96 -1.725
    R v1     0.67  -2.015 0.93 -1.755
    R m2     0.67  -2.045 0.93 -1.725

    # --- XMNN1 over XMNN2, two fingers each of W 2.0, the middle nodes NX contacted and joined:
    #     RLEQB | SOR | NX | RLE | VSS | RLE | NX | SOR | RLEQB ---
    R ndiff -1.025 -5.115 1.025 -3.115
    R ndc   -0.965 -5.055 -0.795 -3.175  ;# RLEQB
    R ndc   -0.525 -5.055 -0.355 -3.175  ;# NX
    R ndc   -0.085 -5.055 0.085 -3.40    ;# VSS, kept 0.3 under the RLE contact's li
    R ndc    0.355 -5.055 0.525 -3.175   ;# NX
    R ndc    0.795 -5.055 0.965 -3.175   ;# RLEQB
    R poly  -0.735 -5.245 -0.585 -2.135
    R poly  -0.295 -5.245 -0.145 -2.675
    R poly   0.145 -5.245 0.295 -2.675
    R poly   0.585 -5.245 0.735 -2.135
    R li    -0.965 -5.135 -0.795 -3.095
    R li    -0.525 -5.135 -0.355 -3.095
    R li    -0.085 -5.375 0.085 -3.32
    R li     0.355 -5.135 0.525 -3.095
    R li     0.795 -5.135 0.965 -3.095
    R mcon  -0.525 -3.755 -0.355 -3.585
    R mcon   0.355 -3.755 0.525 -3.585
    R m1    -0.555 -3.83 0.555 -3.51     ;# NX
    R mcon  -0.965 -4.235 -0.795 -4.065
    R mcon   0.795 -4.235 0.965 -4.065
    R m1    -0.995 -4.31 0.995 -3.99     ;# RLEQB
    R v1    -0.53  -4.28 -0.27 -4.02
    R m2    -0.53  -4.31 -0.27 -3.99

    # --- VSS tap under the NAND's nfet row ---
    tap_strip VSS -5.565

    # --- the RLEQB track over to the lower rail's via stack on the centre line ---
    set yl [lindex $RCOL_RLEQB_Y 1]
    R m2    -0.47  [expr {$yl - 0.185}] 0.0 [expr {$yl + 0.185}]
    # --- the XMNP1 gate contact (RLE, to the RLE track) ---
    R poly  -0.835 -14.29 0.835 -13.96   ;# joins the four XMNP1 fingers
    R pc     0.615 -14.21 0.785 -14.04
    R li     0.615 -14.29 0.785 -13.96
    R mcon   0.615 -14.21 0.785 -14.04
    R m1     0.585 -14.285 0.93 -13.965
    R v1     0.67  -14.255 0.93 -13.995
    R m2     0.67  -14.285 0.93 -13.965

    # --- XMNP1 (RLE, W 8.0 as four fingers of 2.0, L 0.2): RLEQB | RLE | VDD | RLE | RLEQB | RLE | VDD | RLE | RLEQB ---
    p4_row
    R li    -0.575 -17.085 -0.405 -14.52   ;# VDD down to the tap
    R li     0.405 -17.085 0.575 -14.52
    R mcon  -1.065 -15.50 -0.895 -15.33
    R mcon  -0.085 -15.50 0.085 -15.33
    R mcon   0.895 -15.50 1.065 -15.33
    R m1    -1.095 -15.575 1.095 -15.255   ;# RLEQB
    R v1    -0.53  -15.545 -0.27 -15.285
    R m2    -0.53  -15.575 -0.27 -15.255

    # --- XMNP2 (SOR, W 0.42, L 0.2): RLEQB | SOR | VDD, its gate contact below ---
    R pdiff -0.545 -17.765 0.235 -17.345
    R pdc   -0.485 -17.64 -0.315 -17.47   ;# RLEQB
    R pdc    0.005 -17.64 0.175 -17.47    ;# VDD
    R poly  -0.255 -18.25 -0.055 -17.215
    R li    -0.485 -17.72 -0.315 -17.39
    R li     0.005 -17.72 0.175 -16.705
    R mcon  -0.485 -17.64 -0.315 -17.47
    R m1    -0.53  -17.715 -0.27 -17.395
    R v1    -0.53  -17.685 -0.27 -17.425
    R m2    -0.53  -17.715 -0.27 -17.395
    R poly  -0.29  -18.25 -0.02 -17.92
    R pc    -0.24  -18.17 -0.07 -18.00
    R li    -0.24  -18.25 -0.07 -17.92
    R mcon  -0.24  -18.17 -0.07 -18.00
    R m1    -0.93  -18.245 -0.04 -17.925
    R v1    -0.93  -18.215 -0.67 -17.955
    R m2    -0.93  -18.245 -0.67 -17.925

    # --- met2 tracks ---
    R m2    -0.87  -18.245 -0.73 -0.70   ;# SOR
    R m2    -0.47  -17.715 -0.33 -3.99   ;# RLEQB
    R m2     0.73  -14.285 0.87 -1.725   ;# RLE
    save_cell rf_rrep
}
