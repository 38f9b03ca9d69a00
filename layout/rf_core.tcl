# rf_core: the 16x16 array of rf_bitcell over a row of 16 rf_rcol, the replica column, and supply straps on both
# sides, written to build/layout/rf_core.gds. Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/rf_core.tcl
# Rows alternate upright and mirrored, so each VDD rail, n-well and n tap, and each VSS rail and p tap, is shared by
# two rows. Row r holds word r; column c holds bit c, its read column right under it. The replica column (17th,
# at the far end of the read word lines from the decoder on the left) is added by layout/rf_replica.tcl.
set ROOT [pwd]
set OUT $ROOT/build/layout
file mkdir $OUT
cd $OUT
# Every cell is drawn afresh: no .mag left from an earlier build may be read back.
foreach f [glob -nocomplain $OUT/*.mag $OUT/*.ext] { file delete $f }
source $ROOT/layout/draw.tcl
source $ROOT/layout/rf_bitcell.tcl
source $ROOT/layout/rf_rcol.tcl

set ROWS 16
set COLS 16
set STRAP_W 1.6 ;# each side: a VDD and a VSS met2 strap joining every rail

draw_rf_bitcell
draw_rf_rcol
set replica [file exists $ROOT/layout/rf_replica.tcl]
if {$replica} {
    source $ROOT/layout/rf_replica.tcl
    draw_replica_cells
}

# --- the array ---
new_cell rf_array
for {set r 0} {$r < $ROWS} {incr r} {
    for {set c 0} {$c < $COLS} {incr c} {
        set x [expr {$c * $CELL_W}]
        set y [expr {$r * $CELL_H}]
        box ${x}um ${y}um ${x}um ${y}um
        if {$r % 2} { getcell rf_bitcell v } else { getcell rf_bitcell }
        identify xc${r}_$c
    }
}
save_cell rf_array

# --- the core ---
new_cell rf_core
set X0 0.0
set Y0 0.0
set ncols $COLS
set extra_vss {} ;# rails that only the replica column's read cell has (joined by the right-hand straps)
set extra_vdd {}
box 0um ${RCOL_H}um 0um ${RCOL_H}um
getcell rf_array
identify xarray
for {set c 0} {$c < $COLS} {incr c} {
    set x [expr {$c * $CELL_W}]
    box ${x}um 0um ${x}um 0um
    getcell rf_rcol
    identify xrc$c
}
if {$replica} {
    place_replica [expr {$COLS * $CELL_W}] $RCOL_H
    incr ncols
}
set right [expr {$ncols * $CELL_W}]
set top [expr {$RCOL_H + $ROWS * $CELL_H}]

# Supply rails (y centres, half heights): VSS and VDD alternate on the row edges; the read columns add theirs.
set vss_rails [list [list $RCOL_H 0.32]]
foreach rail $RCOL_VSS_RAILS { lappend vss_rails [list [expr {$RCOL_H + [lindex $rail 0]}] [lindex $rail 1]] }
set vdd_rails {}
foreach rail $RCOL_VDD_RAILS { lappend vdd_rails [list [expr {$RCOL_H + [lindex $rail 0]}] [lindex $rail 1]] }
for {set k 1} {$k <= $ROWS} {incr k} {
    set y [expr {$RCOL_H + $k * $CELL_H}]
    if {$k % 2} { lappend vdd_rails [list $y 0.32] } else { lappend vss_rails [list $y 0.32] }
}
# Straps: VSS at 0.45 and VDD at 1.05 from each side of the block (met2, 0.3 wide, 0.3 apart), beside the array's
# outermost columns, whose bit lines run in met2 (RBL), met3 (WBL) and met4 (WBLB).
proc strap {xl xr rails sides} {
    global top STRAP_W
    foreach side $sides {
        set a [expr {$side + $xl}]
        set b [expr {$side + $xr}]
        R m2 $a 0 $b $top
        foreach rail $rails {
            lassign $rail yc h
            set y0 [expr {max($yc - $h, 0.0)}]
            set y1 [expr {min($yc + $h, $top)}]
            R m1 [expr {$side}] $y0 [expr {$side + $STRAP_W}] $y1
            set vy [expr {($y0 + $y1) / 2.0}]
            R v1 $a [expr {$vy - 0.13}] [expr {$a + 0.26}] [expr {$vy + 0.13}]
            R v1 [expr {$b - 0.26}] [expr {$vy - 0.13}] $b [expr {$vy + 0.13}]
        }
    }
}
set left [expr {-$STRAP_W}]
strap 0.25 0.55 $vdd_rails [list $left]
strap 1.05 1.35 $vss_rails [list $left]
strap 0.25 0.55 [concat $vdd_rails $extra_vdd] [list $right]
strap 1.05 1.35 [concat $vss_rails $extra_vss] [list $right]

# --- ports, labelled on metal in this cell ---
proc port_label {name layer x0 y0 x1 y1} {
    R $layer $x0 $y0 $x1 $y1
    box [expr {($x0 + $x1) / 2.0}]um [expr {($y0 + $y1) / 2.0}]um [expr {($x0 + $x1) / 2.0}]um [expr {($y0 + $y1) / 2.0}]um
    label $name c $layer
    port make
}
set xl [expr {-$STRAP_W}]
for {set r 0} {$r < $ROWS} {incr r} {
    set yb [expr {$RCOL_H + $r * $CELL_H}]
    if {$r % 2} {
        set wwl [list [expr {$yb + $CELL_H - 2.45}] [expr {$yb + $CELL_H - 2.22}]]
        set rwl [list [expr {$yb + $CELL_H - 1.89}] [expr {$yb + $CELL_H - 1.66}]]
    } else {
        set wwl [list [expr {$yb + 2.22}] [expr {$yb + 2.45}]]
        set rwl [list [expr {$yb + 1.66}] [expr {$yb + 1.89}]]
    }
    # The word lines come out to the block's left side, over the straps.
    R m1 $xl [lindex $wwl 0] 0 [lindex $wwl 1]
    R m1 $xl [lindex $rwl 0] 0 [lindex $rwl 1]
    port_label WWL$r m1 $xl [lindex $wwl 0] [expr {$xl + 0.3}] [lindex $wwl 1]
    port_label RWL$r m1 $xl [lindex $rwl 0] [expr {$xl + 0.3}] [lindex $rwl 1]
}
for {set c 0} {$c < $COLS} {incr c} {
    set xc [expr {$c * $CELL_W + $CELL_W / 2.0}]
    port_label WBL$c m3 [expr {$xc - 1.27}] [expr {$top - 0.33}] [expr {$xc - 0.94}] $top
    port_label WBLB$c m4 [expr {$xc + 0.87}] [expr {$top - 0.33}] [expr {$xc + 1.20}] $top
    port_label RD$c m2 [expr {$xc + 0.73}] 0 [expr {$xc + 0.87}] 0.3
}
foreach {name yc} [list PRE_B [expr {$RCOL_H + $RCOL_PRE_B}] RLE [expr {$RCOL_H + $RCOL_RLE}]] {
    R m1 $xl [expr {$yc - 0.115}] 0 [expr {$yc + 0.115}]
    port_label $name m1 $xl [expr {$yc - 0.115}] [expr {$xl + 0.3}] [expr {$yc + 0.115}]
}
port_label VDD m2 [expr {$xl + 0.25}] [expr {$top - 0.3}] [expr {$xl + 0.55}] $top
port_label VSS m2 [expr {$xl + 1.05}] [expr {$top - 0.3}] [expr {$xl + 1.35}] $top
save_cell rf_core

gds write $OUT/rf_core.gds
puts "rf_core: [expr {$right + 2 * $STRAP_W}] um x $top um"

quit -noprompt
