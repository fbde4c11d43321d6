# Bias cell layout

namespace eval bias {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    variable kinds {
        Mcore_a       sg13_lv_pmos
        Mcore_b       sg13_lv_pmos
        Mcasc         sg13_lv_pmos
        Munit         sg13_lv_pmos
        Msteer_q1     sg13_lv_pmos
        Msteer_dump   sg13_lv_pmos
        Mstart_copy   sg13_lv_pmos
        Mstart_sink   sg13_lv_nmos
        Mstart_inv_p  sg13_lv_pmos
        Mstart_inv_n  sg13_lv_nmos
        Mstart_kick   sg13_lv_nmos
        Msel_inv_p    sg13_lv_pmos
        Msel_inv_n    sg13_lv_nmos
        Mdrive_q1_p   sg13_lv_pmos
        Mdrive_q1_n   sg13_lv_nmos
        Mdrive_dump_p sg13_lv_pmos
        Mdrive_dump_n sg13_lv_nmos
        Mbypass       sg13_lv_pmos
        QA            npn13G2
        QB            npn13G2
        QC            npn13G2
        Q1            npn13G2
        QD            npn13G2
        Rcasc_top     rppd
        Rcasc_bottom  rppd
    }

    # Counts from the schematic
    variable units 6
    variable sink_devices 4

    # Mbypass fingers per gate line
    variable bypass_group 4

    # Pitches and longest divider segment
    variable pitch 0.6
    variable npn_x 7.2
    variable npn_y 7.6
    variable segment_longest 40.0

    # npn13G2 bar offsets and reach
    variable base_y -1.14
    variable collector_y 1.13
    variable bar_end 0.9
    variable stub 1.6
}

proc bias::size {inst parameter} {
    variable sizes
    return [dict get $sizes $inst $parameter]
}

# Generator parameters of one finger
proc bias::finger {inst} {
    if {[size $inst m] != 1} {
        error "$inst: the layout draws m = 1 only, and the sizes give m [size $inst m]"
    }

    # Every MOS is drawn as single fingers, so that the unit sources can be
    # interdigitated. LVS merges the fingers back into the schematic's w.
    set w [expr {[size $inst w] / double([size $inst ng])}]
    if {abs([draw::snap $w] - $w) > 1e-9} {
        error "$inst: a finger of [size $inst w] um over [size $inst ng] is off the 5 nm grid"
    }
    return [list w [draw::snap $w] l [size $inst l] nf 1 viasrc 0 viadrn 0 viagate 0 botc 0]
}

proc bias::mos {inst name x edge y orient} {
    variable kinds
    draw::transistor $name [dict get $kinds $inst] [finger $inst] $x $edge $y $orient
}

proc bias::finger_width {inst} {
    return [dict get [finger $inst] w]
}

# Kit npn13G2, origin on emitter
proc bias::npn {name x y} {
    getcell npn13G2 0 child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

# npn bar to Metal2
proc bias::bar {x y bar side} {
    variable bar_end
    variable stub
    set sign [expr {$side eq "left" ? -1 : 1}]
    set y_bar [expr {$y + $bar}]
    set x_end [expr {$x + $sign * $stub}]
    draw::path metal1 [list [expr {$x + $sign * $bar_end}] $y_bar $x_end $y_bar] 0.24
    draw::via 1 $x_end $y_bar
    return $x_end
}

# npn array, row by row
proc bias::npn_array {names x y columns} {
    variable npn_x
    variable npn_y
    set centres {}
    set index 0
    foreach name $names {
        set column [expr {$index % $columns}]
        set row [expr {$index / $columns}]
        set cx [expr {$x + $column * $npn_x}]
        set cy [expr {$y + $row * $npn_y}]
        npn $name $cx $cy
        lappend centres $cx $cy
        incr index
    }
    return $centres
}

# rppd segment and its heads
proc bias::resistor {name w l x y} {
    draw::place $name rppd [list w $w l $l bar 0 guard 0] $x $y
    set reach [expr {$l / 2.0 + 0.24}]
    set heads [list [list $x [expr {$y - $reach}]] [list $x [expr {$y + $reach}]]]

    # Each head gets a 0.4 um Metal2 square, because a narrow head's own Metal2 is
    # under the 0.144 um2 minimum area.
    foreach head $heads {
        draw::square metal2 {*}$head 0.4
    }
    return $heads
}

# Series rppd row with dummies
proc bias::resistor_row {prefix w l count x y spacing vss_y entry} {
    set pitch [expr {$w + $spacing}]
    set heads {}
    for {set index 0} {$index < $count + 2} {incr index} {
        set cx [draw::snap [expr {$x + $index * $pitch}]]
        if {$index == 0 || $index == $count + 1} {
            set name ${prefix}_dummy[expr {$index == 0 ? 1 : 2}]
        } else {
            set name ${prefix}_$index
        }
        lappend heads [resistor $name $w $l $cx $y]
    }

    # The first segment is entered at its bottom head (entry 0) or its top head
    # (entry 1), and the joins alternate from there.
    for {set index 1} {$index < $count} {incr index} {
        set end [expr {($index + $entry) % 2}]
        lassign [lindex $heads $index $end] xa ya
        lassign [lindex $heads [expr {$index + 1}] $end] xb yb
        draw::path metal1 [list $xa $ya $xb $yb] 0.29
    }

    # Dummies, both heads to vss
    set outside [expr {$w / 2.0 + 0.6}]
    foreach index [list 0 [expr {$count + 1}]] sign {-1 1} {
        lassign [lindex $heads $index 0] xa ya
        lassign [lindex $heads $index 1] -> yb
        set xs [expr {$xa + $sign * $outside}]
        draw::path metal1 [list $xa $ya $xs $ya $xs $yb $xa $yb] 0.29
        draw::path metal1 [list $xa $yb $xa $vss_y] 0.29
    }
    return $heads
}

# Divider segment count and length
proc bias::divider_segments {top bottom} {
    variable segment_longest

    # The top part takes an even count, so that the tap lands on the bottom heads.
    for {set count 2} {$count <= 200} {incr count 2} {
        set length [expr {$top / double($count)}]
        set rest [expr {$bottom / $length}]
        if {$length <= $segment_longest && abs($rest - round($rest)) < 1e-6
                && abs([draw::snap $length] - $length) < 1e-9} {
            return [list $count [expr {round($rest)}] $length]
        }
    }
    error "Rcasc_top $top um and Rcasc_bottom $bottom um have no equal segments of\
           at most $segment_longest um on the 5 nm grid with an even count on top"
}

# Metal4 trunk over its tracks
proc bias::trunk {x ys} {
    set ys [lsort -real $ys]
    draw::path metal4 [list $x [lindex $ys 0] $x [lindex $ys end]] 0.3
    foreach y $ys {
        draw::via 3 $x $y 0.4
    }
}

# Rail to a Metal4 trunk
proc bias::rail_to_trunk {x y} {
    draw::stack $x $y 1 4
}

# Metal2 drop to a track
proc bias::drop {point y} {
    lassign $point x py
    draw::path metal2 [list $x $py $x $y]
    draw::via 2 $x $y
    return $x
}

proc bias::draw {} {
    variable root
    variable sizes
    variable kinds
    variable units
    variable sink_devices
    variable bypass_group
    variable pitch
    variable npn_x
    variable npn_y
    variable base_y
    variable collector_y
    variable stub

    set gds [file join $root build layout bias.gds]
    file delete -force $gds

    uplevel #0 [list source [file join $root layout draw.tcl]]

    # Sizes the layout can draw
    set sizes [draw::sizes $root bias $kinds]
    foreach inst {QA QB QC Q1 QD} {
        if {[size $inst nx] != 1} {
            error "$inst: the layout draws the kit's Nx = 1 cell, and the sizes give nx [size $inst nx]"
        }
    }
    foreach inst {QA QC} {
        if {[size $inst m] != 1} {
            error "$inst: the layout draws one cell, and the sizes give m [size $inst m]"
        }
    }
    if {[size QB m] != 8} {
        error "QB: the layout draws the eight cells around QA, and the sizes give m [size QB m]"
    }
    set rptat_segments [llength [lsearch -all -regexp [dict keys $sizes] {^Rptat[0-9]+$}]]
    set rptat_names {}
    for {set segment 1} {$segment <= max(1, $rptat_segments)} {incr segment} {
        if {![dict exists $sizes Rptat$segment]} {
            error "sizes/bias.tcl has no entry for Rptat$segment"
        }
        lappend rptat_names Rptat$segment
    }
    if {$rptat_segments % 2 != 0} {
        error "Rptat: the layout enters and leaves the row at its top, so it needs an even number of segments, and the sizes give $rptat_segments"
    }
    foreach inst [concat $rptat_names Rcasc_top Rcasc_bottom] {
        if {[size $inst m] != 1} {
            error "$inst: the layout draws m = 1 only, and the sizes give m [size $inst m]"
        }
    }
    foreach inst [lrange $rptat_names 1 end] {
        if {[size $inst w] != [size Rptat1 w] || [size $inst l] != [size Rptat1 l]} {
            error "$inst: the layout draws equal Rptat segments, and [size $inst w] / [size $inst l] um differs from Rptat1"
        }
    }
    if {[size Rcasc_top w] != [size Rcasc_bottom w]} {
        error "Rcasc_top and Rcasc_bottom: the layout draws one segment width, and the sizes give [size Rcasc_top w] and [size Rcasc_bottom w] um"
    }
    set unit_fingers [size Munit ng]
    if {$unit_fingers % 4 != 0} {
        error "Munit: the layout interdigitates fingers in fours, and the sizes give ng $unit_fingers"
    }
    foreach inst {Msteer_q1 Msteer_dump} {
        if {2 * [size $inst ng] != $unit_fingers} {
            error "$inst: the layout puts one steering finger under each unit finger, so ng must be half of Munit's ($unit_fingers)"
        }
    }
    foreach inst {Mcore_a Mcore_b Mcasc} {
        if {[size $inst ng] % 2 != 0} {
            error "$inst: the layout splits the fingers between the two ends of the row, and the sizes give ng [size $inst ng]"
        }
        if {[size $inst w] / [size $inst ng] != [size Munit w] / $unit_fingers || [size $inst l] != [size Munit l]} {
            error "$inst: the layout draws its fingers in the unit row, so a finger must be a unit finger"
        }
    }
    if {[size Mbypass ng] % $bypass_group != 0} {
        error "Mbypass: the layout draws $bypass_group fingers on each gate line, and the sizes give ng [size Mbypass ng]"
    }
    lassign [divider_segments [size Rcasc_top l] [size Rcasc_bottom l]] top_count bottom_count segment

    # Magic would load a stale bias.mag from its working folder, so it works in build/layout.
    file mkdir [file join $root build layout]
    cd [file join $root build layout]

    # The kit's npn13G2 cell keeps its own GDS layers, because Magic's npn generator
    # draws one that the kit's DRC deck refuses.
    gds readonly true
    gds read [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_pr gds sg13g2_pr.gds]
    load bias -silent
    units microns
    box values 0 0 0 0

    # Bypass column and left trunks
    set bypass_length [size Mbypass l]
    set bypass_pitch [expr {$bypass_length + 1.0}]
    set x_bypass_tie 1.0
    set x_bypass [draw::snap [expr {$x_bypass_tie + 0.9 + $bypass_length / 2.0 + 0.34}]]
    set x_bypass_riser [draw::snap [expr {$x_bypass + $bypass_pitch + $bypass_length / 2.0 + 1.0}]]
    set left_nets {vss vdd vcasc start pg vb casc_top}

    # The trunks start on a whole um, so that every position to their right rounds
    # to the 5 nm grid the same way whatever the width of the bypass column.
    set x [expr {ceil($x_bypass_riser + 1.5)}]
    foreach net $left_nets {
        set trunk($net) $x
        set x [expr {$x + 1.0}]
    }
    set x_rows [expr {$x + 2.0}]

    # Unit row finger order
    set unit_finger [finger Munit]
    set finger_pitch [draw::snap [expr {[dict get $unit_finger l] + 0.68 + 0.32}]]
    set order {}
    for {set pass 0} {$pass < $unit_fingers} {incr pass} {
        set sweep {}
        for {set k 0} {$k < $units} {incr k} {
            lappend sweep $k
        }
        if {$pass % 2} {
            set sweep [lreverse $sweep]
        }
        lappend order {*}$sweep
    }
    set core_side {}
    for {set pass 0} {$pass < [size Mcore_a ng] / 2} {incr pass} {
        set group {a b c}
        if {$pass % 2} {
            set group [lreverse $group]
        }
        lappend core_side {*}$group
    }
    set row [concat dummy $core_side $order [lreverse $core_side] dummy]
    set x_first [expr {$x_rows + $finger_pitch / 2.0}]

    # Driver band

    set y_vss 1.0
    set y_vcasc 1.9
    set y_n 3.2
    set driver_tracks {}
    foreach net {sel sel_n start start_n pg} {
        dict set driver_tracks $net [expr {$y_n + 0.9 + [llength $driver_tracks] / 2 * $pitch}]
    }
    set y_p [expr {[dict get $driver_tracks pg] + 0.9}]
    set p_top [expr {$y_p + max([finger_width Msel_inv_p], [finger_width Mdrive_q1_p], \
        [finger_width Mdrive_dump_p], [finger_width Mstart_inv_p])}]
    set y_vdd_driver [expr {$p_top + 0.8}]

    # Start-up sinks, inverter and kick
    set sink_params [finger Mstart_sink]
    set x_sink [expr {$x_rows + [dict get $sink_params l] / 2.0 + 0.8}]
    for {set index 1} {$index <= $sink_devices} {incr index} {
        mos Mstart_sink Mstart_sink_$index $x_sink top $y_n 0
        set x_sink [expr {$x_sink + [dict get $sink_params l] + 1.2}]
    }
    set column [expr {int(ceil(($x_sink - $x_first) / $finger_pitch))}]
    set x_start_inv [expr {$x_first + $column * $finger_pitch + 1.0}]
    mos Mstart_inv_p Mstart_inv_p $x_start_inv bottom $y_p v
    mos Mstart_inv_n Mstart_inv_n $x_start_inv top $y_n 0
    set x_kick [expr {$x_start_inv + 2 * $finger_pitch}]
    mos Mstart_kick Mstart_kick $x_kick top $y_n 0
    set first_slice [expr {$column + 4}]

    # Steering driver slices
    set slice_devices {
        {Msel_inv_p Msel_inv_n}
        {Mdrive_q1_p Mdrive_q1_n}
        {Mdrive_dump_p Mdrive_dump_n}
    }
    for {set k 0} {$k < $units} {incr k} {
        foreach devices $slice_devices position {0 1 2} {
            # A slice's outputs rise to channel C between two steering fingers.
            set between [expr {$x_first + ($first_slice + 4 * $k + $position) * $finger_pitch + $finger_pitch / 2.0}]
            set centre [expr {$between + 1.0}]
            set column_x($k,$position) $centre
            set drain_x($k,$position) $between
            lassign $devices p n
            mos $p ${p}_$k $centre bottom $y_p v
            mos $n ${n}_$k $centre top $y_n 0
        }
    }
    set x_driver_end [expr {$column_x([expr {$units - 1}],2) + 2.0}]

    # Channel C, steering row

    set y_c0 [expr {$y_vdd_driver + 1.2}]
    set channel_c {}
    for {set k 0} {$k < $units} {incr k} {
        dict set channel_c gate_dump$k [expr {$y_c0 + [dict size $channel_c] * $pitch}]
    }
    for {set k 0} {$k < $units} {incr k} {
        dict set channel_c gate_q1$k [expr {$y_c0 + [dict size $channel_c] * $pitch}]
    }
    set y_steer [expr {$y_c0 + ([dict size $channel_c] - 1) * $pitch + 1.2}]
    set steer_finger_width [finger_width Msteer_q1]
    if {$steer_finger_width != [finger_width Msteer_dump]} {
        error "Msteer_q1 and Msteer_dump: the layout draws one steering finger, and their fingers differ"
    }

    # Channel A, unit row

    set y_a0 [expr {$y_steer + $steer_finger_width + 1.0}]
    set channel_a {}
    foreach net {vbe dump x0 x1 x2 x3 x4 x5 vb pg casc_top start} {
        dict set channel_a $net [expr {$y_a0 + [dict size $channel_a] * $pitch}]
    }
    set y_gate_line [expr {$y_a0 + ([dict size $channel_a] - 1) * $pitch + 0.8}]
    set y_unit [expr {$y_gate_line + 0.55}]
    set unit_width [dict get $unit_finger w]
    set y_vdd_mirror [expr {$y_unit + $unit_width + 0.8}]

    # Unit and steering fingers
    set seen {}
    set index 0
    set steer_devices {}
    foreach entry $row {
        set cx [draw::snap [expr {$x_first + $index * $finger_pitch}]]
        switch $entry {
            dummy {
                mos Munit Mdummy_$index $cx bottom $y_unit v
                lappend mirror_fingers [list Mdummy_$index vdd]
            }
            a - b - c {
                set inst [dict get {a Mcore_a b Mcore_b c Mcasc} $entry]
                set net [dict get {a vb b pg c casc_top} $entry]
                dict incr seen $inst
                mos $inst ${inst}_[dict get $seen $inst] $cx bottom $y_unit v
                lappend mirror_fingers [list ${inst}_[dict get $seen $inst] $net]
            }
            default {
                set k $entry
                dict incr seen unit$k
                set occurrence [expr {[dict get $seen unit$k] - 1}]
                mos Munit Munit_${k}_$occurrence $cx bottom $y_unit v
                lappend mirror_fingers [list Munit_${k}_$occurrence x$k]

                # A unit's first and last quarters of fingers steer into Q1 and the
                # middle half into the dump, so both switches share its centroid.
                if {$occurrence % 4 == 0 || $occurrence % 4 == 3} {
                    set switch q1
                } else {
                    set switch dump
                }
                mos Msteer_$switch Msteer_${switch}_${k}_$occurrence $cx bottom $y_steer v
                lappend steer_devices [list Msteer_${switch}_${k}_$occurrence $k $switch]
            }
        }
        incr index
    }
    set x_row_end [expr {$x_first + ($index - 1) * $finger_pitch + $finger_pitch / 2.0}]

    # Start-up copy after the row
    set copy_params [finger Mstart_copy]
    set copy_span [expr {[dict get $copy_params l] + 1.0 + 0.68}]
    set x_copy [expr {$x_row_end + 1.0 + $copy_span / 2.0}]
    set copy_fingers {}
    for {set index 1} {$index <= [size Mstart_copy ng]} {incr index} {
        mos Mstart_copy Mstart_copy_$index $x_copy bottom $y_unit v
        lassign [draw::pin Mstart_copy_$index G] -> gy
        lassign [draw::pin Mdummy_0 G] -> row_gy
        draw::shift Mstart_copy_$index 0 [draw::snap [expr {$row_gy - $gy}]]
        lappend copy_fingers Mstart_copy_$index
        set x_copy [expr {$x_copy + $copy_span}]
    }
    set x_mirror_end [expr {$x_copy - $copy_span / 2.0}]
    set x_right [expr {max($x_mirror_end, $x_driver_end) + 2.0}]
    foreach net {vbe dump} {
        set trunk($net) $x_right
        set x_right [expr {$x_right + 1.0}]
    }
    set vdd_right $x_right
    set x_right [expr {$x_right + 1.0}]

    # Channel T, npn and resistors

    set y_t0 [expr {$y_vdd_mirror + 1.3}]
    set channel_t {}
    foreach net {vbe dump vcasc casc_top pg vb} {
        dict set channel_t $net [expr {$y_t0 + [dict size $channel_t] * $pitch}]
    }
    set y_band [expr {$y_t0 + ([dict size $channel_t] - 1) * $pitch + 1.2}]

    # Divider segments
    set divider_width [size Rcasc_top w]
    set divider_count [expr {$top_count + $bottom_count}]
    set y_divider [expr {$y_band + $segment / 2.0 + 0.7}]
    set divider_top [expr {$y_divider + $segment / 2.0 + 0.7}]

    # npn and Rptat positions
    set cell_bottom 3.33
    set cell_top 3.78
    set rptat_width [size Rptat1 w]
    set rptat_length [size Rptat1 l]
    set x_divider [expr {$x_rows + 0.5}]
    set x_qc [expr {$x_divider + ($divider_count + 1) * ($divider_width + 1.0) + 2.0 + 3.35 + $stub}]
    set x_core [expr {$x_qc + $npn_x + 1.0}]
    set x_rptat [expr {$x_core + 2 * $npn_x + 3.35 + 2.5}]
    set x_qd [expr {$x_rptat + ($rptat_segments + 1) * ($rptat_width + 1.0) + 2.0 + 3.35 + $stub}]
    set columns_q [expr {min(2, [size QD m])}]
    set x_q1 [expr {$x_qd + ($columns_q - 1) * $npn_x + $npn_x + 1.0}]
    set y_cells [expr {$y_band + $cell_bottom}]

    set core_names {QB_1 QB_2 QB_3 QB_4 QA QB_5 QB_6 QB_7 QB_8}
    set core [npn_array $core_names $x_core $y_cells 3]
    npn QC $x_qc $y_cells
    set qd_names [lmap index [lsearch -all [lrepeat [size QD m] x] x] {string cat QD_ [expr {$index + 1}]}]
    set q1_names [lmap index [lsearch -all [lrepeat [size Q1 m] x] x] {string cat Q1_ [expr {$index + 1}]}]
    set qd [npn_array $qd_names $x_qd $y_cells $columns_q]
    set q1 [npn_array $q1_names $x_q1 $y_cells [expr {min(2, [size Q1 m])}]]
    set cells_top [expr {$y_cells + (max(3, (([size QD m] + 1) / 2), (([size Q1 m] + 1) / 2)) - 1) * $npn_y + $cell_top}]
    set y_vss_top [expr {max($cells_top, $divider_top) + 1.5}]

    # Resistor rows
    set divider_heads [resistor_row Rcasc $divider_width $segment $divider_count \
        $x_divider $y_divider 1.0 $y_vss_top 0]

    # Rptat hangs from the vss rail and is entered at the top, so that its return
    # to vss is short. Any resistance there adds to Rptat.
    set y_rptat [expr {$y_vss_top - 1.5 - $rptat_length / 2.0}]
    set rptat_heads [resistor_row Rptat $rptat_width $rptat_length $rptat_segments $x_rptat $y_rptat 1.0 $y_vss_top 1]

    # Bypass column

    # Mbypass rows around gate lines
    set bypass_width [finger_width Mbypass]
    set y_edge [expr {$y_vss + 0.6}]
    set bypass_bars [list $y_vss]
    set bypass_rows {}
    set index 0
    for {set pair 0} {$pair < [size Mbypass ng] / $bypass_group} {incr pair} {
        foreach orient {0 v} {
            set fingers {}
            foreach cx [list $x_bypass [expr {$x_bypass + $bypass_pitch}]] {
                incr index
                mos Mbypass Mbypass_$index $cx bottom $y_edge $orient
                lappend fingers Mbypass_$index
            }
            lappend bypass_rows $fingers
            set y_top [expr {$y_edge + $bypass_width}]
            set y_edge [expr {$y_top + 1.2}]
        }
        lappend bypass_bars [expr {$y_top + 0.5}]
        set y_edge [expr {$y_top + 1.0}]
    }
    set x_bypass_edge [lindex [draw::pin Mbypass_2 S] 0]

    # Bypass well and ties
    set y_bypass_top [lindex $bypass_bars end]
    draw::rect nwell [expr {$x_bypass_tie - 0.5}] [expr {$y_vss - 0.5}] \
        [expr {$x_bypass + $bypass_pitch + $bypass_length / 2.0 + 0.65}] [expr {$y_bypass_top + 0.5}]
    draw::tap well [expr {$x_bypass_tie - 0.08}] [expr {$y_vss - 0.08}] \
        [expr {$x_bypass_tie + 0.08}] [expr {$y_bypass_top + 0.08}]

    # The far fingers reach more than 20 um from the left edge, beyond the kit's
    # latch-up limit (LU.a), so every bar carries a tie as well.
    foreach y $bypass_bars {
        draw::tap well [expr {$x_bypass_tie - 0.08}] [expr {$y - 0.08}] $x_bypass_edge [expr {$y + 0.08}]
    }

    # Rails and ties

    set x_rail0 [expr {$trunk(vss) - 0.5}]
    set x_rail1 $x_right
    foreach y [list $y_vss $y_vdd_driver $y_vdd_mirror $y_vss_top] {
        draw::path metal1 [list $x_rail0 $y $x_rail1 $y] 0.5
    }
    # The unit row's rail is Metal1 to Metal3 and fed from both ends, so that
    # its drop stays in the tens of uV across the row.
    draw::rect metal1 $x_rail0 [expr {$y_vdd_mirror - 0.6}] $x_rail1 [expr {$y_vdd_mirror + 0.6}]
    foreach layer {metal2 metal3} {
        draw::rect $layer $x_rows [expr {$y_vdd_mirror - 0.6}] $x_mirror_end [expr {$y_vdd_mirror + 0.6}]
    }
    for {set x [expr {$x_rows + 0.5}]} {$x < $x_mirror_end - 0.4} {set x [expr {$x + 1.0}]} {
        draw::square via1 $x $y_vdd_mirror 0.2
        draw::square via2 $x $y_vdd_mirror 0.2
    }
    draw::tap sub [expr {$x_rows}] [expr {$y_vss - 0.08}] [expr {$x_rail1 - 1.0}] [expr {$y_vss + 0.08}]
    draw::tap sub [expr {$x_rows}] [expr {$y_vss_top - 0.08}] [expr {$x_rail1 - 1.0}] [expr {$y_vss_top + 0.08}]
    draw::tap well [expr {$x_rows}] [expr {$y_vdd_driver - 0.08}] [expr {$x_driver_end}] [expr {$y_vdd_driver + 0.08}]
    draw::tap well [expr {$x_rows}] [expr {$y_vdd_mirror - 0.08}] [expr {$x_mirror_end}] [expr {$y_vdd_mirror + 0.08}]

    # Driver and unit row wells
    draw::rect nwell [expr {$x_rows - 0.5}] [expr {$y_p - 0.8}] [expr {$x_driver_end + 0.5}] [expr {$y_vdd_driver + 0.6}]
    draw::rect nwell [expr {$x_rows - 0.5}] [expr {$y_steer - 0.8}] [expr {$x_mirror_end + 0.5}] [expr {$y_vdd_mirror + 0.6}]

    # Driver band wiring

    # Slice inputs and outputs
    for {set k 0} {$k < $units} {incr k} {
        set y_sel [dict get $driver_tracks sel]
        set y_sel_n [dict get $driver_tracks sel_n]
        lassign [list Msel_inv_p_$k Msel_inv_n_$k Mdrive_q1_p_$k Mdrive_q1_n_$k Mdrive_dump_p_$k Mdrive_dump_n_$k] \
            inv_p inv_n q1_p q1_n dump_p dump_n

        # sel port to the gates
        set x_port [expr {$drain_x($k,0) - 0.5}]
        set x_end [draw::gate_column $q1_p $q1_n $y_sel]
        draw::gate_column $inv_p $inv_n $y_sel
        draw::track $y_sel $x_port $x_end
        draw::via 2 $x_port $y_sel
        draw::path metal2 [list $x_port $y_sel $x_port 0.0]
        draw::label sel\[$k\] metal2 [expr {$x_port - 0.1}] 0.0 [expr {$x_port + 0.1}] 0.4

        # sel_n to the dump driver
        set x_drain [draw::drain_column $inv_p $inv_n $drain_x($k,0) $y_sel_n]
        draw::track $y_sel_n $x_drain [draw::gate_column $dump_p $dump_n $y_sel_n]

        # Driver outputs to channel C
        foreach {p n net} [list $q1_p $q1_n gate_q1$k $dump_p $dump_n gate_dump$k] position {1 2} {
            lassign [draw::side_via $p D $drain_x($k,$position)] -> y1
            lassign [draw::side_via $n D $drain_x($k,$position)] -> y2
            draw::path metal2 [list $drain_x($k,$position) $y2 $drain_x($k,$position) [dict get $channel_c $net]]
            draw::via 2 $drain_x($k,$position) [dict get $channel_c $net]
            set reach($net) $drain_x($k,$position)
        }

        # Rails, driver n on vcasc
        foreach p [list $inv_p $q1_p $dump_p] {
            draw::to_rail $p S $y_vdd_driver
        }
        draw::to_rail $inv_n S $y_vss
        foreach n [list $q1_n $dump_n] {
            lassign [draw::pin $n S] sx
            draw::to_rail $n S $y_vcasc
            draw::stack $sx $y_vcasc 1 3
        }
    }
    draw::track $y_vcasc $trunk(vcasc) [lindex [draw::pin Mdrive_dump_n_[expr {$units - 1}] S] 0]

    # start: copy, sink and inverter
    set y_start [dict get $driver_tracks start]
    set y_start_n [dict get $driver_tracks start_n]
    set y_pg [dict get $driver_tracks pg]
    set x_end [draw::gate_column Mstart_inv_p Mstart_inv_n $y_start]
    lassign [draw::pin Mstart_sink_1 D] sx sy
    draw::path metal1 [list $sx $sy [expr {$sx - 0.6}] $sy]
    draw::via 1 [expr {$sx - 0.6}] $sy
    draw::to_track [list [expr {$sx - 0.6}] $sy] $y_start
    draw::track $y_start $trunk(start) $x_end

    # Sink chain, gates on vdd
    for {set index 1} {$index <= $sink_devices} {incr index} {
        set name Mstart_sink_$index
        lassign [draw::pin $name G] gx gy
        draw::path metal1 [list $gx [draw::gate_end $gy $y_vdd_driver] $gx $y_vdd_driver]
        if {$index < $sink_devices} {
            lassign [draw::pin $name S] xa ya
            lassign [draw::pin Mstart_sink_[expr {$index + 1}] D] xb yb
            draw::path metal1 [list $xa $ya $xb $yb]
        } else {
            draw::to_rail $name S $y_vss
        }
    }

    # start_n and the kick
    set x_drain [draw::drain_column Mstart_inv_p Mstart_inv_n [expr {$x_start_inv - 1.0}] $y_start_n]
    draw::track $y_start_n $x_drain [draw::gate_to_track Mstart_kick $y_start_n]
    draw::to_rail Mstart_inv_p S $y_vdd_driver
    draw::to_rail Mstart_inv_n S $y_vss
    draw::to_rail Mstart_kick S $y_vss
    set x_kick_drain [draw::to_track [draw::side_via Mstart_kick D [expr {$x_kick - 1.2}]] $y_pg]
    draw::track $y_pg $trunk(pg) $x_kick_drain

    # Steering row wiring

    foreach entry $steer_devices {
        lassign $entry name k switch
        set gate_net gate_$switch$k
        set y_gate [dict get $channel_c $gate_net]
        lassign [draw::pin $name G] gx gy
        draw::path metal1 [list $gx [draw::gate_end $gy $y_gate] $gx $y_gate]
        draw::stack $gx $y_gate 1 3
        lappend gate_reach($gate_net) $gx
        lassign [draw::pin $name S] sx sy
        draw::via 1 $sx $sy
        drop [list $sx $sy] [dict get $channel_a x$k]
        lappend track_reach(x$k) $sx
        lassign [draw::pin $name D] dx dy
        draw::via 1 $dx $dy
        set drain_net [expr {$switch eq "q1" ? "vbe" : "dump"}]
        drop [list $dx $dy] [dict get $channel_a $drain_net]
        lappend track_reach($drain_net) $dx
    }
    foreach net [dict keys $channel_c] {
        draw::track [dict get $channel_c $net] [tcl::mathfunc::min $reach($net) {*}$gate_reach($net)] \
            [tcl::mathfunc::max $reach($net) {*}$gate_reach($net)]
    }

    # Unit row wiring

    # Gate lines down to pg
    set last_finger [expr {[llength $mirror_fingers] - 2}]
    foreach first [list [lindex $mirror_fingers 1 0] [lindex $copy_fingers 0]] \
            last [list [lindex $mirror_fingers $last_finger 0] [lindex $copy_fingers end]] {
        lassign [draw::pin $first G] x_gate0 y_gate
        lassign [draw::pin $last G] x_gate1
        draw::path metal1 [list $x_gate0 $y_gate $x_gate1 $y_gate]
        draw::path metal1 [list $x_gate0 $y_gate $x_gate0 [dict get $channel_a pg]]
        draw::stack $x_gate0 [dict get $channel_a pg] 1 3
        lappend track_reach(pg) $x_gate0
    }

    # The dummies sit outside the line with their gates on vdd, so that LVS drops them.
    foreach entry [list [lindex $mirror_fingers 0] [lindex $mirror_fingers end]] sign {-1 1} {
        lassign [draw::pin [lindex $entry 0] G] gx gy
        set x_out [expr {$gx + $sign * ($finger_pitch / 2.0 + 0.25)}]
        draw::path metal1 [list $gx $gy $x_out $gy $x_out $y_vdd_mirror]
    }

    # Unit row sources and drains
    foreach entry $mirror_fingers {
        lassign $entry name net
        draw::to_rail $name S $y_vdd_mirror
        if {$net eq "vdd"} {
            draw::to_rail $name D $y_vdd_mirror
            continue
        }
        lassign [draw::pin $name D] dx dy
        draw::via 1 $dx $dy
        drop [list $dx $dy] [dict get $channel_a $net]
        lappend track_reach($net) $dx
    }
    foreach name $copy_fingers {
        draw::to_rail $name S $y_vdd_mirror
        lassign [draw::pin $name D] dx dy
        draw::via 1 $dx $dy
        drop [list $dx $dy] [dict get $channel_a start]
        lappend track_reach(start) $dx
    }

    # Channel A tracks to trunks
    dict for {net y} $channel_a {
        set xs $track_reach($net)
        if {[info exists trunk($net)]} {
            lappend xs $trunk($net)
        }
        draw::track $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }

    # Npn and resistor band wiring

    # QA and QB bars
    set index 0
    foreach name $core_names {cx cy} $core {
        set x_base [bar $cx $cy $base_y left]
        if {$name eq "QA"} {
            bar $cx $cy $collector_y left
            set qa [list $cx $cy]
        } else {
            bar $cx $cy $collector_y right
        }
        if {$index < 3} {
            drop [list $x_base $cy] [dict get $channel_t vb]
            drop [list [expr {$cx + $stub}] [expr {$cy + $collector_y}]] [dict get $channel_t pg]
            draw::path metal2 [list $x_base $cy $x_base [expr {$cy + 2 * $npn_y + $base_y}]]
            draw::path metal2 [list [expr {$cx + $stub}] $cy [expr {$cx + $stub}] [expr {$cy + 2 * $npn_y + $collector_y}]]
            lappend band_reach(vb) $x_base
            lappend band_reach(pg) [expr {$cx + $stub}]
        }
        incr index
    }

    # ve ring and QA's emitter
    lassign [lrange $core 0 1] x_left y_first
    lassign [lrange $core end-1 end] x_last y_last
    set x_ring_left [expr {$x_left - $npn_x / 2.0 + 0.3}]
    set x_ring_right [expr {$x_last + $npn_x / 2.0 - 0.3}]
    foreach name $core_names {cx cy} $core {
        if {$name eq "QA"} {
            draw::stack $cx $cy 2 4
            draw::path metal4 [list $cx $cy $cx $y_vss_top] 0.3
            draw::stack $cx $y_vss_top 1 4
            continue
        }
        draw::via 2 $cx $cy
        if {abs($cy - [lindex $qa 1]) < 1e-6} {
            set x_edge [expr {$cx < [lindex $qa 0] ? $x_ring_left : $x_ring_right}]
            draw::path metal3 [list $cx $cy $x_edge $cy]
        } else {
            draw::path metal3 [list $x_ring_left $cy $x_ring_right $cy]
        }
    }
    lassign [lindex $rptat_heads 1 1] x_ve y_ve
    draw::path metal3 [list $x_ring_left $y_first $x_ring_left $y_last]
    draw::path metal3 [list $x_ring_right $y_first $x_ring_right $y_ve $x_ve $y_ve] 0.6
    draw::via 2 $x_ve $y_ve

    # Rptat's far end to vss
    lassign [lindex $rptat_heads $rptat_segments 1] xa ya
    draw::path metal1 [list $xa $ya $xa $y_vss_top] [expr {$rptat_width - 0.04}]
    set x_vss_port $xa

    # QC diode on casc_top
    bar $x_qc $y_cells $base_y left
    set x_qc_line [bar $x_qc $y_cells $collector_y left]
    drop [list $x_qc_line [expr {$y_cells + $collector_y}]] [dict get $channel_t casc_top]
    lappend band_reach(casc_top) $x_qc_line
    draw::via 2 $x_qc $y_cells
    draw::path metal3 [list $x_qc $y_cells $x_qc $y_vss_top]
    draw::stack $x_qc $y_vss_top 1 3

    # Divider ends and tap
    lassign [lindex $divider_heads 1 0] xa ya
    drop [list $xa $ya] [dict get $channel_t casc_top]
    lappend band_reach(casc_top) $xa
    lassign [lindex $divider_heads $top_count 0] xa ya
    drop [list $xa $ya] [dict get $channel_t vcasc]
    lappend band_reach(vcasc) $xa
    set end [expr {$divider_count % 2}]
    lassign [lindex $divider_heads $divider_count $end] xa ya
    lassign [lindex $divider_heads [expr {$divider_count + 1}] $end] xb yb
    draw::path metal1 [list $xa $ya $xb $yb] 0.29

    # QD and Q1 diodes
    foreach names [list $qd_names $q1_names] centres [list $qd $q1] net {dump vbe} emitter {vss qe} {
        set rows {}
        foreach name $names {cx cy} $centres {
            set x_line [bar $cx $cy $base_y left]
            bar $cx $cy $collector_y left
            draw::via 2 $cx $cy
            dict lappend rows $cy $cx
            if {$cy == $y_cells} {
                drop [list $x_line $cy] [dict get $channel_t $net]
                lappend band_reach($net) $x_line
                set y_column_top [lindex $centres end]
                draw::path metal2 [list $x_line $cy $x_line [expr {$y_column_top + $collector_y}]]
            }
        }
        set x_edge [expr {[tcl::mathfunc::max {*}[dict get $rows $y_cells]] + $npn_x / 2.0 - 0.3}]
        dict for {cy xs} $rows {
            draw::path metal3 [list [lindex $xs 0] $cy $x_edge $cy]
        }
        set y_rows [dict keys $rows]
        draw::path metal3 [list $x_edge [tcl::mathfunc::min {*}$y_rows] $x_edge [tcl::mathfunc::max {*}$y_rows]]
        if {$emitter eq "vss"} {
            draw::path metal3 [list $x_edge [tcl::mathfunc::max {*}$y_rows] $x_edge $y_vss_top]
            draw::stack $x_edge $y_vss_top 1 3
        } else {
            set y_qe [tcl::mathfunc::max {*}$y_rows]
            draw::label qe metal3 [expr {$x_edge - 0.1}] [expr {$y_qe - 0.1}] [expr {$x_edge + 0.1}] [expr {$y_qe + 0.1}]
        }
    }

    # Channel T tracks to trunks
    dict for {net y} $channel_t {
        set xs [concat $band_reach($net) $trunk($net)]
        draw::track $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }

    # Bypass column wiring

    # Bypass vdd bars
    foreach y $bypass_bars {
        draw::path metal1 [list $x_bypass_tie $y $x_bypass_edge $y] 0.5
    }
    foreach {lower upper} $bypass_rows y_below [lrange $bypass_bars 0 end-1] y_above [lrange $bypass_bars 1 end] {
        foreach name $lower {
            draw::to_rail $name S $y_below
            draw::to_rail $name D $y_below
        }
        foreach name $upper {
            draw::to_rail $name S $y_above
            draw::to_rail $name D $y_above
        }
    }
    set y_bypass_vdd [lindex $bypass_bars 1]
    draw::stack $x_bypass_edge $y_bypass_vdd 1 3
    draw::track $y_bypass_vdd $x_bypass_edge $trunk(vdd)
    draw::via 3 $trunk(vdd) $y_bypass_vdd 0.4

    # Bypass gates to vcasc
    set bypass_gates {}
    foreach {lower upper} $bypass_rows {
        lassign [draw::pin [lindex $lower 0] G] gx y_low
        lassign [draw::pin [lindex $upper 0] G] -> y_high
        draw::rect metal1 $gx [expr {$y_low - 0.08}] [expr {$x_bypass_riser + 0.15}] [expr {$y_high + 0.08}]
        lappend bypass_gates [draw::snap [expr {($y_low + $y_high) / 2.0}]]
    }
    draw::path metal1 [list $x_bypass_riser [lindex $bypass_gates 0] $x_bypass_riser [lindex $bypass_gates end]] 0.3
    set y_bypass_gate [lindex $bypass_gates 0]
    draw::stack $x_bypass_riser $y_bypass_gate 1 3
    draw::track $y_bypass_gate $x_bypass_riser $trunk(vcasc)

    # Metal4 trunks

    trunk $trunk(vcasc) [list $y_vcasc [dict get $channel_t vcasc] $y_bypass_gate]
    trunk $trunk(start) [list $y_start [dict get $channel_a start]]
    trunk $trunk(pg) [list $y_pg [dict get $channel_a pg] [dict get $channel_t pg]]
    trunk $trunk(vb) [list [dict get $channel_a vb] [dict get $channel_t vb]]
    trunk $trunk(casc_top) [list [dict get $channel_a casc_top] [dict get $channel_t casc_top]]
    trunk $trunk(vbe) [list [dict get $channel_a vbe] [dict get $channel_t vbe]]
    trunk $trunk(dump) [list [dict get $channel_a dump] [dict get $channel_t dump]]
    foreach x [list $trunk(vss) $trunk(vdd) $vdd_right] ys [list [list $y_vss $y_vss_top] \
            [list $y_vdd_driver $y_vdd_mirror] [list $y_vdd_driver $y_vdd_mirror]] {
        draw::path metal4 [list $x [lindex $ys 0] $x [lindex $ys 1]] 0.3
        foreach y $ys {
            rail_to_trunk $x $y
        }
    }

    # Port labels
    draw::label vss metal1 [expr {$x_vss_port - 0.25}] [expr {$y_vss_top - 0.25}] [expr {$x_vss_port + 0.25}] [expr {$y_vss_top + 0.25}]
    draw::label vdd metal1 $x_rail0 [expr {$y_vdd_mirror - 0.25}] [expr {$x_rail0 + 0.5}] [expr {$y_vdd_mirror + 0.25}]
    set y_vbe [dict get $channel_t vbe]
    draw::label vbe metal3 [expr {$trunk(vbe) - 0.3}] [expr {$y_vbe - 0.1}] $trunk(vbe) [expr {$y_vbe + 0.1}]

    puts "bias: [draw::size_line]"

    draw::write_gds $gds
}

if {[catch {bias::draw} message]} {
    puts stderr "bias layout: $message"
    exit 1
}
exit 0
