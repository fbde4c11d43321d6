package ifneeded bias 1.0 [list source [file join $dir bias.tcl]]
