# Characterisation tables against direct ngspice runs and hand calculations

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
package require ngspice
package require table

set command [file join $root bin hydragate-sizer]
set specification [file join $root spec frontend.spec]
set char [file join [scratch] char]
set runs [file join [scratch] runs]

# The slices that the checks below read, in three runs of the command
proc characterise {args} {
    run [info nameofexecutable] $::command characterise --out $::char --runs $::runs {*}$args $::specification
}
set outcomes [list \
    [characterise --devices sg13_lv_nmos --corners ff,ss,tt --temps 27,125 --lengths 0.13,1] \
    [characterise --devices sg13_lv_pmos,sg13_hv_nmos --corners tt,ff --temps 27,125 --lengths 0.13,0.45] \
    [characterise --devices npn13G2,rppd,cap_cmim --corners typ --temps 27]]

# Figures of a direct deck, run in a scratch folder
proc direct {deck expect} {
    set folder [file join [scratch] direct]
    ngspice::prepare $folder $deck
    return [ngspice::run $folder $expect]
}

proc models {name} {
    return [file join [ngspice::models] $name]
}

proc close_within {value reference tolerance} {
    set error [expr {abs($value / $reference - 1.0)}]
    if {$error <= $tolerance} {
        return ok
    }
    return "off by [format %.1f [expr {100 * $error}]] %: $value against $reference"
}

proc mos {device table column args} {
    return [table::value [file join $::char $device $table] $column $args]
}

test characterise-runs {the three runs of the command end well} -body {
    lmap outcome $outcomes {list [dict get $outcome code] [dict get $outcome stderr]}
} -result {{0 {}} {0 {}} {0 {}}}

test characterise-headers {every table starts with the generator, the kit and the sweep} -body {
    set paths [glob -directory $char */*/tt_t27_l0.13.csv */*/typ_t27.csv]
    set odd {}
    foreach path $paths {
        set channel [open $path]
        set line [gets $channel]
        close $channel
        if {![regexp {^# hydragate-sizer characterise, ihp-sg13g2 \S+ \S+: .* over .*$} $line]} {
            lappend odd $path
        }
    }
    list [llength $paths] $odd
} -result {9 {}}

# Second simulations: one device, one operating point
foreach width {0.15 0.2} {
    test characterise-off-current-$width "off current at w $width um, ff, 125 C, vgs 0, vds 0.7 V, against a direct operating point" -body {
        set figures [direct [join [list "* off current" \
            ".lib [models cornerMOSlv.lib] mos_ff" ".temp 125" \
            "xm d 0 0 0 sg13_lv_nmos w=${width}u l=0.13u ng=1 m=1" "vd d 0 0.7" \
            ".control" "op" "let id = -i(vd)" {echo "id = $&id"} ".endc" ".end"] \n] id]
        set direct [dict get $figures id]
        list [close_within [mos sg13_lv_nmos iv id_a corner ff temp_c 125 l_um 0.13 w_um $width vsb_v 0 vds_v 0.7 vgs_v 0] $direct 0.02] \
            [close_within [mos sg13_lv_nmos off id_a corner ff temp_c 125 l_um 0.13 w_um $width vsb_v 0 vds_v 0.7] $direct 0.02]
    } -result {ok ok}
}

# The chord over 1 mV stands in for the small-signal resistance of the table
test characterise-on-resistance {on-resistance at w 0.2 um, ss, 125 C, vgs 1.07 V with the source at 0.6 V, against a direct operating point} -body {
    set figures [direct [join [list "* on-resistance" \
        ".lib [models cornerMOSlv.lib] mos_ss" ".temp 125" \
        "xm d g s 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1" \
        "vs s 0 0.6" "vd d 0 0.601" "vg g 0 1.67" \
        ".control" "op" "let ron = 0.001 / (-i(vd))" {echo "ron = $&ron"} ".endc" ".end"] \n] ron]
    close_within [mos sg13_lv_nmos ron ron_ohm corner ss temp_c 125 l_um 0.13 w_um 0.2 vsb_v 0.6 vgs_v 1.07] \
        [dict get $figures ron] 0.02
} -result ok

test characterise-pmos {a pmos table point against the pmos driven the right way up} -body {
    set figures [direct [join [list "* pmos" \
        ".lib [models cornerMOSlv.lib] mos_tt" ".temp 27" \
        "xm d g s s sg13_lv_pmos w=1u l=0.13u ng=1 m=1" \
        "vs s 0 1.2" "vg g 0 0.4" "vd d 0 0.6" \
        ".control" "op" "let id = i(vd)" {echo "id = $&id"} ".endc" ".end"] \n] id]
    close_within [mos sg13_lv_pmos iv id_a corner tt temp_c 27 l_um 0.13 w_um 1 vsb_v 0 vds_v 0.6 vgs_v 0.8] \
        [dict get $figures id] 0.02
} -result ok

test characterise-hv-off {the thick-oxide nmos off current at ff, 125 C against a direct operating point} -body {
    set figures [direct [join [list "* hv off current" \
        ".lib [models cornerMOShv.lib] mos_ff" ".temp 125" \
        "xm d 0 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1" "vd d 0 0.7" \
        ".control" "op" "let id = -i(vd)" {echo "id = $&id"} ".endc" ".end"] \n] id]
    close_within [mos sg13_hv_nmos off id_a corner ff temp_c 125 l_um 0.45 w_um 0.3 vsb_v 0 vds_v 0.7] \
        [dict get $figures id] 0.02
} -result ok

test characterise-gate-capacitance {cgg at w 1 um, l 1 um, tt, 27 C, vgs 1 V against the gate current of an ac run} -body {
    set figures [direct [join [list "* gate capacitance" \
        ".lib [models cornerMOSlv.lib] mos_tt" ".temp 27" \
        "xm 0 g 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1" "vg g 0 dc 1 ac 1" \
        ".control" "ac lin 1 1e6 1e6" "let cgg = -imag(i(vg)) / (2 * pi * 1e6)" {echo "cgg = $&cgg"} \
        ".endc" ".end"] \n] cgg]
    close_within [mos sg13_lv_nmos iv cgg_f corner tt temp_c 27 l_um 1 w_um 1 vsb_v 0 vds_v 0 vgs_v 1] \
        [dict get $figures cgg] 0.02
} -result ok

# With the channel off, the drain's ac current is its junction plus the gate overlap
test characterise-junction-capacitance {cjd plus cgd at w 1 um, ss, 125 C, vgs -0.8 V, vds 0.55 V against the drain current of an ac run} -body {
    set figures [direct [join [list "* drain capacitance" \
        ".lib [models cornerMOSlv.lib] mos_ss" ".temp 125" \
        "xm d g 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1" "vg g 0 -0.8" "vd d 0 dc 0.55 ac 1" \
        ".control" "ac lin 1 1e6 1e6" "let cdd = -imag(i(vd)) / (2 * pi * 1e6)" {echo "cdd = $&cdd"} \
        ".endc" ".end"] \n] cdd]
    set point {corner ss temp_c 125 l_um 0.13 w_um 1 vsb_v 0 vds_v 0.55 vgs_v -0.8}
    close_within [expr {[mos sg13_lv_nmos iv cjd_f {*}$point] + [mos sg13_lv_nmos iv cgd_f {*}$point]}] \
        [dict get $figures cdd] 0.05
} -result ok

# Small-signal columns against differences of direct operating points 5 mV apart
test characterise-conductances {gm, gds and gmb at w 1 um, tt, 27 C, vgs 0.8 V, vds 0.7 V, vsb 0.3 V against differences of direct operating points} -body {
    set lines [list "* conductances" ".lib [models cornerMOSlv.lib] mos_tt" ".temp 27"]
    set names {base gate drain bulk}
    set steps {{0 0 0} {0.005 0 0} {0 0.005 0} {0 0 0.005}}
    foreach name $names step $steps {
        lassign $step gate drain bulk
        lappend lines "xm$name d$name g$name 0 b$name sg13_lv_nmos w=1u l=0.13u ng=1 m=1" \
            "vd$name d$name 0 [expr {0.7 + $drain}]" "vg$name g$name 0 [expr {0.8 + $gate}]" \
            "vb$name b$name 0 [expr {-0.3 + $bulk}]"
    }
    lappend lines ".control" "op"
    foreach name $names {
        lappend lines "let id$name = -i(vd$name)" "echo \"id$name = \$&id$name\""
    }
    lappend lines ".endc" ".end"
    set figures [direct [join $lines \n] [lmap name $names {string cat id $name}]]
    set point {corner tt temp_c 27 l_um 0.13 w_um 1 vsb_v 0.3 vds_v 0.7 vgs_v 0.8}
    set base [dict get $figures idbase]
    list [close_within [mos sg13_lv_nmos iv gm_s {*}$point] [expr {([dict get $figures idgate] - $base) / 0.005}] 0.03] \
        [close_within [mos sg13_lv_nmos iv gds_s {*}$point] [expr {([dict get $figures iddrain] - $base) / 0.005}] 0.03] \
        [close_within [mos sg13_lv_nmos iv gmb_s {*}$point] [expr {([dict get $figures idbulk] - $base) / 0.005}] 0.03]
} -result {ok ok ok}

test characterise-terminal-currents {gate, source and bulk currents at w 1 um, ff, 125 C, vgs 0, vds 0.7 V, vsb 0.3 V against a direct operating point} -body {
    set figures [direct [join [list "* terminal currents" \
        ".lib [models cornerMOSlv.lib] mos_ff" ".temp 125" \
        "xm d g s b sg13_lv_nmos w=1u l=0.13u ng=1 m=1" \
        "vd d 0 0.7" "vg g 0 0" "vs s 0 0" "vb b 0 -0.3" \
        ".control" "op" "let ig = -i(vg)" "let is = -i(vs)" "let ib = -i(vb)" \
        {echo "ig = $&ig"} {echo "is = $&is"} {echo "ib = $&ib"} ".endc" ".end"] \n] {ig is ib}]
    set point {corner ff temp_c 125 l_um 0.13 w_um 1 vsb_v 0.3 vds_v 0.7}
    lmap column {ig_a is_a ib_a} name {ig is ib} {
        close_within [mos sg13_lv_nmos off $column {*}$point] [dict get $figures $name] 0.02
    }
} -result {ok ok ok}

# With one terminal driven, the gate current gives the gate's capacitance to that terminal
test characterise-gate-transcapacitance {cgs, cgd and cgb at w 1 um, l 1 um, tt, 27 C, vgs 0.8 V, vds 0.7 V against gate currents of an ac run} -body {
    set lines [list "* gate to each terminal" ".lib [models cornerMOSlv.lib] mos_tt" ".temp 27"]
    foreach name {s d b} {
        lappend lines "xm$name d$name g$name s$name b$name sg13_lv_nmos w=1u l=1u ng=1 m=1" \
            "vg$name g$name 0 0.8" \
            "vs$name s$name 0 dc 0 [expr {$name eq "s" ? "ac 1" : ""}]" \
            "vd$name d$name 0 dc 0.7 [expr {$name eq "d" ? "ac 1" : ""}]" \
            "vb$name b$name 0 dc 0 [expr {$name eq "b" ? "ac 1" : ""}]"
    }
    lappend lines ".control" "ac lin 1 1e6 1e6"
    foreach name {s d b} {
        lappend lines "let cg$name = imag(i(vg$name)) / (2 * pi * 1e6)" "echo \"cg$name = \$&cg$name\""
    }
    lappend lines ".endc" ".end"
    set figures [direct [join $lines \n] {cgs cgd cgb}]
    set point {corner tt temp_c 27 l_um 1 w_um 1 vsb_v 0 vds_v 0.7 vgs_v 0.8}
    lmap column {cgs_f cgd_f cgb_f} name {cgs cgd cgb} {
        close_within [mos sg13_lv_nmos iv $column {*}$point] [dict get $figures $name] 0.03
    }
} -result {ok ok ok}

# The diode's collector carries 6 uA less its base current, a shift of a few uV in vbe
test characterise-vbe {npn13G2 vbe and base current at 6 uA, typ, 27 C against a diode fed with that current} -body {
    set figures [direct [join [list "* vbe" \
        ".lib [models cornerHBT.lib] hbt_typ" ".temp 27" \
        "i1 0 c dc 6u" "vb c b 0" "xq c b 0 0 npn13G2 Nx=1" \
        ".control" "op" "let vbe = v(c)" "let ib = i(vb)" {echo "vbe = $&vbe"} {echo "ib = $&ib"} \
        ".endc" ".end"] \n] {vbe ib}]
    set point {corner typ temp_c 27 nx 1 ic_a 6e-6}
    set table [table::value [file join $char npn13G2 vbe] vbe_v $point]
    list [expr {abs($table - [dict get $figures vbe]) < 0.5e-3 ? "ok" : "$table against [dict get $figures vbe]"}] \
        [close_within [table::value [file join $char npn13G2 vbe] ib_a $point] [dict get $figures ib] 0.02]
} -result {ok ok}

# Hand calculations
test characterise-hand-on-resistance {on-resistance at w 1 um, l 1 um, tt, 27 C, vgs 0.8 V against 1/(uCox (W/L)(vgs - vth)), uCox from gm at vds 50 mV} -body {
    set point {corner tt temp_c 27 l_um 1 w_um 1 vsb_v 0}
    set gm [mos sg13_lv_nmos iv gm_s {*}$point vds_v 0.05 vgs_v 0.8]
    set threshold [mos sg13_lv_nmos iv vth_v {*}$point vds_v 0.05 vgs_v 0.8]
    set mobility [expr {$gm / 0.05}]
    close_within [mos sg13_lv_nmos ron ron_ohm {*}$point vgs_v 0.8] \
        [expr {1.0 / ($mobility * (0.8 - $threshold))}] 0.3
} -result ok

# n from the weak-inversion slope at vgs 0, where gm = Id / (n kT/q)
test characterise-hand-vdsat {vdsat at w 1 um, l 1 um, tt, 27 C, vgs 0.8 V against (vgs - vth)/n, n from the same table} -body {
    set point {corner tt temp_c 27 l_um 1 w_um 1 vsb_v 0 vds_v 0.7}
    set thermal [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    set slope [expr {[mos sg13_lv_nmos iv id_a {*}$point vgs_v 0] / ([mos sg13_lv_nmos iv gm_s {*}$point vgs_v 0] * $thermal)}]
    set threshold [mos sg13_lv_nmos iv vth_v {*}$point vgs_v 0.8]
    close_within [mos sg13_lv_nmos iv vdsat_v {*}$point vgs_v 0.8] [expr {(0.8 - $threshold) / $slope}] 0.3
} -result ok

test characterise-hand-vbe-ratio {vbe of Nx 1 less Nx 8 at 6 uA, 27 C, against kT/q ln 8} -body {
    set folder [file join $char npn13G2 vbe]
    set difference [expr {[table::value $folder vbe_v {corner typ temp_c 27 nx 1 ic_a 6e-6}]
        - [table::value $folder vbe_v {corner typ temp_c 27 nx 8 ic_a 6e-6}]}]
    close_within $difference [expr {1.380649e-23 * 300.15 / 1.602176634e-19 * log(8)}] 0.05
} -result ok

test characterise-hand-rppd {rppd at w 2 um, l 50 um, typ, 27 C against 260 ohm a square} -body {
    close_within [table::value [file join $char rppd r] r_ohm {corner typ temp_c 27 w_um 2 l_um 50}] \
        [expr {260.0 * 50 / 2}] 0.05
} -result ok

test characterise-hand-cmim {cap_cmim of 30 um by 30 um at typ against 1.5 fF a square micrometre} -body {
    close_within [table::value [file join $char cap_cmim c] c_f {corner typ temp_c 27 w_um 30 l_um 30}] \
        [expr {1.5e-15 * 30 * 30}] 0.03
} -result ok

# The decks run at the temperature they name
test characterise-hot {the off current at 125 C is far above the one at 27 C} -body {
    set point {corner ff l_um 0.13 w_um 0.2 vsb_v 0 vds_v 0.7}
    set ratio [expr {[mos sg13_lv_nmos off id_a {*}$point temp_c 125] / [mos sg13_lv_nmos off id_a {*}$point temp_c 27]}]
    expr {$ratio > 10 ? "hot" : "ratio $ratio"}
} -result hot

# The command itself
test characterise-help {help lists the commands and exits 0} -body {
    set outcome [run [info nameofexecutable] $command --help]
    list [dict get $outcome code] [regexp {characterise SPEC} [dict get $outcome stdout]]
} -result {0 1}

test characterise-unknown-command {an unknown command fails} -body {
    set outcome [run [info nameofexecutable] $command size-everything]
    list [dict get $outcome code] [dict get $outcome stderr]
} -result {1 {hydragate-sizer: unknown command "size-everything" (see hydragate-sizer help)
}}

test characterise-bad-spec {a refused specification stops the command with the reader's message} -body {
    set outcome [run [info nameofexecutable] $command characterise [case spec_missing_key.spec]]
    list [dict get $outcome code] [string map [list $cases/ {}] [dict get $outcome stderr]]
} -result {1 {hydragate-sizer: spec_missing_key.spec: missing key units
}}

test characterise-unknown-device {an unknown device stops the command} -body {
    set outcome [run [info nameofexecutable] $command characterise --devices nokit_nmos --runs [scratch] $specification]
    list [dict get $outcome code] [dict get $outcome stderr]
} -match glob -result {1 {hydragate-sizer: unknown device "nokit_nmos" (characterise knows *)
}}

test characterise-off-grid-length {a length off the grid stops the command} -body {
    set outcome [run [info nameofexecutable] $command characterise --devices sg13_lv_nmos --lengths 0.14 --runs [scratch] $specification]
    list [dict get $outcome code] [dict get $outcome stderr]
} -result {1 {hydragate-sizer: length "0.14" is on no chosen MOS grid (sg13_lv_nmos: 0.13, 0.18, 0.25, 0.5, 1, 2, 5 um)
}}

test characterise-options-after {options after the specification are read as options} -body {
    set outcome [run [info nameofexecutable] $command characterise $specification --devices nokit_nmos --runs [scratch]]
    list [dict get $outcome code] [dict get $outcome stderr]
} -match glob -result {1 {hydragate-sizer: unknown device "nokit_nmos" (characterise knows *)
}}

test characterise-no-kit {an unset PDK_ROOT stops the command with one line} -body {
    set outcome [run env -u PDK_ROOT [info nameofexecutable] $command characterise --runs [scratch] $specification]
    list [dict get $outcome code] [dict get $outcome stderr]
} -result {1 {hydragate-sizer: PDK_ROOT is not set, and the ihp-sg13g2 models live under it
}}

# A run into a fresh folder, with what it left there
proc characterise_into {args} {
    set folder [scratch]
    set outcome [run [info nameofexecutable] $::command characterise --runs [file join $folder runs] \
        --out [file join $folder char] {*}$args $::specification]
    return [list [dict get $outcome code] [string trim [dict get $outcome stderr]] \
        [lsort [glob -nocomplain -tails -directory $folder *]]]
}

test characterise-jobs-refused {a --jobs that is not a positive whole number fails on one line, and nothing is written} -body {
    lmap jobs {abc 0 -1 1.5} {
        characterise_into --jobs $jobs
    }
} -result {{1 {hydragate-sizer: --jobs takes a positive whole number, not "abc"} {}} {1 {hydragate-sizer: --jobs takes a positive whole number, not "0"} {}} {1 {hydragate-sizer: --jobs takes a positive whole number, not "-1"} {}} {1 {hydragate-sizer: --jobs takes a positive whole number, not "1.5"} {}}}

test characterise-jobs-one {--jobs 1 runs, on a selection of one job} -body {
    lassign [characterise_into --jobs 1 --devices cap_cmim --corners typ --temps 27] code message written
    list $code $message $written
} -result {0 {} {char runs}}

test characterise-out-file {an --out or --runs that is a file fails on one line, and no run folder is written} -body {
    lmap option {--out --runs} {
        set folder [scratch]
        spill [file join $folder taken] ""
        set other [expr {$option eq "--out" ? "--runs" : "--out"}]
        set outcome [run [info nameofexecutable] $command characterise $option [file join $folder taken] \
            $other [file join $folder other] --jobs 1 $specification]
        list [dict get $outcome code] [string map [list $folder/ {}] [string trim [dict get $outcome stderr]]] \
            [lsort [glob -nocomplain -tails -directory $folder *]]
    }
} -result {{1 {hydragate-sizer: taken: not a folder} taken} {1 {hydragate-sizer: taken: not a folder} taken}}

finish
