# The kit check of the Makefile and of the test files

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# make in a scratch folder that holds only the Makefile, outside any make that runs
# the tests, with PDK_ROOT set to kit ("" to unset it)
proc make_without {kit target} {
    set folder [scratch]
    file copy [file join $::root Makefile] $folder
    set command [list env -u MAKEFLAGS -u MAKELEVEL -u MFLAGS -u PDK_ROOT]
    if {$kit ne ""} {
        lappend command PDK_ROOT=$kit
    }
    set here [pwd]
    cd $folder
    try {
        set outcome [run {*}$command make $target]
    } finally {
        cd $here
    }
    set lines [split [string trimright [dict get $outcome stderr] \n] \n]
    set message [string map [list $kit KIT] [lindex $lines 0]]
    regexp {^Makefile:\d+: \*\*\* (.*)\.  Stop\.$} $message -> message
    return [list [dict get $outcome code] [llength $lines] [dict get $outcome stdout] $message]
}

# Kit folder with the given files of libs.tech, each empty
proc fake_kit {files} {
    set kit [scratch]
    foreach file $files {
        set path [file join $kit ihp-sg13g2 libs.tech $file]
        file mkdir [file dirname $path]
        close [open $path w]
    }
    return $kit
}

set kit_files {magic/ihp-sg13g2.magicrc xschem/xschemrc ngspice/models/cornerMOSlv.lib}

# make
test kit-make-unset {make stops with one line when PDK_ROOT is unset, for every target} -body {
    set results {}
    foreach target {all char size views test check clean} {
        lappend results [make_without "" $target]
    }
    lsort -unique $results
} -result {{2 1 {} {PDK_ROOT is not set, and every target needs the ihp-sg13g2 kit under it}}}

test kit-make-empty {make stops with one line when PDK_ROOT is an empty folder} -body {
    make_without [scratch] all
} -result {2 1 {} {PDK_ROOT (KIT) holds no ihp-sg13g2 kit}}

test kit-make-other-kit {make stops when PDK_ROOT holds another kit only} -body {
    set kit [scratch]
    file mkdir [file join $kit nokit libs.tech magic]
    make_without $kit clean
} -result {2 1 {} {PDK_ROOT (KIT) holds no ihp-sg13g2 kit}}

test kit-make-one-file-short {make stops when the kit lacks any one of its files} -body {
    set results {}
    foreach missing $kit_files {
        lappend results [make_without [fake_kit [lsearch -all -inline -not $kit_files $missing]] clean]
    }
    lsort -unique $results
} -result {{2 1 {} {PDK_ROOT (KIT) holds no ihp-sg13g2 kit}}}

test kit-make-present {make goes on when the kit's files are there} -body {
    lrange [make_without [fake_kit $kit_files] clean] 0 2
} -result {0 0 {rm -rf build
}}

# Test files
test kit-test-runner {all.tcl stops with one line when PDK_ROOT is unset, and fails} -body {
    set outcome [run env -u PDK_ROOT [info nameofexecutable] [file join $root tests all.tcl]]
    list [dict get $outcome code] [dict get $outcome stdout] [dict get $outcome stderr]
} -result {1 {all.tcl: PDK_ROOT is not set, and these tests need the ihp-sg13g2 kit under it
} {}}

test kit-test-helpers {a test file that only sources helpers.tcl fails with one line} -body {
    set outcome [run env -u PDK_ROOT [info nameofexecutable] [file join $root tests spec.test]]
    list [dict get $outcome code] [dict get $outcome stdout] [dict get $outcome stderr]
} -result {1 {spec.test: PDK_ROOT is not set, and these tests need the ihp-sg13g2 kit under it
} {}}

test kit-test-file-empty {a test file fails with one line when PDK_ROOT is an empty folder} -body {
    set kit [scratch]
    set outcome [run env PDK_ROOT=$kit [info nameofexecutable] [file join $root tests kit.test]]
    list [dict get $outcome code] [string map [list $kit KIT] [dict get $outcome stdout]] [dict get $outcome stderr]
} -result {1 {kit.test: PDK_ROOT (KIT) holds no ihp-sg13g2 kit, and these tests need it
} {}}

finish
