# Switched capacitor unit of the oscillator's bank

namespace eval wilo::bankunit {
    # Plate side and switch width in um, and the ranges that the cell holds
    variable sizes {unit {cap 1.7 switch_w 1.4}}
    variable cap_range {1.14 2.0}
    variable switch_range {0.6 2.0}

    # Bias devices: width, and the lengths of the pull-up source follower
    # and the pull-down, in um
    variable bias_w 0.3
    variable pullup_l 5.0
    variable pulldown_l 2.0

    # Centres of the bias devices, the rails and the tap strip
    variable x_pulldown 2.6
    variable y_pulldown -2.0
    variable x_pullup 3.72
    variable x_line 1.0
    variable y_pullup -4.0
    variable y_vdd -5.15
    variable y_tap -6.6
    variable x_vss 4.6
    variable x_stack 2.0

    # Width of the cell, and the gap that the G, GB and VDD lines and the
    # tap strip leave at each side edge, which an array closes between the
    # units of one bit and leaves open between bits
    variable pitch 13.6
    variable line_gap 0.2

    # Columns on metal4 at which an array drops a unit's G and GB to the
    # tracks below it
    variable x_drop_g -1.5
    variable x_drop_gb 1.5

    # Terminal offsets of the kit generator's narrow devices: the source and
    # drain pads sit 0.19 um beyond the gate ends, from 0.24 um below the
    # centre to 0.05 um above, and the gate strip from 0.13 to 0.42 um above
    variable terminal_reach 0.19
    variable pad_low -0.24
    variable pad_high 0.05
    variable gate_low 0.13
    variable gate_high 0.42
}

# Check the unit's parameters
proc wilo::bankunit::check {cap switch_w} {
    variable cap_range
    variable switch_range
    foreach {name number} [list cap $cap switch_w $switch_w] {
        if {![string is double -strict $number]} {
            error "$name must be a number, not '$number'"
        }
    }
    set mim [wilo::rules::get mim_width]
    if {$cap < $mim - 1e-9} {
        error "cap $cap um is below the kit's minimum of $mim um ([wilo::rules::cite mim_width])"
    }
    lassign $cap_range low high
    if {$cap > $high + 1e-9} {
        error "cap $cap um is outside the $low to $high um that the unit cell holds"
    }
    lassign $switch_range low high
    if {$switch_w < $low - 1e-9 || $switch_w > $high + 1e-9} {
        error "switch_w $switch_w um is outside the $low to $high um that the unit cell holds"
    }
}

# Paint a 0.2 um via region
proc wilo::bankunit::via {layer x y} {
    wilo::rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Stack vias between two metals at (x, y), with a pad on every metal
proc wilo::bankunit::stack {x y from to} {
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

# Draw the unit centred on the switch
#
# C1 (top plate P) and C2 (top plate N) stand above the switch M, whose
# nodes A and B are their bottom plates. Below the switch a small nmos pulls
# each node to VSS while G is high, and below that an nmos source follower
# from VDD, whose gate is GB, pulls it up while the bit is off. The follower
# sits in weak inversion once the node has risen, so it hardly loads the
# node, which keeps the unit's Q with the bit off. G, GB and VDD run across
# the cell on metal3, and a ptap strip at the bottom carries VSS.
proc wilo::bankunit::draw {cap switch_w} {
    variable bias_w
    variable pullup_l
    variable pulldown_l
    variable x_pulldown
    variable y_pulldown
    variable x_pullup
    variable y_pullup
    variable y_vdd
    variable y_tap
    variable x_vss
    variable x_stack
    variable x_line
    variable terminal_reach
    variable pad_low
    variable pad_high
    variable gate_low
    variable gate_high
    variable pitch
    variable line_gap
    variable x_drop_g
    variable x_drop_gb
    check $cap $switch_w
    set x_line_end [expr {$pitch / 2.0 - $line_gap}]

    # Place the switch, whose source and drain strips carry A and B
    wilo::device sg13_lv_nmos switch 0.0 0.0 [list w $switch_w l 0.13 nf 1 guard 0 topc 1 botc 0]
    set activ_bottom [expr {-($switch_w + 0.55) / 2.0 + 0.18}]
    set activ_top [expr {$activ_bottom + $switch_w}]
    set strip_bottom [expr {$activ_bottom + 0.135}]
    set y_gate [expr {$activ_top + 0.22}]
    set x_node [expr {0.065 + $terminal_reach}]

    # Place the bias devices
    #
    # The generator's source and drain pads of a 0.3 um device are below
    # the kit's minimum Metal1 area, so each is extended downwards.
    foreach side {-1 1} name {a b} {
        wilo::device sg13_lv_nmos down_$name [expr {$side * $x_pulldown}] $y_pulldown \
            [list w $bias_w l $pulldown_l nf 1 guard 0 topc 1 botc 0]
        wilo::device sg13_lv_nmos up_$name [expr {$side * $x_pullup}] $y_pullup \
            [list w $bias_w l $pullup_l nf 1 guard 0 topc 1 botc 0]
        foreach {x y length} [list $x_pulldown $y_pulldown $pulldown_l $x_pullup $y_pullup $pullup_l] {
            foreach end {-1 1} {
                set xt [expr {$side * $x + $end * ($length / 2.0 + $terminal_reach)}]
                wilo::rect metal1 [expr {$xt - 0.15}] [expr {$y - 0.34}] [expr {$xt + 0.15}] [expr {$y + 0.01}]
            }
        }
    }

    # Place the plates above the switch
    set plate [expr {$cap / 2.0 + 0.6}]
    set x_cap [expr {$plate + 1.0}]
    set y_cap [expr {$y_gate + 0.6 + $plate}]
    foreach side {-1 1} name {c1 c2} {
        wilo::device cap_cmim $name [expr {$side * $x_cap}] $y_cap [list w $cap l $cap wmin 1.14 lmin 1.14]
    }

    # Join each switch node to its plate, pull-down and pull-up
    set y_join [expr {$strip_bottom + 0.1}]
    set y_down_pad [expr {$y_pulldown + $pad_low}]
    set y_up_pad [expr {$y_pullup + $pad_low}]
    #
    # The two nodes run down well apart, because any capacitance between
    # them adds to the unit's capacitance with the bit off.
    foreach side {-1 1} {
        set x_strip [expr {$side * $x_node}]
        set x_run [expr {$side * $x_line}]
        set xs [expr {$side * $x_stack}]
        wilo::rect metal2 [expr {min($x_strip, $xs) - 0.1}] [expr {$y_join - 0.1}] [expr {max($x_strip, $xs) + 0.1}] [expr {$y_join + 0.1}]
        stack $xs $y_join metal2 metal5
        wilo::rect metal5 [expr {$xs - 0.2}] $y_join [expr {$xs + 0.2}] [expr {$y_cap - $plate + 0.3}]
        wilo::rect metal2 [expr {$x_run - 0.1}] $y_up_pad [expr {$x_run + 0.1}] [expr {$y_join + 0.1}]
        set x_down [expr {$side * ($x_pulldown - $pulldown_l / 2.0 - $terminal_reach)}]
        wilo::rect metal2 [expr {min($x_run, $x_down) - 0.1}] $y_down_pad [expr {max($x_run, $x_down) + 0.1}] [expr {$y_down_pad + 0.2}]
    }

    # Run G from the switch gate down to the pull-down gates on metal3
    set y_g [expr {$y_pulldown + ($gate_low + $gate_high) / 2.0}]
    set y_switch_gate [expr {$y_gate + 0.1}]
    wilo::rect metal2 -0.15 [expr {$y_switch_gate - 0.2}] 0.15 [expr {$y_switch_gate + 0.3}]
    via via2 0.0 $y_switch_gate
    wilo::rect metal3 -0.15 [expr {$y_g - 0.15}] 0.15 [expr {$y_switch_gate + 0.2}]
    wilo::rect metal3 -$x_line_end [expr {$y_g - 0.15}] $x_line_end [expr {$y_g + 0.15}]
    foreach side {-1 1} {
        via via2 [expr {$side * $x_pulldown}] $y_g
    }

    # Run GB across the pull-up gates on metal3
    set y_gb [expr {$y_pullup + ($gate_low + $gate_high) / 2.0}]
    wilo::rect metal3 -$x_line_end [expr {$y_gb - 0.15}] $x_line_end [expr {$y_gb + 0.15}]
    foreach side {-1 1} {
        via via2 [expr {$side * $x_pullup}] $y_gb
    }

    # Drop the pull-up drains to the VDD rail on metal3
    set x_drain [expr {$x_pullup + $pullup_l / 2.0 + $terminal_reach}]
    wilo::rect metal3 -$x_line_end [expr {$y_vdd - 0.15}] $x_line_end [expr {$y_vdd + 0.15}]
    foreach side {-1 1} {
        set x [expr {$side * $x_drain}]
        wilo::rect metal2 [expr {$x - 0.1}] [expr {$y_vdd - 0.2}] [expr {$x + 0.1}] [expr {$y_up_pad + 0.1}]
        via via2 $x $y_vdd
    }

    # Tie the pull-down sources to the tap strip through metal4
    #
    # The stack from metal2 sits 0.4 um below the source pad, so that its
    # metal3 pad keeps clear of the G line.
    set x_source [expr {$x_pulldown + $pulldown_l / 2.0 + $terminal_reach}]
    wilo::rect psubdiff -$x_line_end [expr {$y_tap - 0.23}] $x_line_end [expr {$y_tap + 0.23}]
    wilo::rect psubdiffcont -$x_drain [expr {$y_tap - 0.08}] $x_drain [expr {$y_tap + 0.08}]
    wilo::rect metal1 -$x_line_end [expr {$y_tap - 0.18}] $x_line_end [expr {$y_tap + 0.18}]
    set y_vss_stack [expr {$y_down_pad - 0.4}]
    foreach side {-1 1} {
        set x [expr {$side * $x_vss}]
        wilo::rect metal2 [expr {min($x, $side * $x_source) - 0.1}] $y_down_pad [expr {max($x, $side * $x_source) + 0.1}] [expr {$y_down_pad + 0.2}]
        wilo::rect metal2 [expr {$x - 0.2}] $y_vss_stack [expr {$x + 0.2}] [expr {$y_down_pad + 0.2}]
        stack $x $y_vss_stack metal2 metal4
        wilo::rect metal4 [expr {$x - 0.2}] $y_tap [expr {$x + 0.2}] $y_vss_stack
        stack $x $y_tap metal1 metal4
    }

    # Label ports
    foreach name {P N} side {-1 1} {
        set x [expr {$side * $x_cap}]
        wilo::pin $name metal6 [expr {$x - 0.5}] [expr {$y_cap - 0.5}] [expr {$x + 0.5}] [expr {$y_cap + 0.5}]
    }
    wilo::pin G metal3 -0.1 [expr {$y_g + 0.1}] 0.1 [expr {$y_g + 0.5}]
    wilo::pin GB metal3 -0.5 [expr {$y_gb - 0.1}] 0.5 [expr {$y_gb + 0.1}]
    wilo::pin VDD metal3 -0.5 [expr {$y_vdd - 0.15}] 0.5 [expr {$y_vdd + 0.15}]
    wilo::pin VSS metal1 -0.5 [expr {$y_tap - 0.18}] 0.5 [expr {$y_tap + 0.18}]
    dict create x_cap $x_cap y_cap $y_cap plate $plate y_g $y_g y_gb $y_gb y_vdd $y_vdd y_tap $y_tap \
        x_line_end $x_line_end x_drop_g $x_drop_g x_drop_gb $x_drop_gb pitch $pitch
}

# Stand-alone unit cell
proc wilo::bankunit::cell {size {outdir build/gds} {kit ihp-sg13g2}} {
    variable sizes
    if {![dict exists $sizes $size]} {
        error "unknown bank unit size '$size'; use [join [dict keys $sizes] {, }]"
    }
    set parameters [dict get $sizes $size]
    wilo::build wilo_bank_$size $outdir $kit {
        wilo::bankunit::draw [dict get $parameters cap] [dict get $parameters switch_w]
        list
    }
}
