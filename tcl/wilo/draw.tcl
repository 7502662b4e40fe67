# Drawing helpers

# Snap to the manufacturing grid
proc wilo::snap {value} {
    variable grid
    return [expr {round($value / $grid) * $grid}]
}

proc wilo::um {value} {
    return [format %.3fum [snap $value]]
}

proc wilo::set_box {x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
}

# Paint one rectangle
proc wilo::rect {layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    paint $layer
}

# Paint a rectangular ring of the given width outside an inner box
proc wilo::ring_rects {layer x1 y1 x2 y2 width} {
    rect $layer [expr {$x1 - $width}] [expr {$y1 - $width}] [expr {$x2 + $width}] $y1
    rect $layer [expr {$x1 - $width}] $y2 [expr {$x2 + $width}] [expr {$y2 + $width}]
    rect $layer [expr {$x1 - $width}] $y1 $x1 $y2
    rect $layer $x2 $y1 [expr {$x2 + $width}] $y2
}

# Label a port on metal in the current cell
proc wilo::pin {name layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    label $name c $layer
}

# Place a kit device
#
# The device is drawn by the kit's Magic generator as a subcell whose
# bounding box is centred on (x, y). Returns the instance name.
proc wilo::device {kind instance x y parameters} {
    box 0 0 0 0
    magic::gencell sg13g2::$kind $instance {*}$parameters
    select cell $instance
    lassign [box values] x1 y1 x2 y2
    move to [um [expr {$x - ($x2 - $x1) / 2.0}]] [um [expr {$y - ($y2 - $y1) / 2.0}]]
    select clear
    return $instance
}
