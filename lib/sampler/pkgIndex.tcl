package ifneeded sampler 1.0 [list source [file join $dir sampler.tcl]]
