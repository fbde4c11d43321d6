# The predict_bias bench on stand-in bias cells, and on the sized schematic at tt

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set stand_in_header "* stand-in header\n.option reltol=1e-4\n.param vdd=1.2\n.temp 27\n"

# Bench run in a scratch project. A stand-in ngspice from the cases goes in front of
# PATH when one is named.
proc predict_bias {predictions {corner tt} {netlist {}} {header {}} {ngspice {}}} {
    if {$netlist eq ""} {
        set netlist [case predict_bias_standin.cir]
    }
    set project [scratch]
    if {$predictions ne ""} {
        file mkdir [file join $project build size]
        file copy [case $predictions] [file join $project build size bias_predictions.tcl]
    }
    if {$header eq ""} {
        set header [file join $project header.spice]
        spill $header $::stand_in_header
    }
    set folder [file join $project run]
    file mkdir $folder

    set saved [array get ::env SIGNOFF_*]
    set path $::env(PATH)
    array set ::env [list SIGNOFF_CORNER $corner SIGNOFF_HEADER $header \
        SIGNOFF_NETLIST $netlist SIGNOFF_DIR $folder]
    if {$ngspice ne ""} {
        set bin [file join $project bin]
        file mkdir $bin
        file copy [case $ngspice] [file join $bin ngspice]
        file attributes [file join $bin ngspice] -permissions 0755
        set ::env(PATH) $bin:$path
    }
    set here [pwd]
    cd $project
    try {
        set outcome [run timeout 120 tclsh [file join $::root benches predict_bias]]
    } finally {
        cd $here
        set ::env(PATH) $path
        array unset ::env SIGNOFF_*
        array set ::env $saved
    }

    set stdout [dict get $outcome stdout]
    set figures [dict create]
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $stdout] {
        dict set figures $name $value
    }
    set lines [regexp -all -inline -line {^predict_bias: .*$} $stdout]
    set complaints [regexp -all -inline -line {^predict_bias: .*$} [dict get $outcome stderr]]
    return [list code [dict get $outcome code] figures $figures lines $lines complaints $complaints]
}

# Spec rows of a configuration, through python3's tomllib, as name, figure and max,
# with "-" for a missing max and "?" for one that is not a number
proc spec_rows {path} {
    if {![file exists $path]} {
        return -code error "[file tail $path]: no such file"
    }
    set script {
import sys, tomllib
with open(sys.argv[1], "rb") as handle:
    rows = tomllib.load(handle).get("spec", [])
for row in rows:
    limit = row.get("max", "-")
    if limit != "-" and (isinstance(limit, bool) or not isinstance(limit, (int, float))):
        limit = "?"
    print(row.get("name", "-"), row.get("figure", "-"), limit)
}
    set outcome [run python3 -c $script $path]
    if {[dict get $outcome code] != 0} {
        return -code error "[file tail $path]: [string trim [dict get $outcome stderr]]"
    }
    return [split [string trim [dict get $outcome stdout]] \n]
}

# Greatest values of the bench's figures, from the rows that signoff judges them by
proc agreement_limits {path} {
    set rows [spec_rows $path]
    set limits {}
    foreach name {iu_error_pct ratio_p5_error_pct} {
        set found [lsearch -all -inline -index 1 -exact $rows predict_bias.$name]
        if {[llength $found] != 1} {
            return -code error "[file tail $path]: [llength $found] rows judge predict_bias.$name"
        }
        set limit [lindex $found 0 2]
        if {![string is double -strict $limit]} {
            return -code error "[file tail $path]: the row of predict_bias.$name has no numeric max"
        }
        dict set limits $name $limit
    }
    return $limits
}

set limits [agreement_limits [file join $root signoff frontend.toml]]

# Judged figures against the limits
proc judged {outcome {limits {}}} {
    if {$limits eq ""} {
        set limits $::limits
    }
    set result {}
    foreach name {iu_error_pct ratio_p5_error_pct} {
        if {![dict exists $outcome figures $name]} {
            lappend result $name none
            continue
        }
        set value [dict get $outcome figures $name]
        lappend result $name [format %.1f $value] [expr {$value <= [dict get $limits $name] ? "within" : "beyond"}]
    }
    return $result
}

proc failure {outcome} {
    list [expr {[dict get $outcome code] != 0}] [dict get $outcome figures] [dict get $outcome complaints]
}

# Hand values of the stand-in: sel[0] alone gives 6 uA, and sel[0] to sel[4] give
# 30 uA less 0.04 %. A bench that steered sel[5] in place of sel[0] would see 12 uA
# and 36 uA. The tt entry holds exactly the hand values.
test hand-point {predictions equal to the hand values give the hand figures and errors of zero} -body {
    set outcome [predict_bias predict_bias_corners.tcl tt]
    list [dict get $outcome code] [dict get $outcome figures] [dict get $outcome complaints]
} -result {0 {iu_ua 6.00000 ratio_p5_pct -0.040000 iu_error_pct 0.000 ratio_p5_error_pct 0.000} {}}

test hand-lines {the comparison lines give both values in their units} -body {
    dict get [predict_bias predict_bias_corners.tcl tt] lines
} -result {{predict_bias: unit current predicted 6 uA, simulated 6 uA, error +0.00 %} {predict_bias: ratio error at p = 5 predicted -0.04 %, simulated -0.04 %, error +0.00 %}}

test above-inside {predictions 19.9 % above the simulation are within the limit} -body {
    judged [predict_bias predict_bias_corners.tcl ss_hot]
} -result {iu_error_pct 19.9 within ratio_p5_error_pct 19.9 within}

test above-outside {predictions 20.1 % above the simulation are beyond the limit} -body {
    judged [predict_bias predict_bias_corners.tcl ss_cold]
} -result {iu_error_pct 20.1 beyond ratio_p5_error_pct 20.1 beyond}

test above-outside-planted {with both bias agreement rows raised to 40 % (agreement_40.patch), the judgement of above-outside changes} -body {
    set tree [patched_copy [case agreement_40.patch] signoff/frontend.toml]
    judged [predict_bias predict_bias_corners.tcl ss_cold] [agreement_limits [file join $tree signoff frontend.toml]]
} -result {iu_error_pct 20.1 within ratio_p5_error_pct 20.1 within}

test limits-locked {the bias agreement rows hold the 20 % of the locked agreement rows of the sampler} -body {
    set locked [lmap row [spec_rows [file join $root signoff frontend.limits.toml]] {
        expr {[lindex $row 0] in {ron_agreement leakage_agreement injection_agreement} ? [lindex $row 2] : [continue]}
    }]
    list [lsort -unique $locked] [dict values $limits]
} -result {20.0 {20.0 20.0}}

test limits-broken {a configuration without a bias agreement row, or with a max that is not a number, fails} -body {
    lmap name {agreement_no_row.toml agreement_garbled.toml nokit.toml} {
        list [catch {agreement_limits [case $name]} message] $message
    }
} -result {{1 {agreement_no_row.toml: 0 rows judge predict_bias.ratio_p5_error_pct}} {1 {agreement_garbled.toml: the row of predict_bias.iu_error_pct has no numeric max}} {1 {nokit.toml: no such file}}}

test below-inside {predictions 19.9 % below the simulation are within the limit} -body {
    judged [predict_bias predict_bias_corners.tcl ff_cold]
} -result {iu_error_pct 19.9 within ratio_p5_error_pct 19.9 within}

test below-outside {predictions 20.1 % below the simulation are beyond the limit} -body {
    judged [predict_bias predict_bias_corners.tcl ff_hot]
} -result {iu_error_pct 20.1 beyond ratio_p5_error_pct 20.1 beyond}

test wrong-sign {a doubled current and a ratio error of the wrong sign give 100 and 200 %} -body {
    set outcome [predict_bias predict_bias_corners.tcl sf_hot]
    list [judged $outcome] [lindex [dict get $outcome lines] 1]
} -result {{iu_error_pct 100.0 beyond ratio_p5_error_pct 200.0 beyond} {predict_bias: ratio error at p = 5 predicted 0.04 %, simulated -0.04 %, error -200.00 %}}

# Broken predictions
test no-file {a missing predictions file fails and prints no figure} -body {
    failure [predict_bias {}]
} -result {1 {} {{predict_bias: no predictions file build/size/bias_predictions.tcl}}}

test no-corner {a file without the corner of the run fails and prints no figure} -body {
    failure [predict_bias predict_bias_corners.tcl fs_cold]
} -result {1 {} {{predict_bias: build/size/bias_predictions.tcl has no entry for corner fs_cold}}}

test no-key {an entry without the ratio error fails and prints no figure} -body {
    failure [predict_bias predict_bias_no_key.tcl]
} -result {1 {} {{predict_bias: corner tt in build/size/bias_predictions.tcl has no ratio_p5_pct}}}

test not-a-number {a value that is not a plain number fails and prints no figure} -body {
    failure [predict_bias predict_bias_not_a_number.tcl]
} -result {1 {} {{predict_bias: iu_a of corner tt in build/size/bias_predictions.tcl is not a number: "6u"}}}

test not-tcl {a file that is not Tcl fails and prints no figure} -body {
    failure [predict_bias predict_not_tcl.tcl]
} -result {1 {} {{predict_bias: build/size/bias_predictions.tcl is not a predictions file: invalid command name "predictions:"}}}

test sampler-file {the sampler's predictions in place of the bias cell's fail and print no figure} -body {
    failure [predict_bias predict_corners.tcl]
} -result {1 {} {{predict_bias: corner tt in build/size/bias_predictions.tcl has no iu_a}}}

test only-set {a file can run no command but set} -body {
    failure [predict_bias predict_loop.tcl]
} -result {1 {} {{predict_bias: build/size/bias_predictions.tcl is not a predictions file: invalid command name "while"}}}

# Broken runs
test no-op {an operating point that fails stops the bench, which prints no figure} -body {
    lassign [failure [predict_bias predict_bias_corners.tcl tt [case predict_bias_no_op.cir]]] failed figures complaints
    list $failed $figures [lindex $complaints 0] [regexp {^predict_bias: the p = 1 run failed } [lindex $complaints end]]
} -result {1 {} {predict_bias: no operating point} 1}

test dead-core {a Q1 current of exactly zero fails and prints no figure} -body {
    failure [predict_bias predict_bias_corners.tcl tt [case predict_bias_dead.cir]]
} -result {1 {} {{predict_bias: the simulated unit current is exactly zero}}}

test no-cell {a netlist without the bias cell fails and prints no figure} -body {
    lassign [failure [predict_bias predict_bias_corners.tcl tt [case no_sampler.cir]]] failed figures complaints
    list $failed $figures [regexp {^predict_bias: the p = 1 run (failed|says)} [lindex $complaints end]]
} -result {1 {} 1}

test garbled-output {a Q1 current that is not a number fails and prints no figure} -body {
    lassign [failure [predict_bias predict_bias_corners.tcl tt {} {} predict_bias_ngspice_garbled.sh]] failed figures complaints
    list $failed $figures [regexp {^predict_bias: the p = 1 run printed the Q1 current as "6\.0O7e-06", see } [lindex $complaints 0]]
} -result {1 {} 1}

test missing-output {a run that prints no Q1 current fails and prints no figure} -body {
    lassign [failure [predict_bias predict_bias_corners.tcl tt {} {} predict_bias_ngspice_silent.sh]] failed figures complaints
    list $failed $figures [regexp {^predict_bias: the p = 1 run printed 0 Q1 currents, not one, see } [lindex $complaints 0]]
} -result {1 {} 1}

# The sized schematic at tt against the PTAT rule, I = kT/q ln N / R_ptat, with R_ptat
# from the sizes and the kit's typical rppd sheet resistance. The contacts and the base
# currents are left out, which keeps the hand value within a few percent.
proc kit_sheet_resistance {} {
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerRES.lib]
    set inside 0
    foreach line [split [slurp $path] \n] {
        if {[regexp -nocase {^\.lib\s+res_typ\s*$} $line]} {
            set inside 1
        } elseif {[regexp -nocase {^\.endl} $line]} {
            set inside 0
        } elseif {$inside && [regexp {^\s*\.param\s+rsh_rppd\s*=\s*([0-9.eE+-]+)\s*$} $line -> sheet]} {
            return $sheet
        }
    }
    error "$path gives no rsh_rppd in its res_typ section"
}

test sized-tt-hand {the simulated unit current at tt is within 15 % of kT/q ln N over the PTAT resistor} -body {
    set netlist [file join $root build netlist bias.spice]
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set header [file join [scratch] header.spice]
    spill $header [join [list "* tt" \
        ".lib [file join $models cornerMOSlv.lib] mos_tt" \
        ".lib [file join $models cornerRES.lib] res_typ" \
        ".lib [file join $models cornerHBT.lib] hbt_typ" \
        ".temp 27" ".param vdd=1.2" ""] \n]
    set outcome [predict_bias predict_bias_corners.tcl tt $netlist $header]
    if {[dict get $outcome code] != 0 || ![dict exists $outcome figures iu_ua]} {
        error "the bench failed on the sized schematic: [dict get $outcome complaints]"
    }
    set simulated [dict get $outcome figures iu_ua]

    set sizes [sizes::read [file join $root sizes bias.tcl]]
    set sheet [kit_sheet_resistance]
    set resistance 0.0
    foreach name {Rptat1 Rptat2 Rptat3 Rptat4} {
        set resistance [expr {$resistance + $sheet * [dict get $sizes $name l] / [dict get $sizes $name w]}]
    }
    set cells [dict get $sizes QB m]
    set hand [expr {1.380649e-23 * 300.15 / 1.602176634e-19 * log($cells) / $resistance * 1e6}]
    puts [format "unit current at tt: bench %.4f uA, hand %.4f uA (N = %d, R_ptat %.0f ohm)" \
        $simulated $hand $cells $resistance]
    expr {abs($simulated / $hand - 1.0) <= 0.15 ? "ok" : "bench $simulated uA against $hand uA"}
} -result ok

finish
