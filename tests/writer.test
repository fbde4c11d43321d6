# Writer of sizes into an xschem schematic

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# Each refusal must give one line on stderr, exit 1 and leave the schematic and its folder as they were
proc refused {sizes} {
    set schematic [schematic_copy]
    set outcome [write_sizes $sizes $schematic]
    set message [string map [list $::cases/ {} [file dirname $schematic]/ {}] [dict get $outcome message]]
    return [list [dict get $outcome code] [dict get $outcome lines] \
        [dict get $outcome untouched] [dict get $outcome leftovers] $message]
}

# Sizes as the schematic holds them, such as M1.w=0.2u
proc sizes_in {schematic} {
    set found {}
    set name {}
    foreach line [split [slurp $schematic] \n] {
        if {[regexp {^C \{.*\{name=(\S+)} $line -> name]} {
            continue
        }
        if {[regexp {^(w|l|ng|m)=(\S+)$} $line -> key value]} {
            lappend found $name.$key=$value
        }
    }
    return $found
}

# Refusals
test writer-missing-file {a missing sizes file is refused} -body {
    refused [case no_such_file.tcl]
} -result {1 1 1 0 {write-sizes: no_such_file.tcl: no such file}}

test writer-syntax {a Tcl syntax error is refused} -body {
    refused [case syntax_error.tcl]
} -result {1 1 1 0 {write-sizes: syntax_error.tcl: the file ends inside the braces opened at lines 1 and 3}}

test writer-odd-list {a list of odd length is refused} -body {
    refused [case odd_list.tcl]
} -result {1 1 1 0 {write-sizes: odd_list.tcl: sizes is not a dict of instance names}}

test writer-off-grid {a size off the 5 nm grid is refused} -body {
    refused [case off_grid.tcl]
} -result {1 1 1 0 {write-sizes: off_grid.tcl: M1: w 0.203 is not on the 5 nm grid}}

test writer-unknown {an unknown parameter is refused} -body {
    refused [case unknown_parameter.tcl]
} -result {1 1 1 0 {write-sizes: unknown_parameter.tcl: M1: parameter nf is unknown (a MOS takes w, l, ng, m, a cap_cmim or rppd w, l, m and an npn13G2 nx, m)}}

test writer-unknown-for-kind {ng on the cap_cmim of the schematic is refused} -body {
    refused [case cap_with_ng.tcl]
} -result {1 1 1 0 {write-sizes: cap_with_ng.tcl: C1: parameter ng is unknown for cap_cmim (it takes w, l, m)}}

test writer-fractional-m {a non-integer m is refused} -body {
    refused [case fractional_m.tcl]
} -result {1 1 1 0 {write-sizes: fractional_m.tcl: M1: m 1.5 is not an integer}}

test writer-extra-device {a sized device that the schematic lacks is refused} -body {
    refused [case extra_device.tcl]
} -result {1 1 1 0 {write-sizes: toy.sch: no instance M2 for the sizes in extra_device.tcl}}

test writer-missing-instance {a device of the schematic without sizes is refused} -body {
    refused [case missing_instance.tcl]
} -result {1 1 1 0 {write-sizes: missing_instance.tcl: no sizes for C1 of toy.sch}}

test writer-missing-schematic {a missing schematic is refused} -body {
    set folder [scratch]
    set outcome [run [file join $root bin write-sizes] [case good.tcl] [file join $folder nothing.sch]]
    list [dict get $outcome code] [string map [list $folder/ {}] [dict get $outcome stderr]]
} -result {1 {write-sizes: nothing.sch: no such schematic
}}

test writer-no-kit {a kit root without the kit is refused} -setup {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [scratch]
} -body {
    set schematic [schematic_copy]
    set outcome [write_sizes [case good.tcl] $schematic]
    list [dict get $outcome code] [dict get $outcome lines] [dict get $outcome untouched] \
        [dict get $outcome leftovers] [string map [list $env(PDK_ROOT) PDK_ROOT] [dict get $outcome message]]
} -cleanup {
    set env(PDK_ROOT) $saved
} -result {1 1 1 0 {write-sizes: xschem: its xschemrc failed: no xschemrc of ihp-sg13g2 under PDK_ROOT}}

# Writing
test writer-good {a good file sets every size, and nothing else changes} -body {
    set schematic [schematic_copy]
    set before [slurp $schematic]
    set outcome [write_sizes [case good.tcl] $schematic]
    set changed {}
    foreach old [split $before \n] new [split [slurp $schematic] \n] {
        if {$old ne $new} {
            lappend changed $new
        }
    }
    list [dict get $outcome code] [dict get $outcome message] [dict get $outcome leftovers] $changed
} -result {0 {} 0 {w=0.2u w=28u l=28u m=4}}

test writer-values {the schematic holds the sizes as xschem's symbols take them} -body {
    set schematic [schematic_copy]
    write_sizes [case good.tcl] $schematic
    sizes_in $schematic
} -result {M1.l=0.13u M1.w=0.2u M1.ng=1 M1.m=1 C1.w=28u C1.l=28u C1.m=4}

test writer-second-run {a second run leaves the file as it is} -body {
    set schematic [schematic_copy]
    write_sizes [case good.tcl] $schematic
    set outcome [write_sizes [case good.tcl] $schematic]
    list [dict get $outcome code] [dict get $outcome message] [dict get $outcome untouched] \
        [dict get $outcome leftovers]
} -result {0 {} 1 0}

test writer-restated {the same sizes spelled differently change nothing} -body {
    set schematic [schematic_copy]
    write_sizes [case good.tcl] $schematic
    set outcome [write_sizes [case restated.tcl] $schematic]
    list [dict get $outcome code] [dict get $outcome untouched]
} -result {0 1}

test writer-other-folder {relative paths work from another working folder} -body {
    set schematic [schematic_copy]
    set folder [file dirname $schematic]
    file copy [case good.tcl] $folder
    set here [pwd]
    cd $folder
    try {
        set outcome [run [file join $root bin write-sizes] good.tcl toy.sch]
    } finally {
        cd $here
    }
    list [dict get $outcome code] [dict get $outcome stderr] [lrange [sizes_in $schematic] 0 2]
} -result {0 {} {M1.l=0.13u M1.w=0.2u M1.ng=1}}

test writer-ideal-left-alone {instances that take no sizes are left alone} -body {
    set schematic [schematic_copy ideal]
    set outcome [write_sizes [case good.tcl] $schematic]
    list [dict get $outcome code] [lsearch -inline -all [split [slurp $schematic] \n] value=*]
} -result {0 value=1k}

# The schematic in the repository must already carry the sizes file's values
test writer-sampler-current {the committed sampler schematic holds the committed sizes} -body {
    set folder [scratch]
    file copy [file join $::root xschem sampler.sch] [file join $::root xschem sampler.sym] $folder
    set outcome [write_sizes [file join $::root sizes sampler.tcl] [file join $folder sampler.sch]]
    list [dict get $outcome code] [dict get $outcome untouched]
} -result {0 1}

test writer-bias-current {the committed bias schematic holds the committed sizes} -body {
    set folder [scratch]
    file copy [file join $::root xschem bias.sch] [file join $::root xschem bias.sym] $folder
    set outcome [write_sizes [file join $::root sizes bias.tcl] [file join $folder bias.sch]]
    list [dict get $outcome code] [dict get $outcome untouched]
} -result {0 1}

# npn13G2 cells in parallel and rppd
proc toy_bias_netlist {sizes} {
    set schematic [schematic_copy toy_bias]
    set outcome [write_sizes $sizes $schematic]
    set netlist [file join [file dirname $schematic] toy_bias.spice]
    set result [run [file join $::root bin netlist] $schematic $netlist]
    set lines [lsearch -all -inline -regexp [split [slurp $netlist] \n] {^X}]
    return [list [dict get $outcome code] [dict get $outcome message] [dict get $outcome untouched] $lines]
}

test writer-npn-cells {an npn13G2 with m 4 becomes a vector instance of four Nx 1 cells, and rppd takes w and l} -body {
    toy_bias_netlist [case toy_bias_cells.tcl]
} -result {0 {} 0 {{XQ1[1] a a vss vss npn13G2 Nx=1} {XQ1[2] a a vss vss npn13G2 Nx=1} {XQ1[3] a a vss vss npn13G2 Nx=1} {XQ1[4] a a vss vss npn13G2 Nx=1} {XR1 a b vss rppd w=1u l=5u m=1 b=0}}}

test writer-npn-one {an npn13G2 with m 1 is a plain instance, and nx goes into Nx} -body {
    toy_bias_netlist [case toy_bias_one.tcl]
} -result {0 {} 0 {{XQ1 a a vss vss npn13G2 Nx=2} {XR1 a b vss rppd w=0.5u l=2u m=1 b=0}}}

test writer-npn-same {sizes that match the drawn cells leave the schematic as it is} -body {
    lrange [toy_bias_netlist [case toy_bias_same.tcl]] 0 2
} -result {0 {} 1}

test writer-npn-no-m {an npn13G2 without m is refused} -body {
    set schematic [schematic_copy toy_bias]
    set outcome [write_sizes [case toy_bias_no_m.tcl] $schematic]
    list [dict get $outcome code] [string map [list $::cases/ {}] [dict get $outcome message]] [dict get $outcome untouched]
} -result {1 {write-sizes: toy_bias_no_m.tcl: Q1: parameters nx fit no device (a MOS takes w, l, ng, m, a cap_cmim or rppd w, l, m and an npn13G2 nx, m)} 1}

finish
