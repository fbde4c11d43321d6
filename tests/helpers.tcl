# Shared set-up of the test files

source [file join [file dirname [file normalize [info script]]] kit.tcl]
needs_kit

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
lappend auto_path [file join $root lib]
package require sizes
package require ngspice

proc case {name} {
    return [file join $::cases $name]
}

proc slurp {path} {
    set channel [open $path rb]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

proc spill {path text} {
    set channel [open $path wb]
    puts -nonewline $channel $text
    close $channel
}

# Fresh folder under this file's own scratch area
proc scratch {} {
    close [file tempfile path [file join $::scratch_root item]]
    file delete $path
    file mkdir $path
    return $path
}

# Everything runs in a scratch area outside the repository, with an empty HOME
close [file tempfile scratch_root]
file delete $scratch_root
file mkdir $scratch_root
configure -tmpdir $scratch_root
set env(HOME) [scratch]

# run a command
proc run {args} {
    set out [file join [scratch] out]
    set err [file join [file dirname $out] err]
    set code 0
    if {[catch {exec {*}$args << "" >$out 2>$err} message options]} {
        set errorcode [dict get $options -errorcode]
        if {[lindex $errorcode 0] ne "CHILDSTATUS"} {
            return -code error "can't run [lindex $args 0]: $message"
        }
        set code [lindex $errorcode 2]
    }
    return [list code $code stdout [slurp $out] stderr [slurp $err]]
}

# The size command's progress lines
set progress_pattern {^size: (sizing the (sampler|bias cell)|(sampler|bias cell) sized in [0-9]+\.[0-9] s|bias cell: [0-9]+ candidates, smallest first|bias cell: [0-9]+ of [0-9]+ candidates tried)$}

proc progress_lines {text} {
    return [lsearch -all -inline -regexp [split $text \n] $::progress_pattern]
}

# stderr of a size run without its progress lines
proc without_progress {text} {
    return [join [lsearch -all -inline -not -regexp [split $text \n] $::progress_pattern] \n]
}

# Copy of a case schematic and its symbol in a fresh folder
proc schematic_copy {{cell toy}} {
    set folder [scratch]
    file copy [case $cell.sch] [case $cell.sym] $folder
    return [file join $folder $cell.sch]
}

proc inode {path} {
    file stat $path status
    return $status(ino)
}

# Run the writer and say what it did to the schematic
proc write_sizes {sizes schematic} {
    set before [slurp $schematic]
    set node [inode $schematic]
    set outcome [run [file join $::root bin write-sizes] $sizes $schematic]
    set folder [file dirname $schematic]
    set cell [file rootname [file tail $schematic]]
    set message [string trimright [dict get $outcome stderr] \n]
    return [list \
        code [dict get $outcome code] \
        message $message \
        lines [llength [split $message \n]] \
        untouched [expr {[slurp $schematic] eq $before && [inode $schematic] == $node}] \
        leftovers [llength [glob -nocomplain -directory $folder -types {f hidden} .$cell.*]]]
}

# A patch applied to a tree
proc apply_patch {tree patch} {
    set outcome [run patch -s -d $tree -p1 -i $patch]
    if {[dict get $outcome code] != 0} {
        return -code error "[file tail $patch] does not apply: [dict get $outcome stdout][dict get $outcome stderr]"
    }
}

# Copy of some project files in a scratch tree, with a patch applied
proc patched_copy {patch args} {
    set tree [scratch]
    foreach name $args {
        file mkdir [file dirname [file join $tree $name]]
        file copy [file join $::root $name] [file join $tree $name]
    }
    apply_patch $tree $patch
    return $tree
}

# Kit models, temperature and supply of a specification corner, ahead of a deck.
# With seed > 0 the mismatch sections are loaded and the seed is set.
proc kit_header {name corner {seed 0}} {
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set mos [dict get $corner process]
    set mismatch [expr {$seed > 0 ? "_mismatch" : ""}]
    set lines [list "* $name[expr {$seed > 0 ? ", seed $seed" : ""}]"]
    foreach {file section} [list cornerMOSlv.lib mos_$mos cornerMOShv.lib mos_$mos \
            cornerRES.lib res_[dict get $corner res] cornerCAP.lib cap_[dict get $corner cap] \
            cornerHBT.lib hbt_[dict get $corner hbt]] {
        lappend lines ".lib [file join $models $file] $section$mismatch"
    }
    if {$seed > 0} {
        lappend lines ".option seed=$seed"
    }
    lappend lines ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"
    return [join $lines \n]
}

# Whether the reason of a signoff/pending row names a case. The row is given by the
# start of its key, so that frontend:spec:ratio_p5 finds frontend:spec:ratio_p5*.
proc listed_in {row name {pending {}}} {
    return [regexp "\\m$name\\M" [pending_reason $row $pending]]
}

# Reason of a signoff/pending row, or ""
proc pending_reason {row {pending {}}} {
    if {$pending eq ""} {
        set pending [file join $::root signoff pending]
    }
    set pattern "^[regsub -all {[][\\*+?.^$(){}|]} $row {\\&}]\\S*\\s+(.*)\$"
    if {![regexp -line $pattern [slurp $pending] -> reason]} {
        return {}
    }
    return $reason
}

# Printed figures by name
proc figures {text} {
    set result {}
    foreach {- name value} [regexp -all -inline -line {^(\w+)\s*=\s*(\S+)} $text] {
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            return -code error "$name is printed without a number: $value"
        }
        dict set result $name $value
    }
    return $result
}

# ngspice on a deck in a scratch folder; a failed run, an error line or a missing
# figure is an error, and the figures come back with the log
proc simulate {deck expect} {
    set folder [scratch]
    ngspice::prepare $folder $deck
    set outcome [run sh -c "cd [list $folder] && ngspice -b deck.sp >ngspice.log 2>&1"]
    set log [slurp [file join $folder ngspice.log]]
    if {[dict get $outcome code] != 0} {
        return -code error "ngspice exited with [dict get $outcome code]: [lrange [split $log \n] end-5 end]"
    }
    set complaint [ngspice::complaint $log]
    if {$complaint ne ""} {
        return -code error "ngspice says \"$complaint\""
    }
    set result [figures $log]
    dict set result log $log
    foreach name $expect {
        if {![dict exists $result $name]} {
            return -code error "ngspice printed no $name"
        }
    }
    return $result
}

# A bench's lines after its title, as signoff runs it: $ROOT named and every include
# in line
proc bench_lines {path} {
    set lines {}
    foreach line [lrange [split [slurp $path] \n] 1 end] {
        set line [string map [list {$ROOT} $::root] $line]
        if {[regexp {^\.include "(.*)"$} $line -> included]} {
            set line [string map [list {$ROOT} $::root] [slurp $included]]
        }
        lappend lines $line
    }
    return $lines
}

# Averaging windows that a bench log shows, as {from until} in seconds: the rows of
# its window_from and window_until table, and the from= and to= of every meas line
proc printed_windows {log} {
    set windows {}
    set table 0
    foreach line [split $log \n] {
        if {[regexp {^Index\s+number\s+window_from\s+window_until\s*$} $line]} {
            set table 1
            continue
        }
        if {$table && [string match ---* $line]} {
            continue
        }
        if {$table && [regexp {^\d+\s} $line]} {
            lassign [regexp -inline {^\d+\s+\S+\s+(\S+)\s+(\S+)\s*$} $line] - from until
            if {![string is double -strict $from] || ![string is double -strict $until]} {
                return -code error "garbled window line: $line"
            }
            lappend windows [list $from $until]
            continue
        }
        set table 0
        if {[regexp {\sfrom=\s*(\S+)\s+to=\s*(\S+)} $line -> from until]} {
            if {![string is double -strict $from] || ![string is double -strict $until]} {
                return -code error "garbled meas window: $line"
            }
            lappend windows [list $from $until]
        }
    }
    return $windows
}

# What is wrong with a bench log's windows against the intended ones, or "". Each
# window shown must lie within 1 ns of an intended one at both ends, and each intended
# one must be shown.
proc window_faults {log intended} {
    foreach word {failed insertnumber} {
        if {[regexp -nocase -line "^.*$word.*$" $log line]} {
            return "the log says $word: [string trim $line]"
        }
    }
    if {[catch {printed_windows $log} windows]} {
        return $windows
    }
    if {$windows eq ""} {
        return "no windows in the log"
    }
    set faults {}
    set found {}
    foreach window $windows {
        lassign $window from until
        set match -1
        foreach goal $intended {
            lassign $goal goal_from goal_until
            if {abs($from - $goal_from) <= 1e-9 && abs($until - $goal_until) <= 1e-9} {
                set match [lsearch -exact $intended $goal]
                break
            }
        }
        if {$match < 0} {
            lappend faults [format "window %.9g to %.9g s is not an intended one" $from $until]
        } else {
            lappend found $match
        }
    }
    for {set index 0} {$index < [llength $intended]} {incr index} {
        if {$index ni $found} {
            lappend faults [format "no window %.9g to %.9g s" {*}[lindex $intended $index]]
        }
    }
    return [join $faults "; "]
}

# The readout's timing in the ratio bench: 2 us conversions, each averaged over its
# last 100 ns, after the unmeasured one that starts at first
proc ratio_windows {first} {
    set windows {}
    for {set step 1} {$step <= 24} {incr step} {
        set until [expr {$first + ($step + 1) * 2e-6}]
        lappend windows [list [expr {$until - 100e-9}] $until]
    }
    return $windows
}

# The supply bench's six conversions, and its unit window before the first track
proc supply_windows {first} {
    list [list [expr {$first + 2e-6}] [expr {$first + 14e-6}]] \
        [list [expr {$first + 3.3e-6}] [expr {$first + 3.45e-6}]]
}

# First DEM edge of a bench, from its .param line, in seconds
proc first_edge {name} {
    set text [slurp [file join $::root benches $name.sp]]
    if {![regexp -line {^\.param .*\mtfirst=([0-9.]+)([mun]?)\M} $text -> number prefix]} {
        error "benches/$name.sp gives no tfirst"
    }
    expr {$number * [dict get {"" 1.0 m 1e-3 u 1e-6 n 1e-9} $prefix]}
}

# Environment variable saved for a test, whether set or not
proc env_save {name} {
    if {[info exists ::env($name)]} {
        return [list 1 $::env($name)]
    }
    return {0 {}}
}

proc env_restore {name saved} {
    lassign $saved was value
    if {$was} {
        set ::env($name) $value
    } else {
        unset -nocomplain ::env($name)
    }
}

proc finish {} {
    file delete -force $::scratch_root
    cleanupTests
}
