# Reader of sizes files

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

proc refusal {name {kinds {}}} {
    if {![catch {sizes::read [case $name] $kinds} message]} {
        return "accepted: $message"
    }
    return [string map [list $::cases/ {}] $message]
}

set toy_kinds {M1 sg13_lv_nmos C1 cap_cmim}

# Good files
test reader-good {a good file gives its dict} -body {
    sizes::read [case good.tcl]
} -result {M1 {w 0.2 l 0.13 ng 1 m 1} C1 {w 28.0 l 28.0 m 4}}

test reader-good-kinds {a good file passes against the schematic's kinds} -body {
    dict keys [sizes::read [case good.tcl] $toy_kinds]
} -result {M1 C1}

test reader-restated {a dict built with commands is read as well} -body {
    dict get [sizes::read [case restated.tcl] $toy_kinds] M1 w
} -result 0.20

# Files that are refused
test reader-missing {a missing file is refused} -body {
    refusal no_such_file.tcl
} -result {no_such_file.tcl: no such file}

test reader-folder {a folder is refused} -body {
    catch {sizes::read $cases} message
    string map [list $cases {}] $message
} -result {: not a regular file}

test reader-syntax {a Tcl syntax error is refused with its line} -body {
    refusal syntax_error.tcl
} -result {syntax_error.tcl: the file ends inside the braces opened at lines 1 and 3}

test reader-truncated {a file cut off in the middle names the braces it ends inside} -body {
    refusal truncated.tcl
} -result {truncated.tcl: the file ends inside the braces opened at lines 2 and 4}

test reader-no-last-brace {a file without its last brace names that brace, not one in a comment or quotes} -body {
    refusal no_last_brace.tcl
} -result {no_last_brace.tcl: the file ends inside the brace opened at line 3}

test reader-open-quote {a quote left open keeps the line of its command} -body {
    refusal open_quote.tcl
} -result {open_quote.tcl: script error at line 2: missing "}

test reader-odd-list {a list of odd length is refused} -body {
    refusal odd_list.tcl
} -result {odd_list.tcl: sizes is not a dict of instance names}

test reader-odd-entry {an entry of odd length is refused} -body {
    refusal odd_entry.tcl
} -result {odd_entry.tcl: M1: "w 0.2 l 0.13 ng 1 m" is not a dict of parameters}

test reader-no-variable {a file that sets no sizes is refused} -body {
    refusal no_sizes.tcl
} -result {no_sizes.tcl: sets no variable sizes}

test reader-repeated {an instance given twice is refused} -body {
    refusal repeated_instance.tcl
} -result {repeated_instance.tcl: M1 is given more than once}

test reader-off-grid {a width off the 5 nm grid is refused} -body {
    refusal off_grid.tcl
} -result {off_grid.tcl: M1: w 0.203 is not on the 5 nm grid}

test reader-unknown {an unknown parameter is refused} -body {
    refusal unknown_parameter.tcl
} -result {unknown_parameter.tcl: M1: parameter nf is unknown (a MOS takes w, l, ng, m, a cap_cmim or rppd w, l, m and an npn13G2 nx, m)}

test reader-unknown-for-kind {ng on a cap_cmim is refused once the kind is known} -body {
    refusal cap_with_ng.tcl $toy_kinds
} -result {cap_with_ng.tcl: C1: parameter ng is unknown for cap_cmim (it takes w, l, m)}

test reader-missing-parameter {a MOS without ng is refused once the kind is known} -body {
    refusal good.tcl {M1 sg13_lv_nmos C1 sg13_hv_pmos}
} -result {good.tcl: C1: sg13_hv_pmos needs ng}

test reader-npn-missing-m {an npn13G2 without m is refused once the kind is known} -body {
    refusal toy_bias_no_m.tcl {Q1 npn13G2 R1 rppd}
} -result {toy_bias_no_m.tcl: Q1: npn13G2 needs m}

test reader-npn-zero-cells {an npn13G2 of no cells is refused} -body {
    refusal toy_bias_zero_cells.tcl
} -result {toy_bias_zero_cells.tcl: Q1: m 0 is zero}

test reader-rppd-as-mos {an rppd with ng is refused once the kind is known} -body {
    refusal good.tcl {M1 rppd C1 cap_cmim}
} -result {good.tcl: M1: parameter ng is unknown for rppd (it takes w, l, m)}

test reader-um {lengths are written with their trailing zeros cut, and one decimal kept} -body {
    lmap value {2 0.25 26.35 8.5700001 0.13} {sizes::um $value}
} -result {2.0 0.25 26.35 8.57 0.13}

test reader-fractional-m {a non-integer m is refused} -body {
    refusal fractional_m.tcl
} -result {fractional_m.tcl: M1: m 1.5 is not an integer}

test reader-zero {a zero length is refused} -body {
    refusal zero_length.tcl
} -result {zero_length.tcl: M1: l 0 is zero}

test reader-negative {a negative width is refused} -body {
    refusal negative_width.tcl
} -result {negative_width.tcl: M1: w -0.2 is negative}

test reader-not-a-number {a value with a unit is refused} -body {
    refusal not_a_number.tcl
} -result {not_a_number.tcl: M1: w 0.2u is not a number}

test reader-safe {the file runs in a safe interpreter} -body {
    refusal unsafe.tcl
} -result {unsafe.tcl: script error at line 2: invalid command name "exec"}

test reader-endless {an endless loop is stopped} -body {
    refusal endless.tcl
} -result {endless.tcl: script error at line 1: invalid command name "while"}

# Lengths in nanometres and as xschem takes them
test reader-grid {lengths are compared on the grid in integer nanometres} -body {
    set results {}
    foreach value {0.2 0.205 0.203 0.2050 28 28.0 1e-1 0.1234} {
        if {[catch {sizes::nanometres $value} nm]} {
            set nm refused
        }
        lappend results $value $nm
    }
    set results
} -result {0.2 200 0.205 205 0.203 refused 0.2050 205 28 28000 28.0 28000 1e-1 100 0.1234 refused}

test reader-schematic-values {values are written as xschem's symbols take them} -body {
    list [sizes::schematic_value w 0.2] [sizes::schematic_value l 0.13] \
        [sizes::schematic_value w 28.0] [sizes::schematic_value l 1.205] \
        [sizes::schematic_value ng 2] [sizes::schematic_value m 04]
} -result {0.2u 0.13u 28u 1.205u 2 4}

test reader-kind {symbols map to device kinds} -body {
    list [sizes::kind_of sg13g2_pr/sg13_hv_nmos.sym] [sizes::kind_of sg13g2_pr/cap_cmim.sym] \
        [sizes::kind_of devices/res.sym]
} -result {sg13_hv_nmos cap_cmim {}}

finish
