# One job of jobs::run, started by GNU parallel with the job's folder

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require jobs
exit [jobs::run_one [lindex $argv 0]]
