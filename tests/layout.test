# The layout scripts on good, garbled and missing sizes files

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# Run layout/sampler.tcl in a scratch copy of the repository with the given sizes file
# ("" for none) and say whether Magic succeeded and wrote the GDS
proc draw_layout {sizes} {
    set copy [scratch]
    file copy [file join $::root layout] [file join $::root lib] $copy
    file mkdir [file join $copy sizes]
    if {$sizes ne ""} {
        file copy $sizes [file join $copy sizes sampler.tcl]
    }
    set rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set outcome [run magic -dnull -noconsole -rcfile $rcfile [file join $copy layout sampler.tcl]]
    set gds [file exists [file join $copy build gds sampler.gds]]
    set complaint [regexp -inline -line {^sampler layout: .*} [dict get $outcome stderr]]
    return [list [expr {[dict get $outcome code] == 0}] $gds [expr {[llength $complaint] > 0}]]
}

test layout-good {the committed sizes draw a GDS} -body {
    draw_layout [file join $::root sizes sampler.tcl]
} -result {1 1 0}

test layout-garbled {a garbled sizes file fails with a message and no GDS} -body {
    draw_layout [case sampler_garbled.tcl]
} -result {0 0 1}

test layout-missing {a missing sizes file fails with a message and no GDS} -body {
    draw_layout ""
} -result {0 0 1}

# Run layout/bias.tcl in a scratch copy with the given sizes file and return
# Magic's success, whether the Magic GDS exists and the script's complaint. The
# copy's folder is left in bias_copy.
proc draw_bias {sizes} {
    set copy [scratch]
    set ::bias_copy $copy
    file copy [file join $::root layout] [file join $::root lib] $copy
    file mkdir [file join $copy sizes]
    file copy $sizes [file join $copy sizes bias.tcl]
    set rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set outcome [run magic -dnull -noconsole -rcfile $rcfile [file join $copy layout bias.tcl]]
    set gds [file exists [file join $copy build layout bias.gds]]
    set complaint [lindex [regexp -inline -line {^bias layout: .*} [dict get $outcome stderr]] 0]
    return [list [expr {[dict get $outcome code] == 0}] $gds $complaint]
}

# the committed bias sizes with one entry taken out
proc bias_sizes_without {inst} {
    set text [slurp [file join $::root sizes bias.tcl]]
    set kept [lsearch -all -inline -not -regexp [split $text \n] "^\\s+$inst\\s"]
    set path [file join [scratch] bias_without_$inst.tcl]
    spill $path [join $kept \n]
    return $path
}

test layout-bias-good {the committed bias sizes draw a GDS} -body {
    draw_bias [file join $::root sizes bias.tcl]
} -result {1 1 {}}

test layout-bias-no-kick {bias sizes without Mstart_kick fail with the instance named and no GDS} -body {
    draw_bias [bias_sizes_without Mstart_kick]
} -result {0 0 {bias layout: sizes/bias.tcl has no entry for Mstart_kick}}

test layout-bias-no-bypass {bias sizes without Mbypass fail with the instance named and no GDS} -body {
    draw_bias [bias_sizes_without Mbypass]
} -result {0 0 {bias layout: sizes/bias.tcl has no entry for Mbypass}}

test layout-bias-no-qb {bias sizes without QB fail with the instance named and no GDS} -body {
    draw_bias [bias_sizes_without QB]
} -result {0 0 {bias layout: sizes/bias.tcl has no entry for QB}}

test layout-bias-qb-count {a QB of other than eight cells fails, because the array puts eight around QA} -body {
    set path [file join [scratch] bias_qb.tcl]
    spill $path [string map {"nx 1    m 8" "nx 1    m 6"} [slurp [file join $::root sizes bias.tcl]]]
    draw_bias $path
} -result {0 0 {bias layout: QB: the layout draws the eight cells around QA, and the sizes give m 6}}

test layout-bias-garbled {a garbled bias sizes file fails with a message and no GDS} -body {
    lrange [draw_bias [case sampler_garbled.tcl]] 0 1
} -result {0 0}

# the committed bias sizes with Rptat in the given number of equal segments
proc bias_sizes_rptat {count} {
    set lines [split [slurp [file join $::root sizes bias.tcl]] \n]
    set first [lsearch -inline -regexp $lines {^\s+Rptat1\s}]
    set lines [lsearch -all -inline -not -regexp $lines {^\s+Rptat[0-9]+\s}]
    set at [lsearch -regexp $lines {^\s+Rcasc_top\s}]
    for {set segment $count} {$segment >= 1} {incr segment -1} {
        set lines [linsert $lines $at [string map [list Rptat1 Rptat$segment] $first]]
    }
    set path [file join [scratch] bias_rptat$count.tcl]
    spill $path [join $lines \n]
    return $path
}

test layout-bias-rptat-six {six Rptat segments in the sizes draw six in the GDS, because the layout counts them} -body {
    set outcome [draw_bias [bias_sizes_rptat 6]]
    set gds [slurp [file join $::bias_copy build layout bias.gds]]
    list {*}$outcome [expr {[string first Rptat_6 $gds] >= 0}] [expr {[string first Rptat_7 $gds] >= 0}]
} -result {1 1 {} 1 0}

test layout-bias-rptat-odd {an odd number of Rptat segments fails, because the row is entered and left at its top} -body {
    draw_bias [bias_sizes_rptat 3]
} -result {0 0 {bias layout: Rptat: the layout enters and leaves the row at its top, so it needs an even number of segments, and the sizes give 3}}

finish
