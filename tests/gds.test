# The sampler and bias GDS are the same, byte for byte, from build to build

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# Scratch copy of the layout script and what it reads, patched with a case patch when given
proc layout_copy {{patch ""}} {
    set copy [scratch]
    file copy [file join $::root layout] [file join $::root lib] [file join $::root sizes] $copy
    if {$patch ne ""} {
        set outcome [run patch -s -d $copy -p1 -i [case $patch]]
        if {[dict get $outcome code] != 0} {
            return -code error "$patch does not apply: [dict get $outcome stdout][dict get $outcome stderr]"
        }
    }
    return $copy
}

# Build the GDS in a copy with the given time zone and return its bytes
proc build_gds {copy zone} {
    set rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set outcome [run env TZ=$zone magic -dnull -noconsole -rcfile $rcfile [file join $copy layout sampler.tcl]]
    set gds [file join $copy build gds sampler.gds]
    if {[dict get $outcome code] != 0 || ![file exists $gds]} {
        return -code error "Magic failed (exit code [dict get $outcome code]): [dict get $outcome stderr]"
    }
    return [slurp $gds]
}

# Two builds in two copies, the second a second later and in another time zone
proc two_builds {{patch ""}} {
    set first [build_gds [layout_copy $patch] UTC]
    after 1100
    set second [build_gds [layout_copy $patch] America/New_York]
    return [list $first $second]
}

# The bias GDS in a copy, through Magic and the EXTBlock step, with the given time zone
proc build_bias_gds {copy zone} {
    set rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set outcome [run env TZ=$zone magic -dnull -noconsole -rcfile $rcfile [file join $copy layout bias.tcl]]
    if {[dict get $outcome code] != 0} {
        return -code error "Magic failed (exit code [dict get $outcome code]): [dict get $outcome stderr]"
    }
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    set gds [file join $copy build gds bias.gds]
    file mkdir [file dirname $gds]
    set outcome [run env TZ=$zone $python [file join $copy layout extblock.py] \
        [file join $copy build layout bias.gds] $gds]
    if {[dict get $outcome code] != 0 || ![file exists $gds]} {
        return -code error "the EXTBlock step failed (exit code [dict get $outcome code]): [dict get $outcome stderr]"
    }
    return [slurp $gds]
}

# Dates of the BGNLIB and BGNSTR records, each as twelve numbers
proc dates {data} {
    set found {}
    set offset 0
    while {[binary scan $data @${offset}Sucu size type] == 2 && $size >= 4} {
        if {$type == 1 || $type == 5} {
            binary scan $data @[expr {$offset + 4}]S12 numbers
            lappend found $numbers
        }
        incr offset $size
    }
    return [lsort -unique $found]
}

# The drawing procedures define nothing that needs Magic until they run
source [file join $root layout draw.tcl]

# GDS records for the fix_dates cases
proc record {type data} {
    return [binary format Scc [expr {4 + [string length $data]}] $type 2]$data
}
proc date {year month day} {
    return [binary format S6 [list $year $month $day 0 0 0]]
}
set header [record 0 [binary format S 3]]
set library [record 1 [date 70 1 1][date 126 12 20]]
set cell [record 5 [date 70 1 1][date 126 12 21]]
set end [binary format Scc 4 4 0]

proc fixed {data} {
    set path [file join [scratch] case.gds]
    spill $path $data
    if {[catch {draw::fix_dates $path} message]} {
        return [string map [list $path CASE] $message]
    }
    return [dates [slurp $path]]
}

# Builds
test gds-same-bytes {two builds a second apart and in two time zones give the same bytes, with the fixed stamp as every date} -body {
    lassign [two_builds] first second
    list [expr {[string length $first] > 1000}] [expr {$first eq $second}] [dates $first]
} -result {1 1 {{70 1 1 0 0 0 70 1 1 0 0 0}}}

test gds-clock-dates {with Magic's own dates the two builds differ, so the comparison can fail} -body {
    lassign [two_builds gds_clock_dates.patch] first second
    list [string length $first] [expr {$first eq $second}]
} -match regexp -result {^[1-9][0-9]+ 0$}

test gds-bias-same-bytes {two bias builds a second apart and in two time zones give the same bytes, with EXTBlock in them} -body {
    set first [build_bias_gds [layout_copy] UTC]
    after 1100
    set second [build_bias_gds [layout_copy] America/New_York]
    list [expr {[string length $first] > 1000}] [expr {$first eq $second}] \
        [expr {[string first [binary format Scc 6 13 2][binary format S 111] $first] >= 0}]
} -result {1 1 1}

# fix_dates on its own
test gds-fix-good {library and cell dates all become the library's creation date} -body {
    fixed $header$library$cell$end
} -result {{70 1 1 0 0 0 70 1 1 0 0 0}}

test gds-fix-missing {a missing file fails} -body {
    catch {draw::fix_dates [file join [scratch] none.gds]} message
} -result 1

test gds-fix-cut {a file cut inside a record fails} -body {
    fixed [string range $header$library$cell$end 0 end-10]
} -result {CASE: GDS record at byte 34 is cut short or garbled}

test gds-fix-garbled {a record shorter than its own header fails} -body {
    fixed $header[binary format Scc 2 1 2]$library$end
} -result {CASE: GDS record at byte 6 is cut short or garbled}

test gds-fix-no-end {a file without its end-of-library record fails} -body {
    fixed $header$library$cell
} -result {CASE: GDS file ends without its end-of-library record}

test gds-fix-no-library {a file without a library record fails} -body {
    fixed $header$end
} -result {CASE: no GDS library record}

test gds-fix-cell-first {a cell record before the library record fails} -body {
    fixed $header$cell$library$end
} -result {CASE: GDS cell record at byte 6 comes before the library record}

test gds-fix-short-date {a date record of the wrong length fails} -body {
    fixed $header[record 1 [date 70 1 1]]$end
} -result {CASE: GDS date record at byte 6 is 16 bytes long, not 28}

finish
