# The leakage and inject benches on stand-in cells

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# Stand-in run with vdd supplied
# The bench takes vdd from its header, so we put in 1.2 V as signoff does.
proc bench {source figures standin {models {}}} {
    set name [file rootname [file tail $source]]
    set folder [scratch]
    set deck [file join $folder deck.sp]
    set body [lrange [split [slurp $source] \n] 1 end]
    spill $deck [join [list "* $name on [file tail $standin]" {*}$models ".param vdd=1.2" [slurp $standin] {*}$body] \n]
    set here [pwd]
    cd $folder
    try {
        set outcome [run ngspice -b $deck]
    } finally {
        cd $here
    }
    set stdout [dict get $outcome stdout]
    set printed [regexp -all -inline -line "^(?:[join $figures |]) = \\S+" $stdout]
    set complaints [regexp -all -inline -line "^$name: .*" $stdout]
    return [list [dict get $outcome code] $printed $complaints]
}

proc leakage {standin {figures {ileak_na track_na}} {source {}}} {
    if {$source eq ""} {
        set source [file join $::root benches leakage.sp]
    }
    bench $source $figures $standin
}

# Q1 is the kit's typical npn13G2
proc inject {standin {figures {error_uv pullup_on_margin_ns pullup_off_margin_ns}}} {
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerHBT.lib]
    bench [file join $::root benches inject.sp] $figures $standin [list ".lib $models hbt_typ"]
}

# Bench with a planted bug
proc planted {bench patch} {
    file join [patched_copy [case $patch] benches/$bench] benches $bench
}

# Hand values: first.cir draws (vin - 2 V)/1 G plus 1 nS times vout, last.cir vin/1 G plus 1 nS times vout
test leakage-worst-first {the largest magnitude is taken when it comes first and every current is negative} -body {
    leakage [case leakage_first.cir] ileak_na
} -result {0 {{ileak_na = 1.45}} {}}

test leakage-worst-last {the largest magnitude is taken when it comes last} -body {
    leakage [case leakage_last.cir] ileak_na
} -result {0 {{ileak_na = 1.9}} {}}

test leakage-no-cell {a deck without the sampler fails and prints no figure} -body {
    lassign [leakage [case no_sampler.cir]] code figures
    list [expr {$code != 0}] $figures
} -result {1 {}}

test leakage-no-op {a point without an operating point fails and prints no figure} -body {
    lassign [leakage [case leakage_no_op.cir]] code figures complaints
    list [expr {$code != 0}] $figures $complaints
} -result {1 {} {{leakage: no operating point at vin 0.55 V, vout at 0 vdd}}}

# In track both also draw 0.5 nS times sample (0.6 nA), while vout stays at 0 V on their
# hold capacitor: first.cir -0.85 and -0.7 nA, last.cir 1.15 and 1.3 nA
test track-worst-first {the track figure takes the largest magnitude when it comes first} -body {
    leakage [case leakage_first.cir] track_na
} -result {0 {{track_na = 0.85}} {}}

test track-worst-last {the track figure takes the largest magnitude when it comes last} -body {
    leakage [case leakage_last.cir] track_na
} -result {0 {{track_na = 1.3}} {}}

# Hand value: with vout on its capacitor, the whole 1.5 nA leaves through vin
test track-middle {a current into the middle node shows whole in the track figure, to 2 %} -body {
    lassign [leakage [case leakage_middle.cir] track_na] code figures
    list $code [regexp {^track_na = (\S+)$} [lindex $figures 0] -> value] [expr {abs($value / 1.5 - 1) <= 0.02}]
} -result {0 1 1}

test track-cut-short {a track run that breaks down at the second vin fails and prints no figure} -body {
    lassign [leakage [case leakage_no_track.cir]] code figures complaints
    list [expr {$code != 0}] $figures [regexp {^leakage: the track run at vin 0.70 V stopped at } [lindex $complaints 0]]
} -result {1 {} 1}

test track-no-plot {a track run that stores no plot fails and does not reuse the run before it} -body {
    lassign [leakage [case leakage_no_plot.cir]] code figures complaints
    list [expr {$code != 0}] $figures $complaints
} -result {1 {} {{leakage: the track run at vin 0.70 V stopped at 0 s}}}

test track-no-measure {a track measure that finds nothing fails the run and prints no figure} -body {
    lassign [leakage [case leakage_first.cir] {ileak_na track_na} [planted leakage.sp leakage_no_measure.patch]] code figures complaints
    list [expr {$code != 0}] $figures $complaints
} -result {1 {} {{leakage: no track current measured at vin 0.55 V}}}

# The stand-ins hold vout 50 uV above or 30 uV below vin, so the held error is exactly that
test inject-above {a hold node above the Q1 node gives a positive error in uV} -body {
    inject [case inject_above.cir] error_uv
} -result {0 {{error_uv = 50}} {}}

test inject-below {a hold node below the Q1 node gives a negative error in uV} -body {
    inject [case inject_below.cir] error_uv
} -result {0 {{error_uv = -30}} {}}

test inject-cut-short {a run that stops before the held value is read fails and prints no figure} -body {
    lassign [inject [case inject_cut_short.cir]] code figures complaints
    list [expr {$code != 0}] $figures [regexp {^inject: the run stopped at } [lindex $complaints 0]]
} -result {1 {} 1}

test inject-no-cell {a deck without the sampler fails and prints no figure} -body {
    lassign [inject [case no_sampler.cir]] code figures
    list [expr {$code != 0}] $figures
} -result {1 {}}

# Hand timing: sample passes 0.9 vdd (1.08 V) at 3.5009 us rising and at 4.0001 us falling.
# above.cir: pullup_late passes it at 3.5039 and 4.0031 us, gate crosses vin at 3.502 us and vout at 4.001 us.
# below.cir: pullup_late passes it at 3.4999 and 3.9991 us, gate crosses vin at 3.4996 us and vout at 4.0007 us.
# apart.cir: as above.cir, but vout is 0.2 V over vin, so gate falls through it at 4.0008 us.
test on-margin-late {pullup_late falls last and sets a positive on margin} -body {
    inject [case inject_above.cir] pullup_on_margin_ns
} -result {0 {{pullup_on_margin_ns = 2.1}} {}}

test on-margin-sample {sample falls last and sets a negative on margin} -body {
    inject [case inject_below.cir] pullup_on_margin_ns
} -result {0 {{pullup_on_margin_ns = -0.6}} {}}

test off-margin-sample {sample rises first and sets a positive off margin} -body {
    inject [case inject_above.cir] pullup_off_margin_ns
} -result {0 {{pullup_off_margin_ns = 1.1}} {}}

test off-margin-late {pullup_late rises first and sets a negative off margin} -body {
    inject [case inject_below.cir] pullup_off_margin_ns
} -result {0 {{pullup_off_margin_ns = -0.3}} {}}

test margins-apart {the on margin is taken at vout and the off margin at vin} -body {
    inject [case inject_apart.cir] {pullup_on_margin_ns pullup_off_margin_ns}
} -result {0 {{pullup_on_margin_ns = 2.3} {pullup_off_margin_ns = 1.1}} {}}

test inject-no-gate {a cell without a gate net fails and prints no figure} -body {
    lassign [inject [case inject_no_gate.cir]] code figures complaints
    list [expr {$code != 0}] $figures $complaints
} -result {1 {} {{inject: no gate_rise}}}

test inject-no-late {a cell without a pullup_late net fails and prints no figure} -body {
    lassign [inject [case inject_no_late.cir]] code figures complaints
    list [expr {$code != 0}] $figures $complaints
} -result {1 {} {{inject: no late_rise}}}

finish
