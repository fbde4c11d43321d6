# Output of make: the layout's one line, and the spec table after the verdict of make check

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# make in a folder, outside any make that runs the tests
proc make_in {folder args} {
    set here [pwd]
    cd $folder
    try {
        return [run env -u MAKEFLAGS -u MAKELEVEL -u MFLAGS {*}$args]
    } finally {
        cd $here
    }
}

# Scratch copy with what the layout needs and the given sizes file, built without
# sizing (SIZED= as in make views)
proc layout_copy {sizes} {
    set copy [scratch]
    file copy [file join $::root Makefile] [file join $::root layout] [file join $::root lib] $copy
    file mkdir [file join $copy sizes]
    file copy $sizes [file join $copy sizes sampler.tcl]
    return $copy
}

# Scratch copy in which everything but the sign-off is up to date
proc check_copy {} {
    set copy [scratch]
    file copy [file join $::root Makefile] $copy
    set old [expr {[clock seconds] - 100}]
    foreach file {spec/frontend.spec bin/hydragate-sizer bin/write-sizes bin/netlist xschem/xschemrc
            xschem/sampler.sch sizes/sampler.tcl xschem/bias.sch sizes/bias.tcl
            xschem/frontend.sch rtl/dem_sequencer.v
            layout/sampler.tcl layout/draw.tcl layout/bias.tcl layout/extblock.py} {
        file mkdir [file dirname [file join $copy $file]]
        close [open [file join $copy $file] w]
        file mtime [file join $copy $file] $old
    }
    foreach file {build/char/.done build/size/.done build/netlist/sampler.spice build/netlist/bias.spice
            build/netlist/frontend.spice build/rtl/dem_sequencer.so build/gds/sampler.gds build/gds/bias.gds} {
        file mkdir [file dirname [file join $copy $file]]
        close [open [file join $copy $file] w]
    }
    return $copy
}

# make check with stand-ins for signoff and the tests, the build done; its exit code,
# the lines from the verdict on and the error output
proc check_with {status table {failed 0}} {
    set copy [check_copy]
    set standin "sh [case signoff_standin.sh]"
    set tests "sh [case tests_standin.sh]"
    set outcome [make_in $copy env STANDIN_STATUS=$status STANDIN_TABLE=$table STANDIN_VERDICT=VERDICT \
        STANDIN_FAILED=$failed make check TCLSH=$tests SIGNOFF=$standin]
    set lines [split [dict get $outcome stdout] \n]
    set from [lsearch -exact $lines VERDICT]
    regsub -all {Makefile:\d+:} [string trim [dict get $outcome stderr]] Makefile:N: stderr
    return [list [expr {[dict get $outcome code] != 0}] [join [lrange $lines $from end] \n] $stderr]
}

# Folder of links to every command the Makefile asks for, less the ones given
proc path_without {left_out} {
    set folder [scratch]
    foreach command {tclsh parallel patch g++ git python3 id ngspice xschem magic netgen klayout
            verilator iverilog vvp signoff} {
        if {$command in $left_out} {
            continue
        }
        set found [lindex [auto_execok $command] 0]
        if {$found eq ""} {
            return -code error "$command is not on PATH"
        }

        # A pyenv shim needs pyenv on PATH, so python3 is linked to the interpreter itself
        if {$command eq "python3"} {
            set found [exec $found -c {import sys; print(sys.executable)}]
        }
        file link -symbolic [file join $folder $command] $found
    }
    return $folder
}

# make -n clean in a copy with a restricted PATH and an apt-get stand-in that logs
# its arguments; the exit code, the first line of each output and the log
proc packages_with {left_out root {apt_status 0}} {
    set copy [scratch]
    file copy [file join $::root Makefile] $copy
    set log [file join $copy apt.log]
    set apt [file join $copy apt-get]
    spill $apt "#!/bin/sh\necho \"\$*\" >>$log\nexit $apt_status\n"
    file attributes $apt -permissions 0755
    set outcome [make_in $copy env PATH=[path_without $left_out] \
        [lindex [auto_execok make] 0] -n clean APT_GET=$apt AS_ROOT=$root]
    regsub -all {Makefile:\d+:} [string map [list $copy COPY] [dict get $outcome stderr]] Makefile:N: stderr
    set logged [expr {[file exists $log] ? [string trim [slurp $log]] : "no call"}]
    return [list [dict get $outcome code] [lindex [split [dict get $outcome stdout] \n] 0] \
        [lindex [split $stderr \n] 0] [string map [list $apt APT] $logged]]
}

# Copy of the tracked files, as a fresh clone has them
proc source_copy {} {
    set copy [scratch]
    foreach file [split [string trim [exec git -C $::root ls-files]] \n] {
        file mkdir [file dirname [file join $copy $file]]
        file copy [file join $::root $file] [file join $copy $file]
    }
    return $copy
}

set table "| Row | Limit | Worst |\n|---|---|---|\n| leakage | at most 2 | 1.28 |"

# Layout
test build-layout-quiet {the layout prints its size line and nothing else, and Magic's output is in the log} -body {
    set copy [layout_copy [file join $root sizes sampler.tcl]]
    set outcome [make_in $copy make SIZED= build/gds/sampler.gds]
    set log [slurp [file join $copy build layout magic.log]]
    list [dict get $outcome code] \
        [regexp {^sampler: [0-9.]+ x [0-9.]+ um, [0-9]+ um2, [0-9]+ Magic DRC errors\n$} [dict get $outcome stdout]] \
        [dict get $outcome stderr] [string match "*Generating output for cell sampler*" $log] \
        [file exists [file join $copy build gds sampler.gds]]
} -result {0 1 {} 1 1}

test build-layout-failure {a Magic failure prints the log's error lines and leaves no GDS} -body {
    set copy [layout_copy [case sampler_garbled.tcl]]
    set outcome [make_in $copy make SIZED= build/gds/sampler.gds]
    set stderr [string map [list $copy COPY] [dict get $outcome stderr]]
    list [expr {[dict get $outcome code] != 0}] [dict get $outcome stdout] \
        [lrange [split $stderr \n] 0 1] [file exists [file join $copy build gds sampler.gds]]
} -result {1 {} {{magic failed on layout/sampler.tcl, see build/layout/magic.log:} {sampler layout: COPY/sizes/sampler.tcl: the file ends inside the brace opened at line 2}} 0}

# make check
set count "== stand-in\n12 passed, 0 failed\n"
set failing "== stand-in\n12 passed, 2 failed\n"
set check_error {make: *** [Makefile:N: check] Error 1}

test build-check-open {the table follows the verdict, the tests' count closes the output, and a passing signoff passes make check} -body {
    check_with 0 $table
} -result [list 0 "VERDICT\n\n== build/signoff/frontend/spec/table.md\n$table\n$count" {}]

test build-check-fail {the table and the tests follow a failing signoff, and make check fails} -body {
    check_with 1 $table
} -result [list 1 "VERDICT\n\n== build/signoff/frontend/spec/table.md\n$table\n$count" $check_error]

test build-check-no-table {a failing signoff without a table fails make check and says so} -body {
    check_with 1 ""
} -result [list 1 "VERDICT\n$count" "signoff left no build/signoff/frontend/spec/table.md\n$check_error"]

test build-check-passed-no-table {a passing signoff without a table keeps its status, and the missing table is named} -body {
    check_with 0 ""
} -result [list 0 "VERDICT\n$count" "signoff left no build/signoff/frontend/spec/table.md"]

test build-check-tests-fail {failing tests fail make check after a passing signoff} -body {
    check_with 0 $table 2
} -result [list 1 "VERDICT\n\n== build/signoff/frontend/spec/table.md\n$table\n$failing" \
    "make\[1\]: *** \[Makefile:N: test\] Error 1\nmake: *** \[Makefile:N: check\] Error 2"]

# Debian packages
test build-packages-present {nothing is installed when every package is there} -body {
    packages_with {} 0
} -result {0 {rm -rf build} {} {no call}}

test build-packages-install {a missing package is installed as root} -body {
    packages_with parallel 0
} -result {0 {installing Debian packages: parallel} {} {update
install -y parallel}}

test build-packages-not-root {a missing package stops make with the apt-get line when we are not root} -body {
    packages_with {parallel patch} {}
} -result {2 {} {Makefile:N: *** Debian packages missing, run as root: apt-get install -y parallel patch.  Stop.} {no call}}

test build-packages-tcllib {tcllib is missing with its tclsh} -body {
    packages_with tclsh {}
} -result {2 {} {Makefile:N: *** Debian packages missing, run as root: apt-get install -y tcl tcllib.  Stop.} {no call}}

test build-packages-apt-fails {a failing apt-get stops make} -body {
    packages_with parallel 0 100
} -result {2 {installing Debian packages: parallel} {Makefile:N: *** COPY/apt-get install -y parallel failed.  Stop.} update}

# Fresh clone
test build-fresh-runner {the test runner stops with one line on a clone that has not been built} -body {
    set copy [source_copy]
    set outcome [run [info nameofexecutable] [file join $copy tests all.tcl]]
    list [dict get $outcome code] [dict get $outcome stdout] [dict get $outcome stderr]
} -result {1 {all.tcl: no tables in build/char (make test builds it first)
} {}}

test build-fresh-make-test {make test on a fresh clone characterises, sizes and builds before the tests} -body {
    set copy [source_copy]
    set outcome [make_in $copy make -n test]
    set lines [split [string trim [dict get $outcome stdout]] \n]
    set first [lsearch -glob $lines {bin/hydragate-sizer characterise*}]
    list [dict get $outcome code] [expr {$first >= 0}] \
        [expr {[lsearch -glob $lines {bin/hydragate-sizer size*}] > $first}] \
        [expr {[lsearch -glob $lines {*build/netlist/frontend.spice*}] > $first}] \
        [expr {[lsearch -glob $lines {*vlnggen*}] > $first}] [lindex $lines end]
} -result {0 1 1 1 1 {tclsh tests/all.tcl}}

finish
