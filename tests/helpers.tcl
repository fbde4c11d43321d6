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
