# Cascode current mirrors

namespace eval wilo::mirror {
    # finger width, gate lengths of the mirror and cascode rows, units of
    # the reference side, output ratio, and the rppd that lifts the cascode
    # gates above the mirror gates
    variable sizes {
        s {w 5.0 mirror_l 1.0 cascode_l 0.5 reference 2 ratio 1 resistor_w 1.0 resistor_l 13.0}
        m {w 5.0 mirror_l 1.0 cascode_l 0.5 reference 2 ratio 4 resistor_w 1.0 resistor_l 13.0}
        l {w 5.0 mirror_l 1.0 cascode_l 0.5 reference 1 ratio 16 resistor_w 1.0 resistor_l 10.0}
    }
    variable ring_clearance 0.60
    variable row_gap 0.60

    # Layout constants of the kit generator's rppd: the pSD beyond the body
    # ends, the SalBlock beyond its sides, and the contact row from the body end
    variable rppd_implant_end 0.61
    variable rppd_block_side 0.20
    variable rppd_contact 0.28
    variable resistor_gap 0.40
    variable resistor_lengths {2.0 40.0}
}

# Check the rppd against the kit's rules and the cell
proc wilo::mirror::check_resistor {w l} {
    variable resistor_lengths
    foreach {name number} [list resistor_w $w resistor_l $l] {
        if {![string is double -strict $number]} {
            error "$name must be a number, not '$number'"
        }
    }
    set wmin [wilo::rules::get rppd_width]
    if {$w < $wmin - 1e-9} {
        error "resistor_w $w um is below the kit's minimum rppd width of $wmin um ([wilo::rules::cite rppd_width])"
    }
    lassign $resistor_lengths lmin lmax
    if {$l < $lmin - 1e-9 || $l > $lmax + 1e-9} {
        error "resistor_l $l um is outside the $lmin to $lmax um that the mirror cell holds"
    }
}

# Stack vias from metal1 up to a metal layer at (x, y)
#
# Magic writes a via region narrower than 0.2 um with no cut, so each
# region is 0.2 um square.
proc wilo::mirror::via_stack {x y top} {
    set cuts {metal2 via1 metal3 via2 metal4 via3}
    foreach {metal cut} $cuts {
        wilo::rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        wilo::rect $metal [expr {$x - 0.2}] [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$y + 0.3}]
        if {$metal eq $top} {
            return
        }
    }
    error "no via stack reaches $top"
}

# Place the rppd along x, centred on (x, y), and return its head positions
proc wilo::mirror::resistor {w l x y} {
    variable rppd_contact
    wilo::device rppd resistor 0.0 0.0 [list w $w l $l nx 1 guard 0 bar 0 snake 0 vias 0]
    select cell resistor
    clockwise 90
    lassign [box values] x1 y1 x2 y2
    move to [wilo::um [expr {$x - ($x2 - $x1) / 2.0}]] [wilo::um [expr {$y - ($y2 - $y1) / 2.0}]]
    select clear
    set reach [expr {$l / 2.0 + $rppd_contact}]
    list [expr {$x - $reach}] [expr {$x + $reach}]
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
# metal4 straps join X1, X2 and G between the rows. IREF enters at the
# cascode gates, and the rppd above the cascode row drops it to G, the
# mirror gates and the drain of M3, so the cascode bias tracks the devices.
proc wilo::mirror::draw {w mirror_l cascode_l reference ratio resistor_w resistor_l} {
    variable ring_clearance
    variable row_gap
    variable rppd_implant_end
    variable rppd_block_side
    variable resistor_gap
    set order [order $reference $ratio]
    set count [llength $order]
    wilo::row::check $w $mirror_l
    wilo::row::check $w $cascode_l
    check_resistor $resistor_w $resistor_l

    # Size the ring
    set lower [wilo::row::geometry $w $mirror_l $count]
    set upper [wilo::row::geometry $w $cascode_l $count]
    set height [dict get $lower height]
    set resistor_length [expr {$resistor_l + 2 * $rppd_implant_end}]
    set resistor_height [expr {$resistor_w + 2 * $rppd_block_side}]
    set inner_width [expr {max([dict get $lower width], [dict get $upper width], $resistor_length) + 2 * $ring_clearance}]
    set inner_height [expr {2 * $height + $row_gap + $resistor_gap + $resistor_height + 2 * $ring_clearance}]
    set ring [wilo::ring::draw_box p $inner_width $inner_height VSS]
    set y_mirror [expr {-$inner_height / 2.0 + $ring_clearance + $height / 2.0}]
    set y_cascode [expr {$y_mirror + $height + $row_gap}]
    set y_resistor [expr {$y_cascode + $height / 2.0 + $resistor_gap + $resistor_height / 2.0}]

    # Draw the mirror row
    set units {}
    foreach role $order {
        lappend units [dict get {D {D VSS VSS VSS} R {R X1 VSS G} O {O X2 VSS G}} $role]
    }
    set rail [list VSS [expr {[dict get $ring bottom] + 0.05}]]
    set mirror [wilo::row::draw mirror sg13_lv_nmos $w $mirror_l $units {X1 X2} G {} $y_mirror $rail]

    # Draw the cascode row
    set units {}
    foreach role $order {
        lappend units [dict get {D {D VSS VSS VSS} R {R G X1 IREF} O {O IOUT X2 IREF}} $role]
    }
    set cascode [wilo::row::draw cascode sg13_lv_nmos $w $cascode_l $units {IOUT G X1 X2} IREF {} $y_cascode]
    foreach row [list $mirror $cascode] {
        wilo::row::tie_dummies $row [dict get $ring left] [dict get $ring right]
    }

    # Strap the rows together between cascode units
    set targets [dict create \
        X1 [dict get $mirror bus X1] \
        X2 [dict get $mirror bus X2] \
        G [lrange [dict get $mirror gate top] 1 2]]
    set xs [dict get $cascode xs]
    set nets {X1 G X2}
    set index 0
    set straps {}
    for {set i 1} {$i < $count - 2} {incr i} {
        set x [expr {([lindex $xs $i] + [lindex $xs [expr {$i + 1}]]) / 2.0}]
        set net [lindex $nets [expr {$index % 3}]]
        incr index
        lappend straps $x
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

    # Place the resistor and widen its heads for vias
    lassign [resistor $resistor_w $resistor_l 0.0 $y_resistor] x_iref x_gate
    foreach x [list $x_iref $x_gate] {
        wilo::rect metal1 [expr {$x - 0.2}] [expr {$y_resistor - $resistor_w / 2.0 + 0.02}] \
            [expr {$x + 0.2}] [expr {$y_resistor + $resistor_w / 2.0 - 0.02}]
    }

    # Drop the IREF head to the cascode gate bus on metal3
    lassign [dict get $cascode gate top] net gate_y1 gate_y2
    wilo::mirror::via_stack $x_iref $y_resistor metal3
    wilo::rect metal3 [expr {$x_iref - 0.2}] $gate_y1 [expr {$x_iref + 0.2}] $y_resistor
    wilo::rect metal3 [expr {min($x_iref - 0.2, [dict get $cascode x_gate1])}] $gate_y1 \
        [expr {max($x_iref + 0.2, [dict get $cascode x_gate1])}] $gate_y2

    # Drop the G head to the G bus on metal4
    set space [expr {0.2 + [wilo::rules::get metal_space]}]
    foreach x $straps {
        if {abs($x - $x_gate) < $space} {
            error "the resistor head at x = [format %.3f $x_gate] um falls on a metal4 strap between the rows"
        }
    }
    lassign [dict get $cascode bus G] bus_y1 bus_y2
    set y_bus [expr {($bus_y1 + $bus_y2) / 2.0}]
    wilo::mirror::via_stack $x_gate $y_resistor metal4
    wilo::rect metal4 [expr {$x_gate - 0.2}] [expr {$y_bus - 0.15}] [expr {$x_gate + 0.2}] $y_resistor
    wilo::rect via3 [expr {$x_gate - 0.1}] [expr {$y_bus - 0.1}] [expr {$x_gate + 0.1}] [expr {$y_bus + 0.1}]
    wilo::rect metal3 [expr {min($x_gate - 0.2, [dict get $cascode x_last])}] $bus_y1 \
        [expr {max($x_gate + 0.2, [dict get $cascode x_last])}] $bus_y2

    # Label ports
    set x1 [dict get $cascode x_first]
    lassign [dict get $cascode bus IOUT] y1 y2
    wilo::pin IOUT metal3 $x1 $y1 [expr {$x1 + 0.4}] $y2
    set x1 [dict get $cascode x_gate1]
    wilo::pin IREF metal3 $x1 $gate_y1 [expr {$x1 + 0.4}] $gate_y2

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
        wilo::mirror::draw {*}[lmap key {w mirror_l cascode_l reference ratio resistor_w resistor_l} {dict get $parameters $key}]
    }
}
