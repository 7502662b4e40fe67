# Switched capacitor arrays

namespace eval wilo::caparray {
    # bits, and rows and columns of the active grid
    variable sizes {
        s {bits 3 rows 2 columns 4}
        m {bits 5 rows 2 columns 16}
        l {bits 7 rows 2 columns 64}
    }

    # Unit devices: cap_cmim side, switch width and length, rhigh width and
    # segment length, in um. Each bias resistor is two segments in series.
    variable devices {cap 2.2 switch_w 3.0 switch_l 0.13 resistor_w 0.5 resistor_l 17.0}

    # Unit cell frame, in which the units of a row are placed side by side,
    # and the height of the N-side cap_cmim unit
    variable unit_width 4.3
    variable unit_height 48.2
    variable cap_y 2.7
    variable resistor_y 5.2

    # Track bands, counted from the N end of a unit: slot 0 is VSS and
    # slot k + 1 is bit k
    variable gate_band 8.0
    variable track_pitch 0.44
    variable track_width 0.2

    # Top metal, and the clearance inside the guard ring
    variable bus_reach 4.8
    variable bus_edge 0.24
    variable rail_width 8.0
    variable ring_clearance 0.6
    variable inverter_pitch 2.0
}

# Check unit devices against the kit's rules
proc wilo::caparray::check {cap switch_w switch_l resistor_w resistor_l} {
    foreach {name number} [list cap $cap switch_w $switch_w switch_l $switch_l resistor_w $resistor_w resistor_l $resistor_l] {
        if {![string is double -strict $number]} {
            error "$name must be a number, not '$number'"
        }
    }
    foreach {name number rule} [list cap $cap mim_width switch_l $switch_l gate_length_lv \
            switch_w $switch_w activ_width resistor_w $resistor_w rhigh_width] {
        set minimum [wilo::rules::get $rule]
        if {$number < $minimum - 1e-9} {
            error "$name $number um is below the kit's minimum of $minimum um ([wilo::rules::cite $rule])"
        }
    }
    set area [wilo::rules::get mim_area]
    if {$cap * $cap < $area - 1e-9} {
        error "a cap_cmim of $cap um a side has less than the kit's minimum area of $area um2 ([wilo::rules::cite mim_area])"
    }

    # Refuse sizes that the unit frame cannot hold
    if {$cap < 2.0 - 1e-9 || $cap > 2.2 + 1e-9} {
        error "cap $cap um does not fit the unit cell, which holds a cap_cmim of 2.0 to 2.2 um a side"
    }
    if {$switch_w > 3.0 + 1e-9 || $switch_w < 0.5 - 1e-9} {
        error "switch_w $switch_w um does not fit the unit cell, which holds a switch of 0.5 to 3.0 um"
    }
    if {abs($resistor_w - 0.5) > 1e-9} {
        error "resistor_w $resistor_w um does not fit the unit cell, which holds rhigh segments of 0.5 um"
    }
    if {$resistor_l < 2.0 - 1e-9 || $resistor_l > 17.0 + 1e-9} {
        error "resistor_l $resistor_l um does not fit the unit cell, which holds rhigh segments of 2 to 17 um"
    }
}

# Check the bit count against the grid
proc wilo::caparray::check_grid {bits rows columns} {
    foreach {name number} [list bits $bits rows $rows columns $columns] {
        if {![string is integer -strict $number] || $number < 1} {
            error "$name must be a whole number of at least 1, not '$number'"
        }
    }
    if {$bits < 2 || $bits > 7} {
        error "an array takes 2 to 7 bits, not $bits"
    }
    if {$rows * $columns != (1 << $bits)} {
        error "a grid of $rows x $columns holds [expr {$rows * $columns}] units, not the [expr {1 << $bits}] of $bits bits"
    }
    if {$rows % 2 != 0} {
        error "the grid needs an even number of rows for point symmetry, not $rows"
    }
}

# Assign every grid place to a bit
#
# Places are paired through the centre of the grid, and both places of a
# pair go to one bit, so every bit has the centroid of the grid. The pair
# nearest the centre holds bit 0 and a spare dummy, and the other pairs are
# taken in bit-reversed order so that each bit is spread over the grid.
proc wilo::caparray::placement {bits rows columns} {
    set half [expr {$rows * $columns / 2}]
    set lower {}
    for {set r 0} {$r < $rows / 2} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            lappend lower [list $r $c]
        }
    }

    # Find the pair nearest the centre
    set best 0
    set nearest 1e9
    for {set i 0} {$i < $half} {incr i} {
        lassign [lindex $lower $i] r c
        set distance [expr {hypot($r - ($rows - 1) / 2.0, $c - ($columns - 1) / 2.0)}]
        if {$distance < $nearest - 1e-9} {
            set nearest $distance
            set best $i
        }
    }

    # Deal the pairs out to the bits
    set roles [dict create]
    set width [expr {$bits - 1}]
    for {set i 0} {$i < $half} {incr i} {
        set reversed 0
        for {set b 0} {$b < $width} {incr b} {
            set reversed [expr {($reversed << 1) | (($i >> $b) & 1)}]
        }
        lassign [lindex $lower [expr {($reversed + $best) % $half}]] r c
        set bit [expr {$i == 0 ? 0 : int(floor(log($i) / log(2) + 1e-9)) + 1}]
        dict set roles [list $r $c] $bit
        dict set roles [list [expr {$rows - 1 - $r}] [expr {$columns - 1 - $c}]] [expr {$i == 0 ? "D" : $bit}]
    }
    return $roles
}

# Paint a via region with metal pads of the kit's minimum area
proc wilo::caparray::via {layer x y} {
    wilo::rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc wilo::caparray::pad {layer x y} {
    wilo::rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Map a height in a unit onto the array
#
# Units of odd grid rows are flipped upside down, so that facing rows share
# one top-metal bus and a P bus never runs beside an N bus.
proc wilo::caparray::flipped {r} {
    return [expr {$r % 2 == 1}]
}

proc wilo::caparray::height {y_row r y} {
    variable unit_height
    if {[flipped $r]} {
        return [expr {$y_row + $unit_height - $y}]
    }
    return [expr {$y_row + $y}]
}

# Draw the unit cell
#
# The cell stands upright with C2 (node B, N side) at the bottom and C1
# (node A, P side) at the top. The switch lies across the middle with B on
# its lower strip and A on its upper one. The bias resistors RB and RA, two
# rhigh segments each, fill the space to either side of it and end at the
# switch, where GB joins them. A and B reach their plates on metal5 straps,
# and metal5 strips on every edge shield the plates and carry VSS. The
# cell holds no wiring of G, GB or the top plates, which the array draws.
proc wilo::caparray::unit_cell {name cap switch_w switch_l resistor_w resistor_l} {
    variable unit_width
    variable unit_height
    variable cap_y
    variable resistor_y
    variable gate_band
    load $name -silent
    set x_mid [expr {$unit_width / 2.0}]
    set y_mid [expr {$unit_height / 2.0}]

    # Shield the cell with VSS strips on metal5
    wilo::rect metal5 0.0 0.0 0.2 $unit_height
    wilo::rect metal5 [expr {$unit_width - 0.2}] 0.0 $unit_width $unit_height
    wilo::rect metal5 0.0 0.0 $unit_width 0.2
    wilo::rect metal5 0.0 [expr {$unit_height - 0.2}] $unit_width $unit_height
    via via4 0.1 [expr {$unit_height - $gate_band - 0.1}]

    # Place the plates, switch and resistors
    wilo::device cap_cmim c2 $x_mid $cap_y [list w $cap l $cap]
    wilo::device cap_cmim c1 $x_mid [expr {$unit_height - $cap_y}] [list w $cap l $cap]
    wilo::device sg13_lv_nmos switch 0.0 0.0 \
        [list w $switch_w l $switch_l nf 1 guard 0 topc 1 botc 0]
    select cell switch
    clockwise 90
    lassign [box values] x1 y1 x2 y2
    move to [wilo::um 0.3] [wilo::um [expr {$y_mid - ($y2 - $y1) / 2.0}]]
    lassign [box values] x1 y_switch x_switch y2
    select clear
    set block [expr {$resistor_l + 0.86}]
    set x_block [expr {0.45 + (2 * $resistor_w + 0.48) / 2.0}]
    wilo::device rhigh rb $x_block [expr {$resistor_y + $block / 2.0}] \
        [list w $resistor_w l $resistor_l nx 2 guard 0 bar 0 snake 0 vias 0]
    wilo::device rhigh ra $x_block [expr {$unit_height - $resistor_y - $block / 2.0}] \
        [list w $resistor_w l $resistor_l nx 2 guard 0 bar 0 snake 0 vias 0]

    # Tap the substrate beside the switch
    set y_tap [expr {$y_switch - 1.9}]
    wilo::rect psubdiff 2.6 $y_tap 3.06 [expr {$y_tap + 0.46}]
    wilo::rect psubdiffcont 2.75 [expr {$y_tap + 0.15}] 2.91 [expr {$y_tap + 0.31}]
    wilo::rect metal1 2.65 [expr {$y_tap + 0.05}] 3.01 [expr {$y_tap + 0.41}]

    # Cover the resistor heads with metal1 and join the far ends
    set xs [list 0.45 [expr {0.45 + $resistor_w + 0.48}]]
    set near_b [expr {$resistor_y + $block}]
    set near_a [expr {$unit_height - $resistor_y - $block}]
    foreach x $xs {
        wilo::rect metal1 [expr {$x + 0.02}] [expr {$near_b - 0.38}] [expr {$x + $resistor_w - 0.02}] [expr {$near_b - 0.02}]
        wilo::rect metal1 [expr {$x + 0.02}] [expr {$near_a + 0.02}] [expr {$x + $resistor_w - 0.02}] [expr {$near_a + 0.38}]
    }
    set x_left [expr {[lindex $xs 0] + 0.02}]
    set x_right [expr {[lindex $xs 1] + $resistor_w - 0.02}]
    wilo::rect metal1 $x_left [expr {$resistor_y + 0.02}] $x_right [expr {$resistor_y + 0.38}]
    wilo::rect metal1 $x_left [expr {$unit_height - $resistor_y - 0.38}] $x_right [expr {$unit_height - $resistor_y - 0.02}]

    # Run B and A from the switch strips to their resistors
    set x_b [expr {[lindex $xs 0] + $resistor_w / 2.0}]
    set x_gb [expr {[lindex $xs 1] + $resistor_w / 2.0}]
    set y_b [expr {$near_b - 0.2}]
    set y_a [expr {$near_a + 0.2}]
    set strip_b [expr {$y_switch + 0.05}]
    set strip_a [expr {$y2 - 0.05}]
    wilo::rect metal2 [expr {$x_b - 0.1}] [expr {$y_b - 0.15}] [expr {$x_b + 0.1}] [expr {$strip_b + 0.2}]
    wilo::rect metal2 [expr {$x_b - 0.1}] [expr {$strip_a - 0.2}] [expr {$x_b + 0.1}] [expr {$y_a + 0.15}]
    via via1 $x_b $y_b
    via via1 $x_b $y_a

    # Strap A and B up and down to their plates
    set x_strap 2.9
    set y_stack_b [expr {$strip_b - 0.3}]
    set y_stack_a [expr {$strip_a + 0.3}]
    wilo::rect metal2 [expr {$x_strap - 0.1}] [expr {$y_stack_b - 0.2}] [expr {$x_strap + 0.1}] [expr {$strip_b + 0.2}]
    wilo::rect metal2 [expr {$x_strap - 0.1}] [expr {$strip_a - 0.2}] [expr {$x_strap + 0.1}] [expr {$y_stack_a + 0.2}]
    foreach y [list $y_stack_b $y_stack_a] {
        via via2 $x_strap $y
        pad metal3 $x_strap $y
        via via3 $x_strap $y
        pad metal4 $x_strap $y
        via via4 $x_strap $y
    }
    wilo::rect metal5 [expr {$x_strap - 0.15}] [expr {$cap_y + 1.3}] [expr {$x_strap + 0.15}] [expr {$y_stack_b + 0.2}]
    wilo::rect metal5 [expr {$x_strap - 0.15}] [expr {$y_stack_a - 0.2}] [expr {$x_strap + 0.15}] [expr {$unit_height - $cap_y - 1.3}]

    # Join GB across the switch on metal3
    foreach y [list $y_b $y_a] {
        via via1 $x_gb $y
        pad metal2 $x_gb $y
        via via2 $x_gb $y
    }
    wilo::rect metal3 [expr {$x_gb - 0.1}] [expr {$y_b - 0.2}] [expr {$x_gb + 0.1}] [expr {$y_a + 0.2}]

    dict create x_gate [expr {$x_switch - 0.15}] y_gate [expr {$y_switch + 0.405}] \
        x_bias $x_gb y_bias $y_a
}

# Draw the bit inverter cell
#
# The nmos sits below the pmos with their gates joined on metal1, and the
# output runs up metal2 from both right-hand strips. The input is reached
# by via1 at x = -0.3 and the output at x = 0.86, which the array extends
# into the bit's two buses.
proc wilo::caparray::inverter_cell {name} {
    load $name -silent
    wilo::device sg13_lv_nmos n 0.605 1.575 {w 1 l 0.13 nf 1 guard 0 topc 1 botc 0 viagate 0}
    wilo::device sg13_lv_pmos p 0.605 3.94 {w 2 l 0.13 nf 1 guard 0 topc 0 botc 1 viagate 0}

    # Join gates
    wilo::rect metal1 0.475 2.12 0.735 2.83
    wilo::rect metal1 -0.45 2.33 0.735 2.63
    via via1 -0.3 2.48

    # Join drains
    wilo::rect metal2 0.76 1.01 0.96 4.94

    # Run sources to the rails
    wilo::rect metal1 0.2 0.0 0.5 1.1
    wilo::rect metal1 0.2 4.8 0.5 5.9
}

# Place the bit inverters in a row left of a guard ring
#
# Their VSS strip runs to the ring's metal1 and their VDD rail carries the
# VDD port. Returns the x of every inverter, the left end of the rails and
# the y of the VDD rail.
proc wilo::caparray::inverters {bits ring_x1 x_ring_left y_inverter} {
    variable inverter_pitch
    set x_inverters {}
    for {set k 0} {$k < $bits} {incr k} {
        set x [expr {$ring_x1 - 2.2 - $k * $inverter_pitch}]
        lappend x_inverters $x
        box 0 0 0 0
        getcell wilo_caparray_inv child 0 0 parent [wilo::um $x] [wilo::um $y_inverter]
        select clear
    }
    set x_far [expr {[lindex $x_inverters end] - 0.9}]
    set x_near [expr {[lindex $x_inverters 0] + 1.5}]

    # Draw the inverter rails
    wilo::rect psubdiff [expr {$x_far + 0.3}] $y_inverter [expr {$x_near - 0.3}] [expr {$y_inverter + 0.4}]
    wilo::rect psubdiffcont [expr {$x_far + 0.45}] [expr {$y_inverter + 0.12}] [expr {$x_near - 0.45}] [expr {$y_inverter + 0.28}]
    wilo::rect metal1 [expr {$x_far + 0.35}] [expr {$y_inverter + 0.02}] [expr {$x_ring_left + 0.18}] [expr {$y_inverter + 0.38}]
    set y_rail [expr {$y_inverter + 5.5}]
    wilo::rect nwell $x_far [expr {$y_inverter + 2.66}] $x_near [expr {$y_rail + 0.7}]
    wilo::rect nsubdiff [expr {$x_far + 0.3}] $y_rail [expr {$x_near - 0.3}] [expr {$y_rail + 0.4}]
    wilo::rect nsubdiffcont [expr {$x_far + 0.45}] [expr {$y_rail + 0.12}] [expr {$x_near - 0.45}] [expr {$y_rail + 0.28}]
    wilo::rect metal1 [expr {$x_far + 0.35}] [expr {$y_rail + 0.02}] [expr {$x_near - 0.35}] [expr {$y_rail + 0.38}]
    wilo::pin VDD metal1 [expr {$x_far + 0.35}] [expr {$y_rail + 0.02}] [expr {$x_far + 1.0}] [expr {$y_rail + 0.38}]
    dict create x $x_inverters x_far $x_far y_rail $y_rail
}

# Draw an array centred on the origin
#
# Units stand side by side in rows, and the rows alternate in orientation,
# so that a TopMetal1 bus along each pair of facing rows joins their plates
# of one side. A row of dummies lies above and below the grid, with their
# plates on VSS, and a column of dummies at each end, whose plates the buses
# take as they take the spare unit's, so that every active unit has active
# neighbours of the same kind. TopMetal2 rails join the P buses on the right
# and the N buses on the left. The bit inverters and buses stand outside
# the guard ring on the left.
proc wilo::caparray::draw {bits rows columns {options {}}} {
    variable devices
    variable unit_width
    variable unit_height
    variable cap_y
    variable gate_band
    variable track_pitch
    variable track_width
    variable bus_reach
    variable bus_edge
    variable rail_width
    variable ring_clearance
    variable inverter_pitch
    set parameters [dict merge $devices $options]
    foreach key [dict keys $parameters] {
        if {![dict exists $devices $key]} {
            error "unknown unit parameter '$key'; use [join [dict keys $devices] {, }]"
        }
    }
    set values [lmap key {cap switch_w switch_l resistor_w resistor_l} {dict get $parameters $key}]
    check {*}$values
    check_grid $bits $rows $columns
    set cap [dict get $parameters cap]
    set top [cellname list self]
    set roles [placement $bits $rows $columns]

    # Draw the unit and inverter cells
    set unit [unit_cell wilo_caparray_unit {*}$values]
    inverter_cell wilo_caparray_inv
    load $top -silent

    # Frame the grid with a border of dummies
    set all_columns [expr {$columns + 2}]
    set all_rows [expr {$rows + 2}]
    set x0 [expr {-$all_columns * $unit_width / 2.0}]
    set y0 [expr {-$all_rows * $unit_height / 2.0}]
    set x_end [expr {-$x0}]

    # Place the units
    set rows_list {}
    for {set r 0} {$r < $all_rows} {incr r} {
        set row {}
        set y [expr {$y0 + $r * $unit_height}]
        for {set c 0} {$c < $all_columns} {incr c} {
            set x [expr {$x0 + $c * $unit_width}]
            box 0 0 0 0
            getcell wilo_caparray_unit child 0 0 parent [wilo::um $x] [wilo::um $y]
            if {[flipped $r]} {
                upsidedown
                move to [wilo::um $x] [wilo::um $y]
            }
            select clear
            set role D
            if {$r >= 1 && $r <= $rows && $c >= 1 && $c <= $columns} {
                set role [dict get $roles [list [expr {$r - 1}] [expr {$c - 1}]]]
            }
            lappend row [list [expr {$role eq "D" ? "D" : "B$role"}] \
                [list $x $y [expr {$x + $unit_width}] [expr {$y + $unit_height}]]]
            dict set grid $r $c $role
        }
        lappend rows_list $row
    }

    # Draw the guard ring
    set inner_width [expr {$all_columns * $unit_width + 2 * $ring_clearance}]
    set inner_height [expr {$all_rows * $unit_height + 2 * $ring_clearance}]
    set ring [wilo::ring::draw_box p $inner_width $inner_height VSS]
    set x_ring_left [dict get $ring left]
    set x_ring_right [dict get $ring right]
    lassign [dict get $ring box] ring_x1 ring_y1 ring_x2 ring_y2

    # Place the inverters left of the ring
    set y_inverter [expr {$y0 + 2.0}]
    set inverters [inverters $bits $ring_x1 $x_ring_left $y_inverter]
    set x_inverters [dict get $inverters x]

    # Track centres in a unit, counted from its N end
    set half_track [expr {$track_width / 2.0}]
    set slot_gate {}
    set slot_bias {}
    for {set j 0} {$j <= $bits} {incr j} {
        lappend slot_gate [expr {$gate_band + $j * $track_pitch + $half_track}]
        lappend slot_bias [expr {$unit_height - $gate_band - $j * $track_pitch - $half_track}]
    }

    # Draw the tracks of every row
    set y_bus_low 1e9
    set y_bus_high -1e9
    for {set r 0} {$r < $all_rows} {incr r} {
        set y_row [expr {$y0 + $r * $unit_height}]
        set active [expr {$r >= 1 && $r <= $rows}]

        # Tie the VSS tracks to the ring
        set y_gate [height $y_row $r [lindex $slot_gate 0]]
        set y_bias [height $y_row $r [lindex $slot_bias 0]]
        wilo::rect metal3 [expr {$x_ring_left - 0.15}] [expr {$y_gate - $half_track}] [expr {$x_ring_right + 0.15}] [expr {$y_gate + $half_track}]
        wilo::rect metal4 [expr {$x_ring_left - 0.15}] [expr {$y_bias - $half_track}] [expr {$x_ring_right + 0.15}] [expr {$y_bias + $half_track}]
        foreach x [list $x_ring_left $x_ring_right] {
            via via2 $x $y_gate
            wilo::rect metal2 [expr {$x - 0.18}] [expr {$y_gate - 0.25}] [expr {$x + 0.18}] [expr {$y_gate + 0.25}]
            via via1 $x $y_gate
            via via3 $x $y_bias
            wilo::rect metal3 [expr {$x - 0.18}] [expr {$y_bias - 0.25}] [expr {$x + 0.18}] [expr {$y_bias + 0.25}]
            via via2 $x $y_bias
            wilo::rect metal2 [expr {$x - 0.18}] [expr {$y_bias - 0.25}] [expr {$x + 0.18}] [expr {$y_bias + 0.25}]
            via via1 $x $y_bias
        }

        # Tie the shield strip on the right edge of the last column
        via via4 [expr {$x_end - 0.1}] $y_bias
        if {!$active} {
            continue
        }

        # Run the bit tracks to their buses
        for {set k 0} {$k < $bits} {incr k} {
            set x [lindex $x_inverters $k]
            set y_gate [height $y_row $r [lindex $slot_gate [expr {$k + 1}]]]
            set y_bias [height $y_row $r [lindex $slot_bias [expr {$k + 1}]]]
            wilo::rect metal3 [expr {$x - 0.45}] [expr {$y_gate - $half_track}] [expr {$x_end - 0.3}] [expr {$y_gate + $half_track}]
            wilo::rect metal4 [expr {$x + 0.71}] [expr {$y_bias - $half_track}] [expr {$x_end - 0.3}] [expr {$y_bias + $half_track}]
            via via2 [expr {$x - 0.3}] $y_gate
            via via2 [expr {$x + 0.86}] $y_bias
            wilo::rect metal3 [expr {$x + 0.71}] [expr {$y_bias - 0.25}] [expr {$x + 1.01}] [expr {$y_bias + 0.25}]
            via via3 [expr {$x + 0.86}] $y_bias
            set y_bus_low [expr {min($y_bus_low, $y_gate, $y_bias)}]
            set y_bus_high [expr {max($y_bus_high, $y_gate, $y_bias)}]
        }
    }

    # Draw the bit buses and label the bits
    for {set k 0} {$k < $bits} {incr k} {
        set x [lindex $x_inverters $k]
        wilo::rect metal2 [expr {$x - 0.4}] [expr {$y_inverter + 2.3}] [expr {$x - 0.2}] [expr {$y_bus_high + 0.35}]
        wilo::rect metal2 [expr {$x + 0.76}] [expr {$y_inverter + 4.9}] [expr {$x + 0.96}] [expr {$y_bus_high + 0.35}]
        wilo::pin D$k metal2 [expr {$x - 0.4}] [expr {$y_inverter + 2.3}] [expr {$x - 0.2}] [expr {$y_inverter + 2.9}]
    }

    # Wire each unit's gate and bias to its tracks
    set x_gate [dict get $unit x_gate]
    set x_bias [dict get $unit x_bias]
    for {set r 0} {$r < $all_rows} {incr r} {
        set y_row [expr {$y0 + $r * $unit_height}]
        for {set c 0} {$c < $all_columns} {incr c} {
            set x [expr {$x0 + $c * $unit_width}]
            set role [dict get $grid $r $c]
            set slot [expr {$role eq "D" ? 0 : $role + 1}]
            set y1 [height $y_row $r [dict get $unit y_gate]]
            set y2 [height $y_row $r [lindex $slot_gate $slot]]
            set xg [expr {$x + $x_gate}]
            wilo::rect metal2 [expr {$xg - 0.1}] [expr {min($y1, $y2) - 0.15}] [expr {$xg + 0.1}] [expr {max($y1, $y2) + 0.15}]
            via via2 $xg $y2
            set y1 [height $y_row $r [dict get $unit y_bias]]
            set y2 [height $y_row $r [lindex $slot_bias $slot]]
            set xb [expr {$x + $x_bias}]
            wilo::rect metal3 [expr {$xb - 0.1}] [expr {min($y1, $y2) - 0.15}] [expr {$xb + 0.1}] [expr {max($y1, $y2) + 0.15}]
            via via3 $xb $y2
        }
    }

    # Tie the plates of the dummy rows to VSS
    #
    # A TopMetal1 strip along the row covers each row of plates and drops
    # through TopVia1 onto a metal5 island on the shield.
    set mim_low [expr {$cap_y - $cap / 2.0 - 0.2}]
    foreach r [list 0 [expr {$all_rows - 1}]] {
        set y_row [expr {$y0 + $r * $unit_height}]
        foreach end {0 1} {
            set ya [expr {$end ? $unit_height - $mim_low : $mim_low}]
            set yb [expr {$end ? $unit_height - 5.6 : 5.6}]
            set y1 [height $y_row $r $ya]
            set y2 [height $y_row $r $yb]
            wilo::rect metal6 $x0 [expr {min($y1, $y2)}] $x_end [expr {max($y1, $y2)}]
            set yi [height $y_row $r [expr {$end ? $unit_height - 4.93 : 4.93}]]
            for {set c 0} {$c < $all_columns} {incr c} {
                set x [expr {$x0 + $c * $unit_width}]
                wilo::rect metal5 $x [expr {$yi - 0.31}] [expr {$x + 1.22}] [expr {$yi + 0.31}]
                wilo::rect via5 [expr {$x + 0.6}] [expr {$yi - 0.31}] [expr {$x + 1.22}] [expr {$yi + 0.31}]
            }
        }
    }

    # Draw the buses over the active rows
    #
    # Each TopMetal1 bus carries a TopMetal2 strap along its length, joined
    # to it in every column, because at full code the bank's Q is set by a
    # few hundred milliohms in series.
    set buses {}
    set x_rail_left [expr {$ring_x1 - 1.5 - $rail_width}]
    set x_rail_right [expr {$ring_x2 + 1.5}]
    for {set r 1} {$r <= $rows} {incr r} {
        set y_row [expr {$y0 + $r * $unit_height}]
        foreach end {0 1} {
            set side [expr {[flipped $r] == $end ? "N" : "P"}]
            set y_edge [expr {$y_row + $end * $unit_height}]
            set inward [expr {$end ? -1 : 1}]
            set y_inner [expr {$y_edge + $inward * $bus_reach}]
            set neighbour [expr {$r - 1 + 2 * $end}]
            if {$neighbour >= 1 && $neighbour <= $rows} {
                if {$end == 0} {
                    continue
                }
                set y_inner [expr {$y_edge - $bus_reach}]
                set y_outer [expr {$y_edge + $bus_reach}]
            } else {
                set y_outer [expr {$y_edge + $inward * $bus_edge}]
            }
            set y1 [expr {min($y_inner, $y_outer)}]
            set y2 [expr {max($y_inner, $y_outer)}]
            set x1 [expr {$side eq "N" ? $x_rail_left : $x0}]
            set x2 [expr {$side eq "P" ? $x_rail_right + $rail_width : $x_end}]
            wilo::rect metal6 $x1 $y1 $x2 $y2
            wilo::rect metal7 $x1 $y1 $x2 $y2
            for {set c 0} {$c < $all_columns} {incr c} {
                set x [expr {$x0 + $c * $unit_width}]
                wilo::rect via6 [expr {$x + 0.4}] [expr {$y1 + 0.5}] [expr {$x + $unit_width - 0.4}] [expr {$y2 - 0.5}]
            }
            lappend buses [list $side $y1 $y2]
        }
    }

    # Join the buses by rails and label the bank terminals at mid height
    foreach side {P N} x1 [list $x_rail_right $x_rail_left] {
        set x2 [expr {$x1 + $rail_width}]
        set low 1e9
        set high -1e9
        foreach bus $buses {
            lassign $bus net y1 y2
            if {$net ne $side} {
                continue
            }
            set low [expr {min($low, $y1)}]
            set high [expr {max($high, $y2)}]
            wilo::rect via6 [expr {$x1 + 0.5}] [expr {$y1 + 0.5}] [expr {$x2 - 0.5}] [expr {$y2 - 0.5}]
        }
        wilo::rect metal7 $x1 $low $x2 $high
        set middle [expr {($low + $high) / 2.0}]
        wilo::pin $side metal7 $x1 [expr {$middle - 1.5}] $x2 [expr {$middle + 1.5}]
    }

    list [dict create name units ring p rows $rows_list]
}

# Stand-alone array cell
proc wilo::caparray::cell {size {outdir build/gds} {kit ihp-sg13g2}} {
    variable sizes
    if {![dict exists $sizes $size]} {
        error "unknown cap array size '$size'; use [join [dict keys $sizes] {, }]"
    }
    set parameters [dict get $sizes $size]
    wilo::build wilo_caparray_$size $outdir $kit {
        wilo::caparray::draw {*}[lmap key {bits rows columns} {dict get $parameters $key}]
    }
}
