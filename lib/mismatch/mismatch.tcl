# Mismatch of the bias cell's unit sources, estimated from the kit and pooled over samples

package require Tcl 8.6
package require csv
package require sizes
package require ngspice

namespace eval mismatch {
    # The kit's lv MOS mismatch parameters and the model file that applies them
    variable parameters_file sg13g2_moslv_mismatch.lib
    variable models_file sg13g2_moslv_mod_mismatch.lib
    variable prefixes {sg13_lv_nmos sg13g2_lv_nmos sg13_lv_pmos sg13g2_lv_pmos}

    # How the model file must apply each parameter for the conversion below to hold:
    # delvto and factuo scale with 1/sqrt(W L m) in um2, dw and dl are absolute.
    variable forms {
        delvto {delvto='agauss(0, @_delvto_mm/sqrt(m*l*w*1e12),}
        factuo {factuo='agauss(1, @_factuo_mm/sqrt(m*l*w*1e12),}
        dw     {w='agauss(w, @_dw_mm,}
        dl     {l='agauss(l, @_dl_mm,}
    }

    variable header {row where value unit netlist}
}

proc mismatch::fail {message} {
    return -code error -errorcode {MISMATCH} $message
}

# A plain number above zero, such as 0.0022 or 4e-9
proc mismatch::positive {value} {
    return [expr {[regexp {^([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value] && $value > 0}]
}

proc mismatch::slurp {path} {
    if {![file isfile $path]} {
        fail "$path: no such file"
    }
    if {[catch {
        set channel [open $path r]
        try {
            set text [read $channel]
        } finally {
            close $channel
        }
    } message]} {
        fail "$path: can't be read: $message"
    }
    return $text
}

# Kit coefficients

# The kit gives the sigma of one device's threshold shift and mobility factor for
# W L m = 1 um2, and absolute sigmas of W and L in m. Pelgrom's A_VT and A_beta are
# for the difference of a pair, so they are sqrt(2) times the kit's figures.
proc mismatch::kit {device {parameters {}} {models {}}} {
    variable parameters_file
    variable models_file
    variable prefixes
    variable forms

    if {![dict exists $prefixes $device]} {
        fail "no mismatch parameters known for $device (there are [join [dict keys $prefixes] {, }])"
    }
    set prefix [dict get $prefixes $device]
    if {$parameters eq "" || $models eq ""} {
        if {[catch {ngspice::models} folder]} {
            fail $folder
        }
        if {$parameters eq ""} {
            set parameters [file join $folder $parameters_file]
        }
        if {$models eq ""} {
            set models [file join $folder $models_file]
        }
    }

    set path $parameters
    set text [slurp $path]
    set values {}
    foreach name [dict keys $forms] {
        set parameter ${prefix}_${name}_mm
        set found [regexp -all -inline -line -nocase "^\\s*\\.param\\s+$parameter\\s*=\\s*(\\S+)\\s*\$" $text]
        if {[llength $found] == 0} {
            fail "$path: no $parameter for $device"
        }
        if {[llength $found] > 2} {
            fail "$path: $parameter is given more than once"
        }
        set value [lindex $found 1]
        if {![positive $value]} {
            fail "$path: $parameter is \"$value\", not a positive number"
        }
        dict set values $name $value
    }

    # The device's own subcircuit in the model file
    set path $models
    set text [slurp $path]
    if {![regexp -indices -nocase -line "^\\.subckt\\s+$device\\M" $text start]} {
        fail "$path: no subcircuit $device"
    }
    set first [lindex $start 1]
    set last [string first "\n.ends" [string tolower $text] $first]
    if {$last < 0} {
        fail "$path: the subcircuit $device has no .ends"
    }
    set body [string range $text $first $last]
    dict for {name form} $forms {
        set expected [string map [list @ $prefix] $form]
        regexp {^(\w+)=} $form -> parameter
        set uses [regexp -all -nocase "\\m$parameter='agauss\\(" $body]
        set fitting [regexp -all -nocase -- [quoted $expected] [string map {" " ""} $body]]
        if {$uses == 0 || $fitting != $uses} {
            fail "$path: $device applies ${prefix}_${name}_mm in another form than [string map {" " ""} $expected]..., so it can't be read as a Pelgrom coefficient"
        }
    }

    set root2 [expr {sqrt(2.0)}]
    return [dict create \
        avt_vum [expr {$root2 * [dict get $values delvto]}] \
        abeta_um [expr {$root2 * [dict get $values factuo]}] \
        dw_m [dict get $values dw] dl_m [dict get $values dl] \
        device_vt_vum [dict get $values delvto] device_beta_um [dict get $values factuo]]
}

# A literal string as a regular expression, with the spaces taken out
proc mismatch::quoted {text} {
    return [regsub -all {[][{}()*+?.\\^$|]} [string map {" " ""} $text] {\\&}]
}

# Sizes

# w and l (um), m and ng of one MOS instance in a sizes file
proc mismatch::unit_size {path instance} {
    if {[catch {sizes::read $path} sizes]} {
        fail $sizes
    }
    if {![dict exists $sizes $instance]} {
        fail "$path: no entry $instance"
    }
    set entry [dict get $sizes $instance]
    set result {}
    foreach parameter {w l m ng} {
        if {![dict exists $entry $parameter]} {
            fail "$path: $instance has no $parameter"
        }
        dict set result $parameter [dict get $entry $parameter]
    }
    return $result
}

# gm/Id from the kit

# gm/Id of a PMOS of the given shape, diode-connected at current from the corner's
# supply, from one ngspice operating point in folder. Its source-drain voltage is then
# Vsg, a little above the unit's own, which moves gm/Id by well under 1 % in saturation.
proc mismatch::gm_over_id {corner current size folder} {
    dict with size {}
    if {[catch {ngspice::models} models]} {
        fail $models
    }
    set deck [join [list \
        "* gm over Id of one unit source" \
        ".lib [file join $models cornerMOSlv.lib] mos_[dict get $corner process]" \
        ".temp [dict get $corner temp]" \
        "xunit gate gate supply supply sg13_lv_pmos w=${w}u l=${l}u ng=$ng m=$m" \
        "vsupply supply 0 [dict get $corner vdd]" \
        "ibias gate 0 $current" \
        ".control" \
        "op" \
        "let gm = @n.xunit.nsg13_lv_pmos\[gm\]" \
        "let id = @n.xunit.nsg13_lv_pmos\[ids\]" \
        "let vsg = [dict get $corner vdd] - v(gate)" \
        {echo "gm = $&gm"} \
        {echo "id = $&id"} \
        {echo "vsg = $&vsg"} \
        ".endc" \
        ".end"] \n]
    ngspice::prepare $folder $deck
    if {[catch {ngspice::run $folder {gm id vsg}} figures]} {
        fail $figures
    }
    dict with figures {}
    if {$gm <= 0 || $id <= 0} {
        fail "$folder: the unit's operating point gives gm $gm S and Id $id A, not both positive"
    }
    return [dict create gm_id [expr {$gm / $id}] gm_s $gm id_a $id vsg_v $vsg]
}

# Estimate

# sigma(I)/I of one device as a fraction, with its parts. Size is in um, gm/Id in 1/V,
# A_VT in V um and A_beta in um, both for a pair, and the sigmas of W and L in m. The
# drain current goes as beta W/L, so the four parts add as squares.
proc mismatch::estimate {gm_id size kit} {
    foreach name {w l m} {
        if {![dict exists $size $name]} {
            fail "the size has no $name"
        }
    }
    foreach name {avt_vum abeta_um dw_m dl_m} {
        if {![dict exists $kit $name]} {
            fail "the kit coefficients have no $name"
        }
    }
    dict with size {}
    dict with kit {}
    set pair [expr {sqrt(2.0 * $w * $l * $m)}]
    set threshold [expr {$gm_id * $avt_vum / $pair}]
    set mobility [expr {$abeta_um / $pair}]
    set width [expr {$dw_m / ($w * 1e-6)}]
    set length [expr {$dl_m / ($l * 1e-6)}]
    set sigma [expr {sqrt($threshold ** 2 + $mobility ** 2 + $width ** 2 + $length ** 2)}]
    return [dict create sigma $sigma threshold $threshold mobility $mobility width $width length $length]
}

# Pooled spread from signoff's values.csv

# Sample number and corner of a where field such as "tt sample 12"
proc mismatch::sample_of {where} {
    if {![regexp {^(\S+)(?: .*)? sample ([1-9][0-9]*)$} $where -> corner sample]} {
        return {}
    }
    return [list $corner $sample]
}

# Per corner, the unit sigma pooled over the samples of one row, as the root of the mean
# of each sample's variance. Every sample from 1 to the greatest must be there once.
proc mismatch::pooled {path {row unit_sigma_samples}} {
    variable header
    set text [slurp $path]
    set lines [split [string trimright $text \n] \n]
    if {[llength $lines] == 0 || [string trim [lindex $lines 0]] eq ""} {
        fail "$path: empty"
    }
    if {[csv::split [lindex $lines 0]] ne $header} {
        fail "$path line 1: expected the header [join $header ,]"
    }

    set found {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {![csv::iscomplete $line]} {
            fail "$path line $number: an open quote"
        }
        set fields [csv::split $line]
        if {[llength $fields] != [llength $header]} {
            fail "$path line $number: [llength $fields] fields, not [llength $header]"
        }
        lassign $fields name where value unit
        if {$name ne $row} {
            continue
        }
        set place [sample_of $where]
        if {$place eq ""} {
            fail "$path line $number: $row is not per sample (\"$where\")"
        }
        if {![positive $value]} {
            fail "$path line $number: $row value \"$value\" is not a number above 0"
        }
        if {$unit ne "%"} {
            fail "$path line $number: $row is in \"$unit\", not %"
        }
        lassign $place corner sample
        if {[dict exists $found $corner $sample]} {
            fail "$path line $number: $corner sample $sample is given twice"
        }
        dict set found $corner $sample $value
    }
    if {[dict size $found] == 0} {
        fail "$path: no $row values"
    }

    set result {}
    dict for {corner samples} $found {
        set count [tcl::mathfunc::max {*}[dict keys $samples]]
        for {set sample 1} {$sample <= $count} {incr sample} {
            if {![dict exists $samples $sample]} {
                fail "$path: $row has no $corner sample $sample of $count"
            }
        }
        if {$count < 2} {
            fail "$path: $row has one sample at $corner, and pooling needs more"
        }
        set values [dict values $samples]
        set squares 0.0
        foreach value $values {
            set squares [expr {$squares + $value * $value}]
        }
        dict set result $corner [dict create samples $count pooled_pct [expr {sqrt($squares / $count)}] \
            least_pct [tcl::mathfunc::min {*}$values] greatest_pct [tcl::mathfunc::max {*}$values]]
    }
    return $result
}

package provide mismatch 1.0
