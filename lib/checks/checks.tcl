# Check rows of the cell models, and their text

package require Tcl 8.6

namespace eval checks {
    variable columns {check corner {simulated at} predicted {held to} margin verdict}
}

# A row is {check corner temp value budget limit unit ?sense?} in SI units. A max row,
# the default, is held at or below the tighter of budget and limit, and a min row at
# or above the greater. Either bound may be empty.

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

proc checks::margin {scales unit value budget limit {sense max}} {
    set applied [applied $budget $limit $sense]
    set left [expr {$sense eq "min" ? $value - $applied : $applied - $value}]
    set share [expr {100.0 * $left / abs($applied)}]
    return "[show $scales $unit $left] ([format [expr {abs($share) < 10 ? "%.1f" : "%.0f"}] $share] %)"
}

proc checks::check_row {spec scales row} {
    lassign $row check name temp value budget limit unit
    set sense [sense $row]
    set verdict [expr {[excess $row] <= 1 ? "met" : "not met"}]
    return [list $check $name [where $spec $name $temp] [show $scales $unit $value] \
        [held_to $scales $unit $budget $limit $sense] [margin $scales $unit $value $budget $limit $sense] $verdict]
}

package provide checks 1.0
