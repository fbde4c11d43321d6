# Checks as the size summary and report give them

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
package require spec
package require checks

set specification [spec::read [file join $root spec frontend.spec]]

# the sampler's units
set scales {A {1e9 nA} V {1e6 uV} s {1e9 ns}}

# rows of {check corner temp value budget limit unit}
set residue_hot   {settling ss_hot 125 20e-6 30e-6 50e-6 V}
set residue_cold  {settling ss_cold -40 40e-6 {} 50e-6 V}
set leakage_tt    {leakage tt 125 0.1e-9 0.5e-9 2e-9 A}
set leakage_ff    {leakage ff_hot 125 0.3e-9 0.5e-9 2e-9 A}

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
    list [checks::check_row $specification $scales {settling ss_hot 125 30.3e-6 30e-6 50e-6 V}] \
        [checks::check_row $specification $scales {settling ss_hot 125 29.7e-6 30e-6 50e-6 V}]
} -result {{settling {binding row} ss_hot {ss at 125 C, 1.08 V} {30.3 uV} {budget 30 uV (limit 50 uV)} {-0.3 uV (-1.0 %)} {not met}} {settling {binding row} ss_hot {ss at 125 C, 1.08 V} {29.7 uV} {budget 30 uV (limit 50 uV)} {0.3 uV (1.0 %)} met}}

test summary-kinds {a check that stands for a binding or a stretch row says so, and any other is the tool's own budget} -body {
    lmap row {
        {leakage ff_hot 125 0.3e-9 0.5e-9 2e-9 A}
        {track_leakage ff_hot 125 0.3e-9 0.5e-9 2e-9 A}
        {tau ss_hot 125 59e-9 60e-9 {} s}
        {startup ss_cold -40 4e-6 {} 3e-6 A min}
        {supply_current ff_hot 125 85e-6 {} 100e-6 A max}
        {headroom ss_cold -40 0.28 0.25 0.23 V min}
    } {
        lrange [checks::check_row $specification $scales $row] 0 1
    }
} -result {{leakage {binding row}} {track_leakage {stretch row}} {tau budget} {startup {stretch row}} {supply_current {binding row}} {headroom budget}}

test summary-predicted-at {a check taken away from its corner's temperature gives that temperature too} -body {
    list [checks::predicted_at $specification ff_cold 125] [checks::predicted_at $specification ff_hot 125] \
        [checks::predicted_at $specification tt 125] [checks::predicted_at $specification tt 27] \
        [checks::predicted_at $specification all {}]
} -result {{ff at 125 C, 1.32 V (ff_cold is -40 C)} {ff at 125 C, 1.32 V} {tt at 125 C, 1.2 V (tt is 27 C)} {tt at 27 C, 1.2 V} {each part at its worst}}

test summary-columns {a check line has a cell for each column} -body {
    list $checks::columns [llength [checks::check_row $specification $scales $residue_hot]]
} -result {{check kind corner {predicted at} predicted {held to} margin verdict} 8}

# Verdict line. The tau row has 0.2 % left, the startup row 34 % and the settling row 33 %.
set tau_row      {tau ss_hot 125 59.88e-9 60e-9 {} s}
set startup_row  {startup ss_cold -40 4.02e-6 {} 3e-6 A min}

test summary-verdict-least-first {the least margin is named when its row comes first} -body {
    checks::verdict [list $tau_row $residue_hot $startup_row]
} -result {verdict: every check met, least margin tau at ss_hot (0.2 %)}

test summary-verdict-least-last {the least margin is named when its row comes last} -body {
    checks::verdict [list $startup_row $residue_hot $tau_row]
} -result {verdict: every check met, least margin tau at ss_hot (0.2 %)}

test summary-verdict-min-row {a min row's margin is what is left above its bound, in either order} -body {
    set low {startup ss_cold -40 3.3e-6 {} 3e-6 A min}
    list [checks::verdict [list $low $residue_hot]] [checks::verdict [list $residue_hot $low]]
} -result {{verdict: every check met, least margin startup at ss_cold (10 %)} {verdict: every check met, least margin startup at ss_cold (10 %)}}

test summary-verdict-edges {a row just past its bound misses and one just inside is met, for max and min rows} -body {
    list \
        [checks::verdict [list $tau_row {settling ss_hot 125 30.3e-6 30e-6 50e-6 V}]] \
        [checks::verdict [list $tau_row {settling ss_hot 125 29.7e-6 30e-6 50e-6 V}]] \
        [checks::verdict [list {startup ss_cold -40 2.97e-6 {} 3e-6 A min} $residue_hot $tau_row]] \
        [checks::verdict [list {startup ss_cold -40 3.03e-6 {} 3e-6 A min} $residue_hot]] \
        [checks::verdict [list {settling ss_hot 125 30.3e-6 30e-6 50e-6 V} {startup ss_cold -40 2.94e-6 {} 3e-6 A min}]]
} -result {{verdict: 1 of 2 checks not met, least margin settling at ss_hot (-1.0 %)} {verdict: every check met, least margin tau at ss_hot (0.2 %)} {verdict: 1 of 3 checks not met, least margin startup at ss_cold (-1.0 %)} {verdict: every check met, least margin startup at ss_cold (1.0 %)} {verdict: 2 of 2 checks not met, least margin startup at ss_cold (-2.0 %)}}

test summary-verdict-sum {a check over every corner is named without one} -body {
    checks::verdict [list $residue_hot {held_error all {} 95e-6 85e-6 100e-6 V}]
} -result {verdict: 1 of 2 checks not met, least margin held_error (-12 %)}

# Garbled rows fail in the check line and in the verdict alike
set garbled {
    {settling ss_hot 125 twenty 30e-6 50e-6 V}
    {settling ss_hot 125 nan 30e-6 50e-6 V}
    {settling ss_hot 125 20e-6 30e-6 5O V}
    {settling ss_hot 125 20e-6 30e-6 50e-6}
    {settling ss_hot 125 20e-6 30e-6 50e-6 V max extra}
    {settling ss_hot 125 20e-6 {} {} V}
    {settling ss_hot 125 20e-6 30e-6 50e-6 V up}
    {settling {ss hot} 125 20e-6 30e-6 50e-6 V}
    {settling "ss_hot 125}
}

test summary-garbled-check-row {a garbled row fails instead of giving a line} -body {
    lmap row $garbled {
        list [catch {checks::check_row $specification $scales $row} message] $message
    }
} -result [list \
    {1 {check row "settling ss_hot 125 twenty 30e-6 50e-6 V": value "twenty" is not a number}} \
    {1 {check row "settling ss_hot 125 nan 30e-6 50e-6 V": value "nan" is not a number}} \
    {1 {check row "settling ss_hot 125 20e-6 30e-6 5O V": limit "5O" is not a number}} \
    {1 {check row "settling ss_hot 125 20e-6 30e-6 50e-6" does not have 7 or 8 fields}} \
    {1 {check row "settling ss_hot 125 20e-6 30e-6 50e-6 V max extra" does not have 7 or 8 fields}} \
    {1 {check row "settling ss_hot 125 20e-6 {} {} V" has neither budget nor limit}} \
    {1 {check row "settling ss_hot 125 20e-6 30e-6 50e-6 V up": sense "up" is neither max nor min}} \
    {1 {check row "settling {ss hot} 125 20e-6 30e-6 50e-6 V": corner "ss hot" is not a plain name}} \
    {1 {check row "settling "ss_hot 125" does not have 7 or 8 fields}}]

test summary-garbled-verdict {a garbled row among good ones fails the verdict, and so do no rows} -body {
    set results [lmap row $garbled {
        catch {checks::verdict [list $tau_row $row $residue_hot]}
    }]
    list $results [catch {checks::verdict {}} message] $message
} -result {{1 1 1 1 1 1 1 1 1} 1 {no check rows to give a verdict on}}

finish
