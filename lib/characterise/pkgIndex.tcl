package ifneeded characterise 1.0 [list source [file join $dir characterise.tcl]]
