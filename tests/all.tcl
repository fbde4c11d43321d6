# Runs every tests/*.test in its own tclsh and adds up the counts

set folder [file dirname [file normalize [info script]]]
source [file join $folder kit.tcl]
needs_kit

# Build outputs that the tests read
set root [file dirname $folder]
foreach {needed what} {
    build/char/.done {tables in build/char}
    build/netlist/sampler.spice build/netlist/sampler.spice
    build/netlist/bias.spice build/netlist/bias.spice
    build/netlist/frontend.spice build/netlist/frontend.spice
    build/rtl/dem_sequencer.so build/rtl/dem_sequencer.so
} {
    if {![file exists [file join $root $needed]]} {
        puts "all.tcl: no $what (make test builds it first)"
        exit 1
    }
}

set passed 0
set failed 0

foreach file [lsort [glob -directory $folder *.test]] {
    set name [file tail $file]
    puts "== $name"
    flush stdout
    catch {exec [info nameofexecutable] $file << "" 2>@1} output
    puts $output

    # A file that dies before its summary counts as one failure
    if {![regexp -line "^$name:\\s+Total\\s+(\\d+)\\s+Passed\\s+(\\d+)\\s+Skipped\\s+(\\d+)\\s+Failed\\s+(\\d+)" \
            $output -> total file_passed skipped file_failed]} {
        puts "$name: no summary, counted as one failure"
        incr failed
        continue
    }

    # Skipped tests are failures here, because a check that could not run has not passed
    incr passed $file_passed
    incr failed [expr {$file_failed + $skipped}]
    if {$total == 0} {
        puts "$name: ran no test, counted as one failure"
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
