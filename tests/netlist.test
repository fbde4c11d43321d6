# Netlists of sized schematics

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

proc netlist {schematic output} {
    set outcome [run [file join $::root bin netlist] $schematic $output]
    set message [string map [list [file dirname $schematic]/ {}] [string trimright [dict get $outcome stderr] \n]]
    return [list [dict get $outcome code] $message [file exists $output]]
}

# Netlist lines without the comment that names the schematic's path
proc body {netlist} {
    set lines {}
    foreach line [split [string trim [slurp $netlist]] \n] {
        if {![string match {\*\* sch_path:*} $line]} {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

set toy_netlist {.subckt toy a b g vss
*.PININFO a:B g:I b:B vss:B
XM1 a g b vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XC1 b vss cap_cmim w=28u l=28u m=4
.ends}

proc sized_toy {} {
    set schematic [schematic_copy]
    set outcome [write_sizes [case good.tcl] $schematic]
    if {[dict get $outcome code] != 0} {
        return -code error [dict get $outcome message]
    }
    return $schematic
}

test netlist-toy {the sized toy cell netlists as a subcircuit of kit devices} -body {
    set schematic [sized_toy]
    set output [file join [file dirname $schematic] out toy.spice]
    list [netlist $schematic $output] [body $output]
} -result [list {0 {} 1} $toy_netlist]

test netlist-pdk-variable {the kit is ihp-sg13g2 whatever PDK says} -setup {
    set saved [env_save PDK]
    set env(PDK) nokit
} -body {
    set schematic [sized_toy]
    set output [file join [file dirname $schematic] toy.spice]
    list [netlist $schematic $output] [body $output]
} -cleanup {
    env_restore PDK $saved
} -result [list {0 {} 1} $toy_netlist]

test netlist-pdk-unset {the kit is ihp-sg13g2 when PDK is unset} -setup {
    set saved [env_save PDK]
    unset -nocomplain env(PDK)
} -body {
    set schematic [sized_toy]
    set output [file join [file dirname $schematic] toy.spice]
    list [netlist $schematic $output] [body $output]
} -cleanup {
    env_restore PDK $saved
} -result [list {0 {} 1} $toy_netlist]

test netlist-no-kit {a kit root without the kit fails and writes nothing} -setup {
    set schematic [schematic_copy]
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [scratch]
} -body {
    lassign [netlist $schematic [file join [file dirname $schematic] toy.spice]] code message exists
    list $code [string map [list $env(PDK_ROOT) PDK_ROOT] $message] $exists
} -cleanup {
    set env(PDK_ROOT) $saved
} -result {1 {netlist: xschem on toy.sch (exit code 10): its xschemrc failed: no xschemrc of ihp-sg13g2 under PDK_ROOT} 0}

test netlist-ideal {an ideal element fails the netlist} -body {
    set schematic [schematic_copy ideal]
    netlist $schematic [file join [file dirname $schematic] ideal.spice]
} -result {1 {netlist: ideal.spice holds an ideal element, where only the kit's devices may be: R1 a b 1k m=1} 0}

test netlist-no-symbol {a schematic without its symbol fails} -body {
    set schematic [schematic_copy]
    file delete [file rootname $schematic].sym
    netlist $schematic [file join [file dirname $schematic] toy.spice]
} -result {1 {netlist: toy.sym is missing, and it sets the order of the ports} 0}

test netlist-ngspice {a testbench instantiates the netlist by name} -body {
    set schematic [sized_toy]
    set folder [file dirname $schematic]
    netlist $schematic [file join $folder toy.spice]
    file copy [case toy_op.cir] $folder
    file copy [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set saved [env_save PDK]
    set env(PDK) ihp-sg13g2
    set here [pwd]
    cd $folder
    try {
        set outcome [run ngspice -b toy_op.cir]
    } finally {
        cd $here
        env_restore PDK $saved
    }
    set output [dict get $outcome stdout][dict get $outcome stderr]
    set voltage {}
    regexp {v\(b\) = (\S+)} $output -> voltage
    list [dict get $outcome code] [regexp -nocase {error} $output] \
        [expr {[string is double -strict $voltage] && $voltage > 0.0 && $voltage < 0.6}]
} -result {0 0 1}

finish
