# Checks as the size summary and report give them

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
package require spec
package require checks

set specification [spec::read [file join $root spec frontend.spec]]

# the sampler's units
set scales {A {1e9 nA} V {1e6 uV} s {1e9 ns}}

# rows of {check corner temp value budget limit unit}
set residue_hot   {residue ss_hot 125 20e-6 30e-6 50e-6 V}
set residue_cold  {residue ss_cold -40 40e-6 {} 50e-6 V}
set leakage_tt    {hold_leakage tt 125 0.1e-9 0.5e-9 2e-9 A}
set leakage_ff    {hold_leakage ff_hot 125 0.3e-9 0.5e-9 2e-9 A}

test summary-held-to {a tighter budget is named with the limit, otherwise the one that applies} -body {
    list [checks::held_to $scales V 30e-6 50e-6] [checks::held_to $scales V 60e-6 50e-6] [checks::held_to $scales V {} 50e-6] \
        [checks::held_to $scales s 60e-9 {}] [checks::held_to $scales V 50e-6 50e-6]
} -result {{budget 30 uV (limit 50 uV)} {limit 50 uV} {limit 50 uV} {budget 60 ns} {limit 50 uV}}

test summary-applied {the tighter of budget and limit applies} -body {
    lmap value [list [checks::applied 30e-6 50e-6] [checks::applied 60e-6 50e-6] [checks::applied {} 50e-6] \
        [checks::applied 60e-9 {}]] {format %g $value}
} -result {3e-05 5e-05 5e-05 6e-08}

test summary-margin {the margin is taken to what applies, and is negative past it} -body {
    list [checks::margin $scales V 20e-6 30e-6 50e-6] [checks::margin $scales V 40e-6 {} 50e-6] [checks::margin $scales V 31e-6 30e-6 50e-6]
} -result {{10 uV (33 %)} {10 uV (20 %)} {-1 uV (-3.3 %)}}

test summary-where {a check names the process, the simulated temperature and vdd} -body {
    list [checks::where $specification ff_cold 125] [checks::where $specification ss_hot 125] \
        [checks::where $specification tt 27] [checks::where $specification all {}]
} -result {{ff at 125 C, 1.32 V} {ss at 125 C, 1.08 V} {tt at 27 C, 1.2 V} {each part at its worst}}

test summary-typical {the typical corner is found by its process, and a specification without one fails through the model's own command} -body {
    set without $specification
    dict unset without corners tt
    list [checks::typical $specification {error}] [catch {checks::typical $without {error}} message] $message
} -result {tt 1 {the specification has no corner at tt}}

# The residue at ss_hot uses 67 % of its budget and the one at ss_cold 80 % of its limit
test summary-worst-both-orders {the worst row of each check is found in either order} -body {
    list [checks::worst_rows [list $residue_hot $residue_cold $leakage_tt $leakage_ff]] \
        [checks::worst_rows [list $leakage_ff $leakage_tt $residue_cold $residue_hot]]
} -result [list [list $residue_cold $leakage_ff] [list $leakage_ff $residue_cold]]

test summary-excess-both-orders {the worst share of what applies is found in either order} -body {
    list [checks::worst [list $residue_hot $residue_cold]] [checks::worst [list $residue_cold $residue_hot]]
} -result [list [list 0.8 $residue_cold] [list 0.8 $residue_cold]]

test summary-check-row {a row past what applies is not met} -body {
    list [checks::check_row $specification $scales {residue ss_hot 125 30.3e-6 30e-6 50e-6 V}] \
        [checks::check_row $specification $scales {residue ss_hot 125 29.7e-6 30e-6 50e-6 V}]
} -result {{residue ss_hot {ss at 125 C, 1.08 V} {30.3 uV} {budget 30 uV (limit 50 uV)} {-0.3 uV (-1.0 %)} {not met}} {residue ss_hot {ss at 125 C, 1.08 V} {29.7 uV} {budget 30 uV (limit 50 uV)} {0.3 uV (1.0 %)} met}}

finish
