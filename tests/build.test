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

# make check with the stand-in, tests and build done; its exit code, the lines
# from the verdict on and the error output
proc check_with {status table} {
    set copy [check_copy]
    set standin "sh [case signoff_standin.sh]"
    set outcome [make_in $copy env STANDIN_STATUS=$status STANDIN_TABLE=$table STANDIN_VERDICT=VERDICT \
        make check TCLSH=true SIGNOFF=$standin]
    set lines [split [dict get $outcome stdout] \n]
    set from [lsearch -exact $lines VERDICT]
    regsub -all {Makefile:\d+:} [string trim [dict get $outcome stderr]] Makefile:N: stderr
    return [list [expr {[dict get $outcome code] != 0}] [join [lrange $lines $from end] \n] $stderr]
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
test build-check-open {the table follows the verdict, and a passing signoff passes make check} -body {
    check_with 0 $table
} -result [list 0 "VERDICT\n\n== build/signoff/frontend/spec/table.md\n$table\n" {}]

test build-check-fail {the table is printed after a failing signoff, and make check fails} -body {
    check_with 1 $table
} -result [list 1 "VERDICT\n\n== build/signoff/frontend/spec/table.md\n$table\n" {make: *** [Makefile:N: check] Error 1}]

test build-check-no-table {a failing signoff without a table fails make check and says so} -body {
    check_with 1 ""
} -result [list 1 "VERDICT\n" "signoff left no build/signoff/frontend/spec/table.md\nmake: *** \[Makefile:N: check\] Error 1"]

test build-check-passed-no-table {a passing signoff without a table keeps its status, and the missing table is named} -body {
    check_with 0 ""
} -result [list 0 "VERDICT\n" "signoff left no build/signoff/frontend/spec/table.md"]

finish
