# Reader of the sizes files (sizes/sampler.tcl, sizes/bias.tcl)

package require Tcl 8.6

namespace eval sizes {
    # Parameters by device kind
    variable parameters {
        sg13_lv_nmos {w l ng m}
        sg13_lv_pmos {w l ng m}
        sg13_hv_nmos {w l ng m}
        sg13_hv_pmos {w l ng m}
        cap_cmim     {w l m}
        rppd         {w l m}
        npn13G2      {nx m}
    }

    # Schematic properties whose names differ from the sizes file's
    variable properties {npn13G2 {nx Nx}}

    variable lengths {w l}
    variable grid_nm 5
    variable hint "a MOS takes w, l, ng, m, a cap_cmim or rppd w, l, m and an npn13G2 nx, m"
}

# Kind of a symbol reference such as sg13g2_pr/sg13_lv_nmos.sym, or "" for one that takes no sizes
proc sizes::kind_of {symbol} {
    variable parameters
    set kind [file rootname [file tail $symbol]]
    if {[dict exists $parameters $kind]} {
        return $kind
    }
    return {}
}

# Instance name without its vector range: QB[1:8] is QB, and its width 8. The width
# of a plain name is 1.
proc sizes::base_name {name} {
    if {[regexp {^(.+)\[([0-9]+):([0-9]+)\]$} $name -> base first last]} {
        scan $first %d first
        scan $last %d last
        return [list $base [expr {abs($first - $last) + 1}]]
    }
    return [list $name 1]
}

# Property of a sizes parameter in the schematic (nx of an npn13G2 is Nx)
proc sizes::property {kind parameter} {
    variable properties
    if {[dict exists $properties $kind $parameter]} {
        return [dict get $properties $kind $parameter]
    }
    return $parameter
}

# An npn13G2 takes no m, so its m parallel cells are drawn as one vector instance
proc sizes::counted {kind parameter} {
    return [expr {$kind eq "npn13G2" && $parameter eq "m"}]
}

# A length in um, such as 0.13, as an exact integer of nanometres. We never go through
# a double here, because 0.205 has no exact binary value and the grid test would wobble.
proc sizes::nanometres {value} {
    variable grid_nm

    if {![regexp {^([+-]?)([0-9]*)(?:\.([0-9]*))?(?:[eE]([+-]?[0-9]+))?$} $value -> sign whole fraction exponent]
            || "$whole$fraction" eq ""} {
        return -code error "is not a number"
    }
    if {$exponent eq ""} {
        set exponent 0
    }
    scan $exponent %d exponent
    if {abs($exponent) > 30} {
        return -code error "is out of range"
    }

    set digits [string trimleft $whole$fraction 0]
    if {$digits eq ""} {
        return -code error "is zero"
    }
    if {$sign eq "-"} {
        return -code error "is negative"
    }

    set shift [expr {$exponent - [string length $fraction] + 3}]
    if {$shift >= 0} {
        set nm [expr {$digits * 10**$shift}]
    } elseif {$digits % 10**(-$shift) != 0} {
        return -code error "is not on the $grid_nm nm grid"
    } else {
        set nm [expr {$digits / 10**(-$shift)}]
    }
    if {$nm % $grid_nm != 0} {
        return -code error "is not on the $grid_nm nm grid"
    }
    return $nm
}

proc sizes::count {value} {
    if {[regexp {^-[0-9]+$} $value]} {
        return -code error "is negative"
    }
    if {![regexp {^\+?([0-9]+)$} $value -> digits]} {
        if {[string is double -strict $value]} {
            return -code error "is not an integer"
        }
        return -code error "is not a number"
    }
    set digits [string trimleft $digits 0]
    if {$digits eq ""} {
        return -code error "is zero"
    }
    return $digits
}

# Value as xschem's symbols take it: w=0.2u, ng=2
proc sizes::schematic_value {parameter value} {
    variable lengths
    if {$parameter in $lengths} {
        set nm [nanometres $value]
        set whole [expr {$nm / 1000}]
        set fraction [string trimright [format %03d [expr {$nm % 1000}]] 0]
        if {$fraction eq ""} {
            return ${whole}u
        }
        return $whole.${fraction}u
    }
    return [count $value]
}

# Lines of the braces still open at the end of a script. Inside braces only a
# backslash escapes a brace. Outside them, braces in quoted words and comment lines
# don't count.
proc sizes::open_braces {script} {
    set open {}
    set line 1
    set word_start 1
    set line_start 1
    set comment 0
    set quoted 0
    set length [string length $script]
    for {set index 0} {$index < $length} {incr index} {
        set char [string index $script $index]
        if {$char eq "\\"} {
            incr index
            if {[string index $script $index] eq "\n"} {
                incr line
            }
            set word_start 0
            set line_start 0
            continue
        }
        if {$char eq "\n"} {
            incr line
        }
        if {$comment} {
            set comment [expr {$char ne "\n"}]
            set word_start [expr {!$comment}]
            set line_start [expr {!$comment}]
            continue
        }
        if {$quoted} {
            set quoted [expr {$char ne "\""}]
            continue
        }

        set outside [expr {[llength $open] == 0}]
        if {$outside && $line_start && $char eq "#"} {
            set comment 1
        } elseif {$outside && $word_start && $char eq "\""} {
            set quoted 1
        } elseif {$char eq "\{"} {
            lappend open $line
        } elseif {$char eq "\}" && !$outside} {
            set open [lrange $open 0 end-1]
        }
        set word_start [string is space $char]
        set line_start [expr {$char in {"\n" ";"} || ($line_start && [string is space $char])}]
    }
    return $open
}

proc sizes::fail {path message} {
    return -code error -errorcode [list SIZES $path] "$path: $message"
}

# Evaluate a sizes file in a safe interpreter and return its dict. With kinds (a dict
# of instance name to device kind, from the schematic) every entry must carry exactly
# the parameters of its kind; without it an entry must fit one of the kinds.
proc sizes::read {path {kinds {}}} {
    variable parameters
    variable lengths
    variable hint

    # File
    if {![file exists $path]} {
        fail $path "no such file"
    }
    if {![file isfile $path]} {
        fail $path "not a regular file"
    }
    if {![file readable $path]} {
        fail $path "not readable"
    }
    if {[catch {
        set channel [open $path r]
        try {
            fconfigure $channel -encoding utf-8
            set script [::read $channel]
        } finally {
            close $channel
        }
    } message]} {
        fail $path "can't be read: $message"
    }

    # Evaluation
    set interpreter [interp create -safe]
    try {
        # Only set, list and dict (and the catch that wraps the file) stay visible,
        # so a sizes file can't loop for ever; the command limit is a second stop.
        foreach command [interp eval $interpreter {info commands}] {
            if {$command ni {set catch list dict}} {
                interp hide $interpreter $command
            }
        }
        interp limit $interpreter commands -value 100000
        # The catch runs inside the child, so that -errorline counts lines of the file.
        # A limit can't be caught there, and then the line is unknown.
        set command [list ::catch $script ::sizes_reader_message ::sizes_reader_options]
        if {[catch {interp eval $interpreter $command} code]} {
            fail $path "script error: $code"
        }
        if {$code == 1} {
            set message [interp eval $interpreter {set ::sizes_reader_message}]
            set line [dict get [interp eval $interpreter {set ::sizes_reader_options}] -errorline]

            # Tcl gives the line of the command, which may be far from the brace left open
            if {$message eq "missing close-brace"} {
                set open [open_braces $script]
                if {[llength $open] == 1} {
                    fail $path "the file ends inside the brace opened at line [lindex $open 0]"
                }
                if {[llength $open] > 1} {
                    fail $path "the file ends inside the braces opened at lines [join [lrange $open 0 end-1] {, }] and [lindex $open end]"
                }
            }
            fail $path "script error at line $line: $message"
        }
        if {$code ni {0 2}} {
            fail $path "script error: break or continue outside a loop"
        }
        if {![interp invokehidden $interpreter info exists sizes]} {
            fail $path "sets no variable sizes"
        }
        if {[interp invokehidden $interpreter array exists sizes]} {
            fail $path "sizes is an array, not a dict"
        }
        set sizes [interp eval $interpreter {set sizes}]
    } finally {
        interp delete $interpreter
    }

    # Structure
    if {![string is list $sizes] || [llength $sizes] % 2 != 0} {
        fail $path "sizes is not a dict of instance names"
    }
    if {[llength $sizes] == 0} {
        fail $path "sizes is empty"
    }
    set seen {}
    foreach {name entry} $sizes {
        if {$name in $seen} {
            fail $path "$name is given more than once"
        }
        lappend seen $name
    }

    # Entries
    set result [dict create]
    dict for {name entry} $sizes {
        if {![regexp {^[A-Za-z0-9_.\[\]:-]+$} $name]} {
            fail $path "instance name \"$name\" is not a plain name"
        }
        if {![string is list $entry] || [llength $entry] % 2 != 0} {
            fail $path "$name: \"$entry\" is not a dict of parameters"
        }
        set given [lsort [dict keys $entry]]
        if {[llength $given] * 2 != [llength $entry]} {
            fail $path "$name: a parameter is given more than once"
        }

        if {[dict exists $kinds $name]} {
            set kind [dict get $kinds $name]
            set known [dict get $parameters $kind]
            foreach parameter $given {
                if {$parameter ni $known} {
                    fail $path "$name: parameter $parameter is unknown for $kind (it takes [join $known {, }])"
                }
            }
            foreach parameter $known {
                if {$parameter ni $given} {
                    fail $path "$name: $kind needs $parameter"
                }
            }
        } else {
            set all [lsort -unique [concat {*}[dict values $parameters]]]
            foreach parameter $given {
                if {$parameter ni $all} {
                    fail $path "$name: parameter $parameter is unknown ($hint)"
                }
            }
            set fits 0
            foreach known [dict values $parameters] {
                if {[lsort $known] eq $given} {
                    set fits 1
                }
            }
            if {!$fits} {
                fail $path "$name: parameters [join $given {, }] fit no device ($hint)"
            }
        }

        dict for {parameter value} $entry {
            if {[catch {
                if {$parameter in $lengths} {
                    nanometres $value
                } else {
                    count $value
                }
            } reason]} {
                fail $path "$name: $parameter $value $reason"
            }
        }
        dict set result $name [dict create {*}$entry]
    }
    return $result
}

# A length as sizes files write it: 0.25, 2.0, 26.35
proc sizes::um {value} {
    set text [string trimright [::format %.3f $value] 0]
    if {[string index $text end] eq "."} {
        append text 0
    }
    return $text
}

# Text of a sizes file for the dict SIZES, with COMMENT as its first line. Values
# are written as given, and each column is padded to its widest value except where
# it ends its entry, so that the file reads as a table.
proc sizes::script {sizes {comment {}}} {
    # A comment line that ends in a backslash runs on into the next line in Tcl
    if {[regexp {[[:cntrl:]]} $comment] || [string index $comment end] eq "\\"} {
        return -code error -errorcode {SIZES script} "the comment \"$comment\" does not fit on one line"
    }
    if {[dict size $sizes] == 0} {
        return -code error -errorcode {SIZES script} "no sizes to write"
    }

    set name_width 0
    set widths {}
    dict for {name entry} $sizes {
        if {![regexp {^[A-Za-z0-9_.\[\]:-]+$} $name]} {
            return -code error -errorcode {SIZES script} "instance name \"$name\" is not a plain name"
        }
        if {![string is list $entry] || [llength $entry] % 2 != 0 || [llength $entry] == 0} {
            return -code error -errorcode {SIZES script} "$name: \"$entry\" is not a dict of parameters"
        }
        foreach word $entry {
            if {![regexp {^[A-Za-z0-9_.+-]+$} $word]} {
                return -code error -errorcode {SIZES script} "$name: \"$word\" is not a plain word"
            }
        }
        set name_width [expr {max($name_width, [string length $name])}]
        set last [expr {[llength $entry] / 2 - 1}]
        set position 0
        foreach {parameter value} $entry {
            if {$position < $last} {
                set width [string length $value]
                if {$position >= [llength $widths]} {
                    lappend widths $width
                } elseif {$width > [lindex $widths $position]} {
                    lset widths $position $width
                }
            }
            incr position
        }
    }

    set lines {}
    if {$comment ne ""} {
        lappend lines "# $comment"
    }
    lappend lines "set sizes \{"
    dict for {name entry} $sizes {
        set words {}
        set last [expr {[llength $entry] / 2 - 1}]
        set position 0
        foreach {parameter value} $entry {
            if {$position < $last} {
                set value [::format %-*s [lindex $widths $position] $value]
            }
            lappend words "$parameter $value"
            incr position
        }
        lappend lines [::format "    %-*s \{%s\}" $name_width $name [join $words " "]]
    }
    lappend lines "\}"
    return [join $lines \n]\n
}

# git tracks the file, so a rewrite must be committed
proc sizes::tracked {path} {
    if {[auto_execok git] eq ""} {
        return 0
    }
    set folder [file dirname [file normalize $path]]
    return [expr {![catch {exec git -C $folder ls-files --error-unmatch -- [file tail $path] 2>/dev/null}]}]
}

package provide sizes 1.0
