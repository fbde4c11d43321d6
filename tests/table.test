# Lookup in characterisation tables, on hand-written tables

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
package require table

set hand [case table_hand]

proc at {args} {
    return [dict merge {corner a temp_c 0 w 1 x 1} $args]
}

proc look {column args} {
    return [format %.6g [table::value $::hand $column [at {*}$args]]]
}

proc refusal {folder column point} {
    table::forget
    if {![catch {table::value $folder $column $point} message]} {
        return "accepted: $message"
    }
    return [string map [list $::cases/ {}] $message]
}

# Between two grid points, rising and falling
test table-between-rising {a value rising from 2 to 6 gives 4 half way} -body {
    look up x 2
} -result 4

test table-between-falling {a value falling from 6 to 2 gives 4 half way} -body {
    look down x 2
} -result 4

test table-between-quarter {a quarter of the way from 2 to 6 gives 3} -body {
    look up x 1.5
} -result 3

test table-log-rising {a logarithmic value from 1 to 100 gives 10 half way} -body {
    look up_log x 2
} -result 10

test table-log-falling {a logarithmic value from 100 to 1 gives 10 half way} -body {
    look down_log x 2
} -result 10

test table-log-sign {values of both signs fall back to a straight line} -body {
    look mixed x 2
} -result 0

test table-log-axis {a logarithmic axis weighs 10 half way between 1 and 100} -body {
    look up w 10
} -result 3

test table-on-grid {a point on the grid gives its own value} -body {
    list [look up x 3] [look up w 100 x 3] [look down temp_c 10 x 3]
} -result {6 12 1}

test table-between-slices-rising {half way between two temperatures, up goes from 2 to 4} -body {
    look up temp_c 5
} -result 3

test table-between-slices-falling {half way between two temperatures, down goes from 6 to 3} -body {
    look down temp_c 5
} -result 4.5

# Cold corners 2, 6, 4, 12 average 6 and hot ones 12, so 9 between them
test table-between-everything {between grid points on every axis at once} -body {
    look up temp_c 5 w 10 x 2
} -result 9

# Points outside the table
# Values remembered by cached until forget
test table-cached {a cached value is the looked-up one, and forget lets a changed file be read again} -body {
    set copy [file join [scratch] table]
    file copy $hand $copy
    set first [table::cached $copy up [at x 2]]
    set path [file join $copy cold.csv]
    set text [slurp $path]
    file delete $path
    spill $path [string map {",2," ",20,"} $text]
    set remembered [table::cached $copy up [at x 2]]
    table::forget
    set again [table::cached $copy up [at x 2]]
    list [format %g $first] [format %g [table::value $hand up [at x 2]]] [format %g $remembered] \
        [expr {$again != $first}]
} -result {4 4 4 1}

test table-below {a point below an axis is refused with the axis and the value} -body {
    refusal $hand up [at x 0.9]
} -result {table_hand/cold.csv: x 0.9 is outside the table (1 to 3)}

test table-above {a point above an axis is refused with the axis and the value} -body {
    refusal $hand up [at x 3.1]
} -result {table_hand/cold.csv: x 3.1 is outside the table (1 to 3)}

test table-above-slices {a temperature above the slices is refused} -body {
    refusal $hand up [at temp_c 10.5]
} -result {table_hand: temp_c 10.5 is outside the table (0 to 10)}

test table-below-log-axis {a point below a logarithmic axis is refused} -body {
    refusal $hand up [at w 0.5]
} -result {table_hand/cold.csv: w 0.5 is outside the table (1 to 100)}

test table-corner {a corner that the table lacks is refused} -body {
    refusal $hand up [at corner b]
} -result {table_hand: corner b is not in the table (a)}

test table-missing-axis {a point that leaves out an axis is refused} -body {
    refusal $hand up {corner a temp_c 0 w 1}
} -result {table_hand: the point gives no x}

test table-unknown-axis {a point with an axis the table lacks is refused} -body {
    refusal $hand up [at y 1]
} -result {table_hand: has no axis y}

test table-unknown-column {a column the table lacks is refused} -body {
    refusal $hand sideways [at]
} -result {table_hand: has no column sideways}

# Garbled tables
test table-missing-folder {a missing folder is refused} -body {
    refusal [case table_none] up [at]
} -result {table_none: no such table folder}

test table-number {a field that is not a number is refused with its line} -body {
    refusal [case table_number] up {corner a temp_c 0 x 1}
} -result {table_number/cold.csv:6: holds a field that is not a number}

test table-short-row {a row with a field missing is refused with its line} -body {
    refusal [case table_short_row] up {corner a temp_c 0 x 1}
} -result {table_short_row/cold.csv:6: holds 2 fields, not 3}

test table-off-grid {rows out of the grid's order are refused} -body {
    refusal [case table_off_grid] up {corner a temp_c 0 w 1 x 1}
} -result {table_off_grid/cold.csv:7: is off the grid (x should be 1)}

test table-no-axes {a table without its axes line is refused} -body {
    refusal [case table_no_axes] up {corner a temp_c 0 x 1}
} -result {table_no_axes/cold.csv: has no "# axes:" line}

test table-mixed {files of one folder with other columns are refused} -body {
    refusal [case table_mixed] up [at]
} -result {table_mixed/hot.csv: has other axes or columns than cold.csv}

finish
