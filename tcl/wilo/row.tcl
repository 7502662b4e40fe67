# Rows of two-finger units

namespace eval wilo::row {
    # Layout constants of the kit generator's two-finger unit: the contacted
    # source or drain region between gates, and the gate pads beyond the
    # finger ends.
    variable contact_pitch 0.38
    variable pad_bottom 0.075
    variable pad_top 0.365
    variable strip_end 0.135
    variable pad_extension 0.50
    variable gate_pad_half 0.215
    variable gate_metal1_bottom 0.115
    variable gate_metal1_top 0.325
    variable rail_inset 0.03

    # Clear space between units and between buses
    variable unit_space 0.40
    variable bus_gap 0.30
    variable min_finger_width 1.5
}

# Check finger width and gate length against the kit's rules
proc wilo::row::check {w l} {
    variable min_finger_width
    foreach {name number} [list w $w l $l] {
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
        error "finger width $w um leaves no room for the source and drain buses; use at least $min_finger_width um"
    }
}

# Size of a row of count units, before it is drawn
proc wilo::row::geometry {w l count} {
    variable contact_pitch
    variable unit_space
    variable pad_top
    variable pad_extension
    set pitch [expr {$l + $contact_pitch}]
    set unit_width [expr {2 * $pitch + 0.30}]
    set step [wilo::snap [expr {$unit_width + $unit_space}]]
    dict create pitch $pitch unit_width $unit_width step $step \
        width [expr {($count - 1) * $step + $unit_width}] \
        height [expr {$w + 2 * ($pad_top + $pad_extension)}]
}

# Draw one row centred on (0, y)
#
# Each unit is {role drain source gate}, where role D marks a dummy that is
# tied to the bulk through metal2. The source and drain nets in buses get a
# metal3 bus each, from top to bottom. The gate nets top and bottom get a
# metal3 bus above and below the row, and an empty name draws none. A rail
# {net y} runs the metal1 source strips of that net straight down to y.
proc wilo::row::draw {name kind w l units buses top bottom y {rail {}}} {
    variable pad_bottom
    variable pad_top
    variable strip_end
    variable pad_extension
    variable gate_pad_half
    variable gate_metal1_bottom
    variable gate_metal1_top
    variable rail_inset
    variable bus_gap
    check $w $l

    set count [llength $units]
    set shape [geometry $w $l $count]
    set pitch [dict get $shape pitch]
    set unit_width [dict get $shape unit_width]
    set step [dict get $shape step]
    set half_w [expr {$w / 2.0}]
    set half_unit [expr {$unit_width / 2.0}]

    # Place units
    set parameters [list w $w l $l nf 2 m 1]
    set xs {}
    set boxes {}
    for {set i 0} {$i < $count} {incr i} {
        set x [wilo::snap [expr {($i - ($count - 1) / 2.0) * $step}]]
        lappend xs $x
        wilo::device $kind ${name}_$i $x $y $parameters
        lappend boxes [list [lindex $units $i 0] \
            [list [expr {$x - $half_unit}] [expr {$y - $half_w}] [expr {$x + $half_unit}] [expr {$y + $half_w}]]]
    }

    # Join the metal1 pads of each unit's two gates
    #
    # The kit's generator leaves them 0.08 um apart at short gate lengths,
    # which is a metal1 notch.
    set pad_x [expr {$pitch / 2.0 + max($gate_pad_half, $l / 2.0 - 0.06)}]
    foreach x $xs {
        foreach sign {1 -1} {
            set ya [expr {$y + $sign * ($half_w + $gate_metal1_bottom)}]
            set yb [expr {$y + $sign * ($half_w + $gate_metal1_top)}]
            wilo::rect metal1 [expr {$x - $pad_x}] [expr {min($ya, $yb)}] [expr {$x + $pad_x}] [expr {max($ya, $yb)}]
        }
    }

    # Cover dummies with metal2
    set y_pad [expr {$half_w + $pad_top}]
    set dummies {}
    foreach x $xs unit $units {
        if {[lindex $unit 0] eq "D"} {
            wilo::rect metal2 [expr {$x - $half_unit}] [expr {$y - $y_pad}] [expr {$x + $half_unit}] [expr {$y + $y_pad}]
            lappend dummies $x
        }
    }

    # Source and drain buses on metal3
    set active {}
    foreach x $xs unit $units {
        if {[lindex $unit 0] ne "D"} {
            lappend active $x
        }
    }
    set bus_top [expr {$half_w - $strip_end - 0.065}]
    set bus_count [llength $buses]
    set bus_height [expr {(2 * $bus_top - ($bus_count - 1) * $bus_gap) / $bus_count}]
    set x_first [expr {[lindex $active 0] - $pitch - 0.1}]
    set x_last [expr {[lindex $active end] + $pitch + 0.1}]
    set bus [dict create]
    set y2 [expr {$y + $bus_top}]
    foreach net $buses {
        set y1 [expr {$y2 - $bus_height}]
        wilo::rect metal3 $x_first $y1 $x_last $y2
        dict set bus $net [list $y1 $y2]
        set y2 [expr {$y1 - $bus_gap}]
    }

    # Run source strips down to the rail
    #
    # Only the outer part of each source strip runs down, because the kit's
    # gate pads reach to within 0.1 um of the strip at long gates.
    if {$rail ne ""} {
        lassign $rail rail_net rail_y
        set clear [expr {$pitch - $rail_inset - $pad_x}]
        set space [wilo::rules::get metal1_space]
        if {$clear < $space - 1e-9} {
            error "gate length $l um leaves [format %.3f $clear] um beside the gate pads, too little for a source rail ([wilo::rules::cite metal1_space])"
        }
        foreach x $xs unit $units {
            lassign $unit role drain source
            if {$role ne "D" && $source eq $rail_net} {
                foreach sign {-1 1} {
                    set inner [expr {$x + $sign * ($pitch - $rail_inset)}]
                    set outer [expr {$x + $sign * ($pitch + 0.15)}]
                    wilo::rect metal1 [expr {min($inner, $outer)}] $rail_y [expr {max($inner, $outer)}] [expr {$y - $half_w + 0.1}]
                }
            }
        }
    }

    # Drop vias from each strip to its bus
    foreach x $xs unit $units {
        lassign $unit role drain source
        if {$role eq "D"} {
            continue
        }
        foreach offset [list -$pitch 0.0 $pitch] net [list $source $drain $source] {
            if {$rail ne "" && $net eq [lindex $rail 0] && $offset != 0.0} {
                continue
            }
            if {![dict exists $bus $net]} {
                error "row $name has no bus for net $net"
            }
            lassign [dict get $bus $net] y1 y2
            set xv [expr {$x + $offset}]
            wilo::rect via2 [expr {$xv - 0.1}] [expr {$y1 + 0.06}] [expr {$xv + 0.1}] [expr {$y2 - 0.06}]
        }
    }

    # Stretch gate pads and draw gate buses
    #
    # Every gate pad is stretched away from the row to reach the kit's
    # minimum metal2 area, because a via2 adds none.
    set pad_y1 [expr {$half_w + $pad_bottom}]
    set pad_y2 [expr {$half_w + $pad_top}]
    set pad_y3 [expr {$pad_y2 + $pad_extension}]
    set x_gate1 [expr {[lindex $active 0] - $pitch / 2.0 - 0.1}]
    set x_gate2 [expr {[lindex $active end] + $pitch / 2.0 + 0.1}]
    set gate [dict create]
    foreach side {top bottom} net [list $top $bottom] sign {1 -1} {
        if {$net ne ""} {
            set ya [expr {$y + $sign * $pad_y1}]
            set yb [expr {$y + $sign * $pad_y2}]
            wilo::rect metal3 $x_gate1 [expr {min($ya, $yb)}] $x_gate2 [expr {max($ya, $yb)}]
            dict set gate $side [list $net [expr {min($ya, $yb)}] [expr {max($ya, $yb)}]]
        }
    }
    foreach x $xs unit $units {
        lassign $unit role drain source gate_net
        if {$role eq "D"} {
            continue
        }
        foreach offset [list [expr {-$pitch / 2.0}] [expr {$pitch / 2.0}]] {
            set xp [expr {$x + $offset}]
            foreach side {top bottom} sign {1 -1} {
                set ya [expr {$y + $sign * $pad_y1}]
                set yc [expr {$y + $sign * $pad_y3}]
                wilo::rect metal2 [expr {$xp - 0.1}] [expr {min($ya, $yc)}] [expr {$xp + 0.1}] [expr {max($ya, $yc)}]
                if {[dict exists $gate $side] && [lindex [dict get $gate $side] 0] eq $gate_net} {
                    lassign [dict get $gate $side] net y1 y2
                    wilo::rect via2 [expr {$xp - 0.1}] $y1 [expr {$xp + 0.1}] $y2
                }
            }
        }
    }

    dict create xs $xs y $y bus $bus gate $gate units $boxes dummies $dummies \
        x_first $x_first x_last $x_last x_gate1 $x_gate1 x_gate2 $x_gate2 \
        half_unit $half_unit pitch $pitch step $step
}

# Tie the dummies' metal2 across to metal1 at the given x on each side
proc wilo::row::tie_dummies {row x_left x_right} {
    set half_bar 0.3
    set y [dict get $row y]
    set half_unit [dict get $row half_unit]
    foreach x [dict get $row dummies] {
        set side [expr {$x < 0 ? -1 : 1}]
        set x_near [expr {$x + $side * $half_unit}]
        set x_via [expr {$side < 0 ? $x_left : $x_right}]
        set x_far [expr {$x_via + $side * 0.1}]
        wilo::rect metal2 [expr {min($x_near, $x_far)}] [expr {$y - $half_bar}] [expr {max($x_near, $x_far)}] [expr {$y + $half_bar}]
        wilo::rect via1 [expr {$x_via - 0.1}] [expr {$y - $half_bar + 0.06}] [expr {$x_via + 0.1}] [expr {$y + $half_bar - 0.06}]
    }
}
