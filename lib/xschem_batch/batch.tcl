# Runs of xschem in batch mode, for bin/write-sizes and bin/netlist

package require Tcl 8.6

namespace eval xschem_batch {
    variable rcfile [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] xschem xschemrc]
}

proc xschem_batch::slurp {path} {
    set channel [open $path rb]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

# Run xschem with the project's xschemrc and return {code LOG}. The caller deletes LOG.
# xschem exits 0 after most failures, so the caller must also look at complaint.
proc xschem_batch::run {settings arguments} {
    global env
    variable rcfile

    if {![info exists env(HOME)] || $env(HOME) eq ""} {
        return -code error "HOME is not set, and xschem needs it"
    }
    if {[auto_execok xschem] eq ""} {
        return -code error "xschem is not on PATH"
    }

    # xschem in batch may exit 1 when HOME has no .xschem folder
    file mkdir [file join $env(HOME) .xschem]

    # With -r xschem keeps its output open when it is a pipe or file
    close [file tempfile log]
    set command [list xschem -q -x -r --rcfile $rcfile \
        --tcl [join [concat [list {set undo_type memory}] $settings] \n] \
        {*}$arguments]
    set code 0
    if {[catch {exec {*}$command << "" >$log 2>@1} message options]} {
        set errorcode [dict get $options -errorcode]
        if {[lindex $errorcode 0] ne "CHILDSTATUS"} {
            file delete $log
            return -code error "can't run xschem: $message"
        }
        set code [lindex $errorcode 2]
    }
    return [list $code $log]
}

# First message in an xschem log that means its work can't be trusted, or ""
proc xschem_batch::complaint {log} {
    set lines [split [slurp $log] \n]
    set index [lsearch -regexp $lines {Tcl_AppInit\(\) error}]
    if {$index >= 0} {
        return "its xschemrc failed: [string trim [lindex $lines $index+1]]"
    }
    foreach line $lines {
        if {[regexp {^\s*(Error|l_s_d\(\)):?\s} $line]} {
            return [string trim $line]
        }
    }
    return {}
}

package provide xschem_batch 1.0
