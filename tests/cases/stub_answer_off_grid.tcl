# Stub answer: a width off the 5 nm grid, which the sizes reader refuses
source [file join [file dirname [info script]] good.tcl]
dict set answer sizes M1 w 0.302
