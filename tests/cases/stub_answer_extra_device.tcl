# Stub answer: a device that the toy schematic lacks
source [file join [file dirname [info script]] good.tcl]
dict set answer sizes M2 {w 0.5 l 0.13 ng 1 m 1}
