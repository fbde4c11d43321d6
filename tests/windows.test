# Averaging windows and figures of the ratio and supply benches on a stand-in frontend

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set library [file join $root build rtl dem_sequencer.so]
if {![file exists $library]} {
    puts "windows.test: no $library (run make first)"
}

# bench on the stand-in, with its first DEM edge moved
proc standin {name first {source {}}} {
    if {$source eq ""} {
        set source [file join $::root benches $name.sp]
    }
    set lines {}
    set moved 0
    foreach line [bench_lines $source] {
        if {[regexp {^\.(cs)?param } $line]} {
            incr moved [regsub {\mtfirst=\S+} $line "tfirst=$first" line]
        }
        lappend lines $line
    }
    if {$moved != 2} {
        error "standin: $moved parameter lines of $name name tfirst"
    }
    simulate "* $name on the stand-in\n.param vdd=1.2\n[slurp [case frontend_standin.cir]]\n[join $lines \n]\n" \
        [dict get {ratio {iu_ua error_p2_pct error_p3_pct error_p5_pct} supply {idd_ua iu_ua}} $name]
}

# Figures against their hand values
proc near {run expected tolerance} {
    set misses {}
    foreach {name value} $expected {
        if {abs([dict get $run $name] - $value) > $tolerance} {
            lappend misses "$name [dict get $run $name] against $value"
        }
    }
    return $misses
}

# Hand values of the stand-in. p = 1 starts on unit 0 (6.00 uA), and DEM leaves only
# the 0.1 % that each further unit takes off. The supply bench's six conversions select
# every unit five times, so idd is 5 times 6.025 uA less 0.4 %, 30.0045 uA. Its unit
# window falls in the third p = 5 edge after the early one, units 2 to 0, 6.003888 uA.
set ratio_hand {iu_ua 6.00 error_p2_pct -0.1 error_p3_pct -0.2 error_p5_pct -0.4}
set supply_hand {idd_ua 30.0045 iu_ua 6.003888}

test windows-ratio {the ratio bench averages the last 100 ns of each conversion and gives the hand figures} -body {
    set run [standin ratio 30u]
    list [window_faults [dict get $run log] [ratio_windows 30e-6]] [near $run $ratio_hand 1e-4]
} -result {{} {}}

# 10.0301234 ms needs nine digits, so $& would move each window by up to 50 ns
test windows-ratio-late {late and off the 100 ns grid, the windows still lie within 1 ns} -body {
    set run [standin ratio 10.0301234m]
    list [window_faults [dict get $run log] [ratio_windows 10.0301234e-3]] [near $run $ratio_hand 1e-4]
} -result {{} {}}

test windows-six-digits {windows handed to meas through $& fail the window check} -body {
    set folder [patched_copy [case ratio_six_digits.patch] benches/ratio.sp]
    set run [standin ratio 10.0301234m [file join $folder benches ratio.sp]]
    set faults [window_faults [dict get $run log] [ratio_windows 10.0301234e-3]]
    regexp {^window \S+ to \S+ s is not an intended one} $faults
} -result 1

test windows-supply {the supply bench averages six conversions and the unit before the first track, and gives the hand figures} -body {
    set run [standin supply 30u]
    list [window_faults [dict get $run log] [supply_windows 30e-6]] [near $run $supply_hand 1e-4]
} -result {{} {}}

# The check itself, on written logs
proc table {rows} {
    set lines [list "Index   number          window_from     window_until" [string repeat - 80]]
    set index 0
    foreach row $rows {
        lappend lines "$index\t[expr {$index + 1}]\t[lindex $row 0]\t[lindex $row 1]\t"
        incr index
    }
    return [join $lines \n]\n
}

set goals {{1.0e-6 2.0e-6} {3.0e-6 4.0e-6}}

test windows-check-edge {0.99 ns off at either end passes, 1.01 ns fails} -body {
    list [window_faults [table {{1.00099e-6 2.0e-6} {3.0e-6 3.99901e-6}}] $goals] \
        [window_faults [table {{1.00101e-6 2.0e-6} {3.0e-6 4.0e-6}}] $goals] \
        [window_faults [table {{1.0e-6 2.0e-6} {3.0e-6 3.99899e-6}}] $goals]
} -result {{} {window 1.00101e-06 to 2e-06 s is not an intended one; no window 1e-06 to 2e-06 s} {window 3e-06 to 3.99899e-06 s is not an intended one; no window 3e-06 to 4e-06 s}}

test windows-check-order {the windows may come in either order} -body {
    window_faults [table {{3.0e-6 4.0e-6} {1.0e-6 2.0e-6}}] $goals
} -result {}

test windows-check-missing {a window that is not printed fails} -body {
    window_faults [table {{1.0e-6 2.0e-6}}] $goals
} -result {no window 3e-06 to 4e-06 s}

test windows-check-meas {a meas window counts as well as the table} -body {
    window_faults "[table $goals]average = 6e-06 from= 1.050000e-06 to= 2.050000e-06\n" $goals
} -result {window 1.05e-06 to 2.05e-06 s is not an intended one}

test windows-check-failed {a log that says failed fails} -body {
    window_faults "[table $goals]Error: measure  average  :  FAILED\n" $goals
} -result {the log says failed: Error: measure  average  :  FAILED}

test windows-check-insertnumber {a log that says insertnumber fails} -body {
    window_faults "[table $goals]insertnumber: fails\n" $goals
} -result {the log says insertnumber: insertnumber: fails}

test windows-check-garbled {a garbled window row fails} -body {
    window_faults [table {{1.0e-6 2.0e-6} {3.0e-6 4.0e-6x}}] $goals
} -result "garbled window line: 1\t2\t3.0e-6\t4.0e-6x\t"

test windows-check-none {a log without windows fails} -body {
    window_faults "iu_ua = 6\n" $goals
} -result {no windows in the log}

finish
