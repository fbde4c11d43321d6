package ifneeded mismatch 1.0 [list source [file join $dir mismatch.tcl]]
