# Core sizing report
package require wilo
if {[catch {
    if {[llength $argv] < 3 || [llength $argv] % 2 != 1} {
        error "usage: tclsh models/sizing.tcl COIL_JSON PAIR_TABLE PATH ?OPTION VALUE ...?"
    }
    set options [lassign $argv source table path]
    wilo::sizing::load_table $table
    set sizes [wilo::sizing::core [wilo::inductor::read_geometry $source] $options]

    # Write every figure, and print the sizes
    set lines {}
    dict for {key value} $sizes {
        lappend lines [format "%s %.6g" $key $value]
    }
    set handle [open $path w]
    puts $handle "# Core sizing: written by models/sizing.tcl, which is edited in place of this file"
    puts $handle [join $lines \n]
    close $handle
    puts [format "sizing: R_eq %.1f ohm (coil %.1f, bank %.1f ohm), tail %.3f mA for an amplitude of %.3f V" \
        [dict get $sizes r_eq] [dict get $sizes r_coil] [dict get $sizes r_bank] \
        [expr {[dict get $sizes i_tail] * 1e3}] [dict get $sizes amplitude]]
    puts [format "sizing: NMOS pair %.1f/0.13 um in %d fingers, PMOS pair %.1f/0.13 um in %d fingers" \
        [dict get $sizes wn] [dict get $sizes fingers_n] [dict get $sizes wp] [dict get $sizes fingers_p]]
    puts [format "sizing: loop gain %.2f at ss 0 C and %.2f at ss 85 C, pairs %.1f to %.1f fF across the tank" \
        [dict get $sizes loop_gain_ss0] [dict get $sizes loop_gain_ss85] \
        [expr {[dict get $sizes c_pairs_min] * 1e15}] [expr {[dict get $sizes c_pairs_max] * 1e15}]]
    puts [format "sizing: at start-up %.3f mA at tt 27 C, %.3f mA and %.3f mA at ss 0 and 85 C, loop gain %.2f and %.2f at ss" \
        [expr {[dict get $sizes i_start_tt] * 1e3}] [expr {[dict get $sizes i_start_ss0] * 1e3}] \
        [expr {[dict get $sizes i_start_ss85] * 1e3}] [dict get $sizes start_gain_ss0] [dict get $sizes start_gain_ss85]]
    puts [format "sizing: tail drain voltage at start-up %.3f V at tt 27 C" [dict get $sizes v_start_tt]]
    puts [format "sizing: tail capacitor %.3f pF, a cap_cmim of %.1f um a side" \
        [expr {[dict get $sizes c_tail] * 1e12}] [dict get $sizes c_tail_side]]
    puts "sizing: wrote $path"
} message]} {
    puts stderr "wilo: error: $message"
    exit 1
}
