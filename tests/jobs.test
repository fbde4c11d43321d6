# ngspice jobs: failures of a run, progress, and tools that are missing

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
package require jobs

# A job folder from a case deck, expecting the figure middle
proc job {deck {folder {}}} {
    if {$folder eq ""} {
        set folder [file join [scratch] [file rootname $deck]]
    }
    jobs::define $folder [slurp [case $deck]] middle
    return $folder
}

# Run folders through jobs::run and give the error with the scratch path cut
proc failure {args} {
    set folders [lmap deck $args {job $deck}]
    if {![catch {jobs::run $folders -label test} message]} {
        return "ran: $message"
    }
    return [regsub -all {/\S*/(job_[a-z_]+)} $message {\1}]
}

# A folder on PATH with links to the named tools only
proc path_with {args} {
    set folder [scratch]
    foreach tool $args {
        file link -symbolic [file join $folder $tool] [lindex [auto_execok $tool] 0]
    }
    return $folder
}

test jobs-good {a good job gives its figure} -body {
    set folder [job job_good.sp]
    jobs::run [list $folder] -label test
    list [string trim [slurp [file join $folder status]]] [ngspice::run $folder middle]
} -output {test: 1 of 1 jobs done
} -result {ok {middle 0.5}}

test jobs-error-line {an error line in the log fails the run, although ngspice exits 0} -body {
    failure job_error_line.sp
} -result {test: job job_error_line: ngspice says "Error: no such device or model name r9"} -output {test: 1 of 1 jobs done
}

test jobs-missing-vector {a warning that a vector is missing fails the run} -body {
    failure job_warning.sp
} -result {test: job job_warning: ngspice says "Warning from checkvalid: vector nosuchvector is not available or has zero length."} -output {test: 1 of 1 jobs done
}

test jobs-no-dc-path {an operating point that no stepping clears fails the run} -body {
    failure job_no_dc_path.sp
} -result {test: job job_no_dc_path: ngspice says "Warning: Dynamic gmin stepping failed"} -output {test: 1 of 1 jobs done
}

test jobs-exit {a non-zero exit fails the run, although the figure was printed} -body {
    failure job_exit.sp
} -result {test: job job_exit: ngspice exited with 1} -output {test: 1 of 1 jobs done
}

test jobs-no-value {a run that prints no expected figure fails} -body {
    failure job_no_value.sp
} -result {test: job job_no_value: ngspice printed no middle} -output {test: 1 of 1 jobs done
}

test jobs-garbled-value {a figure without a number fails} -body {
    failure job_garbled_value.sp
} -result {test: job job_garbled_value: middle is printed without a number: "middle ="} -output {test: 1 of 1 jobs done
}

test jobs-one-bad-among-good {one failing job fails the whole run and is named} -body {
    set folders [list [job job_good.sp] [job job_exit.sp] [job job_good.sp]]
    catch {jobs::run $folders -label test -jobs 1} message
    regsub -all {/\S*/(job_[a-z_]+)} $message {\1}
} -match glob -output * -result {test: job job_exit: ngspice exited with 1}

test jobs-progress {a progress line comes as jobs finish} -body {
    set folders {}
    for {set index 0} {$index < 3} {incr index} {
        lappend folders [job job_good.sp]
    }
    jobs::run $folders -label test -jobs 2
} -output {test: 1 of 3 jobs done
test: 2 of 3 jobs done
test: 3 of 3 jobs done
} -result 3

test jobs-count {--jobs must be a positive whole number} -body {
    catch {jobs::run [list [job job_good.sp]] -label test -jobs 0} message
    set message
} -result {test: --jobs takes a positive whole number, not "0"}

test jobs-count-values {a --jobs value from 1 up is a count, leading zeros dropped, and anything else is refused} -body {
    lmap value {1 2 08 "" 0 00 -1 +2 1.5 abc " 2"} {
        list [catch {jobs::count $value} result] $result
    }
} -result {{0 1} {0 2} {0 8} {0 {}} {1 {--jobs takes a positive whole number, not "0"}} {1 {--jobs takes a positive whole number, not "00"}} {1 {--jobs takes a positive whole number, not "-1"}} {1 {--jobs takes a positive whole number, not "+2"}} {1 {--jobs takes a positive whole number, not "1.5"}} {1 {--jobs takes a positive whole number, not "abc"}} {1 {--jobs takes a positive whole number, not " 2"}}}

test jobs-not-a-run-folder {a folder that holds other files is never emptied} -body {
    set folder [scratch]
    spill [file join $folder notes.txt] keep
    list [catch {jobs::define $folder [slurp [case job_good.sp]] middle} message] \
        [file exists [file join $folder notes.txt]]
} -result {1 1}

test jobs-stale-data {a job's folder starts empty when it is defined again} -body {
    set folder [job job_good.sp]
    spill [file join $folder sweep.txt] stale
    job job_good.sp $folder
    file exists [file join $folder sweep.txt]
} -result 0

# Missing tools, through the command, with PATH cut down to what is named
set tclsh [info nameofexecutable]
set command [file join $root bin hydragate-sizer]
set specification [file join $root spec frontend.spec]

test jobs-no-ngspice {a missing ngspice fails before any job starts} -body {
    set runs [file join [scratch] runs]
    set outcome [run env PATH=[path_with parallel perl sh] $tclsh $command characterise \
        --devices rppd --corners typ --temps 27 --runs $runs --out [file join [scratch] char] $specification]
    list [dict get $outcome code] [dict get $outcome stderr] [file exists $runs]
} -result {1 {hydragate-sizer: characterise: ngspice is not on PATH, so no job was started
} 0}

test jobs-no-parallel {a missing GNU parallel fails before any job starts} -body {
    set runs [file join [scratch] runs]
    set outcome [run env PATH=[path_with ngspice sh] $tclsh $command characterise \
        --devices rppd --corners typ --temps 27 --runs $runs --out [file join [scratch] char] $specification]
    list [dict get $outcome code] [dict get $outcome stderr] [file exists $runs]
} -result {1 {hydragate-sizer: characterise: GNU parallel is not on PATH, so no job was started
} 0}

finish
