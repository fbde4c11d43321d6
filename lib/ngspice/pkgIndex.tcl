package ifneeded ngspice 1.0 [list source [file join $dir ngspice.tcl]]
