# Sampler sizing from the device tables

package require Tcl 8.6
package require table
package require checks
package require sizes

namespace eval sampler {
    # budgets of the plan
    variable budgets {
        hold_leakage   0.5e-9
        track_leakage  0.5e-9
        tau            60e-9
        residue        30e-6
        injection      40e-6
        spread         10e-6
        droop          5e-6
        held_error     85e-6
    }

    # Search grid of the series pair, in um. At a fixed R_on the channel charge grows
    # with the square of the length, so the pair stays at the least length.
    variable lengths {0.13}
    variable out_widths {0.2 0.25 0.3 0.35 0.4 0.5}
    variable in_ratios {2 3 4}

    # thick-oxide widths, least length
    variable hv_widths {0.3 0.5 0.75 1.0 1.5 2.0 3.0}
    variable hv_length 0.45

    # Bootstrap time constants, as shares of the hold and track phases. Cboost must be
    # back at vdd well inside a hold, and the gate must be boosted within a few ns.
    variable recharge_share 0.02
    variable boost_share 0.01

    # Cboost over gate load, for under 2 % boost loss
    variable boost_ratio 50

    # Wiring on each switched node, added to the device capacitances. The extracted
    # sampler carries 70 fF to 80 fF of wiring spread over a dozen nets.
    variable wiring_f 5e-15

    # A_VT of sg13_lv_nmos, V um
    variable avt 3.9e-3

    # boosted gate settled after sample rises
    variable boost_delay 5e-9

    # clock phase logic, fixed sizes
    variable logic {
        Mclock_p  {sg13_lv_pmos 1.0 0.13}   Mclock_n  {sg13_lv_nmos 0.5 0.13}
        Mdelay1_p {sg13_lv_pmos 0.3 0.13}   Mdelay1_n {sg13_lv_nmos 0.15 0.13}
        Mdelay2_p {sg13_lv_pmos 0.3 0.13}   Mdelay2_n {sg13_lv_nmos 0.15 0.13}
        Mdelay3_p {sg13_lv_pmos 0.15 2.0}   Mdelay3_n {sg13_lv_nmos 0.15 2.0}
        Mdelay4_p {sg13_lv_pmos 0.3 0.13}   Mdelay4_n {sg13_lv_nmos 0.15 0.13}
        Mnor_pa   {sg13_lv_pmos 1.0 0.13}   Mnor_pb   {sg13_lv_pmos 1.0 0.13}
        Mnor_na   {sg13_lv_nmos 0.3 0.13}   Mnor_nb   {sg13_lv_nmos 0.3 0.13}
    }

    # Chold units, vin levels at 125 C
    variable hold_units 4
    variable hot_levels {0.55 0.70}

    # vin of the predict bench
    variable predict_level 0.70

    # cap_cmim side range and grid, um
    variable cap_sides {5.0 50.0}
    variable cap_grid 0.05

    # rppd shape for I_u
    variable rppd_shape {w_um 1 l_um 20}

    variable scales {A {1e9 nA} V {1e6 uV} s {1e9 ns}}

    variable char {}
}

proc sampler::fail {message} {
    return -code error -errorcode {SAMPLER NO_FIT} $message
}

# Table lookups

proc sampler::lookup {device kind column point} {
    variable char
    return [table::cached $char/$device/$kind $column $point]
}

# MOS lookup, pmos voltages mirrored
proc sampler::mos {device kind column corner temp w l args} {
    set point [list corner [dict get $corner process] temp_c $temp l_um $l w_um $w]
    foreach {name value} $args {
        lappend point $name [format %.4f $value]
    }
    return [lookup $device $kind $column $point]
}

proc sampler::cap {corner temp side} {
    lookup cap_cmim c c_f [list corner [dict get $corner cap] temp_c $temp w_um $side l_um $side]
}

proc sampler::rppd_factor {corner temp} {
    variable rppd_shape
    set typical [lookup rppd r r_ohm [list corner typ temp_c 27 {*}$rppd_shape]]
    set here [lookup rppd r r_ohm [list corner [dict get $corner res] temp_c $temp {*}$rppd_shape]]
    return [expr {$here / $typical}]
}

proc sampler::vbe {corner temp current} {
    lookup npn13G2 vbe vbe_v [list corner [dict get $corner hbt] temp_c $temp nx 1 ic_a $current]
}

# Snap up to a grid in um. MOS widths go on 10 nm, because the kit's Magic generator
# rounds a width to it (0.265 um is drawn as 0.27 um) and LVS would then differ.
proc sampler::snap {value {grid 0.01}} {
    set steps [expr {int(ceil($value / $grid - 1e-6))}]
    return [format %.3f [expr {$steps * $grid}]]
}

# unit current and r_e at p = 1

proc sampler::unit_current {inputs corner temp} {
    set kelvin [expr {$temp + 273.15}]
    expr {[dict get $inputs unit_current] * $kelvin / 300.15 / [rppd_factor $corner $temp]}
}

proc sampler::emitter_resistance {corner temp current} {
    set high [expr {$current * 1.1}]
    set low [expr {$current / 1.1}]
    expr {([vbe $corner $temp $high] - [vbe $corner $temp $low]) / ($high - $low)}
}

# largest Q1 step between ratios
proc sampler::largest_step {inputs corner temp current} {
    set ratios [dict get $inputs ratios]
    set step 0.0
    foreach from [lrange $ratios 0 end-1] to [lrange $ratios 1 end] {
        set change [expr {abs([vbe $corner $temp [expr {$to * $current}]] - [vbe $corner $temp [expr {$from * $current}]])}]
        set step [expr {max($step, $change)}]
    }
    return $step
}

# gate charge over a vgs swing (cgd_f one side, cgs_f and cgd_f both)
proc sampler::gate_charge {device corner temp w l vsb first last columns} {
    set count [expr {max(4, int(ceil(abs($last - $first) / 0.1)))}]
    set step [expr {($last - $first) / $count}]
    set sum 0.0
    for {set index 0} {$index <= $count} {incr index} {
        set vgs [expr {$first + $index * $step}]
        set weight [expr {$index == 0 || $index == $count ? 0.5 : 1.0}]
        foreach column $columns {
            set sum [expr {$sum + $weight * [mos $device iv $column $corner $temp $w $l vsb_v $vsb vds_v 0 vgs_v $vgs]}]
        }
    }
    return [expr {$sum * $step}]
}

# Sizes

# bootstrap and pull-up devices
proc sampler::hv_devices {spec boost gate_load} {
    variable hv_widths
    variable hv_length
    variable recharge_share
    variable boost_share
    set inputs [dict get $spec inputs]
    set hold [expr {[dict get $inputs period] - [dict get $inputs track_time]}]
    set track [dict get $inputs track_time]
    set corner [slowest $spec]
    set temp [dict get $corner temp]
    set vdd [dict get $corner vdd]
    set vin [lindex [levels $spec $corner] end]

    # device, kind, load, time constant, vsb and vgs when it conducts
    set rules [list \
        Mcharge     sg13_hv_pmos $boost     [expr {$recharge_share * $hold}] 0    $vdd \
        Mbottom_off sg13_hv_nmos $boost     [expr {$recharge_share * $hold}] 0    $vdd \
        Mbottom_in  sg13_hv_nmos $boost     [expr {$boost_share * $track}]   $vin $vdd \
        Mpass       sg13_hv_pmos $gate_load [expr {$boost_share * $track / 10}] 0 [expr {$vin + $vdd}] \
        Mgate_off   sg13_hv_nmos $gate_load [expr {$boost_share * $track / 10}] 0 $vdd]
    set devices {}
    # The thick-oxide table stops at vgs = 1.6 V, which reads Mpass a little slow
    foreach {name device load time vsb vgs} $rules {
        set chosen {}
        foreach width $hv_widths {
            set resistance [mos $device ron ron_ohm $corner $temp $width $hv_length vsb_v $vsb vgs_v [expr {min($vgs, 1.6)}]]
            if {$resistance * $load <= $time} {
                set chosen $width
                break
            }
        }
        if {$chosen eq ""} {
            fail "no width of $name up to [lindex $hv_widths end] um charges [format %.3g $load] F within [format %.3g $time] s at [dict get $corner name]"
        }
        dict set devices $name [list $device $chosen $hv_length]
    }

    # The pull-up stack only has to hold the middle node, so both take the least width
    dict set devices Mpullup      [list sg13_hv_pmos [lindex $hv_widths 0] $hv_length]
    dict set devices Mpullup_late [list sg13_hv_pmos [lindex $hv_widths 0] $hv_length]
    return $devices
}

# slowest corner (least vdd, then coldest)
proc sampler::slowest {spec} {
    set best {}
    dict for {name corner} [dict get $spec corners] {
        dict set corner name $name
        if {$best eq "" || [dict get $corner vdd] < [dict get $best vdd]
                || ([dict get $corner vdd] == [dict get $best vdd] && [dict get $corner temp] < [dict get $best temp])} {
            set best $corner
        }
    }
    return $best
}

# Q1 node at the least and greatest ratio
proc sampler::levels {spec corner} {
    set inputs [dict get $spec inputs]
    set temp [dict get $corner temp]
    set current [unit_current $inputs $corner $temp]
    set ratios [dict get $inputs ratios]
    return [list [vbe $corner $temp [expr {[lindex $ratios 0] * $current}]] \
        [vbe $corner $temp [expr {[lindex $ratios end] * $current}]]]
}

# boosted gate load in track
proc sampler::gate_load {corner temp vdd vin point hv} {
    variable wiring_f
    dict with point {}
    set on [expr {min($vdd, 1.4)}]
    set load [expr {[mos sg13_lv_nmos iv cgg_f $corner $temp $w_in $l vsb_v $vin vds_v 0 vgs_v $on]
        + [mos sg13_lv_nmos iv cgg_f $corner $temp $w_out $l vsb_v $vin vds_v 0 vgs_v $on]}]
    if {$hv ne ""} {
        lassign [dict get $hv Mbottom_in] device width length
        set load [expr {$load + [mos sg13_hv_nmos iv cgg_f $corner $temp $width $length vsb_v $vin vds_v 0 vgs_v $on]}]
        # Mcharge's gate sits at its own source in track, Mpass and Mgate_off add a drain
        lassign [dict get $hv Mcharge] device width length
        set load [expr {$load + [mos sg13_hv_pmos iv cgg_f $corner $temp $width $length vsb_v 0 vds_v $vin vgs_v 0]}]
        foreach name {Mpass Mgate_off} kind {sg13_hv_pmos sg13_hv_nmos} {
            lassign [dict get $hv $name] device width length
            set load [expr {$load + [mos $kind iv cjd_f $corner $temp $width $length vsb_v 0 vds_v 0 vgs_v 0]
                + [mos $kind iv cgd_f $corner $temp $width $length vsb_v 0 vds_v 0 vgs_v 0]}]
        }
    }
    return [expr {$load + $wiring_f}]
}

# Cboost side on the cap grid
proc sampler::boost_side {load} {
    variable boost_ratio
    variable cap_sides
    variable cap_grid
    set target [expr {$boost_ratio * $load}]
    set corner {cap typ}
    lassign $cap_sides least greatest
    if {[cap $corner 27 $greatest] < $target} {
        fail "Cboost would need more than a $greatest um square"
    }
    for {set side $least} {[cap $corner 27 $side] < $target} {set side [expr {$side + 1.0}]} {}

    # back down on the fine grid
    while {$side - $cap_grid >= $least && [cap $corner 27 [expr {$side - $cap_grid}]] >= $target} {
        set side [expr {$side - $cap_grid}]
    }
    return [format %.2f $side]
}

# Predictions at one corner

# Cboost what-if factor
proc sampler::boost_scale {point} {
    if {[dict exists $point boost_scale]} {
        return [dict get $point boost_scale]
    }
    return 1.0
}

# Boosted gate in track. The gate load is taken at the typical corner, where it was
# sized, because between corners it moves the boost by under 0.1 %.
proc sampler::boosted_gate {point corner temp vdd vin} {
    set load [dict get $point gate_load]
    set boost [expr {[cap $corner $temp [dict get $point boost_side]] * [boost_scale $point]}]
    set share [expr {$boost / ($boost + $load)}]
    return [expr {$share * ($vin + $vdd)}]
}

proc sampler::on_resistance {point corner temp vdd vin} {
    dict with point {}
    set gate [boosted_gate $point $corner $temp $vdd $vin]
    set vgs [expr {min($gate - $vin, 1.4)}]
    if {$vgs <= 0} {
        return 1e12
    }
    expr {[mos sg13_lv_nmos ron ron_ohm $corner $temp $w_in $l vsb_v $vin vgs_v $vgs]
        + [mos sg13_lv_nmos ron ron_ohm $corner $temp $w_out $l vsb_v $vin vgs_v $vgs]}
}

# vin current in hold (Mswitch_in and Mbottom_in)
proc sampler::hold_leakage {point corner temp vdd vin} {
    dict with point {}
    set switch [mos sg13_lv_nmos iv is_a $corner $temp $w_in $l vsb_v $vin vds_v [expr {$vdd - $vin}] vgs_v [expr {-$vin}]]
    lassign [dict get $hv Mbottom_in] device width length
    set bottom [mos $device off id_a $corner $temp $width $length vsb_v 0 vds_v $vin]
    return [expr {$switch + $bottom}]
}

# Current drawn from vin at the settled end of a track. Every node joined to vin in track
# floats otherwise, so vin supplies all that leaves them: bulk currents of the closed
# devices, the off devices to vss and vdd, and less what the pull-up stack feeds in.
proc sampler::track_leakage {point corner temp vdd vin} {
    dict with point {}
    set gate [boosted_gate $point $corner $temp $vdd $vin]
    set on [expr {min($gate - $vin, 1.4)}]
    set total 0.0

    # switch pair and dummy
    foreach width [list $w_in $w_out] {
        set total [expr {$total - [mos sg13_lv_nmos iv ib_a $corner $temp $width $l vsb_v $vin vds_v 0 vgs_v $on]}]
    }
    set total [expr {$total - [mos sg13_lv_nmos iv ib_a $corner $temp $w_dummy $l vsb_v $vin vds_v 0 vgs_v [expr {-$vin}]]
        - [mos sg13_lv_nmos iv ig_a $corner $temp $w_dummy $l vsb_v $vin vds_v 0 vgs_v [expr {-$vin}]]}]

    # closed Mbottom_in, junctions at vgs = 0
    lassign [dict get $hv Mbottom_in] device width length
    set total [expr {$total - [mos $device off ib_a $corner $temp $width $length vsb_v $vin vds_v 0]}]

    # open Mbottom_off and Mgate_off
    lassign [dict get $hv Mbottom_off] device width length
    set total [expr {$total + [mos $device off id_a $corner $temp $width $length vsb_v 0 vds_v $vin]}]
    lassign [dict get $hv Mgate_off] device width length
    set total [expr {$total + [mos $device off id_a $corner $temp $width $length vsb_v 0 vds_v [expr {min($gate, 2.2)}]]}]

    # Mcharge to vdd (a pmos row gives the drain current out)
    lassign [dict get $hv Mcharge] device width length
    set total [expr {$total + [mos $device off id_a $corner $temp $width $length vsb_v 0 vds_v [expr {max($gate - $vdd, 0)}]]}]

    # pull-up stack
    set total [expr {$total - [stack_current $point $corner $temp $vdd $vin]}]
    return $total
}

# Current out of the open pull-up stack into the middle node. The node between the two
# devices settles where both carry the same current. Mpullup_late then sits a little
# below vgs = 0, which the off table's current and gm give in weak inversion.
proc sampler::stack_current {point corner temp vdd vin} {
    lassign [dict get $point hv Mpullup] device width_top length
    lassign [dict get $point hv Mpullup_late] device width_bottom length
    set low $vin
    set high $vdd
    for {set step 0} {$step < 30} {incr step} {
        set node [expr {($low + $high) / 2}]
        set top [mos $device off id_a $corner $temp $width_top $length vsb_v 0 vds_v [expr {$vdd - $node}]]
        set bottom [late_current $device $corner $temp $width_bottom $length $vdd $vin $node]
        if {$top > $bottom} {
            set low $node
        } else {
            set high $node
        }
    }
    return [late_current $device $corner $temp $width_bottom $length $vdd $vin [expr {($low + $high) / 2}]]
}

proc sampler::late_current {device corner temp width length vdd vin node} {
    set vsb [expr {$vdd - $node}]
    set vds [expr {$node - $vin}]
    set current [mos $device off id_a $corner $temp $width $length vsb_v $vsb vds_v $vds]
    set gm [mos $device off gm_s $corner $temp $width $length vsb_v $vsb vds_v $vds]
    if {$current <= 0} {
        return $current
    }
    return [expr {$current * exp($gm / $current * ($node - $vdd))}]
}

# hold capacitance
proc sampler::hold_capacitance {point corner temp vin} {
    variable hold_units
    variable wiring_f
    dict with point {}
    set total [expr {$hold_units * [cap $corner $temp $hold_side] + $wiring_f}]
    set total [expr {$total + [mos sg13_lv_nmos iv cjd_f $corner $temp $w_out $l vsb_v $vin vds_v 0 vgs_v [expr {-$vin}]]
        + [mos sg13_lv_nmos iv cgd_f $corner $temp $w_out $l vsb_v $vin vds_v 0 vgs_v [expr {-$vin}]]}]
    foreach column {cjs_f cjd_f cgs_f cgd_f} {
        set total [expr {$total + [mos sg13_lv_nmos iv $column $corner $temp $w_dummy $l vsb_v $vin vds_v 0 vgs_v [expr {-$vin}]]}]
    }
    return $total
}

# Charge put on vout at the hold edge, signed. The gate of the pair falls from the boosted
# level to 0, and the dummy's gate rises from 0 to vdd. Mswitch_out gives vout what its
# drain side takes. What both devices push into the small middle node while they still
# conduct is shared between vin and vout by their conductances, so vout gets the
# Mswitch_out share of it. Below the threshold the middle node keeps its charge.
proc sampler::injection {point corner temp vdd vin} {
    dict with point {}
    set gate [boosted_gate $point $corner $temp $vdd $vin]
    set on [expr {min($gate - $vin, 1.4)}]
    set off [expr {-$vin}]
    set threshold [mos sg13_lv_nmos iv vth_v $corner $temp $w_out $l vsb_v $vin vds_v 0 vgs_v $on]
    set direct [gate_charge sg13_lv_nmos $corner $temp $w_out $l $vin $off $on cgd_f]
    set middle [expr {[gate_charge sg13_lv_nmos $corner $temp $w_out $l $vin $threshold $on cgs_f]
        + [gate_charge sg13_lv_nmos $corner $temp $w_in $l $vin $threshold $on cgd_f]}]
    set share [expr {double($w_out) / ($w_in + $w_out)}]
    set switch [expr {$direct + $share * $middle}]
    set dummy [gate_charge sg13_lv_nmos $corner $temp $w_dummy $l $vin $off [expr {$vdd - $vin}] {cgs_f cgd_f}]
    return [list [expr {$dummy - $switch}] $switch $dummy]
}

# channel charge for the spread
proc sampler::channel_capacitance {corner temp w l vin} {
    expr {[mos sg13_lv_nmos iv cgg_f $corner $temp $w $l vsb_v $vin vds_v 0 vgs_v 1.0]
        - [mos sg13_lv_nmos iv cgg_f $corner $temp $w $l vsb_v $vin vds_v 0 vgs_v [expr {-$vin}]]}
}

# 3 sigma spread of Mswitch_out and Mdummy
proc sampler::spread {point corner temp vin} {
    variable avt
    dict with point {}
    set out [expr {[channel_capacitance $corner $temp $w_out $l $vin] * $avt / sqrt($w_out * $l) / 2}]
    set dummy [expr {[channel_capacitance $corner $temp $w_dummy $l $vin] * $avt / sqrt($w_dummy * $l)}]
    expr {3 * hypot($out, $dummy) / [hold_capacitance $point $corner $temp $vin]}
}

# vout current early in hold
proc sampler::droop_current {point corner temp vdd vout} {
    dict with point {}
    set switch [mos sg13_lv_nmos iv is_a $corner $temp $w_out $l vsb_v $vout vds_v [expr {$vdd - $vout}] vgs_v [expr {-$vout}]]
    set on [expr {min($vdd - $vout, 1.4)}]
    set dummy [expr {-[mos sg13_lv_nmos iv ig_a $corner $temp $w_dummy $l vsb_v $vout vds_v 0 vgs_v $on]
        - [mos sg13_lv_nmos iv ib_a $corner $temp $w_dummy $l vsb_v $vout vds_v 0 vgs_v $on]}]
    return [expr {$switch + $dummy}]
}

# settling tau and residue
proc sampler::settling {spec point corner temp vdd vin} {
    variable boost_delay
    set inputs [dict get $spec inputs]
    set current [unit_current $inputs $corner $temp]
    set emitter [emitter_resistance $corner $temp $current]
    set on [on_resistance $point $corner $temp $vdd $vin]
    set hold [hold_capacitance $point $corner $temp $vin]
    set reservoir [cap $corner $temp [dict get $point input_side]]
    set tau [expr {$emitter * ($hold + $reservoir) + $on * $hold}]
    set step [largest_step $inputs $corner $temp $current]
    set time [expr {[dict get $inputs track_time] - $boost_delay}]
    set residue [expr {$step * exp(-$time / $tau)}]
    return [dict create tau_s $tau residue_v $residue step_v $step re_ohm $emitter iu_a $current ron_ohm $on]
}

# The search

# candidate point of one pair
proc sampler::candidate {spec l w_out w_in} {
    variable budgets
    variable cap_sides
    variable cap_grid
    set point [dict create l $l w_out $w_out w_in $w_in w_dummy [snap [expr {$w_out * 1.5}]] hv {}]

    # Cboost at the typical corner, then its devices
    set typical [::checks::corner $spec [::checks::typical $spec ::sampler::fail]]
    set vin [lindex [levels $spec $typical] end]
    set load [gate_load $typical [dict get $typical temp] [dict get $typical vdd] $vin $point {}]
    set side [boost_side $load]
    set boost [cap {cap typ} 27 $side]
    set hv [hv_devices $spec $boost $load]
    dict set point hv $hv
    set load [gate_load $typical [dict get $typical temp] [dict get $typical vdd] $vin $point $hv]
    dict set point gate_load $load
    set side [boost_side $load]
    dict set point boost_side $side
    dict set point input_side $side

    # largest Chold within the tau budget
    set slow [::checks::corner $spec [slow_hot_name $spec]]
    set temp [dict get $slow temp]
    set vdd [dict get $slow vdd]
    set vin [lindex [levels $spec $slow] end]
    set limit [dict get $budgets tau]
    lassign $cap_sides low high
    dict set point hold_side $low
    if {[dict get [settling $spec $point $slow $temp $vdd $vin] tau_s] > $limit} {
        return [dict set point hold_side {}]
    }
    for {set step 0} {$step < 30} {incr step} {
        set middle [expr {($low + $high) / 2}]
        dict set point hold_side $middle
        if {[dict get [settling $spec $point $slow $temp $vdd $vin] tau_s] > $limit} {
            set high $middle
        } else {
            set low $middle
        }
    }
    dict set point hold_side [format %.2f [expr {floor($low / $cap_grid + 1e-9) * $cap_grid}]]

    # dummy
    dict set point w_dummy [dummy_width $spec $point]
    return $point
}

proc sampler::slow_hot_name {spec} {
    return [extreme $spec ss max]
}

proc sampler::fast_hot_name {spec} {
    return [extreme $spec ff max]
}

proc sampler::extreme {spec process sense} {
    set best {}
    dict for {name corner} [dict get $spec corners] {
        if {[dict get $corner process] ne $process} {
            continue
        }
        set temp [dict get $corner temp]
        if {$best eq "" || ($sense eq "max" ? $temp > $best_temp : $temp < $best_temp)} {
            set best $name
            set best_temp $temp
        }
    }
    if {$best eq ""} {
        fail "the specification has no corner at $process"
    }
    return $best
}

# dummy width nearest to cancelling
proc sampler::dummy_width {spec point} {
    set fast [::checks::corner $spec [fast_hot_name $spec]]
    set temp [dict get $fast temp]
    set vdd [dict get $fast vdd]
    set vin [lindex [levels $spec $fast] end]
    dict set point w_dummy 0.5
    lassign [injection $point $fast $temp $vdd $vin] net switch dummy
    set width [expr {0.5 * $switch / $dummy}]
    set best {}
    foreach trial [list [snap [expr {$width - 0.01}]] [snap $width] [snap [expr {$width + 0.01}]]] {
        if {$trial < 0.15} {
            continue
        }
        dict set point w_dummy $trial
        set error [expr {abs([lindex [injection $point $fast $temp $vdd $vin] 0])}]
        if {$best eq "" || $error < $best_error} {
            set best $trial
            set best_error $error
        }
    }
    return $best
}

# Checks as rows of {check corner temp value budget limit unit}, SI units. A check is
# held to the tighter of budget and limit, and either may be empty.
proc sampler::checks {spec point} {
    variable budgets
    variable hot_levels
    set limits [dict get $spec limits]
    set rows {}

    # leakage at 125 C
    foreach {check row} {hold_leakage leakage track_leakage track_leakage} {
        set budget [dict get $budgets $check]
        set limit [dict get $limits $row max]
        set temp [dict get $limits $row temp]
        dict for {name corner} [dict get $spec corners] {
            dict set corner name $name
            set worst 0.0
            foreach vin $hot_levels {
                set value [expr {abs([$check $point $corner $temp [dict get $corner vdd] $vin])}]
                set worst [expr {max($worst, $value)}]
            }
            lappend rows [list $row $name $temp $worst $budget $limit A]
        }
    }

    # residue, and tau when slow and hot
    set settling_limit [dict get $limits settling max]
    set slow [slow_hot_name $spec]
    dict for {name corner} [dict get $spec corners] {
        dict set corner name $name
        set temp [dict get $corner temp]
        set settled [settling $spec $point $corner $temp [dict get $corner vdd] [lindex [levels $spec $corner] end]]
        set budget {}
        if {$name eq $slow} {
            set budget [dict get $budgets residue]
            lappend rows [list tau $name $temp [dict get $settled tau_s] [dict get $budgets tau] {} s]
            set residue [dict get $settled residue_v]
        }
        lappend rows [list settling $name $temp [dict get $settled residue_v] $budget $settling_limit V]
    }

    # injection and droop, fast and hot
    set fast [::checks::corner $spec [fast_hot_name $spec]]
    set temp [dict get $fast temp]
    set vdd [dict get $fast vdd]
    set injection 0.0
    set droop 0.0
    foreach vin [levels $spec $fast] {
        set held [hold_capacitance $point $fast $temp $vin]
        set charge [lindex [injection $point $fast $temp $vdd $vin] 0]
        set injection [expr {max($injection, abs($charge / $held))}]
        set current [droop_current $point $fast $temp $vdd $vin]
        set droop [expr {max($droop, abs($current) * 50e-9 / $held)}]
    }
    lappend rows [list injection [dict get $fast name] $temp $injection [dict get $budgets injection] {} V]
    lappend rows [list droop [dict get $fast name] $temp $droop [dict get $budgets droop] {} V]

    # spread, typical
    set typical [::checks::corner $spec [::checks::typical $spec ::sampler::fail]]
    set temp [dict get $typical temp]
    set spread [spread $point $typical $temp [lindex [levels $spec $typical] 0]]
    lappend rows [list spread [dict get $typical name] $temp $spread [dict get $budgets spread] {} V]

    # held error, worst parts summed
    set held_limit [expr {min(abs([dict get $limits held_error max]), abs([dict get $limits held_error min]))}]
    lappend rows [list held_error all {} [expr {$residue + $injection + $spread + $droop}] \
        [dict get $budgets held_error] $held_limit V]
    return $rows
}

proc sampler::held_error {rows} {
    foreach row $rows {
        if {[lindex $row 0] eq "held_error"} {
            return [lindex $row 3]
        }
    }
}

# Search over the pair, then sizes and predictions of the best point. A point passes
# when every check is inside its limit; among those the least held error wins, and the
# smaller hold capacitor between equals.
proc sampler::size {spec folder} {
    variable char
    variable lengths
    variable out_widths
    variable in_ratios
    set char $folder
    if {![file isdirectory $folder]} {
        return -code error -errorcode [list TABLE $folder] "$folder: no such table folder"
    }

    set best {}
    set closest {}
    foreach l $lengths {
        foreach w_out $out_widths {
            foreach ratio $in_ratios {
                set w_in [snap [expr {$w_out * $ratio}]]
                set point [candidate $spec $l $w_out $w_in]
                if {[dict get $point hold_side] eq ""} {
                    set rows [list [list tau [slow_hot_name $spec] {} inf 1 {} s]]
                    set worst [list inf [lindex $rows 0]]
                } else {
                    set rows [checks $spec $point]
                    set worst [::checks::worst $rows]
                }
                if {$closest eq "" || [lindex $worst 0] < [lindex $closest 1 0]} {
                    set closest [list $point $worst]
                }
                if {[lindex $worst 0] > 1} {
                    continue
                }
                set held [held_error $rows]
                set side [dict get $point hold_side]
                if {$best eq "" || $held < [lindex $best 1] - 1e-7
                        || (abs($held - [lindex $best 1]) <= 1e-7 && $side < [dict get [lindex $best 0] hold_side])} {
                    set best [list $point $held $rows]
                }
            }
        }
    }

    if {$best eq ""} {
        lassign $closest point worst
        lassign [lindex $worst 1] check name temp value budget limit unit
        if {$value eq "inf"} {
            set reason "no hold capacitor settles within [show s [dict get $::sampler::budgets tau]] at $name"
        } else {
            set reason "$check with [show $unit $value] ([::checks::where $spec $name $temp]) against [::checks::held_to $::sampler::scales $unit $budget $limit]"
        }
        fail "no size meets every limit; closest: [describe $point]; it misses $reason"
    }

    lassign $best point held rows
    return [dict create point $point sizes [sizes $point] checks $rows \
        predictions [predictions $spec $point] summary [summary $spec $point $rows] report [report $spec $point $rows]]
}

proc sampler::show {unit value} {
    variable scales
    return [::checks::show $scales $unit $value]
}

proc sampler::describe {point} {
    if {$point eq ""} {
        return none
    }
    dict with point {}
    set text "Mswitch_in [::sizes::um $w_in]/[::sizes::um $l] um, Mswitch_out [::sizes::um $w_out]/[::sizes::um $l] um, Mdummy [::sizes::um $w_dummy] um"
    if {$hold_side ne ""} {
        append text ", Chold [set ::sampler::hold_units] x [::sizes::um $hold_side] um"
    }
    append text ", Cboost [::sizes::um $boost_side] um"
    return $text
}

# sizes file entries, in schematic order
proc sampler::sizes {point} {
    variable logic
    variable hold_units
    dict with point {}
    set mos [list \
        Mswitch_in $w_in $l  Mswitch_out $w_out $l  Mdummy $w_dummy $l]
    foreach name {Mpullup Mpullup_late Mbottom_in Mbottom_off Mcharge Mpass Mgate_off} {
        lassign [dict get $hv $name] device width length
        lappend mos $name $width $length
    }
    set logic_names {Mclock_p Mclock_n Mdelay1_p Mdelay1_n Mdelay2_p Mdelay2_n Mdelay3_p Mdelay3_n
        Mdelay4_p Mdelay4_n Mnor_pa Mnor_pb Mnor_na Mnor_nb}
    foreach name $logic_names {
        lassign [dict get $logic $name] device width length
        lappend mos $name $width $length
    }
    set result {}
    foreach {name width length} $mos {
        dict set result $name [list w [::sizes::um $width] l [::sizes::um $length] ng 1 m 1]
    }
    dict set result Cboost [list w [::sizes::um $boost_side] l [::sizes::um $boost_side] m 1]
    dict set result Chold [list w [::sizes::um $hold_side] l [::sizes::um $hold_side] m $hold_units]
    dict set result Cin [list w [::sizes::um $input_side] l [::sizes::um $input_side] m 1]
    return $result
}

# predictions at every corner
proc sampler::predictions {spec point} {
    variable predict_level
    set result {}
    set vin $predict_level
    dict for {name corner} [dict get $spec corners] {
        dict set corner name $name
        set temp [dict get $corner temp]
        set vdd [dict get $corner vdd]
        lassign [injection $point $corner $temp $vdd $vin] charge switch dummy
        set held [hold_capacitance $point $corner $temp $vin]
        set settled [settling $spec $point $corner $temp $vdd [lindex [levels $spec $corner] end]]

        # The 5 to 1 step leaves vout above its settled value, and the droop pulls it down
        set droop [expr {-[droop_current $point $corner $temp $vdd $vin] * 50e-9 / $held}]
        set error [expr {[dict get $settled residue_v] + $charge / $held + $droop}]
        dict set result $name [dict create \
            vin_v $vin \
            ron_ohm [on_resistance $point $corner $temp $vdd $vin] \
            hold_leakage_a [hold_leakage $point $corner $temp $vdd $vin] \
            track_leakage_a [track_leakage $point $corner $temp $vdd $vin] \
            injection_c $charge \
            switch_charge_c [expr {-$switch}] \
            dummy_charge_c $dummy \
            hold_f $held \
            injection_v [expr {$charge / $held}] \
            gate_v [boosted_gate $point $corner $temp $vdd $vin] \
            tau_s [dict get $settled tau_s] \
            residue_v [dict get $settled residue_v] \
            droop_v $droop \
            held_error_v $error \
            iu_a [dict get $settled iu_a] \
            re_ohm [dict get $settled re_ohm]]
    }
    return $result
}

# summary for terminal and report
proc sampler::summary {spec point rows} {
    variable hold_units
    set typical {cap typ}
    set sections {}

    # chosen sizes
    set sizes [sizes $point]
    set table {}
    foreach {name role} {Mswitch_in {switch, vin side} Mswitch_out {switch, vout side} Mdummy {charge compensation}} {
        set entry [dict get $sizes $name]
        lappend table [list $name "[dict get $entry w] / [dict get $entry l] um" $role]
    }
    set hold [expr {$hold_units * [cap $typical 27 [dict get $point hold_side]]}]
    set entry [dict get $sizes Chold]
    lappend table [list Chold "$hold_units x [dict get $entry w] um square" [format "%.3g pF at typ" [expr {$hold * 1e12}]]]
    set entry [dict get $sizes Cboost]
    set boost [cap $typical 27 [dict get $point boost_side]]
    lappend table [list Cboost "[dict get $entry w] um square" [format "%.3g pF at typ" [expr {$boost * 1e12}]]]
    lappend sections [list "Chosen sizes" {instance size note} $table]

    set table [lmap row [::checks::worst_rows $rows] {::checks::check_row $spec $::sampler::scales $row}]
    lappend sections [list "Worst of each check" $::checks::columns $table]
    return $sections
}

# report sections {title columns rows}
proc sampler::report {spec point rows} {
    set sections {}

    set table {}
    dict for {name entry} [sizes $point] {
        set size [expr {[dict exists $entry ng] ? "[dict get $entry w] / [dict get $entry l]" : "[dict get $entry w] x [dict get $entry l]"}]
        lappend table [list $name $size [dict get $entry m]]
    }
    lappend sections [list "Sizes (um)" {instance {w / l, or side x side} m} $table]

    set table [lmap row $rows {::checks::check_row $spec $::sampler::scales $row}]
    lappend sections [list "Checks (leakage worst of vin 0.55 V and 0.70 V)" $::checks::columns $table]

    set table {}
    dict for {name values} [predictions $spec $point] {
        dict with values {}
        lappend table [list $name [format %.0f $ron_ohm] [format %.4g [expr {$hold_leakage_a * 1e9}]] \
            [format %.4g [expr {$track_leakage_a * 1e9}]] [format %.4g [expr {$switch_charge_c * 1e15}]] \
            [format %.3g [expr {$injection_v * 1e6}]] [format %.1f [expr {$tau_s * 1e9}]] \
            [format %.3g [expr {$residue_v * 1e6}]] [format %.3g [expr {$held_error_v * 1e6}]]]
    }
    set limits [dict get $spec limits]
    set held_limit [format %g [expr {[dict get $limits held_error max] * 1e6}]]
    set settling_limit [format %g [expr {[dict get $limits settling max] * 1e6}]]
    lappend sections [list "Predictions at each corner's temperature, vin 0.70 V (settling at the Q1 node at the greatest ratio)" \
        [list corner {R_on (ohm)} {hold (nA)} {track (nA)} {switch charge (fC)} {net injection (uV)} {tau (ns)} \
            "residue (uV, limit $settling_limit)" "held error (uV, limit $held_limit)"] $table]
    return $sections
}

package provide sampler 1.0
