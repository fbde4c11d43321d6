# Reader of the specification, and the specification against the lock

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
package require spec

proc refusal {path} {
    if {![catch {spec::read $path} message]} {
        return "accepted"
    }
    return [string map [list $::cases/ {} $::root/ {}] $message]
}

# A copy of the good case with one line replaced
proc variant {pattern replacement} {
    set text [slurp [case spec_good.spec]]
    set changed [regsub -line -- $pattern $text $replacement text]
    if {$changed != 1} {
        error "variant: \"$pattern\" matches $changed lines of spec_good.spec"
    }
    set path [file join [scratch] variant.spec]
    spill $path $text
    return $path
}

proc variant_refusal {pattern replacement} {
    set message [refusal [variant $pattern $replacement]]
    return [regsub {^.*/variant\.spec} $message variant.spec]
}

# The locked limits file, through python3's tomllib
proc locked {} {
    set script {
import sys, tomllib
with open(sys.argv[1], "rb") as handle:
    lock = tomllib.load(handle)
for corner in lock["corner"]:
    print("corner", corner["name"], corner["process"], corner["vdd"], corner["temp"],
          corner.get("res", "typ"), corner.get("cap", "typ"), corner.get("hbt", "typ"))
for row in lock["spec"]:
    at = row.get("at", {}).get("temp", "-")
    corners = "{" + " ".join(row.get("corners", [])) + "}"
    print("limit", row["name"], row.get("min", "-"), row.get("max", "-"), row["unit"], at,
          row.get("samples", "-"), row.get("statistic", "-"), corners, int(row.get("stretch", False)))
}
    set outcome [run python3 -c $script [file join $::root signoff frontend.limits.toml]]
    if {[dict get $outcome code] != 0} {
        error "python3 can't read the lock: [dict get $outcome stderr]"
    }
    return [split [string trim [dict get $outcome stdout]] \n]
}

# A locked value in its unit, in the reader's base unit
proc base {value unit kind} {
    if {$value eq "-"} {
        return {}
    }
    return [spec::quantity $kind $value $unit]
}

proc same {left right} {
    if {$left eq "" || $right eq ""} {
        return [expr {$left eq $right}]
    }
    return [expr {abs($left - $right) <= 1e-12 * max(abs($left), abs($right))}]
}

# Differences between a specification's limits and the locked rows
proc limit_differences {specification} {
    set differences {}
    set names {}
    foreach line [locked] {
        if {[lindex $line 0] ne "limit"} {
            continue
        }
        lassign $line - name least greatest unit temp samples statistic corners stretch
        lappend names $name
        if {![dict exists $specification limits $name]} {
            lappend differences "$name is not in the specification"
            continue
        }
        set limit [dict get $specification limits $name]
        set kind [dict get $limit kind]
        foreach {key locked} [list min [base $least $unit $kind] max [base $greatest $unit $kind] \
                temp [expr {$temp eq "-" ? "" : $temp}]] {
            if {![same [dict get $limit $key] $locked]} {
                lappend differences "$name $key [dict get $limit $key] against $locked"
            }
        }
        foreach {key locked} [list samples [expr {$samples eq "-" ? "" : $samples}] \
                statistic [expr {$statistic eq "-" ? "" : $statistic}] corners $corners stretch $stretch] {
            if {[dict get $limit $key] ne $locked} {
                lappend differences "$name $key \"[dict get $limit $key]\" against \"$locked\""
            }
        }
    }
    foreach name [dict keys [dict get $specification limits]] {
        if {$name ni $names} {
            lappend differences "$name is not in the lock"
        }
    }
    return $differences
}

set project [spec::read [file join $root spec frontend.spec]]

# The project's specification
test spec-project-limits {every limit equals the locked row of its name, and every locked row is in the specification} -body {
    limit_differences $project
} -result {}

test spec-lock-check-max {the lock comparison sees a max that differs} -body {
    limit_differences [spec::read [variant {^limit leakage\s+max 2.0 nA\s+temp 125 C$} {limit leakage max 2.1 nA temp 125 C}]]
} -result {{leakage max 2.1e-9 against 2e-9}}

test spec-lock-check-stretch {the lock comparison sees a binding row made stretch} -body {
    limit_differences [spec::read [variant {^limit settling\s+max 50 uV$} {limit settling max 50 uV stretch}]]
} -result {{settling stretch "1" against "0"}}

test spec-project-corners {the corners have the locked names and values} -body {
    set differences {}
    set names {}
    foreach line [locked] {
        if {[lindex $line 0] ne "corner"} {
            continue
        }
        lassign $line - name process vdd temp res cap hbt
        lappend names $name
        if {![dict exists $project corners $name]} {
            lappend differences "$name is not in the specification"
            continue
        }
        set corner [dict get $project corners $name]
        foreach {key locked} [list process $process res $res cap $cap hbt $hbt] {
            if {[dict get $corner $key] ne $locked} {
                lappend differences "$name $key [dict get $corner $key] against $locked"
            }
        }
        foreach {key locked} [list vdd $vdd temp $temp] {
            if {![same [dict get $corner $key] $locked]} {
                lappend differences "$name $key [dict get $corner $key] against $locked"
            }
        }
    }
    if {$names ne [dict keys [dict get $project corners]]} {
        lappend differences "corners [dict keys [dict get $project corners]] against $names"
    }
    set differences
} -result {}

test spec-project-inputs {the design inputs in base units} -body {
    dict get $project inputs
} -result {supply 1.2 supply_min 1.08 supply_max 1.32 temp_min -40.0 temp_max 125.0 unit_current 6e-6 units 6 ratios {1 2 3 5} track_time 5e-7 period 2e-6}

# Refusals
test spec-missing-file {a missing file is refused} -body {
    refusal [case no_such.spec]
} -result {no_such.spec: no such file}

test spec-open-brace {a file that ends inside a brace names the line where the command starts} -body {
    refusal [case spec_open_brace.spec]
} -result {spec_open_brace.spec:4: the file ends inside an open brace or quote of the command that starts here}

test spec-missing-key {a missing key is refused} -body {
    refusal [case spec_missing_key.spec]
} -result {spec_missing_key.spec: missing key units}

test spec-unknown-key {an unknown key is refused with its line} -body {
    refusal [case spec_unknown_key.spec]
} -result {spec_unknown_key.spec:18: unknown key "boost_ratio"}

test spec-no-unit {a value without its unit is refused} -body {
    refusal [case spec_no_unit.spec]
} -result {spec_no_unit.spec:16: 500 has no unit (give one of s, ms, us, ns, ps)}

test spec-glued-unit {a unit run into its number is refused with the spelling to use} -body {
    list [refusal [case spec_glued_unit.spec]] \
        [variant_refusal {^corner tt .*$} {corner tt      process tt vdd 1.20V temp 27 C}] \
        [variant_refusal {^limit supply_current .*$} {limit supply_current    max 1e2uA}] \
        [variant_refusal {^track_time .*$} {track_time     500nx}]
} -result {{spec_glued_unit.spec:16: 500ns: put a space between the number and its unit (500 ns)} {variant.spec:20: 1.20V: put a space between the number and its unit (1.20 V)} {variant.spec:36: 1e2uA: put a space between the number and its unit (1e2 uA)} {variant.spec:16: 500nx has no unit (give one of s, ms, us, ns, ps)}}

test spec-wrong-unit {a unit of the wrong kind is refused} -body {
    refusal [case spec_wrong_unit.spec]
} -result {spec_wrong_unit.spec:11: 6 V is not a current (give one of A, mA, uA, nA, pA)}

test spec-bad-number {a value that does not parse is refused} -body {
    refusal [case spec_bad_number.spec]
} -result {spec_bad_number.spec:6: 1.3.2 is not a number}

test spec-repeated-limit {a limit given twice is refused} -body {
    refusal [case spec_repeated_limit.spec]
} -result {spec_repeated_limit.spec:33: limit settling is given twice}

test spec-unknown-corner {a limit that names an unknown corner is refused} -body {
    refusal [case spec_unknown_corner.spec]
} -result {spec_unknown_corner.spec:31: limit held_error names corner ss_warm, which is not given}

test spec-corner-vdd {a corner's supply outside the supply range is refused} -body {
    refusal [case spec_corner_vdd.spec]
} -result {spec_corner_vdd.spec:24: corner ff_hot: vdd 1.4 V is outside supply_min to supply_max}

test spec-good-case {the good case is accepted} -body {
    refusal [case spec_good.spec]
} -result accepted

# Each end of each input's range, just inside and just past
# Each end of each input's range, just inside and just past. An inside end that the
# other keys forbid (supply_min above supply) is left out as "-".
set ends {
    supply       {supply         1.2 V}        {- -}                  {{0.8999 V} {1.5001 V}}
    supply_min   {supply_min     1.08 V}       {{0.9 V} -}            {{0.8999 V} {1.5001 V}}
    supply_max   {supply_max     1.32 V}       {- {1.5 V}}            {{0.8999 V} {1.5001 V}}
    temp_min     {temp_min       -40 C}        {{-40 C} -}            {{-40.01 C} {125.01 C}}
    temp_max     {temp_max       125 C}        {- {125 C}}            {{-40.01 C} {125.01 C}}
    unit_current {unit_current   6 uA}         {{1 uA} {8 uA}}        {{0.999 uA} {8.001 uA}}
    units        {units          6}            {- 8}                  {1 9}
    track_time   {track_time     500 ns}       {{50 ns} -}            {{49.9 ns} {10.01 us}}
    period       {period         2 us}         {- {100 us}}           {{99.9 ns} {100.1 us}}
    ratios       {ratios         1 2 3 5}      {- -}                  {{0 1 2} {1 2 9}}
}
foreach {key line inside past} $ends {
    foreach value $inside {
        if {$value eq "-"} {
            continue
        }
        test spec-range-$key-inside-[string map {{ } {}} $value] "$key $value is accepted" -body {
            variant_refusal "^[string map {{ } {\s+}} $line]\$" "$key $value"
        } -result accepted
    }
    foreach value $past {
        if {$value eq "-"} {
            continue
        }
        test spec-range-$key-past-[string map {{ } {}} $value] "$key $value is refused" -body {
            variant_refusal "^[string map {{ } {\s+}} $line]\$" "$key $value"
        } -match glob -result "variant.spec:*: $key * is out of range *"
    }
}

test spec-ratio-units {a ratio that needs more units than there are is refused} -body {
    variant_refusal {^ratios\s+1 2 3 5$} {ratios 1 2 3 5 8}
} -result {variant.spec:13: ratio 8 needs more than the 6 units}

test spec-period {a period no longer than the track time is refused} -body {
    variant_refusal {^period\s+2 us$} {period 500 ns}
} -result {variant.spec:17: period 5e-07 s is not longer than track_time}

test spec-milli {a value in another unit of its kind is converted} -body {
    dict get [spec::read [variant {^supply_max\s+1.32 V$} {supply_max 1320 mV}]] inputs supply_max
} -result 1.32

test spec-limit-order {a limit whose min is not below its max is refused} -body {
    variant_refusal {^limit settling\s+max 50 uV$} {limit settling min 60 uV max 50 uV}
} -result {variant.spec:32: limit settling: min is not below max}

test spec-limit-temp {a limit's temperature past the characterised range is refused} -body {
    variant_refusal {^limit leakage\s+max 2.0 nA\s+temp 125 C$} {limit leakage max 2.0 nA temp 125.5 C}
} -result {variant.spec:29: limit leakage: temp 125.5 C is out of range (-40 C to 125 C)}

test spec-unknown-limit {an unknown limit is refused} -body {
    variant_refusal {^limit settling\s+max 50 uV$} {limit settle max 50 uV}
} -result {variant.spec:32: unknown limit "settle"}

test spec-missing-limit {a missing limit is refused} -body {
    variant_refusal {^limit settling\s+max 50 uV$} {}
} -result {variant.spec: missing limit settling}

test spec-unsafe {commands of Tcl are not there} -body {
    variant_refusal {^units\s+6$} {units [exec true]}
} -result {variant.spec:12: unknown key "exec"}

# Our ratio_p5_cold row against the locked ratio_p5 row, through python3's tomllib.
# The two must share figure, limits, unit and statistic, and the own row's corners
# must be the locked row's.
proc cold_differences {own} {
    set script {
import sys, tomllib
def rows(path):
    with open(path, "rb") as handle:
        return {row["name"]: row for row in tomllib.load(handle).get("spec", [])}
own = rows(sys.argv[1]).get("ratio_p5_cold")
locked = rows(sys.argv[2]).get("ratio_p5")
for name, row in (("own", own), ("locked", locked)):
    if row is None:
        print(name, "none")
        continue
    print(name, row.get("figure", "-"), row.get("min", "-"), row.get("max", "-"), row.get("unit", "-"),
          row.get("statistic", "-"), "{" + " ".join(row.get("corners", [])) + "}", int(row.get("stretch", False)))
}
    set outcome [run python3 -c $script $own [file join $::root signoff frontend.limits.toml]]
    if {[dict get $outcome code] != 0} {
        error "python3 can't read the rows: [dict get $outcome stderr]"
    }
    set rows {}
    foreach line [split [string trim [dict get $outcome stdout]] \n] {
        dict set rows [lindex $line 0] [lrange $line 1 end]
    }
    foreach side {own locked} {
        if {[dict get $rows $side] eq "none"} {
            return [list "no [expr {$side eq "own" ? "ratio_p5_cold" : "locked ratio_p5"}] row"]
        }
    }
    set differences {}
    foreach key {figure min max unit statistic} mine [lrange [dict get $rows own] 0 4] \
            theirs [lrange [dict get $rows locked] 0 4] {
        if {$mine ne $theirs} {
            lappend differences "$key $mine against $theirs"
        }
    }
    foreach corner [lindex [dict get $rows own] 5] {
        if {$corner ni [lindex [dict get $rows locked] 5]} {
            lappend differences "corner $corner is not one of ratio_p5's"
        }
    }
    if {[lindex [dict get $rows own] 5] eq ""} {
        lappend differences "no corners"
    }
    if {[lindex [dict get $rows own] 6]} {
        lappend differences "stretch"
    }
    return $differences
}

# A copy of signoff/frontend.toml with one line of the ratio_p5_cold row replaced
proc cold_variant {pattern replacement} {
    set text [slurp [file join $::root signoff frontend.toml]]
    set start [string first {name = "ratio_p5_cold"} $text]
    set end [string first {[[} $text $start]
    set row [string range $text $start [expr {$end - 1}]]
    if {[regsub -line -- $pattern $row $replacement changed] != 1} {
        error "cold_variant: \"$pattern\" does not match one line of the row"
    }
    set path [file join [scratch] frontend.toml]
    spill $path [string replace $text $start [expr {$end - 1}] $changed]
    return $path
}

test spec-cold-row {ratio_p5_cold has the figure, limits, unit and statistic of the locked ratio_p5 row, at one of its corners} -body {
    cold_differences [file join $root signoff frontend.toml]
} -result {}

test spec-cold-max {a max just past the locked one is seen} -body {
    cold_differences [cold_variant {^max = 0.1$} {max = 0.1001}]
} -result {{max 0.1001 against 0.1}}

test spec-cold-min {a min just inside the locked one is seen} -body {
    cold_differences [cold_variant {^min = -0.1$} {min = -0.0999}]
} -result {{min -0.0999 against -0.1}}

test spec-cold-figure {another figure is seen} -body {
    cold_differences [cold_variant {^figure = .*$} {figure = "ratio.error_p3_pct"}]
} -result {{figure ratio.error_p3_pct against ratio.error_p5_pct}}

test spec-cold-statistic {another statistic is seen} -body {
    cold_differences [cold_variant {^statistic = .*$} {statistic = "mean"}]
} -result {{statistic mean against 3sigma}}

test spec-cold-corner {a corner that the locked row does not name is seen} -body {
    cold_differences [cold_variant {^corners = .*$} {corners = ["ss_cold", "ss_hot"]}]
} -result {{corner ss_hot is not one of ratio_p5's}}

test spec-cold-stretch {the row made stretch is seen} -body {
    cold_differences [cold_variant {^cell = .*$} "cell = \"frontend\"\nstretch = true"]
} -result {stretch}

test spec-cold-missing {a file without the row fails} -body {
    cold_differences [cold_variant {^name = .*$} {name = "ratio_p5_colder"}]
} -result {{no ratio_p5_cold row}}

test spec-cold-garbled {a file that is no TOML fails} -body {
    set path [file join [scratch] frontend.toml]
    spill $path "name = \"ratio_p5_cold\n"
    list [catch {cold_differences $path} message] [string match "python3 can't read the rows: *" $message]
} -result {1 1}

finish
