# The leakage and inject benches on stand-in cells

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# Run a bench on a stand-in sampler at vdd = 1.2 V, as signoff supplies vdd, and
# return the exit code and the lines that print the figure
proc bench {name figure standin {models {}}} {
    set folder [scratch]
    set deck [file join $folder deck.sp]
    set body [lrange [split [slurp [file join $::root benches $name.sp]] \n] 1 end]
    spill $deck [join [list "* $name on [file tail $standin]" {*}$models ".param vdd=1.2" [slurp $standin] {*}$body] \n]
    set here [pwd]
    cd $folder
    try {
        set outcome [run ngspice -b $deck]
    } finally {
        cd $here
    }
    set figures [regexp -all -inline -line "^$figure = \\S+" [dict get $outcome stdout]]
    return [list [dict get $outcome code] $figures]
}

proc leakage {standin} {
    bench leakage ileak_na $standin
}

# Q1 is the kit's typical npn13G2
proc inject {standin} {
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerHBT.lib]
    bench inject error_uv $standin [list ".lib $models hbt_typ"]
}

# Hand values: first.cir draws (vin - 2 V)/1 G plus 1 nS times vout, last.cir vin/1 G plus 1 nS times vout
test leakage-worst-first {the largest magnitude is taken when it comes first and every current is negative} -body {
    leakage [case leakage_first.cir]
} -result {0 {{ileak_na = 1.45}}}

test leakage-worst-last {the largest magnitude is taken when it comes last} -body {
    leakage [case leakage_last.cir]
} -result {0 {{ileak_na = 1.9}}}

test leakage-no-cell {a deck without the sampler fails and prints no figure} -body {
    lassign [leakage [case no_sampler.cir]] code figures
    list [expr {$code != 0}] $figures
} -result {1 {}}

test leakage-no-op {a point without an operating point fails and prints no figure} -body {
    lassign [leakage [case leakage_no_op.cir]] code figures
    list [expr {$code != 0}] $figures
} -result {1 {}}

# The stand-ins hold vout 50 uV above or 30 uV below vin, so the held error is exactly that
test inject-above {a hold node above the Q1 node gives a positive error in uV} -body {
    inject [case inject_above.cir]
} -result {0 {{error_uv = 50}}}

test inject-below {a hold node below the Q1 node gives a negative error in uV} -body {
    inject [case inject_below.cir]
} -result {0 {{error_uv = -30}}}

test inject-no-cell {a deck without the sampler fails and prints no figure} -body {
    lassign [inject [case no_sampler.cir]] code figures
    list [expr {$code != 0}] $figures
} -result {1 {}}

finish
