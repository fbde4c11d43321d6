# The DEM sequencer's testbench on the RTL and on copies with planted bugs

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set bench [file join $root tests rtl dem_sequencer_tb.v]
set rtl [file join $root rtl dem_sequencer.v]

# Only a last line that is exactly the PASS line passes. Anything else that is not the
# FAIL line counts as no verdict.
proc verdict {output} {
    set last [lindex [split [string trimright $output \n] \n] end]
    if {$last eq "dem_sequencer_tb: PASS"} {
        return pass
    }
    if {[regexp {^dem_sequencer_tb: FAIL \((\d+) errors\)$} $last -> count]} {
        return [list fail $count]
    }
    return {no verdict}
}

# Testbench compiled with an RTL file and run in a fresh folder. Gives the verdict and
# the lines of the failed checks.
proc simulate {rtl} {
    set folder [scratch]
    set program [file join $folder dem_sequencer_tb]
    set compile [run iverilog -g2012 -o $program $::bench $rtl]
    if {[dict get $compile code] != 0} {
        return [list {compile error} [string trim [dict get $compile stderr]]]
    }

    set here [pwd]
    cd $folder
    try {
        set outcome [run vvp -n $program]
    } finally {
        cd $here
    }

    set stdout [dict get $outcome stdout]
    set failures [lrange [regexp -all -inline -line {^dem_sequencer_tb: .*$} $stdout] 0 end-1]
    if {[dict get $outcome code] != 0} {
        return [list "vvp exited with [dict get $outcome code]" $failures]
    }
    return [list [verdict $stdout] $failures]
}

# Copy of the RTL in a scratch tree, patched with a patch under tests
proc planted {patch} {
    file join [patched_copy [file join $::root tests $patch] rtl/dem_sequencer.v] rtl dem_sequencer.v
}

# The RTL
test sequencer-clean {the RTL passes every check of the testbench} -body {
    simulate $rtl
} -result {pass {}}

# Planted bugs
test sequencer-stuck {counters that never advance (stuck_sequencer) fail, with one line a failed check} -body {
    lassign [simulate [planted faults/stuck_sequencer.patch]] verdict failures
    list [lindex $verdict 0] [expr {[lindex $verdict 1] == [llength $failures]}] \
        [lsearch -all -inline $failures {*interleaved p = 1: unit*}]
} -result {fail 1 {{dem_sequencer_tb: interleaved p = 1: unit 0 selected 6 times, not 1} {dem_sequencer_tb: interleaved p = 1: unit 1 selected 0 times, not 1} {dem_sequencer_tb: interleaved p = 1: unit 2 selected 0 times, not 1} {dem_sequencer_tb: interleaved p = 1: unit 3 selected 0 times, not 1} {dem_sequencer_tb: interleaved p = 1: unit 4 selected 0 times, not 1} {dem_sequencer_tb: interleaved p = 1: unit 5 selected 0 times, not 1}}}

test sequencer-shared-counter {one counter for all p fails, and p = 1 in the 1, 2, 3, 5 cycle lands only on units 0, 2 and 4} -body {
    lassign [simulate [planted cases/shared_counter.patch]] verdict failures
    list [lindex $verdict 0] [expr {[lindex $verdict 1] == [llength $failures]}] \
        [lsearch -all -inline $failures {*interleaved p = 1: unit*}]
} -result {fail 1 {{dem_sequencer_tb: interleaved p = 1: unit 0 selected 2 times, not 1} {dem_sequencer_tb: interleaved p = 1: unit 1 selected 0 times, not 1} {dem_sequencer_tb: interleaved p = 1: unit 2 selected 2 times, not 1} {dem_sequencer_tb: interleaved p = 1: unit 3 selected 0 times, not 1} {dem_sequencer_tb: interleaved p = 1: unit 4 selected 2 times, not 1} {dem_sequencer_tb: interleaved p = 1: unit 5 selected 0 times, not 1}}}

test sequencer-compile-error {an RTL copy cut before endmodule is a compile error, not a pass} -body {
    set copy [file join [scratch] dem_sequencer.v]
    spill $copy [regsub {endmodule\s*$} [slurp $rtl] {}]
    lindex [simulate $copy] 0
} -result {compile error}

test sequencer-no-iverilog {without iverilog on PATH the run fails naming it} -body {
    set saved [env_save PATH]
    set ::env(PATH) [scratch]
    try {
        catch {simulate $rtl} message
    } finally {
        env_restore PATH $saved
    }
    string match {can't run iverilog: *} $message
} -result 1

# Reading the output
test sequencer-reading-garbled {output without the PASS line as its last line has no verdict} -body {
    lmap output [list \
        "" \
        "dem_sequencer_tb: held p = 2: unit 3 selected 1 times, not 2\n" \
        "dem_sequencer_tb: PAS\n" \
        "dem_sequencer_tb: PASS (0 errors)\n" \
        "dem_sequencer_tb: PASS\nVCD warning: the run stopped early\n" \
        " dem_sequencer_tb: PASS\n"] {
        verdict $output
    }
} -result {{no verdict} {no verdict} {no verdict} {no verdict} {no verdict} {no verdict}}

test sequencer-reading-fail {the FAIL line fails with its count, even after a PASS line} -body {
    list [verdict "dem_sequencer_tb: bad p p = 4: bad_p is 0, not 1\ndem_sequencer_tb: FAIL (1 errors)\n"] \
        [verdict "dem_sequencer_tb: PASS\ndem_sequencer_tb: FAIL (3 errors)"] \
        [verdict "dem_sequencer_tb: PASS\n"]
} -result {{fail 1} {fail 3} pass}

finish
