package ifneeded checks 1.0 [list source [file join $dir checks.tcl]]
