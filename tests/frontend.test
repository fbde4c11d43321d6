# Frontend benches against operating points

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
package require spec

set netlist [file join $root build netlist frontend.spice]
set library [file join $root build rtl dem_sequencer.so]
foreach needed [list $netlist $library] {
    if {![file exists $needed]} {
        puts "frontend.test: no $needed (run make first)"
    }
}

set specification [spec::read [file join $root spec frontend.spec]]

# Kit header and netlist
proc header {seed {netlist {}} {corner tt}} {
    if {$netlist eq ""} {
        set netlist $::netlist
    }
    set models [kit_header $corner [dict get $::specification corners $corner] $seed]
    return "$models\n.option reltol=1e-4 chgtol=1e-17\n.include $netlist"
}

# Bench deck with ramp points
proc bench_deck {name seed {netlist {}} {corner tt}} {
    set deck {}
    foreach line [bench_lines [file join $::root benches $name.sp]] {
        lappend deck $line
        if {$line eq "run"} {
            lappend deck {let ramp_points = mean(time lt tramp) * length(time)} \
                {echo "ramp_points = $&ramp_points"}
        }
    }
    return "[header $seed $netlist $corner]\n[join $deck \n]\n"
}

# Operating points by selection
# vout goes to ground through 1 GOhm, because the hold node floats at DC.
proc selections {seed names patterns {netlist {}}} {
    set lines [list [header $seed $netlist] \
        "xdut vout sample sel5 sel4 sel3 sel2 sel1 sel0 qe vdd vss frontend" \
        "vdd vdd 0 {vdd}" "vss vss 0 0" "vqe qe vss 0" "vsample sample 0 0" "rout vout 0 1g"]
    for {set unit 0} {$unit < 6} {incr unit} {
        lappend lines "esel$unit sel$unit 0 vdd 0 0"
    }
    lappend lines .control
    foreach name $names units $patterns {
        for {set unit 0} {$unit < 6} {incr unit} {
            lappend lines "alter esel$unit gain=[expr {$unit in $units}]"
        }
        lappend lines op "let $name = i(vqe)" "let supply_$name = -i(vdd)" \
            "echo \"$name = \$&$name\"" "echo \"supply_$name = \$&supply_$name\""
    }
    lappend lines .endc .end
    return [simulate [join $lines \n]\n $names]
}

proc mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

# p = 5 unit windows
set windows {}
for {set start 0} {$start < 6} {incr start} {
    set units {}
    for {set offset 0} {$offset < 5} {incr offset} {
        lappend units [expr {($start + $offset) % 6}]
    }
    lappend windows $units
}

# DEM average of one mismatch sample
# The operating points keep the static error from output conductance but never see
# the charge that the steering edges pump into vcasc. We therefore compare twice, with
# vcasc held at 0.35 V by a source and on the cell as drawn.
set seed 7
set forced [file join [scratch] frontend.spice]
spill $forced [regsub -line {^(\.subckt bias .*)$} [slurp $netlist] "\\1\nVforced vcasc vss 0.35"]

proc dem {netlist} {
    set ratio [simulate [bench_deck ratio $::seed $netlist] {error_p5_pct iu_ua ramp_points}]
    set alone [selections $::seed {alone0 alone1 alone2 alone3 alone4 alone5} {0 1 2 3 4 5} $netlist]
    set five [selections $::seed {five0 five1 five2 five3 five4 five5} $::windows $netlist]
    set units [lmap name {alone0 alone1 alone2 alone3 alone4 alone5} {dict get $alone $name}]
    set sums [lmap name {five0 five1 five2 five3 five4 five5} {dict get $five $name}]
    return [list ratio $ratio units $units sums $sums \
        expected [expr {100.0 * ([mean $sums] / (5.0 * [mean $units]) - 1.0)}]]
}

proc difference {run} {
    expr {abs([dict get $run ratio error_p5_pct] - [dict get $run expected])}
}

set held [dem $forced]
set drawn [dem $netlist]

test frontend-same-sample {the bench's first step (unit 0 alone) is the operating point's unit 0 within 0.01 %, with vcasc held} -body {
    set first [expr {[dict get $held ratio iu_ua] * 1e-6}]
    expr {abs($first / [lindex [dict get $held units] 0] - 1.0) < 1e-4}
} -result 1

test frontend-dem-hand {with vcasc held, the bench's p = 5 error is the one the operating points give, within 0.005 %} -body {
    puts "DEM average with vcasc held: bench [dict get $held ratio error_p5_pct] %, from operating points [dict get $held expected] %"
    if {[difference $held] > 0.005} {
        return "bench [dict get $held ratio error_p5_pct] %, from operating points [dict get $held expected] %"
    }
    return ok
} -result ok

test frontend-dem-teeth {an average that misses one window or one unit lies further than 0.005 % from the bench} -body {
    set sums [dict get $held sums]
    set units [dict get $held units]
    set bench [dict get $held ratio error_p5_pct]
    set short [expr {100.0 * ([mean [lrange $sums 0 4]] / (5.0 * [mean $units]) - 1.0)}]
    set unit_short [expr {100.0 * ([mean $sums] / (5.0 * [mean [lrange $units 1 end]]) - 1.0)}]
    list [expr {abs($bench - $short) > 0.005}] [expr {abs($bench - $unit_short) > 0.005}]
} -result {1 1}

test frontend-dem-mismatch {the units of the sample differ by more than the tolerance, so the check has something to cancel} -body {
    set units [dict get $held units]
    expr {([tcl::mathfunc::max {*}$units] - [tcl::mathfunc::min {*}$units]) / [mean $units] > 0.0005}
} -result 1

# Past 0.005 % the case passes only while the ratio_p5 row of signoff/pending names
# dem_hand, and within 0.005 % only while the row does not.
proc listed {name} {
    listed_in frontend:spec:ratio_p5 $name
}

test frontend-dem-drawn {on the drawn cell the bench and the operating points agree within 0.005 %, or the miss is listed} -body {
    set text "bench [dict get $drawn ratio error_p5_pct] %, from operating points [dict get $drawn expected] %"
    puts "dem_hand on the drawn cell: $text"
    set within [expr {[difference $drawn] <= 0.005}]
    if {$within && [listed dem_hand]} {
        return "met ($text) but still listed in signoff/pending"
    }
    if {!$within && ![listed dem_hand]} {
        return "missed ($text) and not listed in signoff/pending"
    }
    return ok
} -result ok

set ratio [dict get $drawn ratio]

# Ramp points
# The ratio bench took 317 and the supply bench 310 at tt. Without the tran card's 1 us
# largest step, ngspice holds the step to the 1 ns print step and a ramp takes some
# 10,000 points.
set ramp_bound 400

proc ramp {figures} {
    if {![dict exists $figures ramp_points]} {
        return "no ramp_points"
    }
    set points [dict get $figures ramp_points]
    if {![string is double -strict $points]} {
        return "ramp_points is $points"
    }
    expr {$points <= $::ramp_bound ? "ok" : "[format %.0f $points] points"}
}

test frontend-ramp-bound {400 ramp points pass, 401 fail, and a missing or garbled count fails} -body {
    list [ramp {ramp_points 400}] [ramp {ramp_points 401}] [ramp {iu_ua 4}] [ramp {ramp_points x}]
} -result {ok {401 points} {no ramp_points} {ramp_points is x}}

test frontend-ramp-ratio {the ratio bench crosses its 10 us ramp in at most 400 time points} -body {
    puts "ratio bench: [format %.0f [dict get $ratio ramp_points]] ramp points"
    ramp $ratio
} -result ok

# Supply current
set supply [simulate [bench_deck supply 0] {idd_ua iu_ua ramp_points}]
set static [selections 0 {static} [list [lindex $windows 0]]]

# Clock charge of the sampler
proc clocking {vin} {
    set lines [list [header 0 [file join $::root build netlist sampler.spice]] \
        "xdut vin vout sample vdd vss sampler" "vdd vdd 0 {vdd}" "vss vss 0 0" "vin vin 0 $vin" "rout vout 0 1g" \
        "vsample sample 0 pulse(0 {vdd} 1.5u 1n 1n 499n 2u)" \
        ".options method=gear" .control "tran 1n 8.5u 0 10n" \
        "meas tran clocked avg i(vdd) from=2.5u to=8.5u" "meas tran still avg i(vdd) from=2.3u to=2.45u" \
        {let charge = (still - clocked) * 2u} {echo "charge_c = $&charge"} .endc .end]
    dict get [simulate [join $lines \n]\n charge_c] charge_c
}

test frontend-supply-hand {idd is the p = 5 operating point's supply plus the sampler's clock charge over 2 us, within 10 %} -body {
    set vin 0.719
    set charge [clocking $vin]
    set hand [expr {([dict get $static supply_static] + $charge / 2e-6) * 1e6}]
    set bench [dict get $supply idd_ua]
    if {abs($bench / $hand - 1.0) > 0.1 || $charge <= 0} {
        return "bench $bench uA, from operating points $hand uA (clock charge $charge C)"
    }
    return ok
} -result ok

test frontend-ramp-supply {the supply bench crosses its 10 us ramp in at most 400 time points} -body {
    puts "supply bench: [format %.0f [dict get $supply ramp_points]] ramp points"
    ramp $supply
} -result ok

test frontend-windows-ratio {on the drawn cell the ratio bench's windows lie within 1 ns of the last 100 ns of each conversion} -body {
    window_faults [dict get $ratio log] [ratio_windows [first_edge ratio]]
} -result {}

test frontend-windows-supply {the supply bench's windows lie within 1 ns of the intended ones} -body {
    window_faults [dict get $supply log] [supply_windows [first_edge supply]]
} -result {}

# Run the dead core at ss_cold, because at tt leakage starts it without the kick.
test frontend-dead-core {on a dead core the ratio bench still prints its figures, and they fail} -body {
    set dead [file join [scratch] frontend.spice]
    spill $dead [regsub -all -line {^XMstart_kick .*$} [slurp $netlist] {}]
    set figures [simulate [bench_deck ratio 0 $dead ss_cold] {error_p5_pct iu_ua}]
    list [expr {[dict get $figures iu_ua] < 3}] [expr {abs([dict get $figures error_p5_pct]) > 0.1}]
} -result {1 1}

test frontend-figures-missing {a run that prints no iu_ua fails with the name} -body {
    list [catch {simulate "* no figures\nr1 a 0 1k\nv1 a 0 1\n.control\nop\necho \"idd_ua = 1\"\n.endc\n.end\n" {idd_ua iu_ua}} message] $message
} -result {1 {ngspice printed no iu_ua}}

test frontend-figures-garbled {a figure without a number is refused by name} -body {
    list [catch {figures "iu_ua = 4.1\nerror_p5_pct = nan"} message] $message
} -result {1 {error_p5_pct is printed without a number: nan}}

finish
