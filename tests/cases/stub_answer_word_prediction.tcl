# Stub answer: a prediction that is not a number
source [file join [file dirname [info script]] good.tcl]
dict set answer predictions tt ron_ohm high
