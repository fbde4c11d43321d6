# Sets the sizes inside xschem (--script), started by bin/write-sizes
# Every outcome goes to the status file named in ::write_sizes, and an empty one
# counts as a failure (see lib/xschem_batch/batch.tcl on xschem's exit code).

source [file join [file dirname [file normalize [info script]]] sizes.tcl]

proc write_sizes_status {status} {
    set channel [open [dict get $::write_sizes status] w]
    puts $channel $status
    close $channel
}

proc write_sizes_instances {} {
    set instances {}
    for {set index 0} {$index < [xschem get instances]} {incr index} {
        set name [xschem getprop instance $index name]
        set symbol [xschem getprop instance $index cell::name]
        set type [xschem getprop instance $index cell::type]
        dict set instances $name [list symbol $symbol type $type]
    }
    return $instances
}

proc write_sizes_run {} {
    set sizes_path [dict get $::write_sizes sizes]
    set path [dict get $::write_sizes schematic]
    set schematic [dict get $::write_sizes name]
    set new [dict get $::write_sizes new]

    if {[file normalize [xschem get schname]] ne $path} {
        error "xschem did not load $schematic"
    }

    # Instances and their kinds, by name without a vector range
    set instances [write_sizes_instances]
    set kinds {}
    set names {}
    set others {}
    dict for {name instance} $instances {
        set symbol [dict get $instance symbol]
        if {[dict get $instance type] in {"" missing}} {
            error "$schematic: symbol $symbol of $name was not found (is the kit under \$PDK_ROOT?)"
        }
        set base [lindex [sizes::base_name $name] 0]
        set kind [sizes::kind_of $symbol]
        if {$kind eq ""} {
            dict set others $base $name
            continue
        }
        if {[dict exists $names $base]} {
            error "$schematic: $name and [dict get $names $base] share the name $base"
        }
        dict set kinds $base $kind
        dict set names $base $name
    }

    set sizes [sizes::read $sizes_path $kinds]

    # Both lists must agree
    set unplaced {}
    dict for {base entry} $sizes {
        if {[dict exists $kinds $base]} {
            continue
        }
        if {[dict exists $others $base]} {
            set name [dict get $others $base]
            error "$schematic: $name is a [dict get $instances $name symbol], which takes no sizes"
        }
        lappend unplaced $base
    }
    if {[llength $unplaced]} {
        error "$schematic: no instance [join $unplaced {, }] for the sizes in $sizes_path"
    }
    set unsized {}
    dict for {base kind} $kinds {
        if {![dict exists $sizes $base]} {
            lappend unsized $base
        }
    }
    if {[llength $unsized]} {
        error "$sizes_path: no sizes for [join $unsized {, }] of $schematic"
    }

    # Properties, and new names where an npn13G2 changes its number of cells
    set wanted {}
    set renames {}
    dict for {base entry} $sizes {
        set kind [dict get $kinds $base]
        set name [dict get $names $base]
        dict for {parameter value} $entry {
            if {[sizes::counted $kind $parameter]} {
                set count [sizes::count $value]
                if {$count != [lindex [sizes::base_name $name] 1]} {
                    dict set renames $name [expr {$count == 1 ? $base : "$base\[1:$count\]"}]
                }
                continue
            }
            dict set wanted $name [sizes::property $kind $parameter] [sizes::schematic_value $parameter $value]
        }
    }
    set changed 0
    dict for {name parameters} $wanted {
        dict for {parameter value} $parameters {
            if {[xschem getprop instance $name $parameter] ne $value} {
                xschem setprop instance $name $parameter $value fast
                incr changed
            }
        }
    }
    dict for {name renamed} $renames {
        xschem setprop instance $name name $renamed fast
        incr changed
    }
    if {$changed == 0} {
        return [list result ok changed 0]
    }

    # Save, then read the copy back before it may replace the schematic
    xschem saveas $new schematic
    if {![file exists $new]} {
        error "xschem did not save $new"
    }
    xschem load $new
    set saved [write_sizes_instances]
    set expected [lmap name [dict keys $instances] {
        expr {[dict exists $renames $name] ? [dict get $renames $name] : $name}
    }]
    if {[lsort [dict keys $saved]] ne [lsort $expected]} {
        error "the saved copy of $schematic lost instances"
    }
    dict for {name parameters} $wanted {
        if {[dict exists $renames $name]} {
            set name [dict get $renames $name]
        }
        dict for {parameter value} $parameters {
            set found [xschem getprop instance $name $parameter]
            if {$found ne $value} {
                error "the saved copy of $schematic has $parameter=$found on $name, not $value"
            }
        }
    }
    return [list result ok changed $changed]
}

if {[catch {write_sizes_run} message]} {
    write_sizes_status [list result error message $message]
} else {
    write_sizes_status $message
}
