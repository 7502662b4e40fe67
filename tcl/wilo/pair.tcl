# Matched MOS pairs

namespace eval wilo::pair {
    # finger width, gate length, fingers of each device
    variable sizes {
        s {w 5.0 l 0.50 fingers 4}
        m {w 5.0 l 0.13 fingers 8}
        l {w 5.0 l 0.13 fingers 16}
    }
    variable devices {n sg13_lv_nmos p sg13_lv_pmos}
    variable ring_clearance 0.60
}

# Check parameters against the kit's rules and the routing's needs
proc wilo::pair::check {type w l fingers} {
    variable devices
    if {![dict exists $devices $type]} {
        error "unknown pair type '$type'; use n or p"
    }
    wilo::row::check $w $l
    if {![string is integer -strict $fingers] || $fingers < 2 || $fingers % 2 != 0} {
        error "fingers must be an even number of at least 2, not $fingers"
    }
}

# Order of the units in the row, dummies at both ends
#
# Two-finger units follow A B B A, so both devices share one centroid
# whenever each has an even number of units.
proc wilo::pair::order {units} {
    set row D
    for {set j 0} {$j < 2 * $units} {incr j} {
        lappend row [expr {($j % 4 == 0 || $j % 4 == 3) ? "A" : "B"}]
    }
    lappend row D
    return $row
}

# Draw a pair centred on the origin
#
# Returns the matched group for the layout check.
proc wilo::pair::draw {type w l fingers} {
    variable devices
    variable ring_clearance
    check $type $w $l $fingers
    set ring_type [expr {$type eq "n" ? "p" : "n"}]

    # Pick the ring
    set order [order [expr {$fingers / 2}]]
    set shape [wilo::row::geometry $w $l [llength $order]]
    set width [expr {[dict get $shape width] + 2 * $ring_clearance}]
    set height [expr {[dict get $shape height] + 2 * $ring_clearance}]
    set ring [wilo::ring::draw $ring_type [wilo::ring::fit $width $height]]

    # Draw the row: DA above S above DB, gate A above the row and gate B below
    set units {}
    foreach role $order {
        lappend units [list $role D$role S G$role]
    }
    set row [wilo::row::draw unit [dict get $devices $type] $w $l $units {DA S DB} GA GB 0.0]
    wilo::row::tie_dummies $row [dict get $ring left] [dict get $ring right]

    # Label ports
    set x1 [dict get $row x_first]
    dict for {net span} [dict get $row bus] {
        lassign $span y1 y2
        wilo::pin $net metal3 $x1 $y1 [expr {$x1 + 0.4}] $y2
    }
    set x1 [dict get $row x_gate1]
    dict for {side gate} [dict get $row gate] {
        lassign $gate net y1 y2
        wilo::pin $net metal3 $x1 $y1 [expr {$x1 + 0.4}] $y2
    }

    list [dict create name pair ring $ring_type rows [list [dict get $row units]]]
}

# Stand-alone pair cell
proc wilo::pair::cell {type size {outdir build/gds} {kit ihp-sg13g2}} {
    variable sizes
    if {![dict exists $sizes $size]} {
        error "unknown pair size '$size'; use [join [dict keys $sizes] {, }]"
    }
    set name wilo_pair_${type}_$size
    set parameters [dict get $sizes $size]
    wilo::build $name $outdir $kit {
        wilo::pair::draw $type [dict get $parameters w] [dict get $parameters l] [dict get $parameters fingers]
    }
}
