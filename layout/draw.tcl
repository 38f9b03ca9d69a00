# Paint helpers for the Theta-port layout scripts: rectangles in um from the current cell's origin.
# X0 shifts every x (a cell's centre line), Y0 every y (the base of the rows being drawn); mirrored pairs
# paint a shape and its image about X0.
set X0 0.0
set Y0 0.0

proc R {layer x0 y0 x1 y1} {
    global X0 Y0
    box [expr {$X0 + $x0}]um [expr {$Y0 + $y0}]um [expr {$X0 + $x1}]um [expr {$Y0 + $y1}]um
    paint $layer
}

# A shape on the left of the centre line and its mirror image on the right.
proc M {layer x0 y0 x1 y1} {
    R $layer $x0 $y0 $x1 $y1
    R $layer [expr {-$x1}] $y0 [expr {-$x0}] $y1
}

proc new_cell {name} {
    load $name -force
    select top cell
    erase *
}

proc save_cell {name} {
    select top cell
    save $name
}
