package ifneeded xschem_batch 1.0 [list source [file join $dir batch.tcl]]
