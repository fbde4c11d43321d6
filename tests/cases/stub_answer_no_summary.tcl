# Stub answer: no summary
source [file join [file dirname [info script]] good.tcl]
dict unset answer summary
