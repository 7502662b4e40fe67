# Core sizing from the tank

namespace eval wilo::sizing {
    # Inputs and their defaults: the band's low edge, the hot corner and the
    # low end of the inductance tolerance, where R_eq is least; the bank's
    # capacitance and Q with every bit on at ss and 85 C, its wiring
    # resistance included; the supply, the tail's headroom and the share of
    # the largest swing to aim for; the loop gain at ss at the tail current
    # and at start-up; the capacitance that the tank leaves the pairs; the
    # largest tail current
    variable defaults {
        frequency 2.400e9 temperature 85.0 ltol -0.05
        bank_c 0.939e-12 bank_q 48.8
        vdd 1.2 v_tail 0.15 margin 0.9
        loop_gain 2.5 start_gain 1.5 room 125e-15 need 19e-15
        i_max 1.8e-3
    }

    # Width grid of the NMOS pair, its least and greatest width, and the
    # fingers' width, in um
    variable width_step 0.5
    variable width_range {1.0 200.0}
    variable finger 2.5

    # cap_cmim per um2 and per um of edge, in F, for the tail capacitor
    variable mim_area 1.5e-15
    variable mim_edge 0.04e-15

    # Filled by the tables that models/pair_table.py writes
    variable pair_ratio {}
    variable pair_table {}
    variable tail_device {}
    variable tail_table {}
}

# Read the pair table
proc wilo::sizing::load_table {path} {
    variable pair_table
    variable pair_ratio
    if {![file isfile $path]} {
        error "no pair table at $path; make models writes it"
    }
    variable tail_table
    variable tail_device
    set pair_table {}
    set pair_ratio {}
    set tail_table {}
    set tail_device {}
    if {[catch {namespace eval ::wilo::sizing [list source $path]} message]} {
        error "the pair table $path cannot be read: $message"
    }
    foreach {name table size} [list pair $pair_table 4 tail $tail_table 3] {
        foreach corner {tt27 ss0 ss85 ff0 ff85} {
            if {![dict exists $table $corner]} {
                error "the $name table in $path has no corner $corner"
            }
            foreach point [dict get $table $corner] {
                if {[llength $point] != $size} {
                    error "the $name table in $path has a point of [llength $point] numbers, not $size, at $corner"
                }
                foreach value $point {
                    if {![string is double -strict $value]} {
                        error "the $name table in $path holds '$value' at $corner, not a number"
                    }
                }
            }
        }
    }
    if {![string is double -strict $pair_ratio] || $pair_ratio <= 0} {
        error "the pair table $path gives no PMOS to NMOS width ratio"
    }
}

# Check and complete the inputs
proc wilo::sizing::inputs {options} {
    variable defaults
    if {[llength $options] % 2 != 0} {
        error "sizing options must come in name and value pairs, not '$options'"
    }
    foreach key [dict keys $options] {
        if {![dict exists $defaults $key]} {
            error "unknown sizing option '$key'; use [join [dict keys $defaults] {, }]"
        }
    }
    set values [dict merge $defaults $options]
    dict for {key value} $values {
        if {![string is double -strict $value]} {
            error "$key must be a number, not '$value'"
        }
    }
    foreach key {frequency bank_c bank_q vdd loop_gain start_gain room i_max margin} {
        if {[dict get $values $key] <= 0} {
            error "$key must be above 0, not [dict get $values $key]"
        }
    }
    if {[dict get $values v_tail] >= [dict get $values vdd]} {
        error "v_tail [dict get $values v_tail] V leaves no swing under vdd [dict get $values vdd] V"
    }
    if {[dict get $values need] > [dict get $values room]} {
        error "need [dict get $values need] F is above room [dict get $values room] F"
    }
    return $values
}

# Interpolate one column of a corner of the pair table at a current density
proc wilo::sizing::lookup {corner density column} {
    variable pair_table
    set points [dict get $pair_table $corner]
    set low [lindex $points 0 0]
    set high [lindex $points end 0]
    if {$density < $low - 1e-12 || $density > $high + 1e-12} {
        error [format "a current density of %.4f mA/um is outside the pair table's %.4f to %.4f mA/um at %s" \
            $density $low $high $corner]
    }
    for {set i 1} {$i < [llength $points]} {incr i} {
        set a [lindex $points [expr {$i - 1}]]
        set b [lindex $points $i]
        if {$density <= [lindex $b 0] + 1e-12} {
            set fraction [expr {($density - [lindex $a 0]) / ([lindex $b 0] - [lindex $a 0])}]
            return [expr {[lindex $a $column] + $fraction * ([lindex $b $column] - [lindex $a $column])}]
        }
    }
    return [lindex $points end $column]
}

# Pair figures at one corner for an NMOS width and a tail current
#
# Returns the tail node at the balanced point in V, the conductance across
# the tank in S (its magnitude) and the capacitance across the tank in F.
proc wilo::sizing::pair {corner wn current} {
    set density [expr {$current * 1e3 / $wn}]
    dict create v_tail [lookup $corner $density 1] \
        g [expr {-[lookup $corner $density 2] * 1e-3 * $wn}] \
        c [expr {[lookup $corner $density 3] * 1e-15 * $wn}]
}

# Tail current in A at a reference current and drain voltage, from the tail table
proc wilo::sizing::tail_current {corner reference drain} {
    variable tail_table
    set points [dict get $tail_table $corner]
    set references [lsort -real -unique [lmap point $points {lindex $point 0}]]
    set drains [lsort -real -unique [lmap point $points {lindex $point 1}]]
    set milliamps [expr {$reference * 1e3}]
    if {$milliamps < [lindex $references 0] - 1e-9 || $milliamps > [lindex $references end] + 1e-9} {
        error [format "a reference of %.3f mA is outside the tail table's %g to %g mA" \
            $milliamps [lindex $references 0] [lindex $references end]]
    }
    if {$drain <= 0} {
        return 0.0
    }
    set drain [expr {min($drain, [lindex $drains end])}]
    foreach point $points {
        dict set grid [lindex $point 0] [lindex $point 1] [lindex $point 2]
    }

    # Interpolate along the drain voltage at the two nearest references
    set values {}
    set i [expr {max(0, min([llength $references] - 2, [lsearch -sorted -real -bisect $references $milliamps]))}]
    set j [expr {max(0, min([llength $drains] - 2, [lsearch -sorted -real -bisect $drains $drain]))}]
    foreach r [lrange $references $i [expr {$i + 1}]] {
        set d1 [lindex $drains $j]
        set d2 [lindex $drains [expr {$j + 1}]]
        set c1 [dict get $grid $r $d1]
        set c2 [dict get $grid $r $d2]
        lappend values [expr {$c1 + ($drain - $d1) / ($d2 - $d1) * ($c2 - $c1)}]
    }
    set r1 [lindex $references $i]
    set r2 [lindex $references [expr {$i + 1}]]
    lassign $values c1 c2
    return [expr {($c1 + ($milliamps - $r1) / ($r2 - $r1) * ($c2 - $c1)) * 1e-3}]
}

# Current of the core at its balanced point before it oscillates
#
# The pairs sit at the current that the tail passes with the pairs' own
# tail voltage across it: the root of I = I_T(V_tail(I / Wn)) between the
# table's least density and the reference.
proc wilo::sizing::startup {corner wn reference} {
    variable pair_table
    set low [expr {[lindex [dict get $pair_table $corner] 0 0] * 1e-3 * $wn}]
    set high $reference
    set excess [expr {[tail_current $corner $reference [lookup $corner [expr {$low * 1e3 / $wn}] 1]] - $low}]
    if {$excess <= 0} {
        return $low
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        set density [expr {$middle * 1e3 / $wn}]
        if {$density > [lindex [dict get $pair_table $corner] end 0]} {
            set high $middle
            continue
        }
        if {[tail_current $corner $reference [lookup $corner $density 1]] > $middle} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Equivalent parallel resistance of the coil and the bank
proc wilo::sizing::r_eq {geometry values} {
    foreach key {w s d nr_r} {
        set $key [dict get $geometry $key]
    }
    wilo::inductor::check $w $s $d $nr_r
    set frequency [dict get $values frequency]
    set omega [expr {2 * acos(-1) * $frequency}]
    set parts [wilo::inductor::elements $w $s $d $nr_r $frequency [dict get $values temperature] [dict get $values ltol]]
    lassign [wilo::inductor::impedance $parts $frequency] re im
    set coil [expr {($re ** 2 + $im ** 2) / $re}]
    set bank [expr {[dict get $values bank_q] / ($omega * [dict get $values bank_c])}]
    dict create coil $coil bank $bank r_eq [expr {1.0 / (1.0 / $coil + 1.0 / $bank)}]
}

# Size the core
#
# The tail current puts the amplitude, about I_tail R_eq, at a share of
# the largest swing, the supply less the tail's headroom. The NMOS pair is
# the narrowest on the grid whose loop gain reaches its target at ss at
# both temperatures, both at the tail current and at start-up, with a PMOS
# pair pair_ratio times as wide.
# The tail capacitor has an impedance of a tenth of R_eq at twice the
# band's centre.
proc wilo::sizing::core {geometry options} {
    variable pair_table
    variable width_step
    variable width_range
    variable finger
    variable pair_ratio
    variable mim_area
    variable mim_edge
    if {$pair_table eq ""} {
        error "no pair table is loaded; call wilo::sizing::load_table first"
    }
    set values [inputs $options]
    set tank [r_eq $geometry $values]
    set r_eq [dict get $tank r_eq]

    # Choose the tail current
    set swing [expr {[dict get $values margin] * ([dict get $values vdd] - [dict get $values v_tail])}]
    set current [expr {$swing / $r_eq}]
    if {$current > [dict get $values i_max]} {
        error [format "the tank's R_eq of %.1f ohm needs %.3f mA for a swing of %.3f V, above the %.3f mA allowed" \
            $r_eq [expr {$current * 1e3}] $swing [expr {[dict get $values i_max] * 1e3}]]
    }

    # Widen the pairs until both loop gains hold at ss
    #
    # At start-up the core sits at its balanced point, where the pairs' own
    # gate voltages leave the tail little drain voltage, so its current and
    # with it the conductance are those of that point, not the tail's.
    lassign $width_range low high
    set target [dict get $values loop_gain]
    set start_target [dict get $values start_gain]
    set wn {}
    for {set width $low} {$width <= $high + 1e-9} {set width [expr {$width + $width_step}]} {
        if {$current * 1e3 / $width > [lindex [dict get $pair_table ss0] end 0]} {
            continue
        }
        if {$current * 1e3 / $width < 2 * [lindex [dict get $pair_table ss0] 0 0]} {
            break
        }
        set met 1
        foreach corner {ss0 ss85} {
            set start [startup $corner $width $current]
            if {[dict get [pair $corner $width $current] g] * $r_eq < $target
                    || [dict get [pair $corner $width $start] g] * $r_eq < $start_target} {
                set met 0
            }
        }
        if {$met} {
            set wn $width
            break
        }
    }
    if {$wn eq ""} {
        error [format "no NMOS pair of %.1f to %.1f um reaches a loop gain of %.2f, and %.2f at start-up, with R_eq %.1f ohm" \
            $low $high $target $start_target $r_eq]
    }

    # Charge the pairs to the tank budget
    set figures [dict create]
    foreach corner {tt27 ss0 ss85 ff0 ff85} {
        set start [startup $corner $wn $current]
        dict set figures $corner [dict merge [pair $corner $wn $current] \
            [dict create i_start $start g_start [dict get [pair $corner $wn $start] g] \
                v_start [dict get [pair $corner $wn $start] v_tail]]]
    }
    set c_max [tcl::mathfunc::max {*}[lmap corner [dict keys $figures] {dict get $figures $corner c}]]
    set c_min [tcl::mathfunc::min {*}[lmap corner [dict keys $figures] {dict get $figures $corner c}]]
    if {$c_max > [dict get $values room]} {
        error [format "the pairs of %.1f um take %.1f fF across the tank, above the %.1f fF it leaves them" \
            $wn [expr {$c_max * 1e15}] [expr {[dict get $values room] * 1e15}]]
    }
    if {$c_min < [dict get $values need]} {
        error [format "the pairs of %.1f um take %.1f fF across the tank, below the %.1f fF the all-ones code needs" \
            $wn [expr {$c_min * 1e15}] [expr {[dict get $values need] * 1e15}]]
    }

    # Size the tail capacitor
    set centre 2.44175e9
    set c_tail [expr {10.0 / (2 * acos(-1) * 2 * $centre * $r_eq)}]
    set side [expr {(-4 * $mim_edge + sqrt(16 * $mim_edge ** 2 + 4 * $mim_area * $c_tail)) / (2 * $mim_area)}]
    set side [expr {ceil($side * 10) / 10.0}]

    dict create r_eq $r_eq r_coil [dict get $tank coil] r_bank [dict get $tank bank] \
        swing $swing i_tail $current amplitude [expr {$current * $r_eq}] \
        wn $wn wp [expr {$wn * $pair_ratio}] \
        fingers_n [expr {max(1, round($wn / $finger))}] fingers_p [expr {max(1, round($wn * $pair_ratio / $finger))}] \
        loop_gain_ss0 [expr {[dict get $figures ss0 g] * $r_eq}] \
        loop_gain_ss85 [expr {[dict get $figures ss85 g] * $r_eq}] \
        start_gain_ss0 [expr {[dict get $figures ss0 g_start] * $r_eq}] \
        start_gain_ss85 [expr {[dict get $figures ss85 g_start] * $r_eq}] \
        i_start_tt [dict get $figures tt27 i_start] i_start_ss0 [dict get $figures ss0 i_start] \
        i_start_ss85 [dict get $figures ss85 i_start] v_start_tt [dict get $figures tt27 v_start] \
        c_pairs_max $c_max c_pairs_min $c_min \
        v_tail_tt [dict get $figures tt27 v_tail] v_tail_ss0 [dict get $figures ss0 v_tail] \
        c_tail $c_tail c_tail_side $side
}
