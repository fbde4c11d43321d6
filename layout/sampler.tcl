# Sampler layout, drawn from sizes/sampler.tcl into build/gds/sampler.gds

namespace eval sampler {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    variable kinds {
        Mclock_p    sg13_lv_pmos
        Mclock_n    sg13_lv_nmos
        Mdelay1_p   sg13_lv_pmos
        Mdelay1_n   sg13_lv_nmos
        Mdelay2_p   sg13_lv_pmos
        Mdelay2_n   sg13_lv_nmos
        Mnor_pa     sg13_lv_pmos
        Mnor_pb     sg13_lv_pmos
        Mnor_na     sg13_lv_nmos
        Mnor_nb     sg13_lv_nmos
        Mdelay3_p   sg13_lv_pmos
        Mdelay3_n   sg13_lv_nmos
        Mdelay4_p   sg13_lv_pmos
        Mdelay4_n   sg13_lv_nmos
        Mswitch_out sg13_lv_nmos
        Mswitch_in  sg13_lv_nmos
        Mdummy      sg13_lv_nmos
        Mpullup      sg13_hv_pmos
        Mpullup_late sg13_hv_pmos
        Mbottom_in  sg13_hv_nmos
        Mbottom_off sg13_hv_nmos
        Mcharge     sg13_hv_pmos
        Mpass       sg13_hv_pmos
        Mgate_off   sg13_hv_nmos
        Cboost      cap_cmim
        Chold       cap_cmim
        Cin         cap_cmim
    }

    # least column pitches, least gap between thin and thick oxide, and least
    # gap between the vdd and boost_top wells
    variable lv_pitch 2.0
    variable hv_pitch 3.0
    variable oxide_gap 5.0
    variable well_gap 2.5

    # columns, left to right
    # Orientation 0 puts a p-row drain left of its gate, and v does so on the n row.
    variable columns {
        nor_b   {Mnor_pb p 0   Mnor_nb n v}
        nor_a   {Mnor_pa p 0   Mnor_na n v}
        delay2  {Mdelay2_p p 0 Mdelay2_n n v}
        delay1  {Mdelay1_p p 0 Mdelay1_n n v}
        clock   {Mclock_p p 0  Mclock_n n v}
        delay3  {Mdelay3_p p 0 Mdelay3_n n v}
        delay4  {Mdelay4_p p 0 Mdelay4_n n v}
        dummy   {Mdummy n v}
        switch_out  {Mswitch_out n v}
        switch_in   {Mswitch_in n v}
        pullup      {Mpullup p h}
        pullup_late {Mpullup_late p h}
        pass    {Mpass p 0     Mgate_off n v}
        charge  {Mcharge p h   Mbottom_in n 180}
        bottom  {Mbottom_off n v}
    }

    # p-row diffusion top, channel tracks, n-row diffusion bottom
    variable yp 0.0
    variable tracks {1.1 1.7 2.3 2.9 3.5 4.1 4.7}
    variable yn 5.4
}

proc sampler::size {inst parameter} {
    variable sizes
    return [dict get $sizes $inst $parameter]
}

# Generator parameters of a transistor
# We leave out the generator's vias, which break M1.b, M2.b and V1.b on narrow
# devices, and the bottom gate contact, which would be a Metal1 island under
# the minimum area.
proc sampler::mos {inst} {
    foreach parameter {ng m} {
        if {[size $inst $parameter] != 1} {
            error "$inst: the layout draws one finger and m = 1 only, and the sizes give $parameter [size $inst $parameter]"
        }
    }
    return [list w [size $inst w] l [size $inst l] nf 1 viasrc 0 viadrn 0 viagate 0 botc 0]
}

proc sampler::transistor {inst x row orient} {
    variable kinds
    variable yp
    variable yn
    if {$row eq "p"} {
        draw::transistor $inst [dict get $kinds $inst] [mos $inst] $x top $yp $orient
    } else {
        draw::transistor $inst [dict get $kinds $inst] [mos $inst] $x bottom $yn $orient
    }
}

# capacitor with its Metal5 plate's lower-left corner at (x, y)
# Every instance is made away from the others and moved afterwards, because
# Magic names or moves the wrong one where instances overlap.
proc sampler::capacitor {inst params x y} {
    draw::place $inst cap_cmim $params 500 500
    lassign [draw::bbox $inst] x1 y1
    draw::shift $inst [draw::snap [expr {$x - $x1}]] [draw::snap [expr {$y - $y1}]]
    return [draw::bbox $inst]
}

proc sampler::cap_params {inst} {
    return [list w [size $inst w] l [size $inst l]]
}

# strap onto a capacitor plate
# Where the plate does not reach x, the strap jogs at height jog to the
# nearest place on the plate.
proc sampler::strap {layer width x y jog plate_x1 plate_x2 plate_y} {
    set half [expr {$width / 2.0}]
    set land [expr {max($plate_x1 + $half, min($plate_x2 - $half, $x))}]
    if {abs($land - $x) < 1e-6} {
        draw::path $layer [list $x $y $x $plate_y] $width
    } else {
        draw::path $layer [list $x $y $x $jog $land $jog $land $plate_y] $width
    }
}

proc sampler::draw {} {
    variable root
    variable sizes
    variable kinds
    variable lv_pitch
    variable hv_pitch
    variable oxide_gap
    variable well_gap
    variable columns
    variable yp
    variable tracks
    variable yn

    lassign $tracks L1 L2 L3 L4 L5 L6 L7
    set gds [file join $root build gds sampler.gds]
    file delete -force $gds

    uplevel #0 [list source [file join $root layout draw.tcl]]

    # sizes
    set sizes [draw::sizes $root sampler $kinds]
    foreach inst {Cboost Cin} {
        if {[size $inst m] != 1} {
            error "$inst: the layout draws m = 1 only, and the sizes give m [size $inst m]"
        }
    }

    # Magic would load a stale sampler.mag from its working folder, so it works in build/layout.
    file mkdir [file join $root build layout] [file dirname $gds]
    cd [file join $root build layout]
    load sampler -silent
    units microns
    box values 0 0 0 0

    # Cin and Cboost, moved under the strip later
    lassign [capacitor Cin [cap_params Cin] 0 0] in_x1 in_y1 in_x2 in_y2
    lassign [capacitor Cboost [cap_params Cboost] [expr {$in_x2 + 0.8}] 0] \
        boost_x1 boost_y1 boost_x2 boost_y2

    # transistors, placed apart first, and the reach of each column to its Via1s
    set spare 100.0
    dict for {column devices} $columns {
        set start($column) $spare
        set reach 0.0
        foreach {inst row orient} $devices {
            transistor $inst $spare $row $orient
            foreach pin {D S} {
                set reach [expr {max($reach, abs([lindex [draw::pin $inst $pin] 0] - $spare))}]
            }
        }
        set side($column) [draw::snap [expr {$reach + 0.5}]]
        set spare [expr {$spare + 10.0}]
    }

    # column positions
    # The boost_top strap drops from between the thick-oxide columns onto the
    # left edge of the Cboost top plate, and the other columns follow from there.
    set x_tap [draw::snap [expr {$boost_x1 + 0.8 + 0.82 + 0.3}]]
    set pitch [expr {max($hv_pitch, $side(pass) + $side(charge) + 1.0)}]
    set x(pass) [draw::snap [expr {$x_tap - $pitch / 2.0}]]
    set x(charge) [draw::snap [expr {$x_tap + $pitch / 2.0}]]
    set x(pullup_late) [draw::snap [expr {$x(pass) - max($hv_pitch, $side(pullup_late) + $side(pass) + 0.7 + $well_gap)}]]
    set x(pullup) [draw::snap [expr {$x(pullup_late) - max($hv_pitch, $side(pullup) + $side(pullup_late) + 1.0)}]]
    set x(switch_in) [draw::snap [expr {$x(pullup) - max($oxide_gap, $side(switch_in) + $side(pullup) + 3.0)}]]
    set x(bottom) [draw::snap [expr {$x(charge) + max($hv_pitch, $side(charge) + $side(bottom) + 1.0)}]]
    set right switch_in
    foreach column {switch_out dummy delay4 delay3 clock delay1 delay2 nor_a nor_b} {
        set x($column) [draw::snap [expr {$x($right) - max($lv_pitch, $side($column) + $side($right) + 0.4)}]]
        set right $column
    }

    # Cin and Cboost move right where the strip would start left of the cell's edge
    set shift [draw::snap [expr {max(0.0, 1.5 - ($x(nor_b) - $side(nor_b)))}]]
    if {$shift > 0} {
        foreach column [array names x] {
            set x($column) [draw::snap [expr {$x($column) + $shift}]]
        }
        draw::shift Cin $shift 0
        draw::shift Cboost $shift 0
        lassign [draw::bbox Cin] in_x1 in_y1 in_x2 in_y2
        lassign [draw::bbox Cboost] boost_x1 boost_y1 boost_x2 boost_y2
        set x_tap [draw::snap [expr {$x_tap + $shift}]]
    }
    dict for {column devices} $columns {
        foreach {inst row orient} $devices {
            draw::shift $inst [expr {$x($column) - $start($column)}] 0
        }
    }
    set x_right [expr {$x(bottom) + 2.0}]

    # rails
    set p_bottom $yp
    set n_top $yn
    dict for {column devices} $columns {
        foreach {inst row orient} $devices {
            if {$row eq "p"} {
                set p_bottom [expr {min($p_bottom, $yp - [size $inst w])}]
            } else {
                set n_top [expr {max($n_top, $yn + [size $inst w])}]
            }
        }
    }
    set y_boost_top [expr {$p_bottom - 0.6}]
    set vdd_y [expr {$y_boost_top - 0.45 - 0.25}]
    set vss_y [expr {$n_top + 0.8 + 0.25}]
    draw::path metal1 [list 0.25 $vdd_y $x_right $vdd_y] 0.5
    draw::path metal1 [list 0.25 $vss_y $x_right $vss_y] 0.5

    # wells and ties
    # The thick-oxide columns have their own ties, several um from the thin
    # ones, so that the ThickGateOx that Magic grows never reaches a thin device.
    set logic_x1 [expr {$x(nor_b) - $side(nor_b)}]
    set logic_x2 [expr {$x(delay4) + $side(delay4)}]
    draw::rect nwell [expr {$logic_x1 - 0.4}] [expr {$vdd_y - 0.5}] [expr {$logic_x2 + 0.4}] [expr {$yp + 0.7}]
    draw::tap well $logic_x1 [expr {$vdd_y - 0.08}] $logic_x2 [expr {$vdd_y + 0.08}]
    draw::tap sub $logic_x1 [expr {$vss_y - 0.08}] $logic_x2 [expr {$vss_y + 0.08}]
    draw::tap sub [expr {$x(dummy) - 0.5}] [expr {$vss_y - 0.08}] [expr {$x(switch_in) + 0.5}] [expr {$vss_y + 0.08}]
    draw::tap hvsub [expr {$x(pullup) - 1.0}] [expr {$vss_y - 0.08}] [expr {$x(bottom) + 0.5}] [expr {$vss_y + 0.08}]

    # pull-up well on vdd
    set pullup_x1 [expr {$x(pullup) - $side(pullup)}]
    set pullup_x2 [expr {$x(pullup_late) + $side(pullup_late)}]
    draw::rect nwell [expr {$pullup_x1 - 0.35}] [expr {$vdd_y - 0.9}] [expr {$pullup_x2 + 0.35}] [expr {$yp + 0.7}]
    draw::tap hvwell [expr {$pullup_x1 + 0.4}] [expr {$vdd_y - 0.08}] [expr {$pullup_x2 - 0.4}] [expr {$vdd_y + 0.08}]

    # boost_top well and its tie
    draw::rect nwell [expr {$x(pass) - $side(pass) - 0.35}] [expr {$p_bottom - 0.7}] \
        [expr {$x(charge) + $side(charge) + 0.35}] [expr {$yp + 0.7}]
    lassign [draw::pin Mpass S] pass_x pass_y
    lassign [draw::pin Mcharge S] charge_x charge_y
    set tie_y1 [expr {min($pass_y, $charge_y) - 0.1}]
    set tie_y2 [expr {max($pass_y, $charge_y) + 0.1}]

    # narrow pass and charge devices leave the tie under the least diffusion area
    set short [expr {0.5 - ($tie_y2 - $tie_y1)}]
    if {$short > 0} {
        set tie_y1 [draw::snap [expr {$tie_y1 - $short}]]
    }
    draw::tap hvwell [expr {$x_tap - 0.08}] $tie_y1 [expr {$x_tap + 0.08}] $tie_y2

    # sources on the rails
    foreach inst {Mnor_pa Mdelay2_p Mdelay1_p Mclock_p Mdelay3_p Mdelay4_p Mpullup} {
        draw::to_rail $inst S $vdd_y
    }
    draw::to_rail Mcharge D $vdd_y
    foreach inst {Mnor_nb Mnor_na Mdelay2_n Mdelay1_n Mclock_n Mdelay3_n Mdelay4_n Mgate_off Mbottom_off} {
        draw::to_rail $inst S $vss_y
    }

    # sample
    set sample_end [draw::gate_column Mclock_p Mclock_n $L3]
    draw::gate_column Mdelay1_p Mdelay1_n $L3
    draw::gate_column Mnor_pa Mnor_na $L3
    draw::track $L3 0.1 $sample_end
    draw::stack $sample_end $L7 1 3
    draw::track $L7 $sample_end [draw::gate_to_track Mpullup $L7]

    # sample_n
    set drain [draw::drain_column Mclock_p Mclock_n [expr {$x(clock) - $side(clock)}] $L4]
    draw::gate_to_track Mdummy $L4
    draw::track $L4 $drain [draw::gate_column Mpass Mgate_off $L4]

    # delay1
    set drain [draw::drain_column Mdelay1_p Mdelay1_n [expr {$x(delay1) - $side(delay1)}] $L1]
    draw::track $L1 [draw::gate_column Mdelay2_p Mdelay2_n $L1] $drain

    # sample_late
    draw::drain_column Mdelay2_p Mdelay2_n [expr {$x(delay2) - $side(delay2)}] $L2
    draw::track $L2 [draw::gate_column Mnor_pb Mnor_nb $L2] [draw::gate_column Mdelay3_p Mdelay3_n $L2]

    # delay3
    set drain [draw::drain_column Mdelay3_p Mdelay3_n [expr {$x(delay3) - $side(delay3)}] $L1]
    draw::track $L1 $drain [draw::gate_column Mdelay4_p Mdelay4_n $L1]

    # pullup_late
    set drain [draw::drain_column Mdelay4_p Mdelay4_n [expr {$x(delay4) - $side(delay4)}] $L6]
    draw::track $L6 $drain [draw::gate_to_track Mpullup_late $L6]

    # pullup_stack
    lassign [draw::pin Mpullup D] xa ya
    lassign [draw::pin Mpullup_late S] xb yb
    set middle [expr {($xa + $xb) / 2.0}]
    draw::path metal1 [list $xa $ya $middle $ya $middle $yb $xb $yb]

    # middle
    lassign [draw::pin Mswitch_out S] xa ya
    lassign [draw::pin Mswitch_in D] xb yb
    set middle [draw::snap [expr {($xa + $xb) / 2.0}]]
    draw::path metal1 [list $xa $ya $middle $ya $middle $yb $xb $yb]
    set y_middle [draw::snap [expr {($ya + $yb) / 2.0}]]
    draw::via 1 $middle $y_middle
    set left [draw::to_track [list $middle $y_middle] $L1]
    set right [draw::to_track [draw::side_via Mpullup_late D [expr {$x(pullup_late) + $side(pullup_late)}]] $L1]
    draw::track $L1 $left $right

    # nor_mid
    lassign [draw::pin Mnor_pb S] xa ya
    lassign [draw::pin Mnor_pa D] xb yb
    set middle [expr {($xa + $xb) / 2.0}]
    draw::path metal1 [list $xa $ya $middle $ya $middle $yb $xb $yb]

    # bottom_off
    set drain [draw::drain_column Mnor_pb Mnor_nb [expr {$x(nor_b) - $side(nor_b)}] $L5]
    draw::to_track [draw::side_via Mnor_na D [expr {$x(nor_a) - $side(nor_a)}]] $L5
    draw::track $L5 $drain [draw::gate_to_track Mbottom_off $L5]

    # gate
    draw::drain_column Mpass Mgate_off [expr {$x(pass) - $side(pass)}] $L2
    draw::gate_to_track Mswitch_in $L2
    draw::track $L2 [draw::gate_to_track Mswitch_out $L2] [draw::gate_column Mcharge Mbottom_in $L2]

    # vin
    # The Cin stack sits as far right on Cin as the TopMetal1 spacing (1.64 um)
    # to the boost_top strap allows.
    set left [draw::to_track [draw::side_via Mswitch_in S [expr {$x(switch_in) + $side(switch_in)}]] $L3]
    set right [draw::to_track [draw::side_via Mbottom_in S [expr {$x(charge) - $side(charge)}]] $L3]
    set x_vin [draw::snap [expr {max($left + 1.3, min($in_x2 - 0.8 - 1.12, $x_tap - 1.64 - 1.64 - 0.3))}]]
    draw::track $L3 $left $right
    draw::stack $x_vin $L3 3 6

    # boost_bottom
    set left [draw::to_track [draw::side_via Mbottom_in D [expr {$x(charge) + $side(charge)}]] $L1]
    set right [draw::to_track [draw::side_via Mbottom_off D [expr {$x(bottom) - $side(bottom)}]] $L1]
    set x_bottom [draw::snap [expr {($left + $right) / 2.0}]]
    draw::track $L1 $left $right
    draw::stack $x_bottom $L1 3 5

    # boost_top
    draw::path metal1 [list $pass_x $pass_y $x_tap $pass_y]
    draw::path metal1 [list $charge_x $charge_y $x_tap $charge_y]
    draw::path metal1 [list $x_tap $tie_y1 $x_tap $y_boost_top]
    draw::stack $x_tap $y_boost_top 1 6

    # vout
    set x_vout [draw::snap [expr {($x(dummy) + $x(switch_out)) / 2.0}]]
    set y_vout [expr {$yn + max([size Mdummy w], [size Mswitch_out w]) + 0.35}]
    lassign [draw::pin Mdummy D] xa ya
    lassign [draw::pin Mdummy S] xb yb
    lassign [draw::pin Mswitch_out D] xc yc
    draw::path metal1 [list $xa $ya $xa $y_vout $x_vout $y_vout]
    draw::path metal1 [list $xb $yb $x_vout $yb]
    draw::path metal1 [list $xc $yc $x_vout $yc]
    draw::path metal1 [list $x_vout [expr {min($yb, $yc)}] $x_vout $y_vout]
    draw::via 1 $x_vout $y_vout
    set y_vout_stack [expr {$vss_y + 0.25 + 0.3}]
    draw::path metal2 [list $x_vout $y_vout $x_vout $y_vout_stack]
    draw::stack $x_vout $y_vout_stack 2 6

    # Cin and Cboost under the strip
    set caps_top [expr {$vdd_y - 0.25 - 1.2}]
    set dy [draw::snap [expr {$caps_top - max($in_y2, $boost_y2)}]]
    draw::shift Cin 0 $dy
    draw::shift Cboost 0 $dy
    lassign [draw::bbox Cin] in_x1 in_y1 in_x2 in_y2
    lassign [draw::bbox Cboost] boost_x1 boost_y1 boost_x2 boost_y2
    set jog [expr {$vdd_y - 0.25 - 0.6}]

    # plate straps
    # A top plate (TopMetal1) lies 0.8 um inside its Metal5 bottom plate.
    strap metal6 1.64 $x_vin $L3 $jog [expr {$in_x1 + 0.8}] [expr {$in_x2 - 0.8}] [expr {$in_y2 - 1.8}]
    strap metal6 1.64 $x_tap $y_boost_top $jog [expr {$boost_x1 + 0.8}] [expr {$boost_x2 - 0.8}] [expr {$boost_y2 - 1.8}]
    strap metal5 0.62 $x_bottom $L1 $jog $boost_x1 $boost_x2 [expr {$boost_y2 - 0.3}]

    # Chold, m units on a grid
    # The Metal5 plates are 0.8 um apart, because next to a plate over 10 um
    # wide 0.6 um is the minimum (M5.f). The units are joined by narrow bridges,
    # so that no Metal5 or TopMetal1 shape grows past the 30 um slot limit.
    set units [size Chold m]
    set per_row [expr {int(ceil(sqrt($units)))}]
    set hold_y [expr {$y_vout_stack + 0.31 + 0.5}]
    set boxes {}
    for {set unit 0} {$unit < $units} {incr unit} {
        set column [expr {$unit % $per_row}]
        set row [expr {$unit / $per_row}]
        if {$unit == 0} {
            set box [capacitor Chold [cap_params Chold] 0 $hold_y]
            set pitch_x [expr {[lindex $box 2] - [lindex $box 0] + 0.8}]
            set pitch_y [expr {[lindex $box 3] - [lindex $box 1] + 0.8}]
        } else {
            set box [capacitor Chold_$unit [cap_params Chold] \
                [expr {$column * $pitch_x}] [expr {$hold_y + $row * $pitch_y}]]
        }
        lappend boxes $box
        if {$column > 0} {
            lassign [lindex $boxes end-1] -> ya1 xa2 ya2
            lassign $box xb1
            set y [expr {($ya1 + $ya2) / 2.0}]
            draw::rect metal5 [expr {$xa2 - 0.5}] [expr {$y - 1.0}] [expr {$xb1 + 0.5}] [expr {$y + 1.0}]
            draw::rect metal6 [expr {$xa2 - 1.2}] [expr {$y - 1.0}] [expr {$xb1 + 1.2}] [expr {$y + 1.0}]
        }
        if {$row > 0} {
            lassign [lindex $boxes [expr {$unit - $per_row}]] xa1 -> xa2 ya2
            lassign $box -> yb1
            set x_middle [expr {($xa1 + $xa2) / 2.0}]
            draw::rect metal5 [expr {$x_middle - 1.0}] [expr {$ya2 - 0.5}] [expr {$x_middle + 1.0}] [expr {$yb1 + 0.5}]
            draw::rect metal6 [expr {$x_middle - 1.0}] [expr {$ya2 - 1.2}] [expr {$x_middle + 1.0}] [expr {$yb1 + 1.2}]
        }
    }
    lassign [lindex $boxes 0] hold_x1 hold_y1 hold_x2
    strap metal6 1.64 $x_vout $y_vout_stack $y_vout_stack [expr {$hold_x1 + 0.8}] [expr {$hold_x2 - 0.8}] [expr {$hold_y1 + 1.8}]

    # vss to the Chold and Cin bottom plates
    draw::stack [expr {$in_x1 + 0.7}] $vss_y 1 5
    draw::rect metal5 [expr {$in_x1 + 0.2}] [expr {$in_y2 - 0.5}] [expr {$in_x1 + 1.2}] [expr {$hold_y1 + 0.5}]
    set x_vss [expr {min($x_right, [lindex $boxes end 2]) - 0.7}]
    draw::stack $x_vss $vss_y 1 5
    draw::rect metal5 [expr {$x_vss - 0.5}] [expr {$vss_y - 0.2}] [expr {$x_vss + 0.5}] [expr {$hold_y1 + 0.5}]

    # ports
    draw::label vss metal1 0 [expr {$vss_y - 0.25}] 0.5 [expr {$vss_y + 0.25}]
    draw::label vdd metal1 0 [expr {$vdd_y - 0.25}] 0.5 [expr {$vdd_y + 0.25}]
    draw::label sample metal3 0 [expr {$L3 - 0.1}] 0.5 [expr {$L3 + 0.1}]
    draw::label vin metal6 [expr {$x_vin - 0.5}] [expr {$in_y2 + 0.5}] [expr {$x_vin + 0.5}] [expr {$in_y2 + 1.0}]
    draw::label vout metal6 [expr {$x_vout - 0.5}] [expr {$hold_y1 - 0.5}] [expr {$x_vout + 0.5}] $hold_y1

    puts "sampler: [draw::size_line]"

    draw::write_gds $gds
}

if {[catch {sampler::draw} message]} {
    puts stderr "sampler layout: $message"
    exit 1
}
exit 0
