# Lookup in the characterisation tables (build/char)

package require Tcl 8.6
package require csv

namespace eval table {
    # Folder -> its files and their outer coordinates
    variable sets {}
    # File -> its axes and columns
    variable files {}
    # Values already looked up
    variable values
    array set values {}
}

proc table::fail {where message} {
    return -code error -errorcode [list TABLE $where] "$where: $message"
}

# The "# key: value" lines of a table file as a dict, the number of lines read, and the column names
proc table::header {path channel} {
    set head {}
    set count 0
    while {[gets $channel line] >= 0} {
        incr count
        if {![string match "#*" $line]} {
            return [list $head $count $line]
        }
        if {[regexp {^#\s*([a-z_]+):\s*(.*)$} $line -> key value]} {
            dict set head $key [string trim $value]
        }
    }
    fail $path "ends before its column names"
}

# Coordinates of a slice as a lookup key, numbers in one spelling (125 and 125.0 agree)
proc table::slice_key {at} {
    set key {}
    dict for {name value} $at {
        if {[string is double -strict $value]} {
            set value [expr {double($value)}]
        }
        lappend key $name $value
    }
    return $key
}

proc table::coordinates {path text} {
    if {![string is list $text] || [llength $text] % 2 != 0} {
        fail $path "the at: line \"$text\" is not a list of names and values"
    }
    return $text
}

# Every file's header in a folder; the files themselves load when a lookup needs them
proc table::set_of {folder} {
    variable sets
    if {[dict exists $sets $folder]} {
        return [dict get $sets $folder]
    }
    if {![file isdirectory $folder]} {
        fail $folder "no such table folder"
    }
    set paths [lsort [glob -nocomplain -directory $folder -types f *.csv]]
    if {[llength $paths] == 0} {
        fail $folder "holds no table"
    }

    set slices {}
    set outer {}
    set first {}
    foreach path $paths {
        set channel [open $path r]
        try {
            lassign [header $path $channel] head count names
        } finally {
            close $channel
        }
        foreach key {at axes} {
            if {![dict exists $head $key]} {
                fail $path "has no \"# $key:\" line"
            }
        }
        set at [coordinates $path [dict get $head at]]
        set shape [list [dict keys $at] [dict get $head axes] $names]
        if {$first eq ""} {
            set first $shape
            set origin $path
        } elseif {$shape ne $first} {
            fail $path "has other axes or columns than [file tail $origin]"
        }
        dict set slices [slice_key $at] $path
        dict for {key value} $at {
            dict lappend outer $key $value
        }
    }

    # Outer axes: numbers are interpolated, names (the corner) must match
    set axes {}
    dict for {key values} $outer {
        set values [lsort -unique $values]
        set numeric 1
        foreach value $values {
            if {![string is double -strict $value]} {
                set numeric 0
            }
        }
        if {$numeric} {
            set values [lsort -real -unique $values]
        }
        dict set axes $key [list $numeric $values]
    }
    set result [dict create slices $slices outer $axes inner [lindex $first 1] \
        columns [csv::split [lindex $first 2]]]
    dict set sets $folder $result
    return $result
}

# A whole table file: its inner axes, the values of each, and its rows
proc table::load {path} {
    variable files
    if {[dict exists $files $path]} {
        return [dict get $files $path]
    }
    if {![file isfile $path]} {
        fail $path "no such table"
    }
    set channel [open $path r]
    try {
        lassign [header $path $channel] head number names
        set body [read $channel]
    } finally {
        close $channel
    }
    set columns [csv::split $names]
    set axes [dict get $head axes]
    set logs [expr {[dict exists $head log] ? [dict get $head log] : {}}]
    foreach axis $axes {
        if {$axis ni $columns} {
            fail $path "axis $axis is not a column"
        }
    }
    if {[lrange $columns 0 [llength $axes]-1] ne $axes} {
        fail $path "the axes are not the first columns"
    }

    # One regular expression checks the whole body, which is far faster than a test a
    # field; only a body that fails it is read again line by line to name the line
    set width [llength $columns]
    set body [string trimright $body \n]
    set figure {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set row "${figure}(?:,${figure}){[expr {$width - 1}]}"
    if {$body eq ""} {
        fail $path "holds no rows"
    }
    set lines [split $body \n]
    if {![regexp "^(?:$row\n)*$row\$" $body]} {
        foreach line $lines {
            incr number
            if {![regexp "^$row\$" $line]} {
                set fields [split $line ,]
                if {[llength $fields] != $width} {
                    fail $path:$number "holds [llength $fields] fields, not $width"
                }
                fail $path:$number "holds a field that is not a number"
            }
        }
    }
    set rows [lmap line $lines {split $line ,}]

    # Axis values in the order of the first rows, then every row checked against the grid
    set values {}
    set sizes {}
    set index 0
    foreach axis $axes {
        set first {}
        foreach fields $rows {
            dict set first [lindex $fields $index] {}
        }
        set seen [dict keys $first]
        if {[lsort -real $seen] ne $seen} {
            fail $path "axis $axis does not rise"
        }
        dict set values $axis $seen
        lappend sizes [llength $seen]
        incr index
    }
    set product 1
    foreach size $sizes {
        set product [expr {$product * $size}]
    }
    if {$product != [llength $rows]} {
        fail $path "holds [llength $rows] rows, not the $product of a full grid"
    }
    set strides {}
    set stride 1
    foreach size [lreverse $sizes] {
        set strides [linsert $strides 0 $stride]
        set stride [expr {$stride * $size}]
    }
    set grid [dict values $values]
    set last [expr {[llength $axes] - 1}]
    set index 0
    foreach fields $rows {
        incr number
        set rest $index
        foreach axis $axes stride $strides axis_values $grid field [lrange $fields 0 $last] {
            set expected [lindex $axis_values [expr {$rest / $stride}]]
            set rest [expr {$rest % $stride}]
            if {$field != $expected} {
                fail $path:$number "is off the grid ($axis should be $expected)"
            }
        }
        incr index
    }

    set result [dict create axes $values strides $strides columns $columns rows $rows logs $logs]
    dict set files $path $result
    return $result
}

# Grid points around x with their weights: one point on the grid, two between.
# Log axes weigh by the logarithm of the coordinate.
proc table::bracket {where axis values x logarithmic} {
    set least [lindex $values 0]
    set greatest [lindex $values end]
    set room [expr {1e-9 * max(1.0, abs($least), abs($greatest))}]
    if {$x < $least - $room || $x > $greatest + $room} {
        fail $where "$axis $x is outside the table ($least to $greatest)"
    }
    set index 0
    foreach value $values {
        if {abs($x - $value) <= $room} {
            return [list $index 1.0]
        }
        if {$value > $x} {
            break
        }
        incr index
    }
    set low [lindex $values $index-1]
    set high [lindex $values $index]
    if {$logarithmic} {
        set weight [expr {log(double($x) / $low) / log(double($high) / $low)}]
    } else {
        set weight [expr {double($x - $low) / ($high - $low)}]
    }
    return [list [expr {$index - 1}] [expr {1.0 - $weight}] $index $weight]
}

# Weighted sum, on a log scale where the column is logarithmic and every value has one sign
proc table::blend {logarithmic pairs} {
    if {[llength $pairs] == 2} {
        return [lindex $pairs 0]
    }
    if {$logarithmic} {
        set sign 0
        foreach {value weight} $pairs {
            if {$value == 0 || ($sign != 0 && ($value > 0) != ($sign > 0))} {
                set sign {}
                break
            }
            set sign [expr {$value > 0 ? 1 : -1}]
        }
        if {$sign ne ""} {
            set sum 0.0
            foreach {value weight} $pairs {
                set sum [expr {$sum + $weight * log(abs($value))}]
            }
            return [expr {$sign * exp($sum)}]
        }
    }
    set sum 0.0
    foreach {value weight} $pairs {
        set sum [expr {$sum + $weight * $value}]
    }
    return $sum
}

# Grid points around a point, each as {indices weight}
proc table::around {brackets} {
    set cells {{{} 1.0}}
    foreach bracket $brackets {
        set next {}
        foreach cell $cells {
            lassign $cell indices weight
            foreach {index part} $bracket {
                if {$part == 0.0} {
                    continue
                }
                lappend next [list [concat $indices $index] [expr {$weight * $part}]]
            }
        }
        set cells $next
    }
    return $cells
}

# Value of COLUMN at POINT, a dict that gives every outer and inner axis of the folder
proc table::value {folder column point} {
    set tables [set_of $folder]
    set outer [dict get $tables outer]
    set inner [dict get $tables inner]
    if {$column ni [dict get $tables columns] || $column in $inner} {
        fail $folder "has no column $column"
    }
    foreach key [concat [dict keys $outer] $inner] {
        if {![dict exists $point $key]} {
            fail $folder "the point gives no $key"
        }
    }
    dict for {key value} $point {
        if {$key ni [concat [dict keys $outer] $inner]} {
            fail $folder "has no axis $key"
        }
        if {![dict exists $outer $key] || [lindex [dict get $outer $key] 0]} {
            if {![string is double -strict $value]} {
                fail $folder "$key \"$value\" is not a number"
            }
        }
    }

    # The logs line is the same in every file of a folder
    set path [lindex [dict values [dict get $tables slices]] 0]
    set logs [dict get [load $path] logs]

    # Slices around the point
    set keys [dict keys $outer]
    set brackets {}
    foreach key $keys {
        lassign [dict get $outer $key] numeric values
        set value [dict get $point $key]
        if {!$numeric} {
            set index [lsearch -exact $values $value]
            if {$index < 0} {
                fail $folder "$key $value is not in the table ([join $values {, }])"
            }
            lappend brackets [list $index 1.0]
        } else {
            lappend brackets [bracket $folder $key $values $value [expr {$key in $logs}]]
        }
    }

    set pairs {}
    foreach corner [around $brackets] {
        lassign $corner indices weight
        set at {}
        foreach key $keys index $indices {
            dict set at $key [lindex [dict get $outer $key] 1 $index]
        }
        set slice [slice_key $at]
        if {![dict exists $tables slices $slice]} {
            fail $folder "has no table at $at"
        }
        lappend pairs [inner_value [dict get $tables slices $slice] $column $point] $weight
    }
    return [blend [expr {$column in $logs}] $pairs]
}

proc table::inner_value {path column point} {
    set table [load $path]
    set logs [dict get $table logs]
    set brackets {}
    dict for {axis values} [dict get $table axes] {
        lappend brackets [bracket $path $axis $values [dict get $point $axis] [expr {$axis in $logs}]]
    }
    set rows [dict get $table rows]
    set column_index [lsearch [dict get $table columns] $column]
    set strides [dict get $table strides]
    set pairs {}
    foreach corner [around $brackets] {
        lassign $corner indices weight
        set row 0
        foreach index $indices stride $strides {
            incr row [expr {$index * $stride}]
        }
        lappend pairs [lindex $rows $row $column_index] $weight
    }
    return [blend [expr {$column in $logs}] $pairs]
}

# value, remembered until forget
proc table::cached {folder column point} {
    variable values
    set key [list $folder $column $point]
    if {![info exists values($key)]} {
        set values($key) [value $folder $column $point]
    }
    return $values($key)
}

# Forget every table, so that the next lookup reads the files again
proc table::forget {} {
    variable sets
    variable files
    variable values
    set sets {}
    set files {}
    array unset values
}

package provide table 1.0
