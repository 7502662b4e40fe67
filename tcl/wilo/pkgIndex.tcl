package ifneeded wilo 0.1 [list source [file join $dir wilo.tcl]]
