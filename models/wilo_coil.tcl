# Extraction of the coil cell from its model
package require wilo
if {[catch {
    if {[llength $argv] != 2} {
        error "usage: tclsh models/wilo_coil.tcl COIL_JSON PATH"
    }
    lassign $argv source path
    set geometry [wilo::inductor::read_geometry $source]

    # Pads of 10 x 10 um on TopMetal2, as layout/inductor2.py draws them
    set width [dict get $geometry w]
    set pad_area [expr {$width * 10.0}]
    set pad_perimeter [expr {2 * ($width + 10.0)}]
    wilo::inductor::write_extracted $path wilo_coil $width [dict get $geometry s] \
        [dict get $geometry d] [dict get $geometry nr_r] $pad_area $pad_perimeter
    puts "wilo_coil: wrote the model's extraction to $path"
} message]} {
    puts stderr "wilo: error: $message"
    exit 1
}
