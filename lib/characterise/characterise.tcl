# Characterisation of the kit's devices into CSV tables (build/char)

package require Tcl 8.6
package require csv
package require ngspice
package require jobs

namespace eval characterise {
    variable processes {tt ss ff sf fs}
    variable passive_corners {typ bcs wcs}
    variable temps {-40 27 85 125}

    # MOS grids in um and V. vgs is {first last step}. The hv drains go further,
    # because the bootstrap puts vin + vdd on them.
    variable mos {
        sg13_lv_nmos {
            library cornerMOSlv.lib type n
            w {0.15 0.2 0.3 0.5 1 2 5} l {0.13 0.18 0.25 0.5 1 2 5}
            vgs {-1.0 1.4 0.1}
            vds {0 0.05 0.1 0.2 0.35 0.55 0.7 0.9 1.1 1.4}
            vsb {0 0.15 0.3 0.45 0.6 0.75 0.9}
        }
        sg13_lv_pmos {
            library cornerMOSlv.lib type p
            w {0.15 0.2 0.3 0.5 1 2 5} l {0.13 0.18 0.25 0.5 1 2 5}
            vgs {-1.0 1.4 0.1}
            vds {0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.45 0.55 0.7 0.9 1.1 1.4}
            vsb {0 0.15 0.3 0.45 0.6 0.75 0.9}
        }
        sg13_hv_nmos {
            library cornerMOShv.lib type n
            w {0.15 0.3 0.5 1 2 5} l {0.45 0.6 1 2 5}
            vgs {-0.8 1.6 0.1}
            vds {0 0.05 0.1 0.2 0.35 0.55 0.7 0.9 1.1 1.4 1.8 2.2}
            vsb {0 0.15 0.3 0.45 0.6 0.75 0.9}
        }
        sg13_hv_pmos {
            library cornerMOShv.lib type p
            w {0.15 0.3 0.5 1 2 5} l {0.45 0.6 1 2 5}
            vgs {-0.8 1.6 0.1}
            vds {0 0.05 0.1 0.2 0.35 0.55 0.7 0.9 1.1 1.4 1.8 2.2}
            vsb {0 0.15 0.3 0.45 0.6 0.75 0.9}
        }
    }

    # PSP operating-point values that a sweep saves, and the table columns made of
    # them. PSP's cgg, cgs and cgd leave out the overlap capacitances cgsol and
    # cgdol, which the columns add back, so that cgg_f is all that the gate drives.
    variable mos_saved {ide ige ise ibe gm gds gmb vth vdss cgg cgs cgd cgb cgsol cgdol cjs cjd}
    variable mos_columns {
        id_a ig_a is_a ib_a gm_s gds_s gmb_s vth_v vdsat_v
        cgg_f cgs_f cgd_f cgb_f cjs_f cjd_f
    }
    variable mos_log {w_um l_um id_a ig_a is_a ib_a gm_s gds_s gmb_s cgg_f cgs_f cgd_f cgb_f cjs_f cjd_f}

    # Collector currents in uA. The readout runs Q1 from 6 uA to 5 times 8.7 uA, and a
    # cell of the bias cell's 1:N pair carries a fraction of a microampere when cold.
    variable npn {nx {1 2 4 8} ic {0.1 0.15 0.2 0.3 0.4 0.5 0.7 1 1.5 2 3 4 5 6 8 10 12 15 20 25 30 40 50 60}}

    # vbe sweep in V, fine enough that ln(ic) is straight between its points. The top
    # falls with temperature, so that the largest device stops at tens of milliamperes
    # at every temperature instead of reaching amperes when hot.
    variable npn_sweep {0.3 0.95 0.0005}
    variable npn_top_slope 0.0012

    # rppd and cap_cmim: one element and its source for each w and l, and one figure
    # each, in which @ stands for the element's number. rppd is driven with 0.1 V,
    # so that its field dependence stays out.
    variable passives {
        rppd {
            library cornerRES.lib section res table r column r_ohm what resistance
            w {0.5 1 2} l {1 2 5 10 20 50 100 200 500}
            source 0.1 nodes {0 0} parameters {b=0 m=1}
            analysis op figure {0.1 / (-i(v@))}
            about "driven with 0.1 V"
        }
        cap_cmim {
            library cornerCAP.lib section cap table c column c_f what capacitance
            w {5 10 20 30 50} l {5 10 20 30 50}
            source {dc 0 ac 1} nodes 0 parameters m=1
            analysis {ac lin 1 1e6 1e6} figure {-imag(i(v@)) / (2 * pi * 1e6)}
            about "from the current at 1e6 Hz"
        }
    }
}

# Values of {first last step}, rounded so that 0.1 steps stay on the grid
proc characterise::steps {range} {
    lassign $range first last step
    set count [expr {int(round(($last - $first) / $step)) + 1}]
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values [number [expr {$first + $index * $step}]]
    }
    return $values
}

proc characterise::number {value} {
    return [format %.6g [expr {abs($value) < 1e-12 ? 0.0 : $value}]]
}

proc characterise::grid {device key} {
    variable mos
    set value [dict get $mos $device $key]
    if {$key eq "vgs"} {
        return [steps $value]
    }
    return $value
}

# The kit's device names that characterise knows
proc characterise::devices {} {
    variable mos
    variable passives
    return [concat [dict keys $mos] npn13G2 [dict keys $passives]]
}

# Jobs of a selection: a dict of devices, corners, temps and lengths, each a list
# that narrows the full plan, or {} for all of it
proc characterise::plan {selection} {
    variable mos
    variable processes
    variable passive_corners
    variable temps

    set chosen [dict merge {devices {} corners {} temps {} lengths {}} $selection]
    set devices [dict get $chosen devices]
    foreach device $devices {
        if {$device ni [devices]} {
            return -code error "unknown device \"$device\" (characterise knows [join [devices] {, }])"
        }
    }
    foreach corner [dict get $chosen corners] {
        if {$corner ni $processes && $corner ni $passive_corners} {
            return -code error "unknown corner \"$corner\" (give [join [concat $processes $passive_corners] {, }])"
        }
    }
    foreach temp [dict get $chosen temps] {
        if {![string is double -strict $temp] || [lsearch -real $temps $temp] < 0} {
            return -code error "temperature \"$temp\" is not one of [join $temps {, }] C"
        }
    }
    if {[llength $devices] == 0} {
        set devices [devices]
    }
    set pick_corners [dict get $chosen corners]
    set pick_temps [dict get $chosen temps]
    set pick_lengths [dict get $chosen lengths]

    # A length must be on the grid of a chosen MOS device, and each takes its own
    foreach length $pick_lengths {
        set grids {}
        foreach device $devices {
            if {[dict exists $mos $device]} {
                lappend grids $device [grid $device l]
            }
        }
        set found 0
        foreach {device grid} $grids {
            if {[string is double -strict $length] && [lsearch -real $grid $length] >= 0} {
                set found 1
            }
        }
        if {!$found} {
            set known [join [lmap {device grid} $grids {string cat "$device: " [join $grid {, }]}] {; }]
            return -code error "length \"$length\" is on no chosen MOS grid ($known um)"
        }
    }

    set plan {}
    foreach device $devices {
        set mos_device [dict exists $mos $device]
        set corners [expr {$mos_device ? $processes : $passive_corners}]
        set lengths [expr {$mos_device ? [grid $device l] : {{}}}]
        if {$mos_device && [llength $pick_lengths] > 0} {
            set lengths [lmap length $lengths {
                expr {[lsearch -real $pick_lengths $length] >= 0 ? $length : [continue]}
            }]
        }
        foreach corner $corners {
            if {[llength $pick_corners] > 0 && $corner ni $pick_corners} {
                continue
            }
            foreach temp $temps {
                if {[llength $pick_temps] > 0 && [lsearch -real $pick_temps $temp] < 0} {
                    continue
                }
                foreach length $lengths {
                    set name ${device}_${corner}_t$temp
                    if {$length ne ""} {
                        append name _l$length
                    }
                    lappend plan [dict create name $name device $device corner $corner \
                        temp $temp l $length]
                }
            }
        }
    }
    if {[llength $plan] == 0} {
        return -code error "the selection leaves no job"
    }
    return $plan
}

# Decks

proc characterise::mos_deck {job} {
    variable mos
    variable mos_saved
    dict with job {}
    set library [dict get $mos $device library]
    set sign [expr {[dict get $mos $device type] eq "p" ? -1 : 1}]
    set widths [grid $device w]
    set gate [grid $device vgs]

    set lines [list "* $device at mos_$corner, $temp C, l = $l um" \
        ".lib [file join [ngspice::models] $library] mos_$corner" \
        ".temp $temp"]
    set index 0
    set saves {}
    foreach width $widths {
        incr index
        lappend lines "xw$index d g 0 b $device w=${width}u l=${l}u ng=1 m=1"
        foreach value $mos_saved {
            lappend saves "@n.xw$index.n$device\[$value\]"
        }
    }
    # A pmos is driven with every voltage mirrored, so its rows read like an nmos's
    set first [number [expr {$sign * [lindex $gate 0]}]]
    set last [number [expr {$sign * [lindex $gate end]}]]
    set step [number [expr {$sign * [lindex [dict get $mos $device vgs] 2]}]]
    set bulk_sign [expr {$sign < 0 ? "" : "-"}]
    set drain_sign [expr {$sign < 0 ? "-" : ""}]
    lappend lines "vd d 0 0" "vg g 0 0" "vb b 0 0" \
        ".control" "set wr_singlescale" "set appendwrite" \
        "save v(d) v(b) [join $saves]" \
        "let sweeps = 0" \
        "foreach vsb [grid $device vsb]" \
        "  alter vb dc = $bulk_sign\$vsb" \
        "  foreach vds [grid $device vds]" \
        "    alter vd dc = $drain_sign\$vds" \
        "    dc vg $first $last $step" \
        "    wrdata sweep.txt v(d) v(b) [join $saves]" \
        "    destroy all" \
        "    let sweeps = sweeps + 1" \
        "  end" \
        "end" \
        {echo "sweeps = $&sweeps"} \
        ".endc" ".end"
    return [join $lines \n]\n
}

proc characterise::npn_range {temp} {
    variable npn_sweep
    variable npn_top_slope
    lassign $npn_sweep first last step
    set last [number [expr {$last - $npn_top_slope * ($temp + 40)}]]
    return [list $first $last $step]
}

proc characterise::npn_deck {job} {
    variable npn
    dict with job {}
    lassign [npn_range $temp] first last step
    set lines [list "* npn13G2 at hbt_$corner, $temp C, diode-connected, over vbe" \
        ".lib [file join [ngspice::models] cornerHBT.lib] hbt_$corner" \
        ".temp $temp" "vbe b 0 0"]
    # 0 V sources from the driven node read the collector and base currents
    set index 0
    set vectors {}
    foreach nx [dict get $npn nx] {
        incr index
        lappend lines "vc$index b c$index 0" "vb$index b b$index 0" \
            "xq$index c$index b$index 0 0 npn13G2 Nx=$nx"
        lappend vectors i(vc$index) i(vb$index)
    }
    lappend lines ".control" "set wr_singlescale" \
        "dc vbe $first $last $step" \
        "wrdata sweep.txt [join $vectors]" \
        "let points = length(v(b))" \
        {echo "points = $&points"} \
        ".endc" ".end"
    return [join $lines \n]\n
}

proc characterise::passive_deck {job} {
    variable passives
    dict with job {}
    set passive [dict get $passives $device]
    dict with passive {}
    set lines [list "* $device at ${section}_$corner, $temp C, $about" \
        ".lib [file join [ngspice::models] $library] ${section}_$corner" \
        ".temp $temp"]
    set index 0
    foreach width $w {
        foreach length $l {
            incr index
            lappend lines "v$index a$index 0 $source" \
                "x$index a$index $nodes $device w=${width}u l=${length}u $parameters"
        }
    }
    lappend lines ".control" $analysis
    foreach name [passive_names $device] {
        set item [lindex [split $name _] end]
        lappend lines "let value = [string map [list @ $item] $figure]" "echo \"$name = \$&value\""
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# Figures that a passive deck prints, one for each w and l
proc characterise::passive_names {device} {
    variable passives
    set passive [dict get $passives $device]
    set count [expr {[llength [dict get $passive w]] * [llength [dict get $passive l]]}]
    set names {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend names [dict get $passive table]_$index
    }
    return $names
}

# Tables

# Write a CSV table through a scratch file, so that a table is whole or absent
proc characterise::write_table {path head columns rows} {
    file mkdir [file dirname $path]
    set scratch $path.[pid].part
    set channel [open $scratch w]
    try {
        foreach line $head {
            puts $channel "# $line"
        }
        puts $channel [csv::join $columns]
        foreach row $rows {
            puts $channel [csv::join $row]
        }
    } finally {
        close $channel
    }
    file rename -force $scratch $path
}

proc characterise::kit_line {library section} {
    return "hydragate-sizer characterise, $ngspice::kit $library $section"
}

proc characterise::table_path {out device table corner temp {length {}}} {
    set name ${corner}_t$temp
    if {$length ne ""} {
        append name _l$length
    }
    return [file join $out $device $table $name.csv]
}

proc characterise::close_to {value expected} {
    return [expr {abs($value - $expected) <= 1e-6 * max(1.0, abs($expected))}]
}

# sweep.txt of a MOS job into its iv, ron and off tables
proc characterise::mos_tables {job out folder figures} {
    variable mos
    variable mos_saved
    variable mos_columns
    variable mos_log
    dict with job {}
    set sign [expr {[dict get $mos $device type] eq "p" ? -1 : 1}]
    set widths [grid $device w]
    set gate [grid $device vgs]
    set source [grid $device vsb]
    set drain [grid $device vds]
    set count [llength $mos_saved]

    set sweeps [dict get $figures sweeps]
    if {$sweeps != [llength $source] * [llength $drain]} {
        return -code error "ran $sweeps sweeps, not [expr {[llength $source] * [llength $drain]}]"
    }
    set lines [split [string trim [ngspice::slurp [file join $folder sweep.txt]]] \n]
    set expected [expr {$sweeps * [llength $gate]}]
    if {[llength $lines] != $expected} {
        return -code error "sweep.txt holds [llength $lines] lines, not $expected"
    }

    # Rows of the data file, checked against the grid they should hold
    set fields [expr {3 + $count * [llength $widths]}]
    set data {}
    set number 0
    foreach vsb $source {
        foreach vds $drain {
            foreach vgs $gate {
                set line [lindex $lines $number]
                incr number
                if {[llength $line] != $fields} {
                    return -code error "sweep.txt line $number holds [llength $line] values, not $fields"
                }
                lassign $line gate_volts drain_volts bulk_volts
                if {![close_to [expr {$sign * $gate_volts}] $vgs]
                        || ![close_to [expr {$sign * $drain_volts}] $vds]
                        || ![close_to [expr {-$sign * $bulk_volts}] $vsb]} {
                    return -code error "sweep.txt line $number is not at vgs $vgs, vds $vds, vsb $vsb"
                }
                lappend data [lrange $line 3 end]
            }
        }
    }

    # One row a grid point, widths outermost
    set iv {}
    set ron {}
    set off {}
    set index 0
    foreach width $widths {
        set offset [expr {$index * $count}]
        incr index
        set number 0
        foreach vsb $source {
            foreach vds $drain {
                foreach vgs $gate {
                    lassign [lrange [lindex $data $number] $offset [expr {$offset + $count - 1}]] \
                        ide ige ise ibe gm gds gmb vth vdss cgg cgs cgd cgb cgsol cgdol cjs cjd
                    incr number
                    set row [list $width $vsb $vds $vgs]
                    foreach value [list $ide $ige $ise $ibe $gm $gds $gmb $vth $vdss \
                            [expr {$cgg + $cgsol + $cgdol}] [expr {$cgs + $cgsol}] \
                            [expr {$cgd + $cgdol}] $cgb $cjs $cjd] {
                        lappend row [format %.6g $value]
                    }
                    lappend iv $row
                    if {$vds == 0} {
                        if {$gds <= 0} {
                            return -code error "gds is not positive at w $width, vsb $vsb, vgs $vgs"
                        }
                        lappend ron [list $width $vsb $vgs [format %.6g [expr {1.0 / $gds}]]]
                    }
                    if {$vgs == 0} {
                        lappend off [concat [list $width $vsb $vds] [lrange $row 4 8]]
                    }
                }
            }
        }
    }

    set library [dict get $mos $device library]
    set kit [kit_line $library mos_$corner]
    set at "at: corner $corner temp_c $temp l_um $l"
    set note {}
    if {$sign < 0} {
        set note [list "note: pmos voltages are taken from the source (vgs = Vs - Vg, vds = Vs - Vd, vsb = Vb - Vs), and currents flow out of each terminal"]
    }
    write_table [table_path $out $device iv $corner $temp $l] \
        [list "$kit: $device at $temp C and l = $l um, over w, vsb, vds and vgs" $at \
            "axes: w_um vsb_v vds_v vgs_v" "log: $mos_log" {*}$note] \
        [concat {w_um vsb_v vds_v vgs_v} $mos_columns] $iv
    write_table [table_path $out $device ron $corner $temp $l] \
        [list "$kit: $device at $temp C and l = $l um, on-resistance 1/gds at vds = 0, over w, vsb and vgs" $at \
            "axes: w_um vsb_v vgs_v" "log: w_um l_um ron_ohm" {*}$note] \
        {w_um vsb_v vgs_v ron_ohm} $ron
    write_table [table_path $out $device off $corner $temp $l] \
        [list "$kit: $device at $temp C and l = $l um, terminal currents and gm at vgs = 0, over w, vsb and vds" $at \
            "axes: w_um vsb_v vds_v" "log: w_um l_um id_a ig_a is_a ib_a gm_s" {*}$note] \
        {w_um vsb_v vds_v id_a ig_a is_a ib_a gm_s} $off

    # The tables hold all of it, and the raw sweep is ten times their size
    file delete [file join $folder sweep.txt]
}

proc characterise::npn_table {job out folder figures} {
    variable npn
    dict with job {}
    set count [llength [dict get $npn nx]]
    set grid [steps [npn_range $temp]]
    set expected [llength $grid]
    if {[dict get $figures points] != $expected} {
        return -code error "swept [dict get $figures points] points, not $expected"
    }
    set lines [split [string trim [ngspice::slurp [file join $folder sweep.txt]]] \n]
    if {[llength $lines] != $expected} {
        return -code error "sweep.txt holds [llength $lines] lines, not $expected"
    }
    set sweep {}
    foreach line $lines vbe $grid {
        if {[llength $line] != 2 * $count + 1 || ![close_to [lindex $line 0] $vbe]} {
            return -code error "sweep.txt has a line that is not at vbe $vbe: $line"
        }
        lappend sweep $line
    }

    # vbe and ib at each collector current, from the two sweep points around it
    set rows {}
    set index 0
    foreach nx [dict get $npn nx] {
        set column [expr {2 * $index + 1}]
        incr index
        foreach current [dict get $npn ic] {
            set target [expr {$current * 1e-6}]
            set below {}
            set found 0
            foreach line $sweep {
                set vbe [lindex $line 0]
                lassign [lrange $line $column $column+1] collector base
                if {$collector >= $target && $below ne ""} {
                    lassign $below low_vbe low_collector low_base
                    set weight [expr {log($target / $low_collector) / log($collector / $low_collector)}]
                    if {$base <= 0 || $low_base <= 0} {
                        return -code error "npn13G2 Nx=$nx draws no base current near $current uA"
                    }
                    lappend rows [list $nx [format %g $target] \
                        [format %.6g [expr {$low_vbe + $weight * ($vbe - $low_vbe)}]] \
                        [format %.6g [expr {exp(log($low_base) + $weight * log($base / $low_base))}]]]
                    set found 1
                    break
                }
                if {$collector > 0} {
                    set below [list $vbe $collector $base]
                }
            }
            if {!$found} {
                return -code error "the vbe sweep does not reach $current uA in npn13G2 Nx=$nx"
            }
        }
    }
    write_table [table_path $out npn13G2 vbe $corner $temp] \
        [list "[kit_line cornerHBT.lib hbt_$corner]: npn13G2 at $temp C, diode-connected, over Nx and collector current" \
            "at: corner $corner temp_c $temp" "axes: nx ic_a" "log: nx ic_a ib_a"] \
        {nx ic_a vbe_v ib_a} $rows
}

proc characterise::passive_table {job out folder figures} {
    variable passives
    dict with job {}
    set passive [dict get $passives $device]
    dict with passive {}
    set rows {}
    set names [passive_names $device]
    foreach width $w {
        foreach length $l {
            set names [lassign $names name]
            set value [dict get $figures $name]
            if {$value <= 0} {
                return -code error "$device w $width l $length gives $value"
            }
            lappend rows [list $width $length [format %.6g $value]]
        }
    }
    write_table [table_path $out $device $table $corner $temp] \
        [list "[kit_line $library ${section}_$corner]: $device $what at $temp C, over w and l" \
            "at: corner $corner temp_c $temp" "axes: w_um l_um" "log: w_um l_um $column"] \
        [list w_um l_um $column] $rows
}

# Run folder and deck of every job, then the jobs
proc characterise::run {selection runs out {count {}}} {
    variable mos

    # Every option is checked before the first run folder is written
    set plan [plan $selection]
    set count [jobs::count $count]
    foreach folder [list $runs $out] {
        if {[file exists $folder] && ![file isdirectory $folder]} {
            return -code error "$folder: not a folder"
        }
    }
    jobs::tools characterise
    set out [file normalize $out]
    set folders {}
    foreach job $plan {
        set device [dict get $job device]
        set folder [file join $runs [dict get $job name]]
        if {[dict exists $mos $device]} {
            set deck [mos_deck $job]
            set expect sweeps
            set post [list characterise::mos_tables $job $out]
        } elseif {$device eq "npn13G2"} {
            set deck [npn_deck $job]
            set expect points
            set post [list characterise::npn_table $job $out]
        } else {
            set deck [passive_deck $job]
            set expect [passive_names $device]
            set post [list characterise::passive_table $job $out]
        }
        jobs::define $folder $deck $expect characterise $post
        lappend folders $folder
    }
    jobs::run $folders -jobs $count -label characterise
    return [llength $folders]
}

package provide characterise 1.0
