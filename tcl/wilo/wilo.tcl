# WILO layout package

package provide wilo 0.1

namespace eval wilo {
    variable here [file dirname [file normalize [info script]]]
    variable kits {ihp-sg13g2}
    variable grid 0.005
}

foreach part {rules draw groups ring row pair mirror caparray npnpair inductor bankcell sizing} {
    source [file join $wilo::here $part.tcl]
}

# Check kit
proc wilo::check_kit {kit} {
    variable kits
    if {$kit ni $kits} {
        error "unknown kit '$kit'; the wilo generators support [join $kits {, }]"
    }
    set loaded [tech name]
    if {$loaded ne $kit} {
        error "Magic has the technology '$loaded' loaded, not the kit '$kit'"
    }
}

# Build one cell into a GDS file
#
# The GDS is written to a temporary name and renamed, so a generator that
# fails part-way leaves no output file behind. The body returns the cell's
# matched groups, which are written beside the GDS for the layout check.
proc wilo::build {cell outdir kit body} {
    check_kit $kit
    file mkdir $outdir
    set target [file join $outdir $cell.gds]
    set partial $target.partial
    set listing [file join $outdir $cell.groups.json]
    file delete -force $target $listing

    load $cell -silent
    select top cell
    if {[catch {
        set groups [uplevel 1 $body]
        select clear
        gds write $partial
        groups::write $listing $cell $groups
    } message options]} {
        file delete -force $partial $listing
        return -options $options $message
    }
    file rename -force $partial $target
    return $target
}

# Run a layout script as a batch job
#
# Magic keeps running after a Tcl error in a script, so every layout script
# goes through here and exits non-zero with the message.
proc wilo::main {body} {
    if {[catch {uplevel 1 $body} message]} {
        puts stderr "wilo: error: $message"
        puts stderr $::errorInfo
        exit 1
    }
    quit -noprompt
}
