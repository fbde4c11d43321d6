# Stub answer: a check row whose value is not a number
source [file join [file dirname [info script]] good.tcl]
dict set answer checks {{settling ss_hot 125 twenty 30e-6 50e-6 V}}
