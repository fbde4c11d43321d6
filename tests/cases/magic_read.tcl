# Reads sizes files inside Magic, as the layout script will, and writes what it got
if {[catch {
    source $env(SIZES_SOURCE)
    set result [list magic [llength [info commands ::magic::*]]]
    foreach path $env(SIZES_FILES) {
        if {[catch {sizes::read $path} outcome]} {
            set outcome "refused: $outcome"
        }
        lappend result [file tail $path] $outcome
    }
} message]} {
    set result [list error $message]
}
set channel [open $env(SIZES_RESULT) w]
puts $channel $result
close $channel
quit -noprompt
