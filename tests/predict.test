# The predict bench on stand-in samplers

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# Bench run in a scratch project
# The header carries the options of the signoff header, because the default chgtol of
# 1e-14 C loses 1.6 % of the stand-in's 12 fC.
proc predict {predictions {corner tt} {standin predict_standin.cir} {script {}}} {
    if {$script eq ""} {
        set script [file join $::root benches predict]
    }
    set project [scratch]
    if {$predictions ne ""} {
        file mkdir [file join $project build size]
        file copy [case $predictions] [file join $project build size predictions.tcl]
    }
    set header [file join $project header.spice]
    spill $header "* stand-in header\n.option reltol=1e-4 chgtol=1e-17\n.param vdd=1.2\n.temp 27\n"
    set folder [file join $project run]
    file mkdir $folder

    set saved [array get ::env SIGNOFF_*]
    array set ::env [list SIGNOFF_CORNER $corner SIGNOFF_HEADER $header \
        SIGNOFF_NETLIST [case $standin] SIGNOFF_DIR $folder]
    set here [pwd]
    cd $project
    try {
        set outcome [run timeout 60 tclsh $script]
    } finally {
        cd $here
        array unset ::env SIGNOFF_*
        array set ::env $saved
    }

    set stdout [dict get $outcome stdout]
    set figures [dict create]
    foreach {- name value} [regexp -all -inline -line {^(\w+_error_pct) = (\S+)$} $stdout] {
        dict set figures $name $value
    }
    set lines [regexp -all -inline -line {^predict: .*$} $stdout]
    set complaints [regexp -all -inline -line {^predict: .*$} [dict get $outcome stderr]]
    return [list code [dict get $outcome code] figures $figures lines $lines complaints $complaints]
}

# Printed error by label
proc printed_error {outcome label} {
    foreach line [dict get $outcome lines] {
        if {[regexp "^predict: $label predicted .* error (\\S+) %\$" $line -> error]} {
            return $error
        }
    }
    return none
}

# Judged figures against 20 %
proc judged {outcome} {
    set result {}
    foreach name {ron_error_pct leakage_error_pct injection_error_pct} {
        if {![dict exists $outcome figures $name]} {
            lappend result $name none
            continue
        }
        set value [dict get $outcome figures $name]
        lappend result $name [format %.1f $value] [expr {$value <= 20.0 ? "within" : "beyond"}]
    }
    return $result
}

proc failure {outcome} {
    list [expr {[dict get $outcome code] != 0}] [dict get $outcome figures] [dict get $outcome complaints]
}

# Bench with a planted bug
proc planted {patch} {
    file join [patched_copy [case $patch] benches/predict benches/predict.tcl] benches predict
}

# Hand values of the stand-in at vin 0.7 V: the 5 k switch gives R_on = 5000 ohm, the 1 G
# draws 0.7 nA in hold and, with 0.5 nS times 1.2 V, 1.3 nA in track, and 10 fF driven
# by 1.2 V puts 12 fC on vout at the hold edge. The 4 fF dummy adds 4.8 fC while its gate
# follows the inverted sample, so the net charge is 16.8 fC and the switch alone 12 fC.
# The tt entry holds exactly these.
test hand-point {predictions equal to the hand values give errors near zero} -body {
    set outcome [predict predict_corners.tcl tt]
    set errors {}
    foreach label {ron {hold leakage} {track leakage} {net injection} {switch charge}} {
        lappend errors [expr {abs([printed_error $outcome $label]) <= 0.5}]
    }
    list [dict get $outcome code] $errors [judged $outcome] [dict get $outcome complaints]
} -result {0 {1 1 1 1 1} {ron_error_pct 0.0 within leakage_error_pct 0.0 within injection_error_pct 0.1 within} {}}

# Both charges come out about 0.1 % short, from the integration of the edge
test hand-lines {the comparison lines give both values in their units} -body {
    set outcome [predict predict_corners.tcl tt]
    set patterns {
        {^predict: ron predicted 5000 ohm, simulated 5000 ohm, error [+-]0\.00 %$}
        {^predict: hold leakage predicted 700 pA, simulated 700 pA, error [+-]0\.00 %$}
        {^predict: track leakage predicted 1300 pA, simulated 1300 pA, error [+-]0\.00 %$}
        {^predict: net injection predicted 16800 aC, simulated 16(7[7-9]|8[0-3])[0-9] aC, error [+-]0\.[01][0-9] %$}
        {^predict: switch charge predicted 12000 aC, simulated 119[89][0-9] aC, error \+0\.[01][0-9] %$}
    }
    list [llength [dict get $outcome lines]] \
        [lmap line [dict get $outcome lines] pattern $patterns {regexp $pattern $line}]
} -result {5 {1 1 1 1 1}}

# A net charge twice the hand value moves its own line only
test net-not-judged {the net charge is printed but not judged} -body {
    set outcome [predict predict_corners.tcl fs_hot]
    list [judged $outcome] [expr {abs([printed_error $outcome "net injection"] - 100) <= 0.5}]
} -result {{ron_error_pct 0.0 within leakage_error_pct 0.0 within injection_error_pct 0.1 within} 1}

# ss corners sit at vin 0.55 V, so the hand leakage is 0.55 nA in hold and 1.15 nA in track
test above-inside {predictions 19.5 % above the simulation are within the limit} -body {
    set outcome [predict predict_corners.tcl ss_cold]
    list [judged $outcome] [printed_error $outcome ron] [printed_error $outcome "track leakage"]
} -result {{ron_error_pct 19.5 within leakage_error_pct 19.5 within injection_error_pct 19.6 within} +19.50 +19.50}

test above-outside {predictions 20.5 % above the simulation are beyond the limit} -body {
    set outcome [predict predict_corners.tcl ss_hot]
    list [judged $outcome] [printed_error $outcome ron] [printed_error $outcome "track leakage"]
} -result {{ron_error_pct 20.5 beyond leakage_error_pct 20.5 beyond injection_error_pct 20.6 beyond} +20.50 +20.50}

test below-inside {predictions 19.5 % below the simulation are within the limit} -body {
    set outcome [predict predict_corners.tcl ff_cold]
    list [judged $outcome] [printed_error $outcome ron] [printed_error $outcome "track leakage"]
} -result {{ron_error_pct 19.5 within leakage_error_pct 19.5 within injection_error_pct 19.4 within} -19.50 -19.50}

test below-outside {predictions 20.5 % below the simulation are beyond the limit} -body {
    set outcome [predict predict_corners.tcl ff_hot]
    list [judged $outcome] [printed_error $outcome ron] [printed_error $outcome "track leakage"]
} -result {{ron_error_pct 20.5 beyond leakage_error_pct 20.5 beyond injection_error_pct 20.4 beyond} -20.50 -20.50}

test wrong-sign {a doubled resistance and leakage or charge of the wrong sign give 100 and 200 %} -body {
    set outcome [predict predict_corners.tcl sf_hot]
    list [judged $outcome] [printed_error $outcome "hold leakage"]
} -result {{ron_error_pct 100.0 beyond leakage_error_pct 200.0 beyond injection_error_pct 200.1 beyond} -200.00}

# Broken predictions
test no-file {a missing predictions file fails and prints no figure} -body {
    failure [predict {}]
} -result {1 {} {{predict: no predictions file build/size/predictions.tcl}}}

test no-corner {a file without the corner of the run fails and prints no figure} -body {
    failure [predict predict_corners.tcl fs_cold]
} -result {1 {} {{predict: build/size/predictions.tcl has no entry for corner fs_cold}}}

test no-key {an entry without the net charge fails and prints no figure} -body {
    failure [predict predict_no_key.tcl]
} -result {1 {} {{predict: corner tt in build/size/predictions.tcl has no injection_c}}}

test no-switch-key {an entry without the switch charge fails and prints no figure} -body {
    failure [predict predict_no_switch_key.tcl]
} -result {1 {} {{predict: corner tt in build/size/predictions.tcl has no switch_charge_c}}}

test not-a-number {a value that is not a plain number fails and prints no figure} -body {
    failure [predict predict_not_a_number.tcl]
} -result {1 {} {{predict: ron_ohm of corner tt in build/size/predictions.tcl is not a number: "5k"}}}

test not-tcl {a file that is not Tcl fails and prints no figure} -body {
    failure [predict predict_not_tcl.tcl]
} -result {1 {} {{predict: build/size/predictions.tcl is not a predictions file: invalid command name "predictions:"}}}

test open-brace {a file that ends inside a brace fails and prints no figure} -body {
    failure [predict predict_open_brace.tcl]
} -result {1 {} {{predict: build/size/predictions.tcl is not a predictions file: missing close-brace}}}

test odd-entry {an entry with a key and no value fails and prints no figure} -body {
    failure [predict predict_odd_entry.tcl]
} -result {1 {} {{predict: corner tt in build/size/predictions.tcl is not a list of names and values}}}

test only-set {a file can run no command but set} -body {
    failure [predict predict_loop.tcl]
} -result {1 {} {{predict: build/size/predictions.tcl is not a predictions file: invalid command name "while"}}}

# Broken runs
test zero-leakage {a simulated hold leakage of exactly zero fails and prints no figure} -body {
    failure [predict predict_corners.tcl tt predict_no_leak.cir]
} -result {1 {} {{predict: the simulated hold leakage is exactly zero}}}

test no-cell {a netlist without the sampler fails and prints no figure} -body {
    lassign [failure [predict predict_corners.tcl tt no_sampler.cir]] failed figures complaints
    list $failed $figures [regexp {^predict: the ron run (failed|says)} [lindex $complaints end]]
} -result {1 {} 1}

test no-dummy {a netlist without the dummy fails and prints no figure} -body {
    failure [predict predict_corners.tcl tt predict_no_dummy.cir]
} -result [list 1 {} [list "predict: [case predict_no_dummy.cir] holds 0 dummy devices (sg13_lv_nmos from vout to vout, gate on sample_n), not one"]]

test two-dummies {a netlist with two dummies fails and prints no figure} -body {
    failure [predict predict_corners.tcl tt predict_two_dummies.cir]
} -result [list 1 {} [list "predict: [case predict_two_dummies.cir] holds 2 dummy devices (sg13_lv_nmos from vout to vout, gate on sample_n), not one"]]

test cut-short {a run that breaks down as sample rises fails and prints no figure} -body {
    lassign [failure [predict predict_corners.tcl tt predict_break.cir]] failed figures complaints
    list $failed $figures [regexp {^predict: the on-resistance run stopped at 1\.00\d*E-06 s$} [lindex $complaints 0]]
} -result {1 {} 1}

test track-cut-short {a track run that breaks down at the second track fails and prints no figure} -body {
    lassign [failure [predict predict_corners.tcl tt predict_break_late.cir]] failed figures complaints
    list $failed $figures [regexp {^predict: the track leakage run stopped at 3\.00\d*E-06 s$} [lindex $complaints 0]]
} -result {1 {} 1}

test no-measure {a track measure that finds nothing fails the run and prints no figure} -body {
    lassign [failure [predict predict_corners.tcl tt predict_standin.cir [planted predict_no_measure.patch]]] failed figures complaints
    list $failed $figures [lindex $complaints 0]
} -result {1 {} {predict: no track current measured}}

finish
