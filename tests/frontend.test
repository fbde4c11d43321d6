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

proc bench {name} {
    file join $::root benches $name.sp
}

# Bench deck with ramp points
proc bench_deck {source seed {netlist {}} {corner tt}} {
    set deck {}
    foreach line [bench_lines $source] {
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

# Unit windows of p, units k to k + p - 1 modulo 6
proc rotations {p} {
    set windows {}
    for {set start 0} {$start < 6} {incr start} {
        set units {}
        for {set offset 0} {$offset < $p} {incr offset} {
            lappend units [expr {($start + $offset) % 6}]
        }
        lappend windows $units
    }
    return $windows
}
set windows [rotations 5]

# Operating points of one mismatch sample: each unit alone and every window of p = 2, 3 and 5
proc points {seed netlist} {
    set names {}
    set patterns {}
    for {set unit 0} {$unit < 6} {incr unit} {
        lappend names alone$unit
        lappend patterns $unit
    }
    foreach p {2 3 5} {
        set index 0
        foreach window [rotations $p] {
            lappend names p${p}_$index
            lappend patterns $window
            incr index
        }
    }
    set found [selections $seed $names $patterns $netlist]
    set units [lmap unit {0 1 2 3 4 5} {dict get $found alone$unit}]
    set sums {}
    foreach p {2 3 5} {
        dict set sums $p [lmap index {0 1 2 3 4 5} {dict get $found p${p}_$index}]
    }
    return [dict create units $units sums $sums]
}

# DEM run of one mismatch sample: the ratio bench, and the errors that the operating
# points give, the mean of the windows over p times the mean of the units, less one
proc dem {netlist points {source {}} {seed 7}} {
    if {$source eq ""} {
        set source [bench ratio]
    }
    set ratio [simulate [bench_deck $source $seed $netlist] {error_p2_pct error_p3_pct error_p5_pct iu_ua ramp_points}]
    set unit [mean [dict get $points units]]
    set expected {}
    foreach p {2 3 5} {
        dict set expected $p [expr {100.0 * ([mean [dict get $points sums $p]] / ($p * $unit) - 1.0)}]
    }
    return [dict merge $points [dict create ratio $ratio expected $expected]]
}

proc difference {run p} {
    expr {abs([dict get $run ratio error_p${p}_pct] - [dict get $run expected $p])}
}

proc dem_text {run p} {
    format "bench %.4f %%, from operating points %.4f %%" [dict get $run ratio error_p${p}_pct] [dict get $run expected $p]
}

# The bench's error at p against the operating points', within 0.005 %
proc hand_miss {run p} {
    if {[difference $run $p] <= 0.005} {
        return {}
    }
    return "p = $p: [dem_text $run $p]"
}

# DEM average, with vcasc held and as drawn
# The operating points keep the static error from output conductance but never see
# the charge that the steering edges pump into vcasc. We therefore compare twice, with
# vcasc held at 0.35 V by a source and on the cell as drawn.
set seed 7
set forced [file join [scratch] frontend.spice]
spill $forced [regsub -line {^(\.subckt bias .*)$} [slurp $netlist] "\\1\nVforced vcasc vss 0.35"]

set held [dem $forced [points $seed $forced]]
set drawn [dem $netlist [points $seed $netlist]]

# The stand-in frontend, for the planted bugs
set standin [case frontend_standin.cir]
set standin_points [points 0 $standin]
set standin_run [dem $standin $standin_points {} 0]

proc planted_dem {patch} {
    set tree [patched_copy [case $patch] benches/ratio.sp]
    dem $::standin $::standin_points [file join $tree benches ratio.sp] 0
}

test frontend-same-sample {the bench's first step (unit 0 alone) is the operating point's unit 0 within 0.01 %, with vcasc held} -body {
    set first [expr {[dict get $held ratio iu_ua] * 1e-6}]
    expr {abs($first / [lindex [dict get $held units] 0] - 1.0) < 1e-4}
} -result 1

test frontend-dem-hand {with vcasc held, the bench's p = 5 error is the one the operating points give, within 0.005 %} -body {
    puts "DEM average with vcasc held: p = 5 [dem_text $held 5]"
    hand_miss $held 5
} -result {}

test frontend-dem-hand-p2 {with vcasc held, the bench's p = 2 error is the one the operating points give, within 0.005 %} -body {
    puts "DEM average with vcasc held: p = 2 [dem_text $held 2]"
    hand_miss $held 2
} -result {}

test frontend-dem-hand-p3 {with vcasc held, the bench's p = 3 error is the one the operating points give, within 0.005 %} -body {
    puts "DEM average with vcasc held: p = 3 [dem_text $held 3]"
    hand_miss $held 3
} -result {}

test frontend-dem-hand-edges {0.0049 % apart either way passes, 0.0051 % fails} -body {
    lmap bench {-0.0121 -0.0219 -0.0119 -0.0221} {
        hand_miss [dict create ratio [dict create error_p5_pct $bench] expected {5 -0.0170}] 5
    }
} -result {{} {} {p = 5: bench -0.0119 %, from operating points -0.0170 %} {p = 5: bench -0.0221 %, from operating points -0.0170 %}}

test frontend-dem-hand-standin {on the stand-in the bench's errors are the operating points' (-0.1, -0.2 and -0.4 %)} -body {
    list [hand_miss $standin_run 2] [hand_miss $standin_run 3] [hand_miss $standin_run 5] \
        [format %.4f [dict get $standin_run expected 2]] [format %.4f [dict get $standin_run expected 3]] \
        [format %.4f [dict get $standin_run expected 5]]
} -result {{} {} {} -0.1000 -0.2000 -0.4000}

test frontend-dem-hand-p2-planted {with the sign of error_p2_pct flipped (ratio_p2_sign.patch), the p = 2 hand check fails on the stand-in} -body {
    set run [planted_dem ratio_p2_sign.patch]
    list [hand_miss $run 2] [hand_miss $run 3] [hand_miss $run 5]
} -result {{p = 2: bench 0.1000 %, from operating points -0.1000 %} {} {}}

test frontend-dem-hand-p3-planted {with error_p3_pct doubled (ratio_p3_doubled.patch), the p = 3 hand check fails on the stand-in} -body {
    set run [planted_dem ratio_p3_doubled.patch]
    list [hand_miss $run 2] [hand_miss $run 3] [hand_miss $run 5]
} -result {{} {p = 3: bench -0.4000 %, from operating points -0.2000 %} {}}

test frontend-dem-teeth {an average that misses one window or one unit lies further than 0.005 % from the bench} -body {
    set sums [dict get $held sums 5]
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

# The drawn cell's error at p against the operating points. Within 0.005 % the
# ratio_p<p> row of signoff/pending must not name dem_hand. Past it the row must name
# dem_hand with the figures of its record, "bench X %, from operating points Y %", and
# both figures must lie within 0.002 % of them, so that a miss that grows or changes
# sign fails.
proc drawn_verdict {bench hand p {pending {}}} {
    set row frontend:spec:ratio_p$p
    set text [format "bench %.4f %%, from operating points %.4f %%" $bench $hand]
    set listed [listed_in $row dem_hand $pending]
    if {abs($bench - $hand) <= 0.005} {
        return [expr {$listed ? "met ($text) but still listed in signoff/pending" : ""}]
    }
    if {!$listed} {
        return "missed ($text) and not listed in signoff/pending"
    }
    set reason [pending_reason $row $pending]
    if {![regexp {\mdem_hand\M.*?\mbench (\S+) %, from operating points (\S+) %} $reason -> recorded_bench recorded_hand]
            || ![string is double -strict $recorded_bench] || ![string is double -strict $recorded_hand]} {
        return "missed ($text), and the listing gives no recorded figures"
    }
    foreach name {bench {operating points}} value [list $bench $hand] recorded [list $recorded_bench $recorded_hand] {
        if {abs($value - $recorded) > 0.002} {
            return "missed ($text), $name moved from the recorded $recorded %"
        }
    }
    return {}
}

proc drawn_verdict_of {run p {pending {}}} {
    drawn_verdict [dict get $run ratio error_p${p}_pct] [dict get $run expected $p] $p $pending
}

test frontend-dem-drawn {on the drawn cell the bench and the operating points agree within 0.005 % at p = 5, or the miss is listed at its recorded figures} -body {
    puts "dem_hand on the drawn cell: p = 5 [dem_text $drawn 5]"
    drawn_verdict_of $drawn 5
} -result {}

test frontend-dem-drawn-p2 {on the drawn cell the bench and the operating points agree within 0.005 % at p = 2, or the miss is listed at its recorded figures} -body {
    puts "dem_hand on the drawn cell: p = 2 [dem_text $drawn 2]"
    drawn_verdict_of $drawn 2
} -result {}

test frontend-dem-drawn-p3 {on the drawn cell the bench and the operating points agree within 0.005 % at p = 3, or the miss is listed at its recorded figures} -body {
    puts "dem_hand on the drawn cell: p = 3 [dem_text $drawn 3]"
    drawn_verdict_of $drawn 3
} -result {}

# Listed at bench -0.0072 %, from operating points -0.0170 %
test frontend-dem-drawn-verdict {a listed miss passes within 0.002 % of its record and fails past it, grown, turned or without figures} -body {
    set listed [case pending_dem_hand]
    list [drawn_verdict -0.0152 -0.0170 5 [case pending_dem_hand_none]] \
        [drawn_verdict -0.0152 -0.0170 5 $listed] \
        [drawn_verdict -0.0072 -0.0170 5 [case pending_dem_hand_none]] \
        [drawn_verdict -0.0072 -0.0170 5 $listed] \
        [drawn_verdict -0.0091 -0.0170 5 $listed] \
        [drawn_verdict -0.0053 -0.0170 5 $listed] \
        [drawn_verdict -0.0093 -0.0170 5 $listed] \
        [drawn_verdict -0.0051 -0.0170 5 $listed] \
        [drawn_verdict -0.0072 -0.0149 5 $listed] \
        [drawn_verdict -0.0268 -0.0170 5 $listed] \
        [drawn_verdict -0.0072 -0.0170 5 [case pending_dem_hand_bare]] \
        [drawn_verdict -0.0072 -0.0170 5 [case pending_dem_hand_garbled]] \
        [drawn_verdict -0.0072 -0.0170 2 $listed]
} -result [list {} \
    {met (bench -0.0152 %, from operating points -0.0170 %) but still listed in signoff/pending} \
    {missed (bench -0.0072 %, from operating points -0.0170 %) and not listed in signoff/pending} \
    {} {} {} \
    {missed (bench -0.0093 %, from operating points -0.0170 %), bench moved from the recorded -0.0072 %} \
    {missed (bench -0.0051 %, from operating points -0.0170 %), bench moved from the recorded -0.0072 %} \
    {missed (bench -0.0072 %, from operating points -0.0149 %), operating points moved from the recorded -0.0170 %} \
    {missed (bench -0.0268 %, from operating points -0.0170 %), bench moved from the recorded -0.0072 %} \
    {missed (bench -0.0072 %, from operating points -0.0170 %), and the listing gives no recorded figures} \
    {missed (bench -0.0072 %, from operating points -0.0170 %), and the listing gives no recorded figures} \
    {missed (bench -0.0072 %, from operating points -0.0170 %) and not listed in signoff/pending}]

test frontend-dem-drawn-planted {with dem_hand listed at its record and the p = 1 reference taken from unit 0 alone (dem_hand_one_unit.patch), the drawn-cell verdict fails on the stand-in} -body {
    set run [planted_dem dem_hand_one_unit.patch]
    drawn_verdict_of $run 5 [case pending_dem_hand]
} -match glob -result {missed (bench *), bench moved from the recorded -0.0072 %}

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
# The bench's unit window lies in the third p = 5 step after the early edge, units 2 to 0.
set supply [simulate [bench_deck [bench supply] 0] {idd_ua iu_ua ramp_points}]
set static [selections 0 {static unit_window} [list [lindex $windows 0] [lindex $windows 2]]]
set standin_static [selections 0 {unit_window} [list [lindex $windows 2]] $standin]

# The bench's iu_ua against a fifth of its window's operating point, within 0.01 %
proc supply_unit_miss {run points} {
    set bench [dict get $run iu_ua]
    set hand [expr {[dict get $points unit_window] / 5.0 * 1e6}]
    if {abs($bench / $hand - 1.0) <= 1e-4} {
        return {}
    }
    format "bench %.6g uA, from the operating point %.6g uA" $bench $hand
}

test frontend-supply-unit {the supply bench's iu_ua is a fifth of the operating point of units 2 to 0, within 0.01 %} -body {
    puts [format "supply bench iu_ua: bench %.6g uA, operating point %.6g uA" [dict get $supply iu_ua] \
        [expr {[dict get $static unit_window] / 5.0 * 1e6}]]
    supply_unit_miss $supply $static
} -result {}

test frontend-supply-unit-edges {0.0099 % above or below passes, 0.0101 % fails} -body {
    lmap bench {6.000594 5.999406 6.000606 5.999394} {
        supply_unit_miss [dict create iu_ua $bench] {unit_window 30e-6}
    }
} -result {{} {} {bench 6.00061 uA, from the operating point 6 uA} {bench 5.99939 uA, from the operating point 6 uA}}

test frontend-supply-unit-standin {on the stand-in the supply bench's iu_ua is its window's (6.003888 uA)} -body {
    supply_unit_miss [simulate [bench_deck [bench supply] 0 $standin] {iu_ua}] $standin_static
} -result {}

test frontend-supply-unit-planted {with the divisor of iu_ua halved (supply_unit_halved.patch), the unit check fails on the stand-in} -body {
    set tree [patched_copy [case supply_unit_halved.patch] benches/supply.sp]
    supply_unit_miss [simulate [bench_deck [file join $tree benches supply.sp] 0 $standin] {iu_ua}] $standin_static
} -result {bench 12.0078 uA, from the operating point 6.00388 uA}

# Clock charge of the sampler alone, in C a conversion
proc clock_charge {deck {vin 0.719}} {
    set lines [list [header 0 [file join $::root build netlist sampler.spice]] ".param vin=$vin" \
        {*}[lrange [split [slurp $deck] \n] 1 end]]
    dict get [simulate [join $lines \n]\n charge_c] charge_c
}

# Three clocked conversions averaged against one track pulse integrated, within 5 %
proc clock_miss {averaged integrated} {
    if {$averaged <= 0 || $integrated <= 0} {
        return "a clock charge that is not positive: $averaged C averaged, $integrated C integrated"
    }
    if {abs($averaged / $integrated - 1.0) <= 0.05} {
        return {}
    }
    format "%.4g C averaged against %.4g C integrated" $averaged $integrated
}

set clock_averaged [clock_charge [case clock_cycles.sp]]
set clock_integrated [clock_charge [case clock_pulse.sp]]

test frontend-clock-charge {the sampler's clock charge averaged over three conversions is the one integrated over one track pulse, within 5 %} -body {
    puts [format "clock charge: %.4g C averaged, %.4g C integrated" $clock_averaged $clock_integrated]
    clock_miss $clock_averaged $clock_integrated
} -result {}

test frontend-clock-charge-edges {4.9 % above or below passes, 5.1 % fails, and a charge that is not positive fails} -body {
    list [clock_miss 1.049 1.0] [clock_miss 0.951 1.0] [clock_miss 1.051 1.0] [clock_miss 0.949 1.0] \
        [clock_miss 0.0 1.0] [clock_miss 1.0 -1.0]
} -result {{} {} {1.051 C averaged against 1 C integrated} {0.949 C averaged against 1 C integrated} {a clock charge that is not positive: 0.0 C averaged, 1.0 C integrated} {a clock charge that is not positive: 1.0 C averaged, -1.0 C integrated}}

test frontend-clock-charge-planted {with the conversion taken as 4 us (clock_charge_period.patch), the clock charge check fails} -body {
    set tree [patched_copy [case clock_charge_period.patch] tests/cases/clock_cycles.sp]
    clock_miss [clock_charge [file join $tree tests cases clock_cycles.sp]] $clock_integrated
} -match glob -result {* C averaged against * C integrated}

test frontend-supply-hand {idd is the p = 5 operating point's supply plus the sampler's clock charge over 2 us, within 10 %} -body {
    set hand [expr {([dict get $static supply_static] + $clock_averaged / 2e-6) * 1e6}]
    set bench [dict get $supply idd_ua]
    if {abs($bench / $hand - 1.0) > 0.1} {
        return "bench $bench uA, from operating points $hand uA (clock charge $clock_averaged C)"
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
    set figures [simulate [bench_deck [bench ratio] 0 $dead ss_cold] {error_p5_pct iu_ua}]
    list [expr {[dict get $figures iu_ua] < 3}] [expr {abs([dict get $figures error_p5_pct]) > 0.1}]
} -result {1 1}

test frontend-figures-missing {a run that prints no iu_ua fails with the name} -body {
    list [catch {simulate "* no figures\nr1 a 0 1k\nv1 a 0 1\n.control\nop\necho \"idd_ua = 1\"\n.endc\n.end\n" {idd_ua iu_ua}} message] $message
} -result {1 {ngspice printed no iu_ua}}

test frontend-figures-garbled {a figure without a number is refused by name} -body {
    list [catch {figures "iu_ua = 4.1\nerror_p5_pct = nan"} message] $message
} -result {1 {error_p5_pct is printed without a number: nan}}

finish
