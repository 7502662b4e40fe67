# Lumped model of the inductor2 coil

namespace eval wilo::inductor {
    # Physical constants in SI units
    variable mu0 [expr {4e-7 * acos(-1)}]
    variable eps0 8.854e-12

    # TopMetal2 and the layers under it, from the kit: sheet resistance in
    # ohm per square, thickness in m, temperature coefficient per kelvin at
    # 27 C, and capacitances to substrate and to TopMetal1 in F/m2 and F/m
    variable sheet 0.011
    variable thickness 3.0e-6
    variable tcr 3.53e-3
    variable tnom 27.0
    variable area_cap 3.233e-6
    variable fringe_cap 31.175e-12
    variable underpass_cap 12.965e-6

    # Substrate under the coil, taken as a slab of p-type silicon over a
    # ground plane: resistivity in ohm m, relative permittivity, depth in m
    variable substrate_rho 0.5
    variable substrate_eps 11.9
    variable substrate_depth 100e-6

    # Octagon coefficients of the modified Wheeler and current-sheet
    # expressions
    variable wheeler {2.25 3.55}
    variable sheet_fit {1.07 2.29 0.0 0.19}

    # Rules of the kit's PCell in um, and the stated tolerance
    variable min_w 2.0
    variable min_s 2.1
    variable grid 0.01
    variable tolerance 0.05
    variable f0 2.44e9
}

# Round up to the PCell's grid as its own GridFix does
proc wilo::inductor::grid_fix {value} {
    variable grid
    return [expr {round($value / $grid) * $grid}]
}

# Smallest inner diameter that the PCell draws
proc wilo::inductor::min_d {w s turns} {
    set root2 [expr {sqrt(2.0)}]
    if {$turns == 1} {
        return [expr {[grid_fix [expr {($s + 2 * $w) * (1 + $root2) / 2.0 + 0.02}]] * 2}]
    }
    set cross [expr {[grid_fix [expr {$w / $root2 + $s / 2.0}]] + [grid_fix [expr {$s * 0.4143}]]}]
    if {$turns == 2} {
        return [grid_fix [expr {($cross + 0.02 + $w) * 2 * (1 + $root2) + 0.01}]]
    }
    return [grid_fix [expr {($cross * 2 + 2 * $s + 4 * $w) * (1 + $root2)}]]
}

# Check a geometry against the PCell's rules
proc wilo::inductor::check {w s d turns {kit ihp-sg13g2}} {
    variable min_w
    variable min_s
    if {$kit ni $wilo::kits} {
        error "unknown kit '$kit'; the inductor model supports [join $wilo::kits {, }]"
    }
    foreach {name number} [list w $w s $s d $d] {
        if {![string is double -strict $number]} {
            error "$name must be a number in um, not '$number'"
        }
    }
    if {![string is integer -strict $turns] || $turns < 1} {
        error "nr_r must be a whole number of turns of at least 1, not '$turns'"
    }
    if {$w < $min_w - 1e-9} {
        error "w $w um is below the PCell's minimum width of $min_w um"
    }
    if {$s < $min_s - 1e-9} {
        error "s $s um is below the PCell's minimum space of $min_s um"
    }
    set dmin [min_d $w $s $turns]
    if {$d < $dmin - 1e-9} {
        error "d $d um is below the [format %.2f $dmin] um that the PCell needs for w $w um, s $s um and $turns turns"
    }
}

# Diameters, fill ratio and conductor length in m
proc wilo::inductor::geometry {w s d turns} {
    set inner [expr {$d * 1e-6}]
    set outer [expr {($d + 2 * $turns * $w + 2 * ($turns - 1) * $s) * 1e-6}]
    set average [expr {($inner + $outer) / 2.0}]
    set fill [expr {($outer - $inner) / ($outer + $inner)}]
    set length [expr {8 * tan(acos(-1) / 8) * $average * $turns}]
    dict create inner $inner outer $outer average $average fill $fill length $length
}

# Inductance from the modified Wheeler expression
proc wilo::inductor::wheeler {w s d turns} {
    variable mu0
    variable wheeler
    lassign $wheeler k1 k2
    set g [geometry $w $s $d $turns]
    expr {$k1 * $mu0 * $turns ** 2 * [dict get $g average] / (1 + $k2 * [dict get $g fill])}
}

# Inductance from the current-sheet expression
proc wilo::inductor::current_sheet {w s d turns} {
    variable mu0
    variable sheet_fit
    lassign $sheet_fit c1 c2 c3 c4
    set g [geometry $w $s $d $turns]
    set fill [dict get $g fill]
    expr {$mu0 * $turns ** 2 * [dict get $g average] * $c1 / 2.0 * (log($c2 / $fill) + $c3 * $fill + $c4 * $fill ** 2)}
}

# Series resistance at a frequency and temperature
#
# The current is taken to flow in a skin of depth delta under one face, so
# the effective thickness is delta (1 - exp(-t / delta)).
proc wilo::inductor::resistance {w s d turns frequency temperature} {
    variable mu0
    variable sheet
    variable thickness
    variable tcr
    variable tnom
    set rho [expr {$sheet * $thickness * (1 + $tcr * ($temperature - $tnom))}]
    set length [dict get [geometry $w $s $d $turns] length]
    if {$frequency <= 0} {
        return [expr {$rho * $length / ($w * 1e-6 * $thickness)}]
    }
    set delta [expr {sqrt($rho / (acos(-1) * $frequency * $mu0))}]
    set effective [expr {$delta * (1 - exp(-$thickness / $delta))}]
    expr {$rho * $length / ($w * 1e-6 * $effective)}
}

# Every element of the pi model at a frequency and temperature
#
# Only the outer edge of the outer turn and the inner edge of the inner
# turn get fringe capacitance, because neighbouring turns shield the rest.
proc wilo::inductor::elements {w s d turns {frequency {}} {temperature 27.0} {tolerance_end 0.0}} {
    variable f0
    variable eps0
    variable area_cap
    variable fringe_cap
    variable underpass_cap
    variable substrate_rho
    variable substrate_eps
    variable substrate_depth
    if {$frequency eq ""} {
        set frequency $f0
    }
    set g [geometry $w $s $d $turns]
    set length [dict get $g length]
    set metal [expr {$length * $w * 1e-6}]
    set edges [expr {8 * tan(acos(-1) / 8) * ([dict get $g outer] + [dict get $g inner])}]
    set oxide [expr {$area_cap * $metal + $fringe_cap * $edges}]
    set substrate_c [expr {$eps0 * $substrate_eps * $metal / $substrate_depth}]
    set substrate_g [expr {$metal / ($substrate_rho * $substrate_depth)}]
    dict create \
        l [expr {[wheeler $w $s $d $turns] * (1 + $tolerance_end)}] \
        l_sheet [current_sheet $w $s $d $turns] \
        r [resistance $w $s $d $turns $frequency $temperature] \
        r_dc [resistance $w $s $d $turns 0 $temperature] \
        cs [expr {max(1e-18, ($turns - 1) * ($w * 1e-6) ** 2 * $underpass_cap)}] \
        cox [expr {$oxide / 2.0}] \
        csub [expr {$substrate_c / 2.0}] \
        rsub [expr {2.0 / $substrate_g}] \
        length $length outer [dict get $g outer]
}

# Impedance of the pi model between its ports with the substrate grounded
proc wilo::inductor::impedance {parts frequency} {
    set omega [expr {2 * acos(-1) * $frequency}]

    # Series branch in parallel with the underpass
    lassign [complex_div [list [dict get $parts r] [expr {$omega * [dict get $parts l]}]] \
        [list [expr {1 - $omega ** 2 * [dict get $parts l] * [dict get $parts cs]}] \
            [expr {$omega * [dict get $parts r] * [dict get $parts cs]}]]] series_re series_im

    # Shunt branch at each end, the oxide in series with the substrate
    set g [expr {1.0 / [dict get $parts rsub]}]
    set b [expr {$omega * [dict get $parts csub]}]
    lassign [complex_div {1 0} [list $g $b]] sub_re sub_im
    set shunt_re $sub_re
    set shunt_im [expr {$sub_im - 1.0 / ($omega * [dict get $parts cox])}]

    # Take the series branch with both shunts in series across it
    set across_re [expr {2 * $shunt_re}]
    set across_im [expr {2 * $shunt_im}]
    complex_div [list [expr {$series_re * $across_re - $series_im * $across_im}] \
        [expr {$series_re * $across_im + $series_im * $across_re}]] \
        [list [expr {$series_re + $across_re}] [expr {$series_im + $across_im}]]
}

proc wilo::inductor::complex_div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set denominator [expr {$br ** 2 + $bi ** 2}]
    list [expr {($ar * $br + $ai * $bi) / $denominator}] [expr {($ai * $br - $ar * $bi) / $denominator}]
}

# Differential inductance, Q and self-resonance of the model
proc wilo::inductor::figures {w s d turns {temperature 27.0} {tolerance_end 0.0}} {
    variable f0
    set parts [elements $w $s $d $turns $f0 $temperature $tolerance_end]
    lassign [impedance $parts $f0] re im
    set omega [expr {2 * acos(-1) * $f0}]

    # Find the self-resonance where the reactance crosses zero
    set low $f0
    set high [expr {$f0 * 2}]
    while {[lindex [impedance $parts $high] 1] > 0} {
        set low $high
        set high [expr {$high * 2}]
        if {$high > 1e13} {
            error "the model has no self-resonance below 10 THz"
        }
    }
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        if {[lindex [impedance $parts $middle] 1] > 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    dict create l [expr {$im / $omega}] q [expr {$im / $re}] r $re srf [expr {($low + $high) / 2.0}] \
        l_wheeler [dict get $parts l] l_sheet [dict get $parts l_sheet] r_series [dict get $parts r]
}

# Write lines to a file through a temporary name
proc wilo::inductor::write_lines {path lines} {
    file mkdir [file dirname $path]
    set partial $path.partial
    set handle [open $partial w]
    puts $handle [join $lines \n]
    close $handle
    file rename -force $partial $path
    return $path
}

# Read a coil geometry from a JSON file of w, s, d and nr_r
proc wilo::inductor::read_geometry {source} {
    package require json
    set handle [open $source]
    set geometry [json::json2dict [read $handle]]
    close $handle
    foreach key {w s d nr_r} {
        if {![dict exists $geometry $key]} {
            error "$source gives no $key"
        }
    }
    return $geometry
}

# Write the model as a SPICE subcircuit
#
# The subcircuit evaluates the same expressions from its parameters, so a
# bench can change the geometry or set ltol to either end of the tolerance.
proc wilo::inductor::write {path {kit ihp-sg13g2}} {
    variable mu0
    variable eps0
    variable sheet
    variable thickness
    variable tcr
    variable tnom
    variable area_cap
    variable fringe_cap
    variable underpass_cap
    variable substrate_rho
    variable substrate_eps
    variable substrate_depth
    variable wheeler
    variable sheet_fit
    variable f0
    variable tolerance
    if {$kit ni $wilo::kits} {
        error "unknown kit '$kit'; the inductor model supports [join $wilo::kits {, }]"
    }
    lassign $wheeler k1 k2
    set pi [expr {acos(-1)}]
    set lines [list \
        "* inductor2 model: a lumped pi model from closed-form expressions, not a" \
        "* field solution. Written by the wilo package (tcl/wilo/inductor.tcl), which" \
        "* is edited in place of this file. ltol moves the inductance by a fraction" \
        "* within the stated tolerance of +-$tolerance." \
        "* shunt=0 leaves out the oxide and substrate branches, for a netlist that" \
        "* gives them as its own elements." \
        ".subckt inductor2 p m sub w=2u s=2.1u d=15.48u nr_r=1 m=1 ltol=0 f0=$f0 shunt=1" \
        ".param dinner = {d}" \
        ".param douter = {d + 2*nr_r*w + 2*(nr_r - 1)*s}" \
        ".param davg = {(dinner + douter)/2}" \
        ".param fill = {(douter - dinner)/(douter + dinner)}" \
        ".param len = {8*tan($pi/8)*davg*nr_r}" \
        ".param lmodel = {$k1*$mu0*nr_r*nr_r*davg/(1 + $k2*fill)*(1 + ltol)}" \
        ".param rho27 = {$sheet*$thickness}" \
        ".param rho85 = {$sheet*$thickness*(1 + $tcr*(85 - $tnom))}" \
        ".param delta27 = {sqrt(rho27/($pi*f0*$mu0))}" \
        ".param delta85 = {sqrt(rho85/($pi*f0*$mu0))}" \
        ".param r27 = {rho27*len/(w*delta27*(1 - exp(-$thickness/delta27)))}" \
        ".param r85 = {rho85*len/(w*delta85*(1 - exp(-$thickness/delta85)))}" \
        ".param rtc = {(r85/r27 - 1)/(85 - $tnom)}" \
        ".param cox = {max(1e-21, shunt*($area_cap*len*w + $fringe_cap*8*tan($pi/8)*(douter + dinner))/2)}" \
        ".param csub = {max(1e-21, shunt*$eps0*$substrate_eps*len*w/$substrate_depth/2)}" \
        ".param rsub = {2*$substrate_rho*$substrate_depth/(len*w)}" \
        ".param cs = {max(1e-18, (nr_r - 1)*w*w*$underpass_cap)}" \
        "L1 p mid {lmodel}" \
        "R1 mid m {r27} tc1={rtc}" \
        "CS p m {cs}" \
        "COXP p xp {cox}" \
        "CSUBP xp sub {csub}" \
        "RSUBP xp sub {rsub}" \
        "COXM m xm {cox}" \
        "CSUBM xm sub {csub}" \
        "RSUBM xm sub {rsub}" \
        ".ends inductor2"]
    write_lines $path $lines
}

# Write the project's own extraction of a coil cell
#
# Magic cannot extract an inductor, so the cell's netlist holds the model
# with its oxide and substrate branches drawn out as elements, and the
# TopMetal2 pads on LA and LB.
proc wilo::inductor::write_extracted {path cell w s d turns pad_area pad_perimeter {kit ihp-sg13g2}} {
    variable area_cap
    variable fringe_cap
    check $w $s $d $turns $kit
    set parts [elements $w $s $d $turns]
    set pad [expr {$area_cap * $pad_area * 1e-12 + $fringe_cap * $pad_perimeter * 1e-6}]
    set lines [list \
        "* $cell: extraction from the inductor2 model of tcl/wilo/inductor.tcl, not from Magic," \
        "* which cannot extract an inductor. Written by that file, which is edited in place of this one." \
        ".subckt $cell LA LB VSS" \
        "XL1 LA LB VSS inductor2 w=${w}u s=${s}u d=${d}u nr_r=$turns m=1 shunt=0"]
    foreach port {LA LB} {
        lappend lines \
            [format "COX%s %s X%s %.6g" $port $port $port [dict get $parts cox]] \
            [format "CSUB%s X%s VSS %.6g" $port $port [dict get $parts csub]] \
            [format "RSUB%s X%s VSS %.6g" $port $port [dict get $parts rsub]] \
            [format "CPAD%s %s VSS %.6g" $port $port $pad]
    }
    lappend lines ".ends $cell"
    write_lines $path $lines
}
