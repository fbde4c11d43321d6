# Bias cell sizing on full tables, and against ngspice on the sized schematic

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
package require spec
package require bias
package require ngspice
package require table

set char [file join $root build char]
set spec_path [file join $root spec frontend.spec]
set command [file join $root bin hydragate-sizer]
set netlist [file join $root build netlist bias.spice]

if {![file exists [file join $char .done]]} {
    puts "bias.test: no tables in $char (run make first)"
}
set specification [spec::read $spec_path]

# progress lines of the search
set told {}
set bias::progress {lappend ::told}

proc sized {} {
    if {![info exists ::sized]} {
        set ::sized [bias::size $::specification $::char]
    }
    return $::sized
}

# Spec text with some lines replaced, as a file
proc spec_edited {pairs} {
    set text [slurp $::spec_path]
    foreach {pattern line} $pairs {
        set lines [lmap old [split $text \n] {expr {[regexp $pattern $old] ? $line : $old}}]
        set text [join $lines \n]
    }
    set path [file join [scratch] frontend.spec]
    spill $path $text
    return $path
}

# The search held to the sized point alone, with some budgets replaced, in a child
# interpreter so that the package's own grid stays as it is for the other tests
proc size_alone {spec_path {budgets {}}} {
    set point [dict get [sized] point]
    set child [interp create]
    try {
        interp eval $child [list lappend auto_path [file join $::root lib]]
        interp eval $child {package require spec; package require bias}
        interp eval $child [list set point $point]
        interp eval $child {
            dict with point {}
            set bias::arrays $cells
            set bias::unit_shapes [list [list $w_unit $l_unit]]
            set bias::steer_total_widths $w_steer
            set bias::fractions $fraction
            set bias::q1_cells $q1
        }
        dict for {name value} $budgets {
            interp eval $child [list dict set bias::budgets $name $value]
        }
        set code [interp eval $child [list catch [list bias::size [spec::read $spec_path] $::char] ::result ::options]]
        set result [interp eval $child {set ::result}]
        if {$code} {
            return [list fail [lindex [interp eval $child {dict get $::options -errorcode}] 0] $result]
        }
        return [list ok [dict get $result checks]]
    } finally {
        interp delete $child
    }
}

proc worst_of {rows check} {
    set worst {}
    foreach row $rows {
        if {[lindex $row 0] eq $check && ($worst eq "" || [checks::excess $row] > [checks::excess $worst])} {
            set worst $row
        }
    }
    return $worst
}

# Rows, worst picks and the solver, without tables
test bias-excess-edges {a max row just over its tighter bound and a min row just under its greater bound miss} -body {
    list \
        [expr {[checks::excess {vbc ss_cold -40 0.4001 0.4 {} V max}] > 1}] \
        [expr {[checks::excess {vbc ss_cold -40 0.3999 0.4 {} V max}] > 1}] \
        [expr {[checks::excess {ratio_p5 tt 27 0.0501 0.05 0.1 % max}] > 1}] \
        [expr {[checks::excess {startup tt 27 2.999e-6 {} 3e-6 A min}] > 1}] \
        [expr {[checks::excess {startup tt 27 3.001e-6 {} 3e-6 A min}] > 1}] \
        [expr {[checks::excess {headroom tt 27 0.2599 0.26 0.24 V min}] > 1}] \
        [expr {[checks::excess {headroom tt 27 0.2601 0.26 0.24 V min}] > 1}]
} -result {1 0 1 1 0 1 0}

test bias-worst-both-orders {the worst row of a check is the one furthest past its bound, in either order} -body {
    set low {startup ss_cold -40 4.0e-6 {} 3e-6 A min}
    set high {startup ff_hot 125 9.0e-6 {} 3e-6 A min}
    set small {ratio_p5 tt 27 0.01 0.05 0.1 % max}
    set large {ratio_p5 ss_cold -40 0.04 0.05 0.1 % max}
    list [lmap row [checks::worst_rows [list $low $high $small $large]] {lindex $row 1}] \
        [lmap row [checks::worst_rows [list $high $low $large $small]] {lindex $row 1}] \
        [lindex [checks::worst [list $small $low]] 1 0] [lindex [checks::worst [list $low $small]] 1 0]
} -result {{ss_cold ss_cold} {ss_cold ss_cold} startup startup}

test bias-held-to {a min row is shown as at least its bound, and its margin is what it has over it} -body {
    set scales $bias::scales
    list [checks::held_to $scales A {} 3e-6 min] [checks::held_to $scales V 0.26 0.24 min] [checks::held_to $scales % 0.05 0.1 max] \
        [checks::margin $scales A 4e-6 {} 3e-6 min] [checks::margin $scales % 0.04 0.05 0.1 max]
} -result {{limit at least 3 uA} {budget at least 260 mV (limit at least 240 mV)} {budget 0.05 % (limit 0.1 %)} {1 uA (33 %)} {0.01 % (20 %)}}

test bias-root {the solver finds a root to its tolerance, on a linear and on a log scale} -body {
    set line [bias::root {apply {{x} {expr {0.7 - $x}}}} 0.0 1.5 40]
    set curve [bias::root {apply {{x} {expr {log(6e-6 / $x)}}}} 1e-7 1e-4 40 1 1e-9]
    list [format %.6f $line] [format %.4f [expr {$curve * 1e6}]]
} -result {0.700000 6.0000}

test bias-hermite {the cubic step reproduces a cubic from its ends and slopes} -body {
    set cubic {apply {{x} {expr {2 * $x ** 3 - $x ** 2 + 3 * $x - 1}}}}
    set slope {apply {{x} {expr {6 * $x ** 2 - 2 * $x + 3}}}}
    set low 0.5
    set high 1.5
    set x 1.1
    set value [bias::hermite [expr {($x - $low) / ($high - $low)}] [expr {$high - $low}] \
        [{*}$cubic $low] [{*}$cubic $high] [{*}$slope $low] [{*}$slope $high]]
    format %.9f [expr {$value - [{*}$cubic $x]}]
} -result 0.000000000

test bias-tables {the tables are there} -body {
    file exists [file join $char .done]
} -result 1

test bias-committed {the committed sizes/bias.tcl is the sizing of the committed specification} -body {
    set committed [sizes::read [file join $root sizes bias.tcl]]
    set differ {}
    dict for {name entry} [dict get [sized] sizes] {
        if {![dict exists $committed $name] || [dict get $committed $name] ne $entry} {
            lappend differ $name
        }
    }
    list $differ [expr {[dict size $committed] == [dict size [dict get [sized] sizes]]}]
} -result {{} 1}

test bias-every-check-met {every check of the sized point is inside what it is held to} -body {
    lmap row [dict get [sized] checks] {expr {[checks::excess $row] <= 1 ? [continue] : $row}}
} -result {}

test bias-progress {the search names its candidates and then every twentieth one it tries} -body {
    sized
    set total [llength [bias::candidates $specification]]
    set lines [lrange $told 1 end]
    set expected [lmap tried [lrange {20 40 60 80 100 120 140 160} 0 [expr {[llength $lines] - 1}]] {
        expr {$tried > $total ? [continue] : "bias cell: $tried of $total candidates tried"}
    }]
    list [lindex $told 0] [expr {$lines eq $expected}]
} -result {{bias cell: 120 candidates, smallest first} 1}

# Cascode bypass
test bias-kick-hand {the kick of six 6 / 0.5 um gates on eight 10 / 10 um bypass fingers, 1 V swing, is 18/818 V} -body {
    set corner {vdd 1.2}
    set point {w_steer 6.0 bypass 8}
    expr {abs([bias::kick $point $corner {vcasc_v 0.2} 6] - 18.0 / 818.0) < 1e-12}
} -result 1

test bias-kick-edges {the sized bypass holds the kick to 25 mV at every corner, and one group of four fewer fingers would not} -body {
    set point [dict get [sized] point]
    set worst 0.0
    set fewer 0.0
    dict for {name corner} [dict get $specification corners] {
        dict set corner name $name
        set values [bias::operating $specification $corner $point 0]
        set units [dict get $specification inputs units]
        set worst [expr {max($worst, [bias::kick $point $corner $values $units])}]
        set less [dict replace $point bypass [expr {[dict get $point bypass] - 4}]]
        set fewer [expr {max($fewer, [bias::kick $less $corner $values $units])}]
    }
    list [expr {$worst <= 0.025}] [expr {$fewer > 0.025}] [expr {[dict get $point bypass] % 4}]
} -result {1 1 0}

test bias-kick-row {the kick is a max row of the sized point, held to the 25 mV budget} -body {
    set row [worst_of [dict get [sized] checks] cascode_kick]
    lassign $row check name temp value budget limit unit sense
    list $check $budget $unit $sense
} -result {cascode_kick 0.025 V max}

test bias-grid {lengths sit on the 5 nm grid, MOS widths on 10 nm, and every npn13G2 cell is Nx = 1} -body {
    set wrong {}
    dict for {name entry} [dict get [sized] sizes] {
        foreach key {w l} {
            if {[dict exists $entry $key] && [sizes::nanometres [dict get $entry $key]] % 5 != 0} {
                lappend wrong $name $key
            }
        }
        if {[dict exists $entry ng] && [sizes::nanometres [dict get $entry w]] % 10 != 0} {
            lappend wrong $name w
        }
        if {[dict exists $entry nx] && [dict get $entry nx] != 1} {
            lappend wrong $name nx
        }
    }
    set wrong
} -result {}

test bias-netlist-cells {the netlist holds as many npn13G2 cells of each device as the sizes say} -body {
    set text [slurp $netlist]
    set wrong {}
    foreach name {QA QB QC Q1 QD} {
        set count [regexp -all -line "^X$name\(\\\[\[0-9\]+\\\]\)? .* npn13G2 Nx=1\$" $text]
        if {$count != [dict get [sized] sizes $name m]} {
            lappend wrong $name $count
        }
    }
    set wrong
} -result {}

# ngspice on the sized schematic, units 0 to p-1 steered into Q1 and held there
proc corner_header {name} {
    kit_header $name [dict get $::specification corners $name]
}

proc simulated {name} {
    if {[info exists ::simulation_runs($name)]} {
        return $::simulation_runs($name)
    }
    set selects {}
    set sources {}
    for {set unit 5} {$unit >= 0} {incr unit -1} {
        lappend selects sel$unit
        lappend sources "vsel$unit sel$unit 0 {p > $unit ? vdd : 0}"
    }
    set deck [join [list [corner_header $name] ".option reltol=1e-6" [slurp $::netlist] \
        ".param p=1" "xdut vbe [join $selects] qe vdd vss bias" "vdd vdd 0 {vdd}" "vss vss 0 0" \
        "vqe qe vss 0" {*}$sources \
        ".control" "op" "let one = i(vqe)" "let supply = -i(vdd)" "let vbc = v(xdut.vb) - v(xdut.pg)" \
        "let vcasc = v(xdut.vcasc)" {echo "one = $&one"} {echo "supply = $&supply"} {echo "vbc = $&vbc"} \
        {echo "vcasc = $&vcasc"} \
        "alterparam p=5" "reset" "op" "let five = i(vqe)" "let vq1 = v(vbe)" {echo "five = $&five"} \
        {echo "vq1 = $&vq1"} ".endc" ".end"] \n]
    set folder [scratch]
    ngspice::prepare $folder $deck
    set figures [ngspice::run $folder {one five supply vbc vcasc vq1}]
    set one [dict get $figures one]
    set five [dict get $figures five]
    set vdd [dict get $::specification corners $name vdd]
    set ::simulation_runs($name) [dict create iu_a $one ratio_p5_pct [expr {100.0 * ($five / (5.0 * $one) - 1.0)}] \
        supply_a [dict get $figures supply] vbc_v [dict get $figures vbc] vcasc_v [dict get $figures vcasc] \
        headroom_v [expr {$vdd - [dict get $figures vq1]}]]
}

# A case beyond 20 % passes only while the prediction row of signoff/pending names
# it, and a named case within 20 % fails.
proc listed {name} {
    listed_in plan:tool:prediction_tests $name
}

foreach {name corner figure} {
    iu_tt             tt       iu_a
    iu_ss_cold        ss_cold  iu_a
    iu_ff_hot         ff_hot   iu_a
    ratio_p5_ss_cold  ss_cold  ratio_p5_pct
} {
    test bias-agreement-$name "the tool's $figure at $corner is within 20 % of ngspice on the sized schematic, or listed" -body {
        set predicted [dict get [sized] predictions $corner $figure]
        set simulated [dict get [simulated $corner] $figure]
        set error [expr {100.0 * ($predicted / $simulated - 1.0)}]
        puts [format "agreement %s: predicted %.5g, simulated %.5g, error %.1f %%" $name $predicted $simulated $error]
        set within [expr {abs($error) <= 20.0}]
        if {$within && [listed $name]} {
            set result "met but still listed in signoff/pending"
        } elseif {!$within && ![listed $name]} {
            set result [format "missed by %.1f %% and not listed in signoff/pending" $error]
        } else {
            set result ok
        }
    } -result ok
}

# Node voltages and the supply of the same runs, to a few millivolts
foreach {corner figure tolerance} {
    ss_cold  vbc_v       0.005
    tt       vcasc_v     0.005
    ss_cold  headroom_v  0.005
    tt       supply_a    0.05
} {
    test bias-second-$figure-$corner "the tool's $figure at $corner agrees with ngspice on the sized schematic" -body {
        set predicted [dict get [sized] predictions $corner $figure]
        set simulated [dict get [simulated $corner] $figure]
        if {$figure eq "supply_a"} {
            set off [expr {abs($predicted / $simulated - 1.0)}]
        } else {
            set off [expr {abs($predicted - $simulated)}]
        }
        expr {$off <= $tolerance ? "ok" : "predicted $predicted, simulated $simulated"}
    } -result ok
}

# Saturation voltages of a unit source and its steering switch at the tool's own
# operating point, against PSP's vdss
test bias-second-needed {the headroom that the tool needs at ss_cold is within 10 % of the two devices' vdss in ngspice} -body {
    set corner [checks::corner $specification ss_cold]
    set point [dict get [sized] point]
    set core [bias::core $corner -40 $point]
    set vcasc [dict get [bias::cascode $corner -40 $point $core] vcasc_v]
    set values [bias::q1_current $corner -40 $point $core $vcasc 5 6]
    set sizes [dict get [sized] sizes]
    set unit [dict get $sizes Munit]
    set steer [dict get $sizes Msteer_q1]
    set deck [join [list [corner_header ss_cold] \
        "vdd vdd 0 1.08" "vpg pg 0 [dict get $core pg_v]" "vx x 0 [dict get $values x_v]" \
        "vcasc casc 0 $vcasc" "vq1 q1 0 [dict get $values vq1_v]" \
        "xunit x pg vdd vdd sg13_lv_pmos w=[dict get $unit w]u l=[dict get $unit l]u ng=[dict get $unit ng] m=1" \
        "xsteer q1 casc x vdd sg13_lv_pmos w=[dict get $steer w]u l=[dict get $steer l]u ng=[dict get $steer ng] m=1" \
        ".control" "save @n.xunit.nsg13_lv_pmos\[vdss\] @n.xsteer.nsg13_lv_pmos\[vdss\]" "op" \
        "let need = abs(@n.xunit.nsg13_lv_pmos\[vdss\]) + abs(@n.xsteer.nsg13_lv_pmos\[vdss\])" \
        {echo "need = $&need"} ".endc" ".end"] \n]
    set folder [scratch]
    ngspice::prepare $folder $deck
    set simulated [dict get [ngspice::run $folder need] need]
    set predicted [expr {[dict get $values vdsat_unit_v] + [dict get $values vdsat_steer_v]}]
    puts [format "needed headroom at ss_cold: tool %.1f mV, ngspice vdss %.1f mV" [expr {$predicted * 1e3}] [expr {$simulated * 1e3}]]
    expr {abs($predicted / $simulated - 1.0) <= 0.1 ? "ok" : "predicted $predicted, simulated $simulated"}
} -result ok

test bias-hand-unit-current {the unit current at tt is within 5 % of kT/q ln N over the PTAT resistor from the same rppd table} -body {
    set sizes [dict get [sized] sizes]
    set cells [dict get $sizes QB m]
    set resistance 0.0
    foreach name {Rptat1 Rptat2 Rptat3 Rptat4} {
        set resistance [expr {$resistance + [table::value [file join $char rppd r] r_ohm \
            [list corner typ temp_c 27 w_um [dict get $sizes $name w] l_um [dict get $sizes $name l]]]}]
    }
    set hand [expr {1.380649e-23 * 300.15 / 1.602176634e-19 * log($cells) / $resistance}]
    set tool [dict get [sized] predictions tt iu_a]
    set error [expr {abs($tool / $hand - 1.0)}]
    puts [format "unit current at tt: tool %.4f uA, hand %.4f uA" [expr {$tool * 1e6}] [expr {$hand * 1e6}]]
    expr {$error <= 0.05 ? "ok" : "tool $tool against $hand"}
} -result ok

test bias-hand-supply {the bias supply at tt is within 10 % of nine unit currents, two in the core, six units and one in the cascode branch} -body {
    set values [dict get [sized] predictions tt]
    set error [expr {abs([dict get $values supply_a] / (9.0 * [dict get $values iu_a]) - 1.0)}]
    expr {$error <= 0.1 ? "ok" : "supply [dict get $values supply_a] against [dict get $values iu_a] a unit"}
} -result ok

# Limits around the sized point
test bias-past-supply {a supply limit just under the sized point fails with the closest point, just over it passes} -body {
    set supply [lindex [worst_of [dict get [sized] checks] supply_current] 3]
    set under [spec_edited [list {^limit supply_current\s} [format "limit supply_current    max %.4f uA" [expr {$supply * 0.999e6}]]]]
    set over [spec_edited [list {^limit supply_current\s} [format "limit supply_current    max %.4f uA" [expr {$supply * 1.001e6}]]]]
    lassign [size_alone $under] verdict code message
    list $verdict $code [regexp {closest: QB .*; it misses supply_current with [0-9.]+ uA \(ff at 125 C, 1.32 V\) against limit [0-9.]+ uA$} $message] \
        [lindex [size_alone $over] 0]
} -result {fail BIAS 1 ok}

# The ratio error grows faster than the headroom shrinks as the supply falls, so its
# budget is opened here to reach the headroom check first
test bias-past-headroom {a slow supply just under what the headroom needs fails with the closest point, just over it passes} -body {
    set row [worst_of [dict get [sized] checks] headroom]
    lassign $row check name temp value budget limit
    set margin [expr {$value - $budget}]
    set vdd [dict get $specification corners $name vdd]
    set results {}
    foreach shift {0.0015 -0.0025} {
        set low [format %.4f [expr {$vdd - $margin - $shift}]]
        set path [spec_edited [list {^supply_min\s} "supply_min     $low V" \
            {^corner ss_cold\s} "corner ss_cold process ss vdd $low V temp -40 C  res wcs cap wcs hbt wcs" \
            {^corner ss_hot\s} "corner ss_hot  process ss vdd $low V temp 125 C  res wcs cap wcs hbt wcs"]]
        lassign [size_alone $path {ratio_error 1.0}] verdict code message
        lappend results $verdict [regexp {; it misses headroom with [0-9.]+ mV \(ss at -40 C, [0-9.]+ V\) against budget at least} $message]
    }
    set results
} -result {fail 1 ok 0}

# Command on broken tables
proc char_copy {broken} {
    set copy [file join [scratch] char]
    file mkdir $copy
    foreach device [glob -directory $::char -types d *] {
        foreach kind [glob -directory $device -types d *] {
            set target [file join $copy [file tail $device] [file tail $kind]]
            if {[string match "*/$broken" $kind]} {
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
    set out [file join [scratch] out]
    file mkdir $out
    set here [pwd]
    cd $::root
    try {
        set result [run [info nameofexecutable] $::command size --cells bias --char $copy --out $out $spec_path]
    } finally {
        cd $here
    }
    return [list [dict get $result code] [string trim [without_progress [dict get $result stderr]]] [glob -nocomplain -tails -directory $out *] $out]
}

proc predictions_of {path} {
    set interpreter [interp create -safe]
    try {
        interp eval $interpreter [slurp $path]
        return [interp eval $interpreter {set predictions}]
    } finally {
        interp delete $interpreter
    }
}

test bias-cells-out {size --cells bias --out writes the bias cell's files, its predictions and the report, and no sampler predictions} -body {
    lassign [size_command $char] code message written out
    set path [file join $out bias_predictions.tcl]
    set differ {}
    if {[file isfile $path]} {
        set predictions [predictions_of $path]
        dict for {corner values} [dict get [sized] predictions] {
            foreach figure {iu_a ratio_p5_pct} {
                if {![dict exists $predictions $corner $figure]
                        || [dict get $predictions $corner $figure] != [dict get $values $figure]} {
                    lappend differ $corner $figure
                }
            }
        }
        set first [lindex [split [slurp $path] \n] 0]
    } else {
        set first {}
    }
    list $code $message [lsort $written] [string match "# Generated by hydragate-sizer: hydragate-sizer size --cells bias *" $first] $differ
} -result {0 {} {bias.sch bias.sym bias.tcl bias_predictions.tcl report.rst report.txt} 1 {}}

test bias-missing-npn-table {a missing npn13G2 table stops the command with its folder and slice, and writes nothing} -body {
    set copy [char_copy npn13G2/vbe]
    file delete [file join $copy npn13G2 vbe wcs_t-40.csv]
    lassign [size_command $copy] code message written
    list $code [regexp {npn13G2/vbe: has no table at corner wcs temp_c -40} $message] $written
} -result {1 1 {}}

test bias-garbled-rppd-table {a garbled rppd table stops the command with its file and line, and writes nothing} -body {
    set copy [char_copy rppd/r]
    set table [file join $copy rppd r typ_t27.csv]
    set text [slurp $table]
    file delete $table
    spill $table [regsub -line {^1,10,.*$} $text {1,10,ten}]
    lassign [size_command $copy] code message written
    list $code [regexp {rppd/r/typ_t27\.csv:[0-9]+: holds a field that is not a number} $message] $written
} -result {1 1 {}}

test bias-closest-command {a supply limit that no size meets stops the command with the closest point, and writes nothing} -body {
    set path [spec_edited {{^limit supply_current\s} {limit supply_current    max 50 uA}}]
    lassign [size_command $char $path] code message written
    list $code [regexp {^hydragate-sizer: no bias size meets every limit; closest: QB [0-9]+ cells, .*; it misses supply_current with [0-9.]+ uA \([a-z]+ at [-0-9]+ C, [0-9.]+ V\) against limit 50 uA$} $message] $written
} -result {1 1 {}}

finish
