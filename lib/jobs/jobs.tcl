# ngspice jobs in their own run folders, run side by side with GNU parallel

package require Tcl 8.6
package require ngspice

namespace eval jobs {
    variable runner [file join [file dirname [file normalize [info script]]] run_job.tcl]
}

# Run folder of one job: its deck, the names it must print, and a command that
# takes the folder and the figures once ngspice is done (packages to load first)
proc jobs::define {folder deck {expect {}} {require {}} {post {}}} {
    # A run folder starts empty, because decks append to their data files
    if {[file exists $folder]} {
        if {![file exists [file join $folder job]] && [llength [glob -nocomplain -directory $folder *]] > 0} {
            return -code error "$folder is not a run folder, so it is left alone"
        }
        file delete -force $folder
    }
    ngspice::prepare $folder $deck
    ngspice::spill [file join $folder job] \
        [list expect $expect require $require post $post]\n
}

# One job, as parallel starts it. Returns the exit code for the runner.
proc jobs::run_one {folder} {
    set status [file join $folder status]
    try {
        set job [ngspice::slurp [file join $folder job]]
        if {![string is list $job] || [llength $job] % 2 != 0
                || ![dict exists $job expect] || ![dict exists $job post]} {
            return -code error "$folder: the job file is garbled"
        }
        set figures [ngspice::run $folder [dict get $job expect]]
        foreach package [dict get $job require] {
            package require $package
        }
        set post [dict get $job post]
        if {[llength $post] > 0} {
            if {[catch {{*}$post $folder $figures} message]} {
                return -code error "$folder: $message"
            }
        }
    } on error message {
        set message [string map {\n " "} $message]
        ngspice::spill $status "failed: $message\n"
        puts "failed $message"
        return 1
    }
    ngspice::spill $status "ok\n"
    puts "ok $folder"
    return 0
}

# Both tools, before any job starts
proc jobs::tools {label} {
    if {[auto_execok ngspice] eq ""} {
        return -code error "$label: ngspice is not on PATH, so no job was started"
    }
    if {[auto_execok parallel] eq ""} {
        return -code error "$label: GNU parallel is not on PATH, so no job was started"
    }
}

# A --jobs value as a count, "" for one a core
proc jobs::count {value} {
    set count [string trimleft $value 0]
    if {$value ne "" && (![regexp {^[0-9]+$} $value] || $count eq "")} {
        return -code error "--jobs takes a positive whole number, not \"$value\""
    }
    return $count
}

# Run every folder's job and fail with the first job that failed. Options:
# -jobs N (default one a core) and -label, which starts the progress lines.
proc jobs::run {folders args} {
    variable runner
    set options [dict merge {-jobs {} -label jobs} $args]
    set label [dict get $options -label]
    if {[catch {count [dict get $options -jobs]} count]} {
        return -code error "$label: $count"
    }
    set total [llength $folders]
    if {$total == 0} {
        return -code error "$label: there is no job to run"
    }

    tools $label

    set list {}
    foreach folder $folders {
        set folder [file normalize $folder]
        if {![file isfile [file join $folder job]]} {
            return -code error "$label: $folder holds no job"
        }
        file delete [file join $folder status]
        lappend list $folder
    }
    set list_file [file join [file dirname [lindex $list 0]] jobs.[pid].txt]
    ngspice::spill $list_file [join $list \n]\n

    set command [list parallel --will-cite --halt soon,fail=1]
    if {$count ne ""} {
        lappend command --jobs $count
    }
    lappend command [info nameofexecutable] $runner \{\} :::: $list_file
    set chatter {}
    set done 0
    set shown 0
    try {
        set pipe [open |[concat $command [list 2>@1]] r]
        while {[gets $pipe line] >= 0} {
            if {![regexp {^(ok|failed) } $line]} {
                lappend chatter $line
                continue
            }
            incr done
            # A line for every twentieth of the work
            if {$done == $total || $done * 20 / $total > $shown} {
                set shown [expr {$done * 20 / $total}]
                puts "$label: $done of $total jobs done"
                flush stdout
            }
        }
        catch {close $pipe}
    } finally {
        file delete $list_file
    }

    foreach folder $list {
        set status [file join $folder status]
        if {![file exists $status]} {
            continue
        }
        set text [string trim [ngspice::slurp $status]]
        if {$text ne "ok"} {
            return -code error "$label: job [regsub {^failed: } $text {}]"
        }
    }
    foreach folder $list {
        if {![file exists [file join $folder status]]} {
            set said [join [lrange $chatter 0 4] " "]
            return -code error "$label: job $folder did not run ($said)"
        }
    }
    return $total
}

package provide jobs 1.0
