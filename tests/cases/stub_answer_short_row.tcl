# Stub answer: a report row with a cell too few
source [file join [file dirname [info script]] good.tcl]
dict set answer report {{Switch {device w_um l_um} {{Mswitch_in 0.9}}}}
