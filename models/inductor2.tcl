# inductor2 model file
package require wilo
if {[catch {
    if {[llength $argv] != 2} {
        error "usage: tclsh models/inductor2.tcl COIL_JSON PATH"
    }
    lassign $argv source path
    set path [wilo::inductor::write $path]
    puts "inductor2: wrote the model to $path"

    # Report the model's figures for the chosen coil
    set geometry [wilo::inductor::read_geometry $source]
    foreach key {w s d nr_r} {
        set $key [dict get $geometry $key]
    }
    wilo::inductor::check $w $s $d $nr_r
    puts "inductor2: model of the coil w $w um, s $s um, d $d um, $nr_r turns at 2.44 GHz"
    foreach temperature {0 27 85} {
        foreach end {-0.05 0.0 0.05} {
            set figures [wilo::inductor::figures $w $s $d $nr_r $temperature $end]
            puts [format "inductor2: %2d C, ltol %+.2f: L %.3f nH, R %.3f ohm, Q %.2f, self-resonance %.2f GHz" \
                $temperature $end [expr {[dict get $figures l] * 1e9}] [dict get $figures r] [dict get $figures q] \
                [expr {[dict get $figures srf] / 1e9}]]
        }
    }
    set figures [wilo::inductor::figures $w $s $d $nr_r]
    puts [format "inductor2: series L %.3f nH by the modified Wheeler expression, %.3f nH by the current sheet, series R %.3f ohm, DC R %.3f ohm" \
        [expr {[dict get $figures l_wheeler] * 1e9}] [expr {[dict get $figures l_sheet] * 1e9}] \
        [dict get $figures r_series] [dict get [wilo::inductor::elements $w $s $d $nr_r] r_dc]]
} message]} {
    puts stderr "wilo: error: $message"
    exit 1
}
