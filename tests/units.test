# Unit source spread: the units bench, the Pelgrom estimate and the pooled samples

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
package require mismatch
package require bias
package require ngspice

set char [file join $root build char]
set sizes_path [file join $root sizes bias.tcl]
set script [file join $root benches units_pelgrom]
set typical {name tt process tt vdd 1.2 temp 27 res typ cap typ hbt typ}

if {![file exists [file join $char .done]]} {
    puts "units.test: no tables in $char (run make first)"
}

proc outcome {script} {
    set code [catch {uplevel 1 $script} result options]
    if {$code} {
        return [list error [lindex [dict get $options -errorcode] 0] $result]
    }
    return [list ok $result]
}

# The outcome of a command in a child interpreter that has the patched copy of
# lib/mismatch sourced
proc in_copy {tree command} {
    set child [interp create]
    try {
        $child eval [list set auto_path $::auto_path]
        $child eval [list source [file join $tree lib mismatch mismatch.tcl]]
        return [outcome [list $child eval $command]]
    } finally {
        interp delete $child
    }
}

proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# gm/Id of a shape at the unit current, from ngspice
proc gm_id {size} {
    dict get [mismatch::gm_over_id $::typical 6e-6 $size [scratch]] gm_id
}

proc unit_estimate {size kit} {
    dict get [mismatch::estimate [gm_id $size] $size $kit] sigma
}

proc kit_case {parameters {models units_kit_models.lib}} {
    mismatch::kit sg13_lv_pmos [case $parameters] [case $models]
}

# The units bench on a stand-in cell, as signoff would run it at tt
proc bench {standin {source {}}} {
    if {$source eq ""} {
        set source [file join $::root benches units.sp]
    }
    set lines [split [slurp $source] \n]
    set deck [join [list "* units bench on [file rootname $standin]" ".param vdd=1.2" \
        [slurp [case $standin]] {*}[lrange $lines 1 end]] \n]
    set folder [scratch]
    ngspice::prepare $folder $deck
    set code [catch {ngspice::run $folder {iu0_ua iu5_ua iu_ua unit_sigma_pct unit_spread_pct}} figures]
    return [list $code $figures [slurp [file join $folder ngspice.log]]]
}

proc pelgrom {args} {
    pelgrom_script $::script {*}$args
}

proc pelgrom_script {script args} {
    set outcome [run tclsh $script {*}$args]
    set figures {}
    foreach {- name value} [regexp -all -inline -line {^(unit_\w+) = (\S+)$} [dict get $outcome stdout]] {
        dict set figures $name $value
    }
    return [list [dict get $outcome code] $figures [string trim [dict get $outcome stderr]]]
}

# Estimate by hand
test units-estimate-hand {gm/Id 10, A_VT 4 mV um and A_beta 0.8 % um on 4 / 2 um, with 4 nm and 3 nm: the parts by hand} -body {
    set parts [mismatch::estimate 10.0 {w 4.0 l 2.0 m 1} {avt_vum 0.004 abeta_um 0.008 dw_m 4e-9 dl_m 3e-9}]
    list [near [dict get $parts threshold] 0.01] [near [dict get $parts mobility] 0.002] \
        [near [dict get $parts width] 0.001] [near [dict get $parts length] 0.0015] \
        [near [dict get $parts sigma] [expr {sqrt(1.0725e-4)}]]
} -result {1 1 1 1 1}

test units-estimate-m {m = 2 of 4 / 1 um gives the threshold and mobility parts of 4 / 2 um} -body {
    set kit {avt_vum 0.004 abeta_um 0.004 dw_m 4e-9 dl_m 2e-9}
    set one [mismatch::estimate 10.0 {w 4.0 l 2.0 m 1} $kit]
    set two [mismatch::estimate 10.0 {w 4.0 l 1.0 m 2} $kit]
    list [near [dict get $two threshold] [dict get $one threshold]] \
        [near [dict get $two mobility] [dict get $one mobility]] [near [dict get $two length] 0.002]
} -result {1 1 1}

test units-estimate-missing {a size without l and a kit without A_VT are refused by name} -body {
    list [outcome {mismatch::estimate 10.0 {w 4.0 m 1} {avt_vum 0.004 abeta_um 0.004 dw_m 4e-9 dl_m 2e-9}}] \
        [outcome {mismatch::estimate 10.0 {w 4.0 l 2.0 m 1} {abeta_um 0.004 dw_m 4e-9 dl_m 2e-9}}]
} -result {{error MISMATCH {the size has no l}} {error MISMATCH {the kit coefficients have no avt_vum}}}

# The kit's coefficients
test units-kit-real {the kit's lv PMOS: 2.2 mV um and 0.33 % um for one device, sqrt(2) times that for a pair} -body {
    set kit [mismatch::kit sg13_lv_pmos]
    list [dict get $kit device_vt_vum] [dict get $kit device_beta_um] [dict get $kit dw_m] [dict get $kit dl_m] \
        [near [dict get $kit avt_vum] [expr {0.0022 * sqrt(2)}]] [near [dict get $kit abeta_um] [expr {0.0033 * sqrt(2)}]]
} -result {0.0022 0.0033 4e-9 2e-9 1 1}

test units-kit-stand-in {the stand-in kit's PMOS values, not its NMOS ones} -body {
    set kit [kit_case units_kit_parameters.lib]
    list [dict get $kit device_vt_vum] [dict get $kit device_beta_um] [dict get $kit dw_m] [dict get $kit dl_m]
} -result {0.003 0.004 4e-9 2e-9}

test units-kit-missing {a kit file without the PMOS threshold parameter fails naming it} -body {
    outcome {kit_case units_kit_no_delvto.lib}
} -match glob -result {error MISMATCH {*/units_kit_no_delvto.lib: no sg13g2_lv_pmos_delvto_mm for sg13_lv_pmos}}

test units-kit-garbled {a garbled kit value fails naming the parameter and the value} -body {
    outcome {kit_case units_kit_garbled.lib}
} -match glob -result {error MISMATCH {*/units_kit_garbled.lib: sg13g2_lv_pmos_factuo_mm is "0.00x4", not a positive number}}

test units-kit-form {a threshold sigma scaled by the area instead of its root is refused} -body {
    outcome {kit_case units_kit_parameters.lib units_kit_models_area.lib}
} -match glob -result {error MISMATCH {*/units_kit_models_area.lib: sg13_lv_pmos applies sg13g2_lv_pmos_delvto_mm in another form than*}}

test units-kit-absent {no kit under PDK_ROOT (nokit), and a missing file, fail naming them} -body {
    set saved [env_save PDK_ROOT]
    set ::env(PDK_ROOT) [file join [scratch] nokit]
    try {
        set absent [outcome {mismatch::kit sg13_lv_pmos}]
    } finally {
        env_restore PDK_ROOT $saved
    }
    list $absent [outcome {mismatch::kit sg13_lv_pmos [file join [scratch] nokit.lib] [case units_kit_models.lib]}]
} -match glob -result {{error MISMATCH {PDK_ROOT (*/nokit) holds no ihp-sg13g2 kit}} {error MISMATCH {*/nokit.lib: no such file}}}

test units-kit-device {a device without mismatch parameters is refused} -body {
    outcome {mismatch::kit sg13_hv_pmos}
} -match glob -result {error MISMATCH {no mismatch parameters known for sg13_hv_pmos *}}

# Sizes
test units-size {Munit's w, l, ng and m from the committed sizes} -body {
    mismatch::unit_size $sizes_path Munit
} -result {w 20.0 l 2.0 m 1 ng 4}

test units-size-missing {sizes without Munit, with Munit's w garbled, or without its m fail naming it} -body {
    list [outcome {mismatch::unit_size [case units_sizes_no_unit.tcl] Munit}] \
        [outcome {mismatch::unit_size [case units_sizes_garbled.tcl] Munit}] \
        [outcome {mismatch::unit_size [case units_sizes_no_m.tcl] Munit}] \
        [outcome {mismatch::unit_size [case nokit.tcl] Munit}]
} -match glob -result {{error MISMATCH {*/units_sizes_no_unit.tcl: no entry Munit}} {error MISMATCH {*/units_sizes_garbled.tcl: Munit: w 2O.0 is not a number}} {error MISMATCH {*/units_sizes_no_m.tcl: Munit: parameters l, ng, w fit no device*}} {error MISMATCH {*/nokit.tcl: no such file}}}

# gm/Id, against the tables
test units-gm-id-tables {gm/Id of the unit at 6 uA and tt lies within 10 % of the characterisation tables at the same Vsg} -body {
    set size [mismatch::unit_size $sizes_path Munit]
    set point [mismatch::gm_over_id $typical 6e-6 $size [scratch]]
    set bias::char $char
    set vsg [dict get $point vsg_v]
    set fingers [expr {int(ceil([dict get $size w] / $bias::finger))}]
    set current [bias::pmos $typical 27 [dict get $size w] [dict get $size l] $vsg $vsg 0]
    set gm [expr {$fingers * [bias::pmos $typical 27 [dict get $size w] [dict get $size l] $vsg $vsg 0 gm_s]}]
    set tables [expr {$gm / $current}]
    list [near [dict get $point id_a] 6e-6 1e-3] [expr {abs([dict get $point gm_id] / $tables - 1) < 0.1}]
} -result {1 1}

test units-gm-id-corner {a corner whose process the kit lacks (nokit) fails with ngspice's complaint} -body {
    outcome {mismatch::gm_over_id [dict replace $typical process nokit] 6e-6 {w 20.0 l 2.0 ng 4 m 1} [scratch]}
} -match glob -result {error MISMATCH {*: ngspice exited with 1: ERROR, library file */cornerMOSlv.lib, section definition mos_nokit not found}}

test units-gm-id-corner-planted {with ngspice's complaint dropped (gm_id_complaint.patch), the message of units-gm-id-corner is not matched} -body {
    set tree [patched_copy [case gm_id_complaint.patch] lib/mismatch/mismatch.tcl]
    set outcome [in_copy $tree [list mismatch::gm_over_id [dict replace $typical process nokit] 6e-6 {w 20.0 l 2.0 ng 4 m 1} [scratch]]]
    list [lrange $outcome 0 1] [string match {*: ngspice exited with 1: ERROR, library file */cornerMOSlv.lib, section definition mos_nokit not found} [lindex $outcome 2]]
} -result {{error MISMATCH} 0}

# Wrong inputs must move the estimate by more than the 1.5 that the bench is held to
test units-estimate-doubled {twice the kit's A_VT gives an estimate more than 1.5 times the right one} -body {
    set size [mismatch::unit_size $sizes_path Munit]
    set kit [mismatch::kit sg13_lv_pmos]
    set right [unit_estimate $size $kit]
    set doubled [unit_estimate $size [dict replace $kit avt_vum [expr {2 * [dict get $kit avt_vum]}]]]
    list [expr {$right > 0.003 && $right < 0.007}] [expr {$doubled / $right > 1.5}]
} -result {1 1}

test units-estimate-swapped {W and L swapped give an estimate outside 1.5 times the right one} -body {
    set size [mismatch::unit_size $sizes_path Munit]
    set kit [mismatch::kit sg13_lv_pmos]
    set right [unit_estimate $size $kit]
    set swapped [unit_estimate [dict replace $size w [dict get $size l] l [dict get $size w]] $kit]
    expr {$swapped / $right > 1.5 || $right / $swapped > 1.5}
} -result 1

# Pooling
test units-pooled {four samples of 0.3 to 0.6 % pool to the root of their mean square, other rows aside} -body {
    set found [mismatch::pooled [case units_values.csv]]
    list [dict keys $found] [dict get $found tt samples] [near [dict get $found tt pooled_pct] [expr {sqrt(0.215)}]] \
        [dict get $found tt least_pct] [dict get $found tt greatest_pct]
} -result {tt 4 1 0.3 0.6}

test units-pooled-descending {samples that fall from 0.6 to 0.3 % give the same least and greatest} -body {
    set found [mismatch::pooled [case units_values_descending.csv]]
    list [dict get $found tt least_pct] [dict get $found tt greatest_pct]
} -result {0.3 0.6}

test units-pooled-planted {with first and last in place of least and greatest (pooled_ends.patch), units-pooled-descending fails} -body {
    set tree [patched_copy [case pooled_ends.patch] lib/mismatch/mismatch.tcl]
    set both {}
    foreach name {units_values.csv units_values_descending.csv} {
        lassign [in_copy $tree [list mismatch::pooled [case $name]]] status found
        lappend both [dict get $found tt least_pct] [dict get $found tt greatest_pct]
    }
    return $both
} -result {0.3 0.6 0.6 0.3}

test units-pooled-corners {samples of two corners in any order are pooled apart} -body {
    set found [mismatch::pooled [case units_values_two_corners.csv]]
    list [lsort [dict keys $found]] [near [dict get $found tt pooled_pct] [expr {sqrt(0.125)}]] \
        [near [dict get $found ss_cold pooled_pct] [expr {sqrt(0.5)}]]
} -result {{ss_cold tt} 1 1}

test units-pooled-broken {a missing file, a short line, a word, a gap, a repeat, no row, a wrong header, a mean and an open quote fail} -body {
    lmap name {nokit.csv units_values_short_line.csv units_values_word.csv units_values_gap.csv units_values_twice.csv
               units_values_no_row.csv units_values_header.csv units_values_mean.csv units_values_open_quote.csv} {
        lassign [outcome {mismatch::pooled [case $name]}] status code message
        list $status [string map [list [case {}]/ {}] $message]
    }
} -result {{error {nokit.csv: no such file}} {error {units_values_short_line.csv line 3: 3 fields, not 5}} {error {units_values_word.csv line 3: unit_sigma_samples value "none" is not a number above 0}} {error {units_values_gap.csv: unit_sigma_samples has no tt sample 3 of 4}} {error {units_values_twice.csv line 4: tt sample 2 is given twice}} {error {units_values_no_row.csv: no unit_sigma_samples values}} {error {units_values_header.csv line 1: expected the header row,where,value,unit,netlist}} {error {units_values_mean.csv line 2: unit_sigma_samples is not per sample ("tt, mean of 30 samples")}} {error {units_values_open_quote.csv line 2: an open quote}}}

# The bench deck
test units-bench-hand {on a stand-in of 6.0 to 6.5 uA the bench prints sigma 2.99333 % and spread 8 % of 6.25 uA} -body {
    lassign [bench units_standin.cir] code figures
    list $code [dict get $figures iu0_ua] [dict get $figures iu5_ua] [dict get $figures iu_ua] \
        [dict get $figures unit_sigma_pct] [dict get $figures unit_spread_pct]
} -result {0 6 6.5 6.25 2.99333 8}

test units-bench-hand-descending {on a stand-in of 6.5 down to 6.0 uA the bench prints the same sigma and spread} -body {
    lassign [bench units_standin_descending.cir] code figures
    list $code [dict get $figures iu0_ua] [dict get $figures iu5_ua] [dict get $figures iu_ua] \
        [dict get $figures unit_sigma_pct] [dict get $figures unit_spread_pct]
} -result {0 6.5 6 6.25 2.99333 8}

test units-bench-planted {with the spread taken as unit 5 less unit 0 (units_spread_ends.patch), units-bench-hand-descending fails} -body {
    set tree [patched_copy [case units_spread_ends.patch] benches/units.sp]
    set source [file join $tree benches units.sp]
    lmap standin {units_standin.cir units_standin_descending.cir} {
        dict get [lindex [bench $standin $source] 1] unit_spread_pct
    }
} -result {8 -8}

test units-bench-failed-op {an operating point that fails stops the run with its unit and prints no figure} -body {
    lassign [bench units_standin_stuck.cir] code message log
    list $code [string match "*ngspice exited with 1: Error: *" $message] [regexp -line {^units: the operating point of unit 3 failed$} $log] \
        [regexp -line {^(iu\d?_ua|unit_\w+) = } $log]
} -result {1 1 1 0}

# The script
test units-script-estimate {without samples the script prints the Pelgrom estimate alone} -body {
    lassign [pelgrom] code figures stderr
    list $code [dict keys $figures] [expr {[dict get $figures unit_pelgrom_pct] > 0.3 && [dict get $figures unit_pelgrom_pct] < 0.7}] $stderr
} -result {0 unit_pelgrom_pct 1 {}}

test units-script-agrees {pooled samples within 1.5 times the estimate pass and print the ratio} -body {
    lassign [pelgrom [case units_values.csv]] code figures stderr
    set ratio [expr {[dict get $figures unit_pooled_pct] / [dict get $figures unit_pelgrom_pct]}]
    list $code [dict keys $figures] [expr {abs([dict get $figures unit_ratio] - $ratio) < 1e-3}] $stderr
} -result {0 {unit_pelgrom_pct unit_pooled_pct unit_ratio} 1 {}}

test units-script-apart {pooled samples under the estimate divided by 1.5 fail} -body {
    lassign [pelgrom [case units_values_low.csv]] code figures stderr
    list $code [expr {[dict get $figures unit_ratio] < 1 / 1.5}] $stderr
} -match glob -result {1 1 {units_pelgrom: the pooled sigma at tt is 0.4* times the Pelgrom estimate, outside a factor of 1.5}}

# Values file of two tt samples at one sigma, in %
proc values_at {sigma} {
    set path [file join [scratch] values.csv]
    spill $path [join [list row,where,value,unit,netlist \
        "unit_sigma_samples,tt sample 1,$sigma,%,schematic" "unit_sigma_samples,tt sample 2,$sigma,%,schematic"] \n]\n
    return $path
}

# Verdicts at ratios just inside and just past 1.5 and 1 / 1.5
proc bounds {script} {
    set estimate [dict get [lindex [pelgrom_script $script] 1] unit_pelgrom_pct]
    lmap ratio {1.49 1.51 0.67 0.66} {
        lassign [pelgrom_script $script [values_at [expr {$ratio * $estimate}]]] code figures stderr
        if {$code == 0} {
            set verdict pass
        } elseif {[string match "units_pelgrom: * outside a factor of 1.5" $stderr]} {
            set verdict outside
        } else {
            set verdict $stderr
        }
    }
}

test units-script-bounds {pooled samples at 1.49 and 0.67 times the estimate pass, at 1.51 and 0.66 times fail} -body {
    bounds $script
} -result {pass outside pass outside}

test units-script-bounds-planted {with the bounds of units_pelgrom_bounds.patch (0.5 and no upper bound), units-script-bounds fails} -body {
    set tree [patched_copy [case units_pelgrom_bounds.patch] benches/units_pelgrom]
    foreach name {lib spec sizes} {
        file link -symbolic [file join $tree $name] [file join $root $name]
    }
    bounds [file join $tree benches units_pelgrom]
} -result {pass pass pass pass}

test units-script-inputs {garbled sizes and a broken values file fail with their messages} -body {
    list [pelgrom --sizes [case units_sizes_garbled.tcl]] [lindex [pelgrom [case units_values_gap.csv]] 2] \
        [pelgrom --instance]
} -match glob -result {{1 {} {units_pelgrom: */units_sizes_garbled.tcl: Munit: w 2O.0 is not a number}} {units_pelgrom: */units_values_gap.csv: unit_sigma_samples has no tt sample 3 of 4} {1 {} {units_pelgrom: --instance needs a value}}}

test units-script-help {--help prints the usage line and exits 0} -body {
    set outcome [run tclsh $script --help]
    list [dict get $outcome code] [lindex [split [dict get $outcome stdout] \n] 0]
} -result {0 {usage: units_pelgrom [--spec FILE] [--sizes FILE] [--instance NAME] [VALUES]}}

finish
