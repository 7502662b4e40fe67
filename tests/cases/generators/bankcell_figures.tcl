# Plate sides, switch fingers and plate trims of the bank cells, printed
package require wilo
foreach weight $wilo::bankcell::weights {
    lassign [wilo::bankcell::switch_fingers $weight] count width
    puts "cell $weight: side [wilo::bankcell::plate_side $weight] fingers $count width $width"
}
foreach {weight trim} $wilo::bankcell::plate_trim {
    puts "trim $weight: $trim"
}
