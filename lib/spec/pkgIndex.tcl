package ifneeded spec 1.0 [list source [file join $dir spec.tcl]]
