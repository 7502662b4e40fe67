# Cascode current mirrors

namespace eval wilo::mirror {
    # finger width, gate lengths of the mirror and cascode rows, units of
    # the reference side and output ratio
    variable sizes {
        s {w 5.0 mirror_l 1.0 cascode_l 0.5 reference 2 ratio 1}
        m {w 5.0 mirror_l 1.0 cascode_l 0.5 reference 2 ratio 4}
        l {w 5.0 mirror_l 1.0 cascode_l 0.5 reference 1 ratio 16}
    }
    variable ring_clearance 0.60
    variable row_gap 0.60
}

# Order of the reference (R) and output (O) units in a row
#
# The reference units sit symmetrically about the centre, so both sides
# share one centroid.
proc wilo::mirror::order {reference ratio} {
    foreach {name number} [list reference $reference ratio $ratio] {
        if {![string is integer -strict $number] || $number < 1} {
            error "$name must be a whole number of at least 1, not '$number'"
        }
    }
    set outputs [expr {$reference * $ratio}]
    if {$outputs % 2 != 0} {
        error "the $outputs output units cannot be split evenly about the reference units"
    }
    set half [expr {$outputs / 2}]
    switch -- $reference {
        1 {
            set row [concat [lrepeat $half O] R [lrepeat $half O]]
        }
        2 {
            set outer [expr {$outputs / 4}]
            set row [concat [lrepeat $outer O] R [lrepeat [expr {$outputs - 2 * $outer}] O] R [lrepeat $outer O]]
        }
        default {
            error "a mirror takes 1 or 2 reference units, not $reference"
        }
    }
    return [concat D $row D]
}

# Draw a mirror centred on the origin
#
# The mirror row sits at the bottom with its sources run straight down into
# the ptap ring, which carries VSS. The cascode row sits above it, and
# metal4 straps join X1, X2 and IREF between the rows.
proc wilo::mirror::draw {w mirror_l cascode_l reference ratio} {
    variable ring_clearance
    variable row_gap
    set order [order $reference $ratio]
    set count [llength $order]
    wilo::row::check $w $mirror_l
    wilo::row::check $w $cascode_l

    # Size the ring
    set lower [wilo::row::geometry $w $mirror_l $count]
    set upper [wilo::row::geometry $w $cascode_l $count]
    set height [dict get $lower height]
    set inner_width [expr {max([dict get $lower width], [dict get $upper width]) + 2 * $ring_clearance}]
    set inner_height [expr {2 * $height + $row_gap + 2 * $ring_clearance}]
    set ring [wilo::ring::draw_box p $inner_width $inner_height VSS]
    set y_mirror [expr {-$inner_height / 2.0 + $ring_clearance + $height / 2.0}]
    set y_cascode [expr {$y_mirror + $height + $row_gap}]

    # Draw the mirror row
    set units {}
    foreach role $order {
        lappend units [dict get {D {D VSS VSS VSS} R {R X1 VSS IREF} O {O X2 VSS IREF}} $role]
    }
    set rail [list VSS [expr {[dict get $ring bottom] + 0.05}]]
    set mirror [wilo::row::draw mirror sg13_lv_nmos $w $mirror_l $units {X1 X2} IREF {} $y_mirror $rail]

    # Draw the cascode row
    set units {}
    foreach role $order {
        lappend units [dict get {D {D VSS VSS VSS} R {R IREF X1 VCAS} O {O IOUT X2 VCAS}} $role]
    }
    set cascode [wilo::row::draw cascode sg13_lv_nmos $w $cascode_l $units {IOUT IREF X1 X2} VCAS {} $y_cascode]
    foreach row [list $mirror $cascode] {
        wilo::row::tie_dummies $row [dict get $ring left] [dict get $ring right]
    }

    # Strap the rows together between cascode units
    set targets [dict create \
        X1 [dict get $mirror bus X1] \
        X2 [dict get $mirror bus X2] \
        IREF [lrange [dict get $mirror gate top] 1 2]]
    set xs [dict get $cascode xs]
    set nets {X1 IREF X2}
    set index 0
    for {set i 1} {$i < $count - 2} {incr i} {
        set x [expr {([lindex $xs $i] + [lindex $xs [expr {$i + 1}]]) / 2.0}]
        set net [lindex $nets [expr {$index % 3}]]
        incr index
        lassign [dict get $cascode bus $net] top1 top2
        lassign [dict get $targets $net] bottom1 bottom2
        wilo::rect metal4 [expr {$x - 0.1}] $bottom1 [expr {$x + 0.1}] $top2
        foreach {y1 y2} [list $top1 $top2 $bottom1 $bottom2] {
            set inset [expr {$y2 - $y1 > 0.3 ? 0.05 : 0.0}]
            wilo::rect via3 [expr {$x - 0.1}] [expr {$y1 + $inset}] [expr {$x + 0.1}] [expr {$y2 - $inset}]
        }
    }
    if {$index < 3} {
        error "the cascode row has room for $index of the three straps between its rows"
    }

    # Label ports
    set x1 [dict get $cascode x_first]
    foreach net {IREF IOUT} {
        lassign [dict get $cascode bus $net] y1 y2
        wilo::pin $net metal3 $x1 $y1 [expr {$x1 + 0.4}] $y2
    }
    lassign [dict get $cascode gate top] net y1 y2
    set x1 [dict get $cascode x_gate1]
    wilo::pin VCAS metal3 $x1 $y1 [expr {$x1 + 0.4}] $y2

    list \
        [dict create name mirror ring p rows [list [dict get $mirror units]]] \
        [dict create name cascode ring p rows [list [dict get $cascode units]]]
}

# Stand-alone mirror cell
proc wilo::mirror::cell {size {outdir build/gds} {kit ihp-sg13g2}} {
    variable sizes
    if {![dict exists $sizes $size]} {
        error "unknown mirror size '$size'; use [join [dict keys $sizes] {, }]"
    }
    set parameters [dict get $sizes $size]
    wilo::build wilo_mirror_$size $outdir $kit {
        wilo::mirror::draw {*}[lmap key {w mirror_l cascode_l reference ratio} {dict get $parameters $key}]
    }
}
