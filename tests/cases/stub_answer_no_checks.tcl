# Stub answer: no check rows
source [file join [file dirname [info script]] good.tcl]
dict unset answer checks
