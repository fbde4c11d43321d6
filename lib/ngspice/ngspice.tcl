# ngspice runs in their own folders, and the figures they print

package require Tcl 8.6

namespace eval ngspice {
    variable kit ihp-sg13g2
    variable osdi {psp103.osdi psp103_nqs.osdi r3_cmc.osdi}

    # Lines that void a run. The kit's model files warn about RF models that this
    # ngspice can't load, and those warnings are harmless. A singular matrix in the
    # first operating point is not here, because the kit's npn13G2 gives one at 85 C
    # and above, which dynamic gmin stepping then clears. An operating point that no
    # stepping clears says "stepping failed" and voids the run.
    variable error_patterns {
        {^\s*error\M}
        {^\s*fatal\M}
        {\mfailed!}
        {\maborted\M}
        {stepping failed}
        {timestep too small}
        {could not find a valid modelname}
        {is not available or has zero length}
        {no such vector}
    }
}

proc ngspice::slurp {path} {
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

proc ngspice::spill {path text} {
    set channel [open $path w]
    try {
        puts -nonewline $channel $text
    } finally {
        close $channel
    }
}

# The kit's folder, or an error that says what is missing
proc ngspice::kit_root {} {
    global env
    variable kit
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        return -code error "PDK_ROOT is not set, and the $kit models live under it"
    }
    set root [file join $env(PDK_ROOT) $kit]
    if {![file isdirectory [file join $root libs.tech ngspice models]]} {
        return -code error "PDK_ROOT ($env(PDK_ROOT)) holds no $kit kit"
    }
    return $root
}

proc ngspice::models {} {
    return [file join [kit_root] libs.tech ngspice models]
}

# Deck and .spiceinit of one run. One thread a run, because the jobs already fill the cores.
proc ngspice::prepare {folder deck} {
    variable osdi
    file mkdir $folder
    set init [list "set num_threads=1"]
    foreach model $osdi {
        lappend init "osdi '[file join [kit_root] libs.tech ngspice osdi $model]'"
    }
    spill [file join $folder .spiceinit] [join $init \n]\n
    spill [file join $folder deck.sp] $deck
    foreach stale {ngspice.log status} {
        file delete [file join $folder $stale]
    }
}

# First line of a log that voids the run, or ""
proc ngspice::complaint {text} {
    variable error_patterns
    foreach line [split $text \n] {
        foreach pattern $error_patterns {
            if {[regexp -nocase -- $pattern $line]} {
                return [string trim $line]
            }
        }
    }
    return {}
}

# The name = value lines of a log. A line that has the shape but no number is an error.
proc ngspice::figures {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$} $line -> name value]} {
            continue
        }
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            return -code error "$name is printed without a number: \"[string trim $line]\""
        }
        if {[dict exists $result $name]} {
            return -code error "$name is printed twice"
        }
        dict set result $name $value
    }
    return $result
}

# Run FOLDER/deck.sp and return the figures; every name in expect must be among them
proc ngspice::run {folder {expect {}}} {
    if {[auto_execok ngspice] eq ""} {
        return -code error "ngspice is not on PATH"
    }
    set log [file join $folder ngspice.log]
    set here [pwd]
    set code 0
    try {
        cd $folder
        if {[catch {exec env OMP_NUM_THREADS=1 ngspice -b deck.sp << "" >ngspice.log 2>@1} message options]} {
            set errorcode [dict get $options -errorcode]
            if {[lindex $errorcode 0] ne "CHILDSTATUS"} {
                return -code error "$folder: can't run ngspice: $message"
            }
            set code [lindex $errorcode 2]
        }
    } finally {
        cd $here
    }

    set text [slurp $log]
    set complaint [complaint $text]
    if {$code != 0 && $complaint ne ""} {
        return -code error "$folder: ngspice exited with $code: $complaint"
    }
    if {$code != 0} {
        return -code error "$folder: ngspice exited with $code"
    }
    if {$complaint ne ""} {
        return -code error "$folder: ngspice says \"$complaint\""
    }
    if {[catch {figures $text} figures]} {
        return -code error "$folder: $figures"
    }
    foreach name $expect {
        if {![dict exists $figures $name]} {
            return -code error "$folder: ngspice printed no $name"
        }
    }
    return $figures
}

package provide ngspice 1.0
