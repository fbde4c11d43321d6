# Stub answer: a check row without its unit
source [file join [file dirname [info script]] good.tcl]
dict set answer checks {{settling ss_hot 125 20e-6 30e-6 50e-6}}
