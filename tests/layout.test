# The sampler layout script on good, garbled and missing sizes files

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

finish
