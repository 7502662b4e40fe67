# Emitter-coupled npn13G2 pairs

namespace eval wilo::npnpair {
    # emitters of each device
    variable sizes {
        s {emitters 1}
        m {emitters 2}
        l {emitters 4}
    }
    variable emitter_limit 10
    variable device_gap 1.0
    variable ring_clearance 0.6
    variable lead 2.2
}

# Folder of the npn13G2 cells that layout/npn_devices.py writes
proc wilo::npnpair::device_folder {} {
    global env
    if {[info exists env(WILO_NPN_DIR)]} {
        return $env(WILO_NPN_DIR)
    }
    return [file normalize [file join $wilo::here .. .. build gds npn]]
}

proc wilo::npnpair::check {emitters} {
    variable emitter_limit
    if {![string is integer -strict $emitters]} {
        error "emitters must be a whole number, not '$emitters'"
    }
    if {$emitters < 1 || $emitters > $emitter_limit} {
        error "an npn13G2 takes 1 to $emitter_limit emitters in the kit's PCell, not $emitters"
    }
}

# Read one npn13G2 cell of the kit's PCell as it is
#
# The cell is read with 'gds readonly', so that Magic writes the kit's
# layers back unchanged, because the deck refuses Magic's own npn layout.
proc wilo::npnpair::device_cell {emitters} {
    set name wilo_npn13g2_nx$emitters
    if {[lsearch -exact [cellname list allcells] $name] >= 0} {
        return $name
    }
    set path [file join [device_folder] $name.gds]
    if {![file exists $path]} {
        error "no npn13G2 cell at $path; layout/npn_devices.py writes it"
    }
    set top [cellname list self]
    gds readonly true
    gds read $path
    load $top -silent
    if {[lsearch -exact [cellname list allcells] $name] < 0} {
        error "$path holds no cell $name"
    }
    return $name
}

# Draw a pair centred on the origin
#
# Device A stands on the left and device B, its mirror image, on the right.
# The emitters are joined on metal2 between them, each collector runs up and
# each base runs down on metal1 to its label.
proc wilo::npnpair::draw {emitters} {
    variable device_gap
    variable ring_clearance
    variable lead
    check $emitters
    set name [device_cell $emitters]

    # Read the device frame
    set right [expr {3.35 + 1.85 * ($emitters - 1)}]
    set emitter_right [expr {0.745 + 1.85 * ($emitters - 1)}]
    set half_gap [expr {$device_gap / 2.0}]
    set x_a [expr {-$half_gap - $right}]
    set x_b [expr {$half_gap + $right}]

    # Place both devices, B as the mirror image of A
    box 0 0 0 0
    getcell $name child 0 0 parent [wilo::um $x_a] 0um
    select clear
    box 0 0 0 0
    getcell $name h child 0 0 parent [wilo::um $x_b] 0um
    select clear

    # Join the emitters
    wilo::rect metal2 [expr {$x_a + $emitter_right - 0.2}] -0.785 [expr {$x_b - $emitter_right + 0.2}] 0.77
    wilo::pin E metal2 -0.3 -0.785 0.3 0.77

    # Run collectors up and bases down
    set y_top [expr {3.78 + $lead}]
    set y_bottom [expr {-3.33 - $lead}]
    foreach side {A B} x [list $x_a $x_b] sign {1 -1} {
        set xc [expr {$x + $sign * (1.85 * ($emitters - 1) / 2.0)}]
        wilo::rect metal1 [expr {$xc - 0.3}] 1.02 [expr {$xc + 0.3}] $y_top
        wilo::pin C$side metal1 [expr {$xc - 0.3}] [expr {$y_top - 0.6}] [expr {$xc + 0.3}] $y_top
        wilo::rect metal1 [expr {$xc - 0.3}] $y_bottom [expr {$xc + 0.3}] -1.02
        wilo::pin B$side metal1 [expr {$xc - 0.3}] $y_bottom [expr {$xc + 0.3}] [expr {$y_bottom + 0.6}]
    }

    # Draw the guard ring
    set width [expr {2 * ($half_gap + $right + 3.35) + 2 * $ring_clearance}]
    set height [expr {2 * (3.78 + $lead) + 2 * $ring_clearance}]
    wilo::ring::draw_box p $width $height VSS
    list
}

# Stand-alone pair cell
proc wilo::npnpair::cell {size {outdir build/gds} {kit ihp-sg13g2}} {
    variable sizes
    if {![dict exists $sizes $size]} {
        error "unknown npn pair size '$size'; use [join [dict keys $sizes] {, }]"
    }
    set emitters [dict get $sizes $size emitters]
    wilo::build wilo_npnpair_$size $outdir $kit {
        wilo::npnpair::draw $emitters
    }
}
