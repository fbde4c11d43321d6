# Help, argument checks and messages of bin/write-sizes and bin/netlist

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

proc script {name args} {
    set outcome [run [file join $::root bin $name] {*}$args]
    return [list [dict get $outcome code] [dict get $outcome stdout] [dict get $outcome stderr]]
}

# Help: exit 0, a description on stdout that starts with the usage line
proc help {name option} {
    lassign [script $name $option] code stdout stderr
    set lines [split [string trim $stdout] \n]
    list $code [lindex $lines 0] [expr {[llength $lines] > 3}] $stderr
}

# Copy of the toy cell in a scratch git repository, added to its index when tracked
proc toy_in_git {tracked} {
    set schematic [schematic_copy]
    set folder [file dirname $schematic]
    run git -C $folder init -q
    if {$tracked} {
        run git -C $folder add toy.sch
    }
    return $schematic
}

proc write_in_git {sizes schematic} {
    set outcome [run [file join $::root bin write-sizes] $sizes $schematic]
    list [dict get $outcome code] [string map [list [file dirname $schematic]/ {}] [dict get $outcome stdout]] \
        [dict get $outcome stderr]
}

# Help
test scripts-write-sizes-help {write-sizes --help and -h describe it on stdout and exit 0} -body {
    list [help write-sizes --help] [help write-sizes -h]
} -result {{0 {usage: write-sizes SIZES SCHEMATIC} 1 {}} {0 {usage: write-sizes SIZES SCHEMATIC} 1 {}}}

test scripts-netlist-help {netlist --help and -h describe it on stdout and exit 0} -body {
    list [help netlist --help] [help netlist -h]
} -result {{0 {usage: netlist SCHEMATIC OUTPUT} 1 {}} {0 {usage: netlist SCHEMATIC OUTPUT} 1 {}}}

# Arguments
test scripts-write-sizes-swapped {a schematic and sizes file in the wrong order are refused by kind} -body {
    script write-sizes xschem/sampler.sch sizes/sampler.tcl
} -result {1 {} {write-sizes: expected a sizes file (.tcl) and then a schematic (.sch), not xschem/sampler.sch and sizes/sampler.tcl
}}

test scripts-write-sizes-wrong-kind {a sizes file that is not .tcl is refused} -body {
    script write-sizes sizes/sampler.sch xschem/sampler.sch
} -result {1 {} {write-sizes: expected a sizes file (.tcl) and then a schematic (.sch), not sizes/sampler.sch and xschem/sampler.sch
}}

test scripts-netlist-swapped {an output and schematic in the wrong order are refused by kind, and nothing is written} -body {
    set folder [scratch]
    set schematic [schematic_copy]
    set before [slurp $schematic]
    list [script netlist [file join $folder toy.spice] $schematic] [expr {[slurp $schematic] eq $before}] \
        [glob -nocomplain -directory $folder *]
} -match glob -result {{1 {} {netlist: expected a schematic (.sch) and then an output netlist (.spice), not */toy.spice and */toy.sch
}} 1 {}}

test scripts-netlist-wrong-output {an output that is not .spice is refused} -body {
    script netlist xschem/sampler.sch build/netlist/sampler.sch
} -result {1 {} {netlist: expected a schematic (.sch) and then an output netlist (.spice), not xschem/sampler.sch and build/netlist/sampler.sch
}}

test scripts-unknown-option {an unknown option is refused by both} -body {
    list [script write-sizes --force a.tcl b.sch] [script netlist -q a.sch b.spice]
} -result {{1 {} {write-sizes: unknown option --force (see write-sizes --help)
}} {1 {} {netlist: unknown option -q (see netlist --help)
}}}

test scripts-count {one argument too few or too many gives the usage line} -body {
    list [script write-sizes a.tcl] [script netlist a.sch b.spice c.spice]
} -result {{1 {} {write-sizes: usage: write-sizes SIZES SCHEMATIC
}} {1 {} {netlist: usage: netlist SCHEMATIC OUTPUT
}}}

# Tracked schematics
test scripts-tracked {rewriting a schematic that git tracks is reported in one line} -body {
    write_in_git [case good.tcl] [toy_in_git 1]
} -result {0 {write-sizes: rewrote toy.sch, which is tracked by git and must be committed with the sizes
} {}}

test scripts-untracked {rewriting an untracked schematic says nothing} -body {
    write_in_git [case good.tcl] [toy_in_git 0]
} -result {0 {} {}}

test scripts-tracked-unchanged {a tracked schematic whose sizes already agree says nothing} -body {
    set schematic [toy_in_git 1]
    write_in_git [case good.tcl] $schematic
    write_in_git [case good.tcl] $schematic
} -result {0 {} {}}

finish
