# Reader inside Magic's Tcl, where the layout script uses it

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

test magic-reader {the reader works when sourced in magic -dnull -noconsole} -body {
    set folder [scratch]
    set result [file join $folder result.tcl]
    set env(SIZES_SOURCE) [file join $root lib sizes sizes.tcl]
    set env(SIZES_FILES) [list [case good.tcl] [case off_grid.tcl] [case unsafe.tcl] [case endless.tcl]]
    set env(SIZES_RESULT) $result
    set here [pwd]
    cd $folder
    try {
        set outcome [run magic -dnull -noconsole [case magic_read.tcl]]
    } finally {
        cd $here
    }
    if {![file exists $result]} {
        return "no result from Magic (exit code [dict get $outcome code]): [dict get $outcome stderr]"
    }
    set got [string map [list $cases/ {}] [string trim [slurp $result]]]
    if {[dict exists $got magic]} {
        dict set got magic [expr {[dict get $got magic] > 0}]
    }
    join [concat [dict get $outcome code] $got] \n
} -result {0
magic
1
good.tcl
M1 {w 0.2 l 0.13 ng 1 m 1} C1 {w 28.0 l 28.0 m 4}
off_grid.tcl
refused: off_grid.tcl: M1: w 0.203 is not on the 5 nm grid
unsafe.tcl
refused: unsafe.tcl: script error at line 2: invalid command name "exec"
endless.tcl
refused: endless.tcl: script error at line 1: invalid command name "while"}

finish
