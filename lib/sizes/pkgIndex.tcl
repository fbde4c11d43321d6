package ifneeded sizes 1.0 [list source [file join $dir sizes.tcl]]
