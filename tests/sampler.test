# Sampler sizing on full tables

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
package require spec
package require sampler
package require ngspice

set char [file join $root build char]
set spec_path [file join $root spec frontend.spec]
set command [file join $root bin hydragate-sizer]

# Tables from make char
if {![file exists [file join $char .done]]} {
    puts "sampler.test: no tables in $char (run make char first)"
}
set specification [spec::read $spec_path]

proc size {specification} {
    sampler::size $specification $::char
}

proc sized {} {
    if {![info exists ::sized]} {
        set ::sized [size $::specification]
    }
    return $::sized
}

# Spec with one limit replaced
proc spec_with {name line} {
    set text [slurp $::spec_path]
    set lines [lmap old [split $text \n] {
        expr {[regexp "^limit $name\\s" $old] ? $line : $old}
    }]
    set path [file join [scratch] frontend.spec]
    spill $path [join $lines \n]
    return $path
}

# Figure of the closest point
proc closest_figure {message} {
    if {![regexp {closest: .*; it misses \S+ with ([0-9.eE+-]+) (nA|uV) \(} $message -> value unit]} {
        return -code error "no figure in: $message"
    }
    return $value
}

proc outcome {specification} {
    if {[catch {size $specification} result options]} {
        return [list fail [lindex [dict get $options -errorcode] 0] $result]
    }
    return [list ok]
}

test sampler-tables {the tables are there} -body {
    file exists [file join $char .done]
} -result 1

test sampler-sizes-committed {the committed sizes file holds what the model sizes} -body {
    set committed [sizes::read [file join $root sizes sampler.tcl]]
    set differ {}
    dict for {name entry} [dict get [sized] sizes] {
        dict for {key value} $entry {
            if {![dict exists $committed $name $key] || [dict get $committed $name $key] != $value} {
                lappend differ $name $key
            }
        }
    }
    set differ
} -result {}

test sampler-every-check-met {every check of the sized point is inside its limit} -body {
    set misses {}
    foreach row [dict get [sized] checks] {
        lassign $row check name temp value budget limit
        if {$value > [checks::applied $budget $limit]} {
            lappend misses $row
        }
    }
    set misses
} -result {}

test sampler-grid {every width and length is a multiple of 5 nm, and every MOS has one finger at least 0.15 um wide} -body {
    set wrong {}
    dict for {name entry} [dict get [sized] sizes] {
        foreach key {w l} {
            if {[catch {sizes::nanometres [dict get $entry $key]} nm] || $nm % 5 != 0} {
                lappend wrong $name $key
            }
        }
        if {[dict exists $entry ng] && ([dict get $entry ng] != 1 || [dict get $entry w] < 0.15)} {
            lappend wrong $name ng
        }
    }
    set wrong
} -result {}

test sampler-width-grid {every MOS width that the sizer picks is on the 10 nm grid of the kit's generator} -body {
    set wrong {}
    dict for {name entry} [dict get [sized] sizes] {
        if {[dict exists $entry ng] && [sizes::nanometres [dict get $entry w]] % 10 != 0} {
            lappend wrong $name
        }
    }
    set wrong
} -result {}

test sampler-runs-hot {the leakage that the model reads at 125 C is far above the one at -40 C} -body {
    set point [dict get [sized] point]
    set corner [checks::corner $specification ff_hot]
    set hot [sampler::hold_leakage $point $corner 125 1.32 0.70]
    set cold [sampler::hold_leakage $point $corner -40 1.32 0.70]
    expr {$hot > 50 * $cold}
} -result 1

# Hand calculations
test sampler-emitter-resistance {r_e at tt and 6 uA is kT/(q I) within 5 %, from the npn13G2 table} -body {
    set tt [dict get [sized] predictions tt]
    set hand [expr {1.380649e-23 * 300.15 / 1.602176634e-19 / [dict get $tt iu_a]}]
    list [expr {abs([dict get $tt iu_a] - 6e-6) < 1e-12}] [expr {abs([dict get $tt re_ohm] / $hand - 1) < 0.05}]
} -result {1 1}

test sampler-hold-capacitance {C_H at tt is four squares at 1.5 fF/um2 within 5 %} -body {
    set side [dict get [sized] point hold_side]
    set hand [expr {4 * $side * $side * 1.5e-15}]
    set value [dict get [sized] predictions tt hold_f]
    expr {abs($value / $hand - 1) < 0.05 ? "ok" : "$value against $hand"}
} -result ok

test sampler-boosted-gate {the boosted gate at tt is within 2 % under vin + vdd, as Cboost is 50 times its load} -body {
    set gate [dict get [sized] predictions tt gate_v]
    set full [expr {0.70 + 1.2}]
    list [expr {$gate < $full}] [expr {$gate > 0.98 * $full}]
} -result {1 1}

# With Cboost at a hundredth, the predicted residue at ss_hot must exceed the 50 uV settling
# limit, while the sized Cboost stays under it.
test sampler-small-boot-cap {Cboost at one hundredth gives a residue above 50 uV at ss_hot} -body {
    set point [dict get [sized] point]
    dict set point boost_scale 0.01
    set corner [checks::corner $specification ss_hot]
    set vin [lindex [sampler::levels $specification $corner] end]
    set residue [dict get [sampler::settling $specification $point $corner 125 1.08 $vin] residue_v]
    list [expr {$residue > 50e-6}] [expr {[dict get [sampler::settling $specification [dict get [sized] point] $corner 125 1.08 $vin] residue_v] < 50e-6}]
} -result {1 1}

# Summary of the sized point
test sampler-summary {the summary names the chosen sizes, the rows that checks stand for, and budgets beside the limits that they tighten} -body {
    lassign [dict get [sized] summary] chosen worst
    set rows [dict create]
    foreach row [lindex $worst 2] {
        dict set rows [lindex $row 0] $row
    }
    list [lmap row [lindex $chosen 2] {lindex $row 0}] [lindex $worst 1] \
        [lmap row [lindex $worst 2] {lrange $row 0 1}] \
        [lrange [dict get $rows settling] 2 3] [lindex [dict get $rows settling] 5] \
        [lrange [dict get $rows leakage] 2 3] [lindex [dict get $rows leakage] 5] \
        [lindex [dict get $rows tau] 5] [lindex [dict get $rows held_error] 5]
} -result {{Mswitch_in Mswitch_out Mdummy Chold Cboost} {check kind corner {predicted at} predicted {held to} margin verdict} {{leakage {binding row}} {track_leakage {stretch row}} {settling {binding row}} {tau budget} {injection budget} {droop budget} {spread budget} {held_error {binding row}}} {ss_hot {ss at 125 C, 1.08 V}} {budget 30 uV (limit 50 uV)} {ff_cold {ff at 125 C, 1.32 V (ff_cold is -40 C)}} {budget 0.5 nA (limit 2 nA)} {budget 60 ns} {budget 85 uV (limit 100 uV)}}

test sampler-out {size --out on a copy of the specification writes into its folder and leaves the committed files} -body {
    set variant [scratch]
    set copy [file join $variant copy.spec]
    file copy $spec_path $copy
    set out [file join $variant out]
    file mkdir $out
    set watched [list [file join $root sizes sampler.tcl] [file join $root xschem sampler.sch] \
        [file join $root sizes bias.tcl] [file join $root xschem bias.sch] \
        [file join $root build size report.rst] [file join $root build size predictions.tcl] \
        [file join $root build size bias_predictions.tcl]]
    set before [lmap path $watched {list [file mtime $path] [slurp $path]}]
    set here [pwd]
    cd $root
    try {
        set outcome [run [info nameofexecutable] $command size --out $out $copy]
    } finally {
        cd $here
    }

    # the summary on the terminal is the one that the report begins with
    set shown [lrange [split [dict get $outcome stdout] \n] 1 end-1]
    set report [lrange [split [slurp [file join $out report.txt]] \n] 4 [expr {3 + [llength $shown]}]]
    list [dict get $outcome code] [without_progress [dict get $outcome stderr]] \
        [expr {[llength [progress_lines [dict get $outcome stderr]]] >= 4}] \
        [expr {[lmap path $watched {list [file mtime $path] [slurp $path]}] eq $before}] \
        [lsort [lmap path [glob -directory $out *] {file tail $path}]] \
        [expr {[sizes::read [file join $out sampler.tcl]] eq [sizes::read [file join $root sizes sampler.tcl]]}] \
        [regexp {^verdict: every check met, least margin [a-z0-9_]+ at [a-z0-9_]+ \([0-9.]+ %\)$} [lindex $shown end]] \
        [expr {$shown eq $report}]
} -result {0 {} 1 1 {bias.sch bias.sym bias.tcl bias_predictions.tcl predictions.tcl report.rst report.txt sampler.sch sampler.sym sampler.tcl} 1 1 1}

# Limits around the best point
foreach {limit line unit} {
    leakage        {limit leakage           max %s nA    temp 125 C}  nA
    track_leakage  {limit track_leakage     max %s nA    temp 125 C  stretch}  nA
    settling       {limit settling          max %s uV}  uV
    held_error     {limit held_error        min -%s uV   max %s uV  samples 30  statistic 3sigma  corners {tt ss_hot ff_hot}}  uV
} {
    test sampler-limit-$limit "a $limit limit just under the best point fails, just above passes" -body {
        set tiny [spec::read [spec_with $limit [string map {%s 0.000001} $line]]]
        lassign [outcome $tiny] verdict code message
        set best [closest_figure $message]
        set under [spec::read [spec_with $limit [string map [list %s [expr {$best * 0.99}]] $line]]]
        set over [spec::read [spec_with $limit [string map [list %s [expr {$best * 1.01}]] $line]]]
        list $verdict $code [lrange [outcome $under] 0 1] [outcome $over]
    } -result {fail SAMPLER {fail SAMPLER} ok}
}

# Command on broken tables
proc char_copy {broken} {
    set copy [file join [scratch] char]
    file mkdir $copy
    foreach device [glob -directory $::char -types d *] {
        foreach kind [glob -directory $device -types d *] {
            set target [file join $copy [file tail $device] [file tail $kind]]
            if {[string match "*/$broken/*" $kind/] || [string match "*/$broken" $kind]} {
                file mkdir $target
                foreach table [glob -directory $kind *.csv] {
                    file link -symbolic [file join $target [file tail $table]] $table
                }
            } else {
                file mkdir [file dirname $target]
                file link -symbolic $target $kind
            }
        }
    }
    return $copy
}

proc size_command {copy {spec_path {}}} {
    if {$spec_path eq ""} {
        set spec_path $::spec_path
    }
    set work [scratch]
    file copy [file join $::root sizes sampler.tcl] [file join $work sampler.tcl]
    set schematic [file join $::root xschem .sampler.test[pid].sch]
    file copy -force [file join $::root xschem sampler.sch] $schematic
    try {
        set before [slurp [file join $work sampler.tcl]]
        set result [run [info nameofexecutable] $::command size --cells sampler --char $copy \
            --sizes [file join $work sampler.tcl] --schematic $schematic \
            --report [file join $work report.rst] --predictions [file join $work predictions.tcl] $spec_path]
        set kept [expr {[slurp [file join $work sampler.tcl]] eq $before}]
    } finally {
        file delete -force $schematic
    }
    return [list [dict get $result code] [string trim [without_progress [dict get $result stderr]]] $kept \
        [file exists [file join $work report.rst]]]
}

test sampler-garbled-table {a garbled table stops the command with its file and line} -body {
    set copy [char_copy sg13_lv_nmos/ron]
    set table [file join $copy sg13_lv_nmos ron ff_t125_l0.13.csv]
    set text [slurp $table]
    file delete $table
    spill $table [string map {",0,1.4," ",0,one," } $text]
    lassign [size_command $copy] code message kept report
    list $code [regexp {ff_t125_l0\.13\.csv:[0-9]+: holds a field that is not a number} $message] $kept $report
} -result {1 1 1 0}

test sampler-missing-table {a missing table stops the command with its folder and slice} -body {
    set copy [char_copy rppd/r]
    file delete [file join $copy rppd r wcs_t125.csv]
    lassign [size_command $copy] code message kept report
    list $code [regexp {rppd/r: has no table at corner wcs temp_c 125} $message] $kept $report
} -result {1 1 1 0}

test sampler-closest-point {a limit that no size meets stops the command with the closest point and the row} -body {
    set path [spec_with leakage {limit leakage max 0.001 nA temp 125 C}]
    lassign [size_command $char $path] code message kept report
    list $code [regexp {closest: Mswitch_in .* it misses leakage with [0-9.]+ nA \([a-z]+ at 125 C, [0-9.]+ V\) against limit 0.001 nA$} $message] $kept $report
} -result {1 1 1 0}

# Settling time constant in ngspice
proc corner_header {name} {
    kit_header $name [dict get $::specification corners $name]
}

test sampler-settling-second-simulation {the time constant at ss_hot is within 15 % of a fit to an ngspice transient} -body {
    set corner [checks::corner $specification ss_hot]
    set vin [lindex [sampler::levels $specification $corner] 0]
    set settled [sampler::settling $specification [dict get [sized] point] $corner 125 1.08 $vin]
    set current [dict get $settled iu_a]
    set folder [scratch]
    set deck [join [list [corner_header ss_hot] \
        ".option reltol=1e-6 vntol=1e-9 chgtol=1e-17" \
        [slurp [file join $root build netlist sampler.spice]] \
        "xdut vbe vout sample vdd vss sampler" \
        "vdd vdd 0 {vdd}" "vss vss 0 0" \
        "iunit vdd vbe pwl(0 [expr {5 * $current}] 1.6u [expr {5 * $current}] 1.61u $current)" \
        "xq1 vbe vbe vss vss npn13G2 Nx=1" \
        "vsample sample 0 pwl(0 0 1u 0 1.001u {vdd} 1.5u {vdd} 1.501u 0 2u 0 2.001u {vdd})" \
        ".control" "tran 0.5n 4u uic" \
        "meas tran early find v(vout) at=2.081u" "meas tran late find v(vout) at=2.231u" \
        "meas tran final find v(vout) at=3.99u" \
        "let tau = 150n / ln((early - final) / (late - final))" \
        {echo "tau = $&tau"} ".endc" ".end"] \n]
    ngspice::prepare $folder $deck
    set fitted [dict get [ngspice::run $folder tau] tau]
    set predicted [dict get $settled tau_s]
    set error [expr {abs($predicted / $fitted - 1)}]
    puts "settling: predicted [format %.1f [expr {$predicted * 1e9}]] ns, fitted [format %.1f [expr {$fitted * 1e9}]] ns"
    if {$error <= 0.15} {
        set error ok
    } else {
        set error "predicted [format %.1f [expr {$predicted * 1e9}]] ns against [format %.1f [expr {$fitted * 1e9}]] ns"
    }
} -result ok

# Agreement with the predict bench
# A case beyond 20 % passes only while the prediction row of signoff/pending names it.
# A named case within 20 % fails, to get its name removed from the row.
proc predict_at {name} {
    if {[info exists ::predict_runs($name)]} {
        return $::predict_runs($name)
    }
    set folder [scratch]
    set header [file join $folder header.spice]
    spill $header "[corner_header $name]\n.option reltol=1e-4 chgtol=1e-17\n"
    set saved [array get ::env SIGNOFF_*]
    array set ::env [list SIGNOFF_CORNER $name SIGNOFF_HEADER $header \
        SIGNOFF_NETLIST [file join $::root build netlist sampler.spice] SIGNOFF_DIR $folder]
    set here [pwd]
    cd $::root
    try {
        set outcome [run tclsh [file join $::root benches predict]]
    } finally {
        cd $here
        array unset ::env SIGNOFF_*
        array set ::env $saved
    }
    if {[dict get $outcome code] != 0} {
        return -code error "predict at $name failed: [dict get $outcome stderr]"
    }
    set ::predict_runs($name) [dict get $outcome stdout]
}

proc listed {name} {
    listed_in plan:tool:prediction_tests $name
}

proc agreement {name corner label} {
    set stdout [predict_at $corner]
    if {![regexp -line "^predict: $label predicted .*, error (\\S+) %\$" $stdout line error]} {
        return "no $label line at $corner"
    }
    puts "agreement $name: $line"
    set within [expr {abs($error) <= 20.0}]
    if {$within && [listed $name]} {
        return "met ($error %) but still listed in signoff/pending"
    }
    if {!$within && ![listed $name]} {
        return "missed ($error %) and not listed in signoff/pending"
    }
    return ok
}

foreach {name corner label} {
    ron_ss_hot       ss_hot ron
    hold_ff_hot      ff_hot {hold leakage}
    track_ff_hot     ff_hot {track leakage}
    track_ss_hot     ss_hot {track leakage}
    injection_ff_hot ff_hot {switch charge}
} {
    test sampler-agreement-$name "the tool's $label at $corner is within 20 % of ngspice on the schematic, or listed" -body {
        agreement $name $corner $label
    } -result ok
}

finish
