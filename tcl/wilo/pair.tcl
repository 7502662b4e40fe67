# Matched MOS pairs

namespace eval wilo::pair {
    # finger width, gate length, fingers of each device
    variable sizes {
        s {w 5.0 l 0.50 fingers 4}
        m {w 5.0 l 0.13 fingers 8}
        l {w 5.0 l 0.13 fingers 16}
    }
    variable devices {n sg13_lv_nmos p sg13_lv_pmos}

    # Layout constants of the kit generator's two-finger unit: the contacted
    # source or drain region between gates, and the gate pad above the finger.
    variable contact_pitch 0.38
    variable pad_bottom 0.075
    variable pad_top 0.365
    variable strip_end 0.135
    variable pad_extension 0.50
    variable gate_pad_half 0.215
    variable gate_metal1_bottom 0.115
    variable gate_metal1_top 0.325

    # Clear space between units, from the ring to the units, and of the buses
    variable unit_space 0.40
    variable ring_clearance 0.60
    variable bus_gap 0.30
    variable min_finger_width 1.5
}

# Check parameters against the kit's rules and the routing's needs
proc wilo::pair::check {type w l fingers} {
    variable devices
    variable min_finger_width
    if {![dict exists $devices $type]} {
        error "unknown pair type '$type'; use n or p"
    }
    foreach {name number} [list w $w l $l fingers $fingers] {
        if {![string is double -strict $number]} {
            error "$name must be a number, not '$number'"
        }
    }
    set lmin [wilo::rules::get gate_length_lv]
    if {$l < $lmin - 1e-9} {
        error "gate length $l um is below the kit's minimum of $lmin um ([wilo::rules::cite gate_length_lv])"
    }
    set wmin [wilo::rules::get activ_width]
    if {$w < $wmin - 1e-9} {
        error "finger width $w um is below the kit's minimum Activ width of $wmin um ([wilo::rules::cite activ_width])"
    }
    if {$w < $min_finger_width - 1e-9} {
        error "finger width $w um leaves no room for the three source and drain buses; use at least $min_finger_width um"
    }
    if {$fingers < 2 || $fingers % 2 != 0} {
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
# Returns the list of matched groups, one row each.
proc wilo::pair::draw {type w l fingers} {
    variable devices
    variable contact_pitch
    variable pad_bottom
    variable pad_top
    variable strip_end
    variable pad_extension
    variable gate_pad_half
    variable gate_metal1_bottom
    variable gate_metal1_top
    variable unit_space
    variable ring_clearance
    variable bus_gap
    check $type $w $l $fingers

    set kind [dict get $devices $type]
    set pitch [expr {$l + $contact_pitch}]
    set unit_width [expr {2 * $pitch + 0.30}]
    set step [wilo::snap [expr {$unit_width + $unit_space}]]
    set row [order [expr {$fingers / 2}]]
    set count [llength $row]
    set half_w [expr {$w / 2.0}]

    # Pick the ring
    set height [expr {$w + 2 * ($pad_top + $pad_extension + $ring_clearance)}]
    set width [expr {($count - 1) * $step + $unit_width + 2 * $ring_clearance}]
    set size [wilo::ring::fit $width $height]
    wilo::ring::draw [expr {$type eq "n" ? "p" : "n"}] $size

    # Place units
    set parameters [list w $w l $l nf 2 m 1]
    set xs {}
    for {set i 0} {$i < $count} {incr i} {
        set x [wilo::snap [expr {($i - ($count - 1) / 2.0) * $step}]]
        lappend xs $x
        wilo::device $kind unit$i $x 0 $parameters
    }

    # Join the metal1 pads of each unit's two gates
    #
    # The kit's generator leaves them 0.08 um apart at short gate lengths,
    # which is a metal1 notch.
    set pad_x [expr {$pitch / 2.0 + $gate_pad_half}]
    foreach x $xs {
        foreach sign {1 -1} {
            set ya [expr {$sign * ($half_w + $gate_metal1_bottom)}]
            set yb [expr {$sign * ($half_w + $gate_metal1_top)}]
            wilo::rect metal1 [expr {$x - $pad_x}] [expr {min($ya, $yb)}] [expr {$x + $pad_x}] [expr {max($ya, $yb)}]
        }
    }

    # Tie dummies to the bulk through metal2 over the whole unit
    set half_unit [expr {$unit_width / 2.0}]
    set y_pad [expr {$half_w + $pad_top}]
    foreach i [list 0 [expr {$count - 1}]] {
        set x [lindex $xs $i]
        wilo::rect metal2 [expr {$x - $half_unit}] -$y_pad [expr {$x + $half_unit}] $y_pad
    }
    tie_dummies $type $xs $half_unit $y_pad $size

    # Source and drain buses on metal3
    set bus_top [expr {$half_w - $strip_end - 0.065}]
    set bus_height [expr {(2 * $bus_top - 2 * $bus_gap) / 3.0}]
    set x_first [expr {[lindex $xs 1] - $pitch - 0.1}]
    set x_last [expr {[lindex $xs end-1] + $pitch + 0.1}]
    set buses [dict create]
    foreach {net centre} [list DA [expr {$bus_height + $bus_gap}] S 0.0 DB [expr {-$bus_height - $bus_gap}]] {
        set y1 [expr {$centre - $bus_height / 2.0}]
        set y2 [expr {$centre + $bus_height / 2.0}]
        wilo::rect metal3 $x_first $y1 $x_last $y2
        dict set buses $net [list $y1 $y2]
    }

    # Drop vias from each strip to its bus
    for {set i 1} {$i < $count - 1} {incr i} {
        set x [lindex $xs $i]
        set device [lindex $row $i]
        foreach {offset net} [list -$pitch S 0.0 D$device $pitch S] {
            lassign [dict get $buses $net] y1 y2
            set xv [expr {$x + $offset}]
            wilo::rect via2 [expr {$xv - 0.1}] [expr {$y1 + 0.06}] [expr {$xv + 0.1}] [expr {$y2 - 0.06}]
        }
    }

    # Gate buses: A above the row, B below
    #
    # Every gate pad is stretched away from the row to reach the kit's
    # minimum metal2 area, because a via2 adds none.
    set pad_y1 [expr {$half_w + $pad_bottom}]
    set pad_y2 [expr {$half_w + $pad_top}]
    set pad_y3 [expr {$pad_y2 + $pad_extension}]
    set x_gate1 [expr {[lindex $xs 1] - $pitch / 2.0 - 0.1}]
    set x_gate2 [expr {[lindex $xs end-1] + $pitch / 2.0 + 0.1}]
    wilo::rect metal3 $x_gate1 $pad_y1 $x_gate2 $pad_y2
    wilo::rect metal3 $x_gate1 -$pad_y2 $x_gate2 -$pad_y1
    for {set i 1} {$i < $count - 1} {incr i} {
        set x [lindex $xs $i]
        foreach offset [list [expr {-$pitch / 2.0}] [expr {$pitch / 2.0}]] {
            set xp [expr {$x + $offset}]
            wilo::rect metal2 [expr {$xp - 0.1}] $pad_y1 [expr {$xp + 0.1}] $pad_y3
            wilo::rect metal2 [expr {$xp - 0.1}] -$pad_y3 [expr {$xp + 0.1}] -$pad_y1
        }
        set sign [expr {[lindex $row $i] eq "A" ? 1 : -1}]
        foreach offset [list [expr {-$pitch / 2.0}] [expr {$pitch / 2.0}]] {
            set xv [expr {$x + $offset}]
            set ya [expr {$sign * $pad_y1}]
            set yb [expr {$sign * $pad_y2}]
            wilo::rect via2 [expr {$xv - 0.1}] [expr {min($ya, $yb)}] [expr {$xv + 0.1}] [expr {max($ya, $yb)}]
        }
    }

    # Label ports
    foreach net {DA S DB} {
        lassign [dict get $buses $net] y1 y2
        wilo::pin $net metal3 $x_first $y1 [expr {$x_first + 0.4}] $y2
    }
    wilo::pin GA metal3 $x_gate1 $pad_y1 [expr {$x_gate1 + 0.4}] $pad_y2
    wilo::pin GB metal3 $x_gate1 -$pad_y2 [expr {$x_gate1 + 0.4}] -$pad_y1

    return [list [list row0 $row]]
}

# Connect the dummies' metal2 to the ring
proc wilo::pair::tie_dummies {type xs half_unit y_pad size} {
    lassign [dict get $wilo::ring::sizes $size] inner_width
    lassign [dict get $wilo::ring::widths [expr {$type eq "n" ? "p" : "n"}]] tap contact metal
    set ring_inner [expr {$inner_width / 2.0}]
    set ring_mid [expr {$ring_inner + $tap / 2.0}]
    set half_bar 0.3
    foreach side {-1 1} {
        set x_unit [expr {$side > 0 ? [lindex $xs end] : [lindex $xs 0]}]
        set x_near [expr {$x_unit + $side * $half_unit}]
        set x_far [expr {$side * ($ring_mid + 0.1)}]
        wilo::rect metal2 [expr {min($x_near, $x_far)}] -$half_bar [expr {max($x_near, $x_far)}] $half_bar
        set via_x1 [expr {$side * $ring_mid - 0.1}]
        wilo::rect via1 $via_x1 [expr {-$half_bar + 0.06}] [expr {$via_x1 + 0.2}] [expr {$half_bar - 0.06}]
    }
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
