# Reader of the frontend specification (spec/frontend.spec)

package require Tcl 8.6

namespace eval spec {
    # Units by kind, as powers of ten of the base unit (V, A, s, C, %, um2)
    variable units {
        voltage     {V 0 mV -3 uV -6}
        current     {A 0 mA -3 uA -6 nA -9 pA -12}
        time        {s 0 ms -3 us -6 ns -9 ps -12}
        temperature {C 0}
        percent     {% 0}
        area        {um2 0 mm2 6}
    }

    # Design inputs: kind, least and greatest value in base units. The temperatures
    # stay inside the characterised range, and p I_u at 125 C inside the npn13G2 table.
    variable inputs {
        supply       {voltage 0.9 1.5}
        supply_min   {voltage 0.9 1.5}
        supply_max   {voltage 0.9 1.5}
        temp_min     {temperature -40 125}
        temp_max     {temperature -40 125}
        unit_current {current 1e-6 8e-6}
        units        {count 2 8}
        ratios       {counts 1 8}
        track_time   {time 50e-9 10e-6}
        period       {time 100e-9 100e-6}
    }

    # Limits of the specification and the kind of each
    variable limits {
        leakage             current
        leakage_mismatch    current
        held_error          voltage
        settling            voltage
        ratio_p2            percent
        ratio_p3            percent
        ratio_p5            percent
        supply_current      current
        area                area
        track_leakage       current
        startup             current
        startup_mismatch    current
        ron_agreement       percent
        leakage_agreement   percent
        injection_agreement percent
        leakage_goal        current
        held_error_goal     voltage
        ratio_p2_goal       percent
        ratio_p3_goal       percent
        ratio_p5_goal       percent
        supply_goal         current
        area_goal           area
    }

    variable processes {tt ss ff sf fs}
    variable passives {typ bcs wcs}
    variable statistics {3sigma sigma mean}
    variable samples_range {2 1000}
}

proc spec::fail {path line message} {
    if {$line eq ""} {
        return -code error -errorcode [list SPEC $path] "$path: $message"
    }
    return -code error -errorcode [list SPEC $path $line] "$path:$line: $message"
}

# Commands of a script with the line each starts on
proc spec::commands {path text} {
    set result {}
    set chunk {}
    set start 0
    set number 0
    foreach line [split $text \n] {
        incr number
        if {$chunk eq ""} {
            if {[string trim $line] eq ""} {
                continue
            }
            set start $number
            set chunk $line
        } else {
            append chunk \n $line
        }
        if {[info complete $chunk\n]} {
            lappend result $start $chunk
            set chunk {}
        }
    }
    if {$chunk ne ""} {
        fail $path $start "the file ends inside an open brace or quote of the command that starts here"
    }
    return $result
}

proc spec::number {text} {
    if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $text]} {
        return -code error "$text is not a number"
    }
    return [expr {double($text)}]
}

# A value and its unit as two words, in base units
proc spec::quantity {kind value unit} {
    variable units
    set known [dict get $units $kind]
    set names [join [dict keys $known] {, }]

    # number and unit run together (500ns)
    set every [concat {*}[lmap {other table} $units {dict keys $table}]]
    if {[regexp {^([+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?)([^0-9.+-].*)$} $value -> number - - glued]
            && $glued in $every} {
        return -code error "$value: put a space between the number and its unit ($number $glued)"
    }
    if {$unit eq ""} {
        return -code error "$value has no unit (give one of $names)"
    }
    set number [number $value]
    if {![dict exists $known $unit]} {
        return -code error "$value $unit is not a $kind (give one of $names)"
    }
    # Dividing by a power of ten rounds once, so 100 uV is exactly the double nearest 1e-4
    set power [dict get $known $unit]
    if {$power < 0} {
        return [expr {$number / 10.0**(-$power)}]
    }
    return [expr {$number * 10.0**$power}]
}

proc spec::count {text} {
    if {![regexp {^\+?[0-9]+$} $text]} {
        return -code error "$text is not a whole number"
    }
    scan $text %d value
    return $value
}

# Relative room for values converted from other units (1080 mV against 1.08 V)
proc spec::inside {value least greatest} {
    set room [expr {1e-9 * max(abs($least), abs($greatest), 1e-30)}]
    return [expr {$value >= $least - $room && $value <= $greatest + $room}]
}

proc spec::show {kind value} {
    variable units
    if {$kind eq "count"} {
        return $value
    }
    set base [lindex [dict keys [dict get $units $kind]] 0]
    return "[format %g $value] $base"
}

proc spec::check_range {key kind value least greatest} {
    if {![inside $value $least $greatest]} {
        return -code error "$key [show $kind $value] is out of range ([show $kind $least] to [show $kind $greatest])"
    }
}

# One design input
proc spec::input {key args} {
    variable inputs
    variable state
    variable line

    if {[dict exists $state lines $key]} {
        return -code error "$key is given twice (first at line [dict get $state lines $key])"
    }
    lassign [dict get $inputs $key] kind least greatest
    switch -- $kind {
        count {
            if {[llength $args] != 1} {
                return -code error "$key takes one whole number"
            }
            set value [count [lindex $args 0]]
            check_range $key count $value $least $greatest
        }
        counts {
            if {[llength $args] < 1} {
                return -code error "$key takes whole numbers"
            }
            set value {}
            foreach word $args {
                set item [count $word]
                check_range $key count $item $least $greatest
                lappend value $item
            }
        }
        default {
            if {[llength $args] > 2} {
                return -code error "$key takes a value and its unit"
            }
            lassign $args number unit
            set value [quantity $kind $number $unit]
            check_range $key $kind $value $least $greatest
        }
    }
    dict set state lines $key $line
    dict set state inputs $key $value
    return
}

proc spec::corner {name args} {
    variable processes
    variable passives
    variable state
    variable line

    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        return -code error "corner name \"$name\" is not a plain name"
    }
    if {[dict exists $state corners $name]} {
        return -code error "corner $name is given twice"
    }
    set corner [dict create res typ cap typ hbt typ line $line]
    set words $args
    while {[llength $words] > 0} {
        set words [lassign $words key]
        if {[dict exists $corner $key] && $key ni {res cap hbt}} {
            return -code error "corner $name: $key is given twice"
        }
        switch -- $key {
            process {
                set words [lassign $words value]
                if {$value ni $processes} {
                    return -code error "corner $name: process \"$value\" is not one of [join $processes {, }]"
                }
            }
            res - cap - hbt {
                set words [lassign $words value]
                if {$value ni $passives} {
                    return -code error "corner $name: $key \"$value\" is not one of [join $passives {, }]"
                }
            }
            vdd {
                set words [lassign $words number unit]
                set value [quantity voltage $number $unit]
            }
            temp {
                set words [lassign $words number unit]
                set value [quantity temperature $number $unit]
            }
            default {
                return -code error "corner $name: unknown key \"$key\""
            }
        }
        dict set corner $key $value
    }
    foreach key {process vdd temp} {
        if {![dict exists $corner $key]} {
            return -code error "corner $name has no $key"
        }
    }
    dict set state corners $name $corner
    return
}

proc spec::limit {name args} {
    variable inputs
    variable limits
    variable statistics
    variable samples_range
    variable units
    variable state
    variable line

    if {![dict exists $limits $name]} {
        return -code error "unknown limit \"$name\""
    }
    if {[dict exists $state limits $name]} {
        return -code error "limit $name is given twice"
    }
    set kind [dict get $limits $name]
    set entry [dict create kind $kind line $line min {} max {} temp {} samples {} \
        statistic {} corners {} stretch 0 unit {}]
    set words $args
    set seen {}
    while {[llength $words] > 0} {
        set words [lassign $words key]
        if {$key in $seen} {
            return -code error "limit $name: $key is given twice"
        }
        lappend seen $key
        switch -- $key {
            min - max {
                set words [lassign $words number unit]
                dict set entry $key [quantity $kind $number $unit]
                dict set entry unit $unit
            }
            temp {
                set words [lassign $words number unit]
                set value [quantity temperature $number $unit]
                check_range "limit $name: temp" temperature $value {*}[lrange [dict get $inputs temp_min] 1 2]
                dict set entry temp $value
            }
            samples {
                set words [lassign $words value]
                set value [count $value]
                check_range "limit $name: samples" count $value {*}$samples_range
                dict set entry samples $value
            }
            statistic {
                set words [lassign $words value]
                if {$value ni $statistics} {
                    return -code error "limit $name: statistic \"$value\" is not one of [join $statistics {, }]"
                }
                dict set entry statistic $value
            }
            corners {
                set words [lassign $words value]
                if {![string is list $value] || [llength $value] == 0} {
                    return -code error "limit $name: corners takes a list of corner names"
                }
                dict set entry corners $value
            }
            stretch {
                dict set entry stretch 1
            }
            default {
                return -code error "limit $name: unknown key \"$key\""
            }
        }
    }
    set least [dict get $entry min]
    set greatest [dict get $entry max]
    if {$least eq "" && $greatest eq ""} {
        return -code error "limit $name has neither min nor max"
    }
    if {$least ne "" && $greatest ne "" && $least >= $greatest} {
        return -code error "limit $name: min is not below max"
    }
    if {[dict get $entry statistic] ne "" && [dict get $entry samples] eq ""} {
        return -code error "limit $name: a statistic needs samples"
    }
    dict set state limits $name $entry
    return
}

proc spec::unknown_key {name args} {
    return -code error "unknown key \"$name\""
}

# Read a specification and return its dict: inputs (base units), corners, limits
proc spec::read {path} {
    variable inputs
    variable limits
    variable state
    variable line

    if {![file exists $path]} {
        fail $path {} "no such file"
    }
    if {![file isfile $path] || ![file readable $path]} {
        fail $path {} "not a readable file"
    }
    set channel [open $path r]
    try {
        fconfigure $channel -encoding utf-8
        set text [::read $channel]
    } finally {
        close $channel
    }

    set state [dict create lines {} inputs {} corners {} limits {}]
    set interpreter [interp create -safe]
    try {
        foreach command [interp eval $interpreter {info commands}] {
            interp hide $interpreter $command
        }
        foreach key [dict keys $inputs] {
            interp alias $interpreter $key {} spec::input $key
        }
        interp alias $interpreter corner {} spec::corner
        interp alias $interpreter limit {} spec::limit
        interp alias $interpreter unknown {} spec::unknown_key
        interp limit $interpreter commands -value 10000

        foreach {line command} [commands $path $text] {
            if {[catch {interp eval $interpreter $command} message]} {
                fail $path $line $message
            }
        }
    } finally {
        interp delete $interpreter
    }

    # Missing keys
    foreach key [dict keys $inputs] {
        if {![dict exists $state inputs $key]} {
            fail $path {} "missing key $key"
        }
    }
    if {[dict size [dict get $state corners]] == 0} {
        fail $path {} "no corner is given"
    }
    foreach name [dict keys $limits] {
        if {![dict exists $state limits $name]} {
            fail $path {} "missing limit $name"
        }
    }

    # Keys against each other
    set given [dict get $state inputs]
    set lines [dict get $state lines]
    dict with given {
        if {!($supply_min <= $supply && $supply <= $supply_max)} {
            fail $path [dict get $lines supply] "supply [show voltage $supply] is not between supply_min and supply_max"
        }
        if {$temp_min >= $temp_max} {
            fail $path [dict get $lines temp_max] "temp_max is not above temp_min"
        }
        if {$period <= $track_time} {
            fail $path [dict get $lines period] "period [show time $period] is not longer than track_time"
        }
        if {[lindex $ratios 0] != 1} {
            fail $path [dict get $lines ratios] "ratios must start at 1"
        }
        set previous 0
        foreach ratio $ratios {
            if {$ratio <= $previous} {
                fail $path [dict get $lines ratios] "ratios must rise"
            }
            if {$ratio > $units} {
                fail $path [dict get $lines ratios] "ratio $ratio needs more than the $units units"
            }
            set previous $ratio
        }
    }
    dict for {name corner} [dict get $state corners] {
        set line [dict get $corner line]
        set vdd [dict get $corner vdd]
        set temp [dict get $corner temp]
        if {![inside $vdd [dict get $given supply_min] [dict get $given supply_max]]} {
            fail $path $line "corner $name: vdd [show voltage $vdd] is outside supply_min to supply_max"
        }
        if {![inside $temp [dict get $given temp_min] [dict get $given temp_max]]} {
            fail $path $line "corner $name: temp [show temperature $temp] is outside temp_min to temp_max"
        }
    }
    dict for {name limit} [dict get $state limits] {
        foreach corner [dict get $limit corners] {
            if {![dict exists $state corners $corner]} {
                fail $path [dict get $limit line] "limit $name names corner $corner, which is not given"
            }
        }
    }

    return [dict create inputs $given corners [dict get $state corners] limits [dict get $state limits]]
}

package provide spec 1.0
