package ifneeded jobs 1.0 [list source [file join $dir jobs.tcl]]
