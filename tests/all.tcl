# Runs every tests/*.test in its own tclsh and adds up the counts

set folder [file dirname [file normalize [info script]]]
source [file join $folder kit.tcl]
needs_kit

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
