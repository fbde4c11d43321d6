# Stub answer: a summary cell that spans two lines
source [file join [file dirname [info script]] good.tcl]
dict set answer summary [list [list "Chosen sizes" {instance size} [list [list M1 "0.3 um\n0.13 um"]]]]
