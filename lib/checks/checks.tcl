# Check rows of the cell models, and their text

package require Tcl 8.6

namespace eval checks {
    variable columns {check kind corner {predicted at} predicted {held to} margin verdict}
}

# A row is {check corner temp value budget limit unit ?sense?} in SI units. A max row,
# the default, is held at or below the tighter of budget and limit, and a min row at
# or above the greater. Either bound may be empty, but not both.

proc checks::number {text} {
    return [regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $text]
}

# error unless a row has its fields, with numbers where numbers go
proc checks::verify {row} {
    if {![string is list $row] || [llength $row] < 7 || [llength $row] > 8} {
        return -code error "check row \"$row\" does not have 7 or 8 fields"
    }
    lassign $row check name temp value budget limit unit sense
    foreach {field text} [list check $check corner $name] {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $text]} {
            return -code error "check row \"$row\": $field \"$text\" is not a plain name"
        }
    }
    if {![number $value]} {
        return -code error "check row \"$row\": value \"$value\" is not a number"
    }
    foreach {field text} [list temp $temp budget $budget limit $limit] {
        if {$text ne "" && ![number $text]} {
            return -code error "check row \"$row\": $field \"$text\" is not a number"
        }
    }
    if {$budget eq "" && $limit eq ""} {
        return -code error "check row \"$row\" has neither budget nor limit"
    }
    if {![regexp {^\S+$} $unit]} {
        return -code error "check row \"$row\" has no unit"
    }
    if {$sense ni {"" max min}} {
        return -code error "check row \"$row\": sense \"$sense\" is neither max nor min"
    }
}

proc checks::applied {budget limit {sense max}} {
    set bounds [lmap value [list $budget $limit] {expr {$value eq "" ? [continue] : $value}}]
    if {$sense eq "min"} {
        return [tcl::mathfunc::max {*}$bounds]
    }
    return [tcl::mathfunc::min {*}$bounds]
}

proc checks::sense {row} {
    set sense [lindex $row 7]
    return [expr {$sense eq "" ? "max" : $sense}]
}

# share of what applies, above 1 for a miss
proc checks::excess {row} {
    lassign $row check name temp value budget limit
    set sense [sense $row]
    set applied [applied $budget $limit $sense]
    if {$sense eq "min"} {
        return [expr {$value > 0 ? $applied / $value : inf}]
    }
    return [expr {$value / $applied}]
}

# worst row as {excess row}
proc checks::worst {rows} {
    set worst {}
    foreach row $rows {
        set ratio [excess $row]
        if {$worst eq "" || $ratio > [lindex $worst 0]} {
            set worst [list $ratio $row]
        }
    }
    return $worst
}

# worst row of each check, in the order the checks first come
proc checks::worst_rows {rows} {
    set worst {}
    foreach row $rows {
        set check [lindex $row 0]
        set ratio [excess $row]
        if {![dict exists $worst $check] || $ratio > [lindex [dict get $worst $check] 0]} {
            dict set worst $check [list $ratio $row]
        }
    }
    return [lmap {check entry} $worst {lindex $entry 1}]
}

# Corners

proc checks::corner {spec name} {
    set corner [dict get $spec corners $name]
    dict set corner name $name
    return $corner
}

# first corner at a process, or ""
proc checks::named {spec process} {
    dict for {name corner} [dict get $spec corners] {
        if {[dict get $corner process] eq $process} {
            return $name
        }
    }
    return {}
}

# the typical corner's name, or the model's own failure through its fail command
proc checks::typical {spec fail} {
    set name [named $spec tt]
    if {$name eq ""} {
        {*}$fail "the specification has no corner at tt"
    }
    return $name
}

# where a check was taken ("ff at 125 C, 1.32 V")
proc checks::where {spec name temp} {
    if {$name eq "all"} {
        return "each part at its worst"
    }
    set corner [dict get $spec corners $name]
    return "[dict get $corner process] at [format %g $temp] C, [format %g [dict get $corner vdd]] V"
}

# the same, with the corner's own temperature where the check is taken at another
proc checks::predicted_at {spec name temp} {
    set text [where $spec $name $temp]
    if {$name ne "all" && $temp ne ""} {
        set own [dict get $spec corners $name temp]
        if {$temp != $own} {
            append text " ($name is [format %g $own] C)"
        }
    }
    return $text
}

# binding row, stretch row, or the tool's own budget for a check that stands for no row
proc checks::kind {spec check} {
    if {![dict exists $spec limits $check]} {
        return budget
    }
    if {[dict exists $spec limits $check stretch] && [dict get $spec limits $check stretch]} {
        return "stretch row"
    }
    return "binding row"
}

# Text. scales gives each SI unit its factor and shown unit, such as {A {1e9 nA}}.

proc checks::show {scales unit value} {
    if {$value eq "inf"} {
        return inf
    }
    if {[dict exists $scales $unit]} {
        lassign [dict get $scales $unit] factor shown
        return [format "%.4g %s" [expr {$value * $factor}] $shown]
    }
    return [format "%.4g %s" $value $unit]
}

# budget and limit ("budget 30 uV (limit 50 uV)", "limit at least 3 uA")
proc checks::held_to {scales unit budget limit {sense max}} {
    set word [expr {$sense eq "min" ? "at least " : ""}]
    if {$budget ne "" && ($limit eq "" || ($sense eq "min" ? $budget > $limit : $budget < $limit))} {
        set text "budget $word[show $scales $unit $budget]"
        if {$limit ne ""} {
            append text " (limit $word[show $scales $unit $limit])"
        }
        return $text
    }
    return "limit $word[show $scales $unit $limit]"
}

# what is left to the bound that applies, in percent of it
proc checks::share {value budget limit {sense max}} {
    set applied [applied $budget $limit $sense]
    set left [expr {$sense eq "min" ? $value - $applied : $applied - $value}]
    return [expr {100.0 * $left / abs($applied)}]
}

proc checks::percent {share} {
    return [format [expr {abs($share) < 10 ? "%.1f" : "%.0f"}] $share]
}

proc checks::margin {scales unit value budget limit {sense max}} {
    set applied [applied $budget $limit $sense]
    set left [expr {$sense eq "min" ? $value - $applied : $applied - $value}]
    return "[show $scales $unit $left] ([percent [share $value $budget $limit $sense]] %)"
}

proc checks::check_row {spec scales row} {
    verify $row
    lassign $row check name temp value budget limit unit
    set sense [sense $row]
    set verdict [expr {[excess $row] <= 1 ? "met" : "not met"}]
    return [list $check [kind $spec $check] $name [predicted_at $spec $name $temp] [show $scales $unit $value] \
        [held_to $scales $unit $budget $limit $sense] [margin $scales $unit $value $budget $limit $sense] $verdict]
}

# Closing line of a summary, over the rows that its tables show. The least margin is
# the least share left, so a miss shows a negative one.
proc checks::verdict {rows} {
    if {[llength $rows] == 0} {
        return -code error "no check rows to give a verdict on"
    }
    set least {}
    set missed 0
    foreach row $rows {
        verify $row
        lassign $row check name temp value budget limit
        if {[excess $row] > 1} {
            incr missed
        }
        set share [share $value $budget $limit [sense $row]]
        if {$least eq "" || $share < [lindex $least 0]} {
            set least [list $share [expr {$name eq "all" ? $check : "$check at $name"}]]
        }
    }
    lassign $least share place
    set text "least margin $place ([percent $share] %)"
    if {$missed == 0} {
        return "verdict: every check met, $text"
    }
    return "verdict: $missed of [llength $rows] checks not met, $text"
}

package provide checks 1.0
