# Guard rings

namespace eval wilo::ring {
    # inner clear width and height for each size
    variable sizes {
        s {16.0 8.0}
        m {20.0 8.0}
        l {34.0 8.0}
    }
    # tap width, contact strip width, metal1 width
    variable widths {0.46 0.16 0.36}
}

proc wilo::ring::check_type {type} {
    if {$type ni {p n}} {
        error "unknown guard ring type '$type'; use p (ptap) or n (ntap in NWell)"
    }
}

# Smallest ring size whose clear area holds the given width and height
proc wilo::ring::fit {width height} {
    variable sizes
    foreach {size dimensions} $sizes {
        lassign $dimensions inner_width inner_height
        if {$width <= $inner_width && $height <= $inner_height} {
            return $size
        }
    }
    error "a block of [format %.2f $width] x [format %.2f $height] um fits no guard ring size ([dict keys $sizes])"
}

# Draw a ring of one of the library's sizes around the origin
proc wilo::ring::draw {type size} {
    variable sizes
    if {![dict exists $sizes $size]} {
        error "unknown guard ring size '$size'; use [join [dict keys $sizes] {, }]"
    }
    wilo::ring::draw_box $type {*}[dict get $sizes $size]
}

# Draw a ring around a clear box centred on the origin
#
# Returns a dict with the outer box of everything drawn, NWell included, the
# x of the middle of the left and right sides and the y of the middle of the
# bottom side.
proc wilo::ring::draw_box {type inner_width inner_height {port B}} {
    variable widths
    check_type $type
    lassign $widths tap contact metal
    set x [expr {$inner_width / 2.0}]
    set y [expr {$inner_height / 2.0}]

    # Draw tap, contacts and metal
    if {$type eq "p"} {
        set diffusion psubdiff
        set cut psubdiffcont
    } else {
        set diffusion nsubdiff
        set cut nsubdiffcont
    }
    wilo::ring_rects $diffusion -$x -$y $x $y $tap
    set inset [expr {($tap - $metal) / 2.0}]
    wilo::ring_rects metal1 [expr {-$x - $inset}] [expr {-$y - $inset}] [expr {$x + $inset}] [expr {$y + $inset}] $metal
    set inset [expr {($tap - $contact) / 2.0}]
    wilo::ring_rects $cut [expr {-$x - $inset}] [expr {-$y - $inset}] [expr {$x + $inset}] [expr {$y + $inset}] $contact

    # Cover the ring and its contents with NWell
    set edge [expr {$tap + ($type eq "n" ? [wilo::rules::get nwell_enclose_tie] : 0.0)}]
    set x2 [expr {$x + $edge}]
    set y2 [expr {$y + $edge}]
    if {$type eq "n"} {
        wilo::rect nwell -$x2 -$y2 $x2 $y2
    }

    # Label the bulk port on the left side
    set middle [expr {$x + $tap / 2.0}]
    set half [expr {$metal / 2.0}]
    wilo::pin $port metal1 [expr {-$middle - $half}] -1.0 [expr {-$middle + $half}] 1.0
    dict create box [list -$x2 -$y2 $x2 $y2] left -$middle right $middle \
        bottom [expr {-$y - $tap / 2.0}]
}

# Stand-alone ring cell
proc wilo::ring::cell {type size {outdir build/gds} {kit ihp-sg13g2}} {
    check_type $type
    set name wilo_ring_${type}_$size
    wilo::build $name $outdir $kit {
        wilo::ring::draw $type $size
        list
    }
}
