# Scaled cells and bank of the oscillator

namespace eval wilo::bankcell {
    # Weights of the cells, and the segment weight that D5 to D7 repeat
    variable weights {1 2 4 8 16 32}
    variable segment 32
    variable bits 8

    # Cell of weight 1: plate side and switch width, and the finger width
    # at which wider switches fold, in um
    variable unit_cap 1.7
    variable unit_switch 1.4
    variable finger 5.6

    # Off bias for each unit of weight: width of the thick-oxide pmos and
    # of the pull-down nmos, and their lengths, in um. Neither is narrower
    # than 0.3 um, and the pull-down is 0.8 um long, because the kit's
    # generator crowds the gate contact of a narrower device, or of a
    # shorter lv nmos, against its drain and source pads.
    variable bias_w 0.15
    variable pullup_l 1.5
    variable pulldown_l 0.8
    variable bias_least 0.3

    # Area and edge capacitance of cap_cmim, the CJ and CJSW of the kit's
    # cmim_core model, in F/um2 and F/um
    variable cap_area 1.5e-15
    variable cap_edge 40e-18

    # Change of plate side by weight, in um. A cell's switch junctions,
    # bias devices and wiring do not scale with its plates, so untrimmed
    # plates leave the cells of weight 1 and 2, whose bias devices are
    # held at their least width, light and the larger cells heavy. The
    # trims bring each bit near its binary weight, so that no carry into
    # D1 to D7 exceeds about 1.14 mean steps (AC runs at 2.44 GHz of the
    # schematic and the extracted bank at tt, ss and ff). The cell of
    # weight 1 keeps about 0.9 of a step, because a larger plate on its
    # switch would take its on-state Q below 40.
    variable plate_trim {1 0.06 2 0.07 4 0.06 8 -0.02 16 -0.07 32 -0.14}

    # Gaps in um: switch to pull-down, pull-down to the pmos well, the
    # pmos active to its well tap, plate to plate, and cell to cell
    variable switch_gap 0.6
    variable well_gap 0.6
    variable tap_gap 0.6
    variable plate_gap 2.2
    variable cell_gap 1.6

    # Bank: code track pitch, rail width and the space of the rails
    variable track_pitch 0.6
    variable rail_width 3.0
    variable top_space 2.4

    # Half sides of a TopMetal2 strap and of the TopMetal1 pad under its
    # TopVia2 cut
    variable top_bus 1.0
    variable top_pad 0.95

    # Strip pitch and centre offset of the kit generator's lv nmos with
    # its gate contact on top, in um
    variable strip_pitch 0.51
    variable strip_centre -0.095
    variable gate_reach 0.22

    # Tallest node bus, and the size of the via array that lifts each
    # node to its plate, in um
    variable bus_most 1.0
    variable lift_w 1.8
    variable lift_h 1.4
}

# Check a weight
proc wilo::bankcell::check {weight} {
    variable weights
    if {![string is integer -strict $weight]} {
        error "weight must be a whole number, not '$weight'"
    }
    if {$weight ni $weights} {
        error "weight $weight is not one of the bank's weights [join $weights {, }]"
    }
}

# Side of a square plate whose capacitance, edges included, is weight
# times that of the unit plate, with the weight's trim, on a 0.01 um grid
proc wilo::bankcell::plate_side {weight} {
    variable unit_cap
    variable cap_area
    variable cap_edge
    variable plate_trim
    check $weight
    set target [expr {$weight * ($cap_area * $unit_cap * $unit_cap + 4.0 * $cap_edge * $unit_cap)}]
    set b [expr {4.0 * $cap_edge}]
    set side [expr {(-$b + sqrt($b * $b + 4.0 * $cap_area * $target)) / (2.0 * $cap_area)}]
    if {[dict exists $plate_trim $weight]} {
        set side [expr {$side + [dict get $plate_trim $weight]}]
    }
    return [expr {round($side * 100.0) / 100.0}]
}

# Switch fingers and the width of each
proc wilo::bankcell::switch_fingers {weight} {
    variable unit_switch
    variable finger
    check $weight
    set width [expr {$weight * $unit_switch}]
    set count [expr {max(1, int(round($width / $finger)))}]
    return [list $count [expr {$width / $count}]]
}

# Paint a 0.2 um via region
proc wilo::bankcell::via {layer x y} {
    wilo::rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Stack vias between two metals at (x, y), with a pad on every metal
proc wilo::bankcell::stack {x y from to} {
    set order {metal1 via1 metal2 via2 metal3 via3 metal4 via4 metal5}
    set start [lsearch $order $from]
    set stop [lsearch $order $to]
    if {$start < 0 || $stop <= $start} {
        error "no via stack from $from to $to"
    }
    for {set i $start} {$i <= $stop} {incr i} {
        set layer [lindex $order $i]
        if {[string match via* $layer]} {
            via $layer $x $y
        } else {
            wilo::rect $layer [expr {$x - 0.2}] [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$y + 0.3}]
        }
    }
}

# Terminal points of a placed single-finger device
#
# The kit's generator labels the drain, source and gate of its device at
# the middle of each contact strip, on a label a grid step wide whose
# lower left corner is taken. Returns a dict of D, S and G, each
# {x y} in the current cell, with the instance's box as bbox.
proc wilo::bankcell::terminals {instance} {
    set parent [cellname list self]
    select cell $instance
    lassign [box values] x1 y1 x2 y2
    set child [instance list celldef $instance]
    load $child -silent
    select top cell
    lassign [box values] c1 c2 c3 c4
    set points [dict create bbox [list $x1 $y1 $x2 $y2]]
    foreach name {D S G} {
        select top cell
        findlabel $name
        lassign [box values] a b c d
        if {$c - $a > 0.05 || $d - $b > 0.05} {
            load $parent -silent
            error "no label $name in the generated device $child"
        }
        dict set points $name [list [wilo::snap [expr {$a - $c1 + $x1}]] [wilo::snap [expr {$b - $c2 + $y1}]]]
    }
    load $parent -silent
    select clear
    return $points
}

# Half the width of a single-finger device as the kit's generator draws it
proc wilo::bankcell::half_width {kind width length} {
    wilo::device $kind probe 0.0 0.0 [list w $width l $length nf 1 guard 0 topc 1 botc 0]
    select cell probe
    lassign [box values] x1 y1 x2 y2
    delete
    return [expr {($x2 - $x1) / 2.0}]
}

# Place a single-finger device whose terminals reach a bus at height y
#
# The device sits with its drain and source 0.1 um above the bus, and
# each terminal's Metal1 and Metal2 are extended down past the bus, so
# that the kit's short pads reach the Metal1 area and give a via on the
# bus its end enclosure.
proc wilo::bankcell::bias_device {kind instance x y width length} {
    wilo::device $kind $instance $x 0.0 [list w $width l $length nf 1 guard 0 topc 1 botc 0]
    set points [terminals $instance]
    set shift [expr {$y + 0.1 - [lindex [dict get $points D] 1]}]
    select cell $instance
    lassign [box values] x1 y1 x2 y2
    move to [wilo::um $x1] [wilo::um [expr {$y1 + $shift}]]
    select clear
    set points [terminals $instance]
    foreach name {D S} {
        lassign [dict get $points $name] xt yt
        wilo::rect metal1 [expr {$xt - 0.15}] [expr {$yt - 0.35}] [expr {$xt + 0.15}] $yt
        wilo::rect metal2 [expr {$xt - 0.1}] [expr {$yt - 0.75}] [expr {$xt + 0.1}] $yt
    }
    return $points
}

# Draw a cell of the given weight centred on its switch
#
# Two cap_cmim plates, P to A and N to B, stand above an nmos switch
# between the switch nodes A and B, whose gate is G. Beside the switch a
# pull-down nmos and a thick-oxide pmos hold each node: while G is high
# the pull-down holds it at VSS, and while G is low the pmos, in triode,
# holds it at VDD through a path that conducts both ways, so the node's
# mean follows the tank's swing and settles. The A side sits left and the
# B side right. G runs on metal4 above the devices, VDD on metal4 below
# them, and a ptap strip carries VSS at the bottom.
proc wilo::bankcell::draw {weight} {
    variable bias_w
    variable pullup_l
    variable pulldown_l
    variable bias_least
    variable switch_gap
    variable well_gap
    variable tap_gap
    variable plate_gap
    variable strip_pitch
    variable strip_centre
    variable gate_reach
    variable bus_most
    variable lift_w
    variable lift_h
    check $weight
    set side [plate_side $weight]
    lassign [switch_fingers $weight] fingers width
    set bias [expr {max($bias_least, $bias_w * $weight)}]

    # Place the switch and take the heights of its node buses
    wilo::device sg13_lv_nmos switch 0.0 0.0 [list w $width l 0.13 nf $fingers guard 0 topc 1 botc 0]
    select cell switch
    lassign [box values] sx1 sy1 sx2 sy2
    select clear
    #
    # Each via between a strip and its bus is a column of cuts as tall as
    # the bus, because a single cut of 9 ohm on each strip would cost the
    # larger cells most of their Q.
    set reach [expr {$width / 2.0 - 0.135}]
    set bus [expr {min($bus_most, max(0.3, $reach - 0.25))}]
    set y_a [expr {$strip_centre + $reach - 0.05 - $bus / 2.0}]
    set y_b [expr {$strip_centre - $reach + 0.05 + $bus / 2.0}]
    set y_gate [expr {$strip_centre + $width / 2.0 + $gate_reach}]
    set strips {}
    for {set i 0} {$i <= $fingers} {incr i} {
        set x [expr {($i - $fingers / 2.0) * $strip_pitch}]
        if {$fingers == 1} {
            set net [expr {$i == 0 ? "A" : "B"}]
        } else {
            set net [expr {$i % 2 == 0 ? "B" : "A"}]
        }
        lappend strips [list $x $net]
    }

    # Place the bias devices, the A side to the left and the B side to
    # the right, each with its drain on its node's bus
    set devices {}
    foreach sign {-1 1} node {A B} y [list $y_a $y_b] {
        set name [string tolower $node]
        set edge [expr {$sign < 0 ? $sx1 : $sx2}]
        set half_down [half_width sg13_lv_nmos $bias $pulldown_l]
        set x_down [expr {$edge + $sign * ($switch_gap + $half_down)}]
        set down [bias_device sg13_lv_nmos down_$name $x_down $y $bias $pulldown_l]
        set half_up [half_width sg13_hv_pmos $bias $pullup_l]
        set x_up [expr {$x_down + $sign * ($half_down + $well_gap + $half_up)}]
        set up [bias_device sg13_hv_pmos up_$name $x_up $y $bias $pullup_l]
        dict set devices $node [dict create down $down up $up x_down $x_down x_up $x_up]
    }

    # Join the switch's gates and take the heights of the G line, the VDD
    # rail and the tap strip
    set x_first [expr {[lindex $strips 0 0] + $strip_pitch / 2.0}]
    set x_last [expr {[lindex $strips end 0] - $strip_pitch / 2.0}]
    wilo::rect metal1 [expr {$x_first - 0.215}] [expr {$y_gate - 0.105}] [expr {$x_last + 0.215}] [expr {$y_gate + 0.105}]
    wilo::rect metal2 [expr {$x_first - 0.1}] [expr {$y_gate - 0.145}] [expr {$x_last + 0.1}] [expr {$y_gate + 0.145}]
    set gates [list [list $x_first $y_gate]]
    set bottom $sy1
    foreach node {A B} {
        foreach kind {down up} {
            set points [dict get $devices $node $kind]
            lappend gates [dict get $points G]
            set bottom [expr {min($bottom, [lindex [dict get $points bbox] 1])}]
        }
    }
    set top_gate -1e9
    foreach gate $gates {
        set top_gate [expr {max($top_gate, [lindex $gate 1])}]
    }
    set y_g [expr {$top_gate + 1.4}]
    set y_vdd [expr {min($bottom, $y_b - $bus / 2.0 - $lift_h) - 0.7}]
    set y_tap [expr {$y_vdd - 1.0}]

    # Draw the well taps and the outer ends of the cell
    set x_left 1e9
    set x_right -1e9
    foreach sign {-1 1} node {A B} y [list $y_a $y_b] {
        set up [dict get $devices $node up]
        set x_up [dict get $devices $node x_up]
        set ends [list [lindex [dict get $up D] 0] [lindex [dict get $up S] 0]]
        set far [expr {$sign < 0 ? [tcl::mathfunc::min {*}$ends] : [tcl::mathfunc::max {*}$ends]}]
        set x_active [expr {$far + $sign * 0.18}]
        set x_tap [expr {$x_active + $sign * ($tap_gap + 0.15)}]
        wilo::rect nsubdiff [expr {$x_tap - 0.15}] [expr {$y - 0.3}] [expr {$x_tap + 0.15}] [expr {$y + 0.3}]
        wilo::rect nsubdiffcont [expr {$x_tap - 0.08}] [expr {$y - 0.08}] [expr {$x_tap + 0.08}] [expr {$y + 0.08}]
        wilo::rect metal1 [expr {$x_tap - 0.15}] [expr {$y - 0.3}] [expr {$x_tap + 0.15}] [expr {$y + 0.3}]
        wilo::rect metal1 [expr {min($x_tap, $far)}] [expr {$y - 0.1}] [expr {max($x_tap, $far)}] [expr {$y + 0.1}]
        lassign [dict get $up bbox] wx1 wy1 wx2 wy2
        set x_well [expr {$x_tap + $sign * 0.4}]
        wilo::rect nwell [expr {min($wx1, $x_well)}] [expr {min($wy1, $y - 0.54)}] [expr {max($wx2, $x_well)}] [expr {max($wy2, $y + 0.54)}]
        dict set devices $node far $far
        set x_left [expr {min($x_left, $x_well - 0.3)}]
        set x_right [expr {max($x_right, $x_well + 0.3)}]
    }

    # Place the plates above the G line
    set plate [expr {$side / 2.0 + 0.6}]
    set x_cap [expr {$plate + $plate_gap / 2.0}]
    set y_cap [expr {$y_g + 0.15 + 0.8 + $plate}]
    foreach sign {-1 1} name {c1 c2} {
        wilo::device cap_cmim $name [expr {$sign * $x_cap}] $y_cap [list w $side l $side wmin 1.14 lmin 1.14]
    }
    set x_left [expr {min($x_left, -$x_cap - $plate)}]
    set x_right [expr {max($x_right, $x_cap + $plate)}]

    # Join the switch strips to the node buses on metal3
    foreach strip $strips {
        lassign $strip x net
        set y [expr {$net eq "A" ? $y_a : $y_b}]
        wilo::rect via2 [expr {$x - 0.1}] [expr {$y - $bus / 2.0}] [expr {$x + 0.1}] [expr {$y + $bus / 2.0}]
    }
    set x_stack_a [expr {-$x_cap}]
    set x_stack_b $x_cap
    foreach sign {-1 1} node {A B} y [list $y_a $y_b] x_stack [list $x_stack_a $x_stack_b] {
        set xs {}
        foreach strip $strips {
            if {[lindex $strip 1] eq $node} {
                lappend xs [lindex $strip 0]
            }
        }
        set down [dict get $devices $node down]
        set up [dict get $devices $node up]
        set near_down [expr {$sign < 0 ? max([lindex [dict get $down D] 0], [lindex [dict get $down S] 0]) : min([lindex [dict get $down D] 0], [lindex [dict get $down S] 0])}]
        set near_up [expr {$sign < 0 ? max([lindex [dict get $up D] 0], [lindex [dict get $up S] 0]) : min([lindex [dict get $up D] 0], [lindex [dict get $up S] 0])}]
        lappend xs $near_down $near_up $x_stack
        via via2 $near_down $y
        via via2 $near_up $y
        wilo::rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$y - $bus / 2.0}] [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$y + $bus / 2.0}]

        # Lift the node to its plate's bottom on metal5 through via arrays
        # below its bus
        set x1 [expr {$x_stack - $lift_w / 2.0}]
        set x2 [expr {$x_stack + $lift_w / 2.0}]
        set y1 [expr {$y + $bus / 2.0 - $lift_h}]
        set y2 [expr {$y + $bus / 2.0}]
        foreach layer {metal3 metal4} {
            wilo::rect $layer $x1 $y1 $x2 $y2
        }
        foreach layer {via3 via4} {
            wilo::rect $layer [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
        }
        wilo::rect metal5 $x1 $y1 $x2 [expr {$y_cap - $plate + 0.3}]
        set far_down [expr {$sign < 0 ? min([lindex [dict get $down D] 0], [lindex [dict get $down S] 0]) : max([lindex [dict get $down D] 0], [lindex [dict get $down S] 0])}]
        dict set devices $node far_down $far_down
    }

    # Run every gate up to the G line on metal4
    foreach gate $gates {
        lassign $gate x y
        wilo::rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$y + 0.8}]
        via via2 $x [expr {$y + 0.6}]
        wilo::rect metal3 [expr {$x - 0.15}] [expr {$y + 0.4}] [expr {$x + 0.15}] [expr {$y + 0.9}]
        via via3 $x [expr {$y + 0.6}]
        wilo::rect metal4 [expr {$x - 0.15}] [expr {$y + 0.4}] [expr {$x + 0.15}] [expr {$y_g + 0.15}]
    }
    wilo::rect metal4 $x_left [expr {$y_g - 0.15}] $x_right [expr {$y_g + 0.15}]

    # Drop the pmos sources to the VDD rail and the pull-down sources to
    # the tap strip
    wilo::rect metal4 $x_left [expr {$y_vdd - 0.15}] $x_right [expr {$y_vdd + 0.15}]
    wilo::rect psubdiff $x_left [expr {$y_tap - 0.23}] $x_right [expr {$y_tap + 0.23}]
    wilo::rect psubdiffcont [expr {$x_left + 0.3}] [expr {$y_tap - 0.08}] [expr {$x_right - 0.3}] [expr {$y_tap + 0.08}]
    wilo::rect metal1 $x_left [expr {$y_tap - 0.18}] $x_right [expr {$y_tap + 0.18}]
    foreach node {A B} y [list $y_a $y_b] {
        set far [dict get $devices $node far]
        wilo::rect metal2 [expr {$far - 0.1}] [expr {$y_vdd - 0.3}] [expr {$far + 0.1}] $y
        stack $far $y_vdd metal2 metal4
        set far_down [dict get $devices $node far_down]
        wilo::rect metal2 [expr {$far_down - 0.1}] [expr {$y_tap - 0.3}] [expr {$far_down + 0.1}] $y
        stack $far_down $y_tap metal1 metal2
    }

    # Label ports
    foreach name {P N} sign {-1 1} {
        set x [expr {$sign * $x_cap}]
        wilo::pin $name metal6 [expr {$x - 0.5}] [expr {$y_cap - 0.5}] [expr {$x + 0.5}] [expr {$y_cap + 0.5}]
    }
    wilo::pin G metal4 -0.5 [expr {$y_g - 0.15}] 0.5 [expr {$y_g + 0.15}]
    wilo::pin VDD metal4 -0.5 [expr {$y_vdd - 0.15}] 0.5 [expr {$y_vdd + 0.15}]
    wilo::pin VSS metal1 -0.5 [expr {$y_tap - 0.18}] 0.5 [expr {$y_tap + 0.18}]
    dict create x_left $x_left x_right $x_right x_cap $x_cap y_cap $y_cap plate $plate \
        y_g $y_g y_vdd $y_vdd y_tap $y_tap
}

# Stand-alone cell of one weight
proc wilo::bankcell::cell {weight {outdir build/gds} {kit ihp-sg13g2}} {
    check $weight
    wilo::build wilo_bank_w$weight $outdir $kit {
        wilo::bankcell::draw $weight
        list
    }
}

# Draw the bank from its cells in one row
#
# The cells stand side by side on one tap line, D7's segments at both
# ends and D6's inside them, so that each carry compares cells from both
# halves of the row. VDD and the tap strip run through the row. Each
# cell's G line drops in the gap to its left to the code track of its
# bit below the row. TopMetal2 straps join the P plates to the P rail
# above the row and the N plates to the N rail below the tracks.
proc wilo::bankcell::bank_draw {} {
    variable weights
    variable segment
    variable bits
    variable cell_gap
    variable track_pitch
    variable rail_width
    variable top_space
    variable top_bus
    variable top_pad
    set top [cellname list self]

    # Draw the cells
    set frames [dict create]
    foreach weight $weights {
        load wilo_bank_w$weight -silent
        dict set frames $weight [draw $weight]
    }
    load $top -silent

    # Place the cells, each bit with its weight, on one tap line
    set row {7 6 7 0 1 2 3 4 5 7 6 7}
    set cursor 0.0
    set placed {}
    foreach bit $row {
        set weight [expr {$bit < 5 ? 1 << $bit : $segment}]
        set frame [dict get $frames $weight]
        dict with frame {}
        set x [expr {$cursor - $x_left}]
        set y [expr {-$y_tap}]
        box 0 0 0 0
        getcell wilo_bank_w$weight child 0 0 parent [wilo::um $x] [wilo::um $y]
        select clear
        lappend placed [dict create bit $bit x $x y $y frame $frame]
        set cursor [expr {$cursor + $x_right - $x_left + $cell_gap}]
    }
    set x_start [expr {-$cell_gap}]
    set x_end [expr {$cursor - $cell_gap}]

    # Join the VDD rails and tap strips through the gaps
    set y_vdd [expr {[dict get $frames 1 y_vdd] - [dict get $frames 1 y_tap]}]
    wilo::rect metal4 $x_start [expr {$y_vdd - 0.15}] $x_end [expr {$y_vdd + 0.15}]
    wilo::rect psubdiff $x_start -0.23 $x_end 0.23
    wilo::rect metal1 $x_start -0.18 $x_end 0.18

    # Drop each cell's G line to its code track
    set y_tracks {}
    for {set k 0} {$k < $bits} {incr k} {
        lappend y_tracks [expr {-1.0 - $k * $track_pitch}]
    }
    set x_pins [expr {$x_start - 1.0}]
    set reach [lrepeat $bits $x_pins]
    foreach cell $placed {
        dict with cell {}
        set x_drop [expr {$x + [dict get $frame x_left] - $cell_gap / 2.0}]
        set y_line [expr {$y + [dict get $frame y_g]}]
        set y_track [lindex $y_tracks $bit]
        wilo::rect metal4 [expr {$x_drop - 0.2}] [expr {$y_line - 0.15}] [expr {$x + [dict get $frame x_left]}] [expr {$y_line + 0.15}]
        stack $x_drop $y_line metal2 metal4
        wilo::rect metal2 [expr {$x_drop - 0.1}] [expr {$y_track - 0.2}] [expr {$x_drop + 0.1}] $y_line
        via via2 $x_drop $y_track
        lset reach $bit [expr {max([lindex $reach $bit], $x_drop)}]
    }
    for {set k 0} {$k < $bits} {incr k} {
        set y_track [lindex $y_tracks $k]
        wilo::rect metal3 $x_pins [expr {$y_track - 0.15}] [expr {[lindex $reach $k] + 0.15}] [expr {$y_track + 0.15}]
        wilo::pin D$k metal3 $x_pins [expr {$y_track - 0.15}] [expr {$x_pins + 0.4}] [expr {$y_track + 0.15}]
    }

    # Strap the plates to the P rail above and the N rail below
    set y_high -1e9
    foreach cell $placed {
        dict with cell {}
        set y_high [expr {max($y_high, $y + [dict get $frame y_cap] + [dict get $frame plate])}]
    }
    set y_p_rail [expr {$y_high + $top_space}]
    set y_n_rail [expr {[lindex $y_tracks end] - 0.15 - $top_space - $rail_width}]
    foreach cell $placed {
        dict with cell {}
        set y_plate [expr {$y + [dict get $frame y_cap]}]
        foreach sign {-1 1} {
            set xb [expr {$x + $sign * [dict get $frame x_cap]}]
            wilo::rect metal6 [expr {$xb - $top_pad}] [expr {$y_plate - $top_pad}] [expr {$xb + $top_pad}] [expr {$y_plate + $top_pad}]
            wilo::rect via6 [expr {$xb - $top_pad}] [expr {$y_plate - $top_pad}] [expr {$xb + $top_pad}] [expr {$y_plate + $top_pad}]
            if {$sign < 0} {
                wilo::rect metal7 [expr {$xb - $top_bus}] [expr {$y_plate - $top_pad}] [expr {$xb + $top_bus}] [expr {$y_p_rail + 0.1}]
            } else {
                wilo::rect metal7 [expr {$xb - $top_bus}] [expr {$y_n_rail + $rail_width - 0.1}] [expr {$xb + $top_bus}] [expr {$y_plate + $top_pad}]
            }
        }
    }
    foreach name {P N} y1 [list $y_p_rail $y_n_rail] {
        set y2 [expr {$y1 + $rail_width}]
        wilo::rect metal7 $x_start $y1 $x_end $y2
        set middle [expr {($x_start + $x_end) / 2.0}]
        wilo::pin $name metal7 [expr {$middle - 1.5}] $y1 [expr {$middle + 1.5}] $y2
    }

    # Label the supplies
    wilo::pin VDD metal4 $x_start [expr {$y_vdd - 0.15}] [expr {$x_start + 1.0}] [expr {$y_vdd + 0.15}]
    wilo::pin VSS metal1 $x_start -0.18 [expr {$x_start + 1.0}] 0.18
    list
}

# Stand-alone bank cell
proc wilo::bankcell::bank_cell {{outdir build/gds} {kit ihp-sg13g2}} {
    wilo::build wilo_bank $outdir $kit {
        wilo::bankcell::bank_draw
    }
}
