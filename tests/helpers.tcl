# Shared set-up of the test files

source [file join [file dirname [file normalize [info script]]] kit.tcl]
needs_kit

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
lappend auto_path [file join $root lib]
package require sizes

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
proc listed_in {row name} {
    set pending [slurp [file join $::root signoff pending]]
    set pattern "^[regsub -all {[][\\*+?.^$(){}|]} $row {\\&}]\\S*\\s+(.*)\$"
    if {![regexp -line $pattern $pending -> reason]} {
        return 0
    }
    return [regexp "\\m$name\\M" $reason]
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
