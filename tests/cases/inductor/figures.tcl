# Model figures of one coil
package require wilo
if {[catch {
    lassign $argv w s d turns temperature tolerance_end kit path
    wilo::inductor::check $w $s $d $turns $kit
    set figures [wilo::inductor::figures $w $s $d $turns $temperature $tolerance_end]
    set parts [wilo::inductor::elements $w $s $d $turns {} $temperature $tolerance_end]
    dict for {name value} [dict merge $parts $figures] {
        puts "$name = $value"
    }
    if {$path ne ""} {
        wilo::inductor::write $path $kit
    }
} message]} {
    puts stderr "wilo: error: $message"
    exit 1
}
