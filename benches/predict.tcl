# Procedures shared by the predict and predict_bias benches

set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
set osdi {psp103.osdi psp103_nqs.osdi r3_cmc.osdi mosvar.osdi}

# Messages start with bench (predict or predict_bias), which the script sets before it
# sources this file
proc fail {message} {
    puts stderr "$::bench: $message"
    exit 1
}

proc slurp {path} {
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

proc spill {path text} {
    set channel [open $path w]
    try {
        puts -nonewline $channel $text
    } finally {
        close $channel
    }
}

# Predictions file

proc read_predictions {path} {
    if {![file isfile $path]} {
        fail "no predictions file $path"
    }
    if {[catch {slurp $path} text]} {
        fail "can't read $path: $text"
    }

    # Safe interpreter, set only
    set interpreter [interp create -safe]
    try {
        foreach command [interp eval $interpreter {info commands}] {
            if {$command ne "set"} {
                interp hide $interpreter $command
            }
        }
        if {[catch {interp eval $interpreter $text} message]} {
            fail "$path is not a predictions file: $message"
        }
        if {![interp invokehidden $interpreter info exists predictions]
                || [interp invokehidden $interpreter array exists predictions]} {
            fail "$path sets no predictions"
        }
        return [interp eval $interpreter {set predictions}]
    } finally {
        interp delete $interpreter
    }
}

proc pairs {text what} {
    if {![string is list $text] || [llength $text] % 2 != 0} {
        fail "$what is not a list of names and values"
    }
    set names [dict keys $text]
    if {[llength $names] * 2 != [llength $text]} {
        fail "$what names an entry twice"
    }
    return $text
}

proc corner_entry {path corner keys} {
    global number
    set predictions [pairs [read_predictions $path] "predictions in $path"]
    if {![dict exists $predictions $corner]} {
        fail "$path has no entry for corner $corner"
    }
    set entry [pairs [dict get $predictions $corner] "corner $corner in $path"]
    set values [dict create]
    foreach key $keys {
        if {![dict exists $entry $key]} {
            fail "corner $corner in $path has no $key"
        }
        set value [dict get $entry $key]
        if {![regexp $number $value] || !(abs(double($value)) < 1e300)} {
            fail "$key of corner $corner in $path is not a number: \"$value\""
        }
        dict set values $key [expr {double($value)}]
    }
    return $values
}

# Environment, predictions and device models
proc prepare {path keys} {
    global env osdi
    foreach name {SIGNOFF_CORNER SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($name)] || $env($name) eq ""} {
            fail "$name is not set"
        }
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![file isfile $env($name)]} {
            fail "no file $env($name) ($name)"
        }
        set env($name) [file normalize $env($name)]
    }
    if {![file isdirectory $env(SIGNOFF_DIR)]} {
        fail "no folder $env(SIGNOFF_DIR) (SIGNOFF_DIR)"
    }
    set env(SIGNOFF_DIR) [file normalize $env(SIGNOFF_DIR)]
    if {[auto_execok ngspice] eq ""} {
        fail "ngspice is not on PATH"
    }
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set, and the kit's device models live under it"
    }

    set prediction [corner_entry $path $env(SIGNOFF_CORNER) $keys]

    # OSDI device models
    set init [list "set num_threads=1"]
    foreach model $osdi {
        set model_path [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi $model]
        if {![file isfile $model_path]} {
            fail "no device model $model_path"
        }
        lappend init "osdi '$model_path'"
    }
    spill [file join $env(SIGNOFF_DIR) .spiceinit] [join $init \n]\n
    return $prediction
}

# ngspice runs

# The deck and log are named after the bench and the run. Lines the deck echoes with the
# bench's prefix go on to stderr, and a line matching the errors pattern fails the run.
proc run_ngspice {name label text errors} {
    global env bench
    set deck [file join $env(SIGNOFF_DIR) ${bench}_$name.sp]
    set log [file join $env(SIGNOFF_DIR) ${bench}_$name.log]
    spill $deck $text

    set here [pwd]
    cd $env(SIGNOFF_DIR)
    set failed [catch {exec env OMP_NUM_THREADS=1 ngspice -b $deck << "" >$log 2>@1} message]
    cd $here
    if {![file isfile $log]} {
        fail "the $label run left no log: $message"
    }
    set output [slurp $log]
    foreach line [regexp -all -inline -line "^$bench: .*\$" $output] {
        puts stderr $line
    }
    if {$failed} {
        fail "the $label run failed ($message), see $log"
    }
    foreach line [split $output \n] {
        if {[regexp -nocase $errors $line]} {
            fail "the $label run says \"[string trim $line]\", see $log"
        }
    }
    return [dict create label $label log $log output $output]
}

# One value printed by a run
# The pattern must capture the value in its one group.
proc printed {run pattern plural singular} {
    set label [dict get $run label]
    set log [dict get $run log]
    set found [regexp -all -inline -line $pattern [dict get $run output]]
    if {[llength $found] != 2} {
        fail "the $label run printed [expr {[llength $found] / 2}] $plural, not one, see $log"
    }
    set value [lindex $found 1]
    if {![regexp $::number $value] || !(abs(double($value)) < 1e300)} {
        fail "the $label run printed $singular as \"$value\", see $log"
    }
    return [expr {double($value)}]
}

# Comparison lines

proc compare {label predicted simulated scale unit} {
    if {$simulated == 0} {
        fail "the simulated $label is exactly zero"
    }
    set error [expr {100.0 * ($predicted / $simulated - 1)}]
    set line [format "%s: %s predicted %.5g %s, simulated %.5g %s, error %+.2f %%" \
        $::bench $label [expr {$predicted * $scale}] $unit [expr {$simulated * $scale}] $unit $error]
    return [list $line [expr {abs($error)}]]
}
