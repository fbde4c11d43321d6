# Stub answer: no report
source [file join [file dirname [info script]] good.tcl]
dict unset answer report
