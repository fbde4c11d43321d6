# Bias cell sizing

package require Tcl 8.6
package require table
package require checks
package require sizes

namespace eval bias {
    # command prefix that takes a progress line, or empty
    variable progress {}

    # Budgets (ratio error in percent)
    variable budgets {
        ratio_error     0.05
        vbc             0.4
        headroom        0.02
        sampler_supply  3e-6
        cascode_kick    0.025
    }

    # Search grid
    variable arrays {8 24}
    variable unit_shapes {{20.0 2.0} {40.0 4.0}}
    variable steer_total_widths {2.0 3.0 4.0 6.0 8.0}
    variable steer_length 0.5
    variable steer_fingers 2
    variable fractions {0.45 0.5 0.55}
    variable q1_cells {2 4}

    # Widest table finger (um)
    variable finger 5.0

    # PTAT resistor segments
    variable rptat_segments 4
    variable rptat_width 1.0
    variable rptat_lengths {2.0 200.0}

    # Cascode divider
    variable divider_width 0.5
    variable divider_length 700.0

    # Mbypass holds vcasc, because each steering edge pulls one gate from vdd down to
    # vcasc, whose divider is some 90 kohm. Without it vcasc jumps 0.3 V at a DEM step
    # and the unit currents take over 200 ns to recover. A step of the order 1, 2, 3, 5
    # switches up to all the units. The layout draws the fingers in fours, two rows of
    # two on each gate line.
    variable bypass_finger {10.0 10.0}
    variable bypass_group 4

    # Drawn npn13G2 cell area (um2)
    variable npn_area 48.0

    # Fixed start-up and driver devices
    variable fixed {
        Mstart_copy   {sg13_lv_pmos 8.0  4.0  2}
        Mstart_sink   {sg13_lv_nmos 0.15 10.0 1}
        Mstart_inv_p  {sg13_lv_pmos 0.15 1.0  1}
        Mstart_inv_n  {sg13_lv_nmos 0.15 1.0  1}
        Mstart_kick   {sg13_lv_nmos 0.5  1.0  1}
        Msel_inv_p    {sg13_lv_pmos 0.3  0.13 1}
        Msel_inv_n    {sg13_lv_nmos 0.15 0.13 1}
        Mdrive_q1_p   {sg13_lv_pmos 0.15 0.5  1}
        Mdrive_q1_n   {sg13_lv_nmos 0.5  0.13 1}
        Mdrive_dump_p {sg13_lv_pmos 0.15 0.5  1}
        Mdrive_dump_n {sg13_lv_nmos 0.5  0.13 1}
    }

    # The start-up sink is four 10 um devices in series, because the kit's symbol
    # check allows 10 um at most.
    variable sink_devices 4

    # Solver steps
    variable core_steps 30
    variable gate_steps 30
    variable stack_steps 30
    variable trim_steps 5

    variable scales {A {1e6 uA} V {1e3 mV}}

    variable char {}
    variable memo {}
}

proc bias::fail {message} {
    return -code error -errorcode {BIAS NO_FIT} $message
}

proc bias::tell {message} {
    variable progress
    if {$progress ne ""} {
        {*}$progress $message
    }
}

# Table lookups

proc bias::lookup {device kind column point} {
    variable char
    return [table::cached $char/$device/$kind $column $point]
}

# MOS table axis grid
proc bias::grid {device axis} {
    variable char
    variable memo
    set key [list grid $device $axis]
    if {[dict exists $memo $key]} {
        return [dict get $memo $key]
    }
    set folder [file join $char $device iv]
    set path [lindex [dict values [dict get [table::set_of $folder] slices]] 0]
    set values [dict get [table::load $path] axes $axis]
    dict set memo $key $values
    return $values
}

# Grid step holding x
proc bias::step {values x what} {
    set last [expr {[llength $values] - 2}]
    if {$x < [lindex $values 0] - 1e-9 || $x > [lindex $values end] + 1e-9} {
        fail "$what [format %.4f $x] V is outside the tables ([lindex $values 0] to [lindex $values end] V)"
    }
    for {set index 0} {$index < $last} {incr index} {
        if {$x <= [lindex $values $index+1]} {
            break
        }
    }
    return $index
}

# Cubic Hermite interpolation
proc bias::hermite {t span y0 y1 m0 m1} {
    set t2 [expr {$t * $t}]
    set t3 [expr {$t2 * $t}]
    return [expr {(2 * $t3 - 3 * $t2 + 1) * $y0 + ($t3 - 2 * $t2 + $t) * $span * $m0
        + (-2 * $t3 + 3 * $t2) * $y1 + ($t3 - $t2) * $span * $m1}]
}

# Drain current of one finger, interpolated cubically in vds and vgs from the tables'
# gds and gm. Between grid points ln(id) is concave in moderate inversion and near the
# knee, where a straight-line blend reads the current low and the conductance wrong.
proc bias::finger_current {device corner temp w l vgs vds vsb} {
    set gates [grid $device vgs_v]
    set drains [grid $device vds_v]
    set i [step $gates $vgs "vgs of $device"]
    set j [step $drains $vds "vds of $device"]
    set drain_low [lindex $drains $j]
    set drain_span [expr {[lindex $drains $j+1] - $drain_low}]
    set drain_t [expr {($vds - $drain_low) / $drain_span}]
    set base [list corner [dict get $corner process] temp_c $temp l_um $l w_um $w vsb_v [format %.6f $vsb]]

    set levels {}
    set slopes {}
    foreach gate [lrange $gates $i $i+1] {
        set ids {}
        set conductances {}
        set gms {}
        foreach drain [lrange $drains $j $j+1] {
            set point [concat $base [list vds_v $drain vgs_v $gate]]
            lappend ids [lookup $device iv id_a $point]
            lappend conductances [lookup $device iv gds_s $point]
            lappend gms [lookup $device iv gm_s $point]
        }
        lassign $ids id0 id1
        lassign $conductances g0 g1
        lassign $gms m0 m1
        set gm [expr {$m0 + $drain_t * ($m1 - $m0)}]
        # id falls to zero at vds = 0, where its logarithm has no use
        if {$id0 > 0 && $id1 > 0 && $drain_low > 0} {
            set level [expr {exp([hermite $drain_t $drain_span [expr {log($id0)}] [expr {log($id1)}] [expr {$g0 / $id0}] [expr {$g1 / $id1}]])}]
        } else {
            set level [hermite $drain_t $drain_span $id0 $id1 $g0 $g1]
        }
        lappend levels $level
        lappend slopes $gm
    }

    lassign $levels y0 y1
    lassign $slopes m0 m1
    set gate_low [lindex $gates $i]
    set gate_span [expr {[lindex $gates $i+1] - $gate_low}]
    set gate_t [expr {($vgs - $gate_low) / $gate_span}]
    if {$y0 > 0 && $y1 > 0} {
        return [expr {exp([hermite $gate_t $gate_span [expr {log($y0)}] [expr {log($y1)}] [expr {$m0 / $y0}] [expr {$m1 / $y1}]])}]
    }
    return [hermite $gate_t $gate_span $y0 $y1 $m0 $m1]
}

# PMOS, split into table fingers
proc bias::pmos {corner temp w l vgs vds vsb {column id_a}} {
    variable finger
    set fingers [expr {max(1, int(ceil($w / $finger - 1e-9)))}]
    set width [expr {$w / $fingers}]
    set vsb [expr {max(0.0, $vsb)}]
    set vds [expr {max(0.0, $vds)}]
    if {$column eq "id_a"} {
        return [expr {$fingers * [finger_current sg13_lv_pmos $corner $temp $width $l $vgs $vds $vsb]}]
    }
    set point [list corner [dict get $corner process] temp_c $temp l_um $l w_um $width \
        vsb_v [format %.6f $vsb] vds_v [format %.6f $vds] vgs_v [format %.6f $vgs]]
    return [lookup sg13_lv_pmos iv $column $point]
}

proc bias::nmos {corner temp w l vgs vds} {
    set point [list corner [dict get $corner process] temp_c $temp l_um $l w_um $w \
        vsb_v 0 vds_v [format %.6f $vds] vgs_v [format %.6f $vgs]]
    return [lookup sg13_lv_nmos iv id_a $point]
}

# Diode-connected npn13G2 cell
proc bias::vbe {corner temp current} {
    lookup npn13G2 vbe vbe_v [list corner [dict get $corner hbt] temp_c $temp nx 1 ic_a $current]
}

proc bias::base_current {corner temp current} {
    lookup npn13G2 vbe ib_a [list corner [dict get $corner hbt] temp_c $temp nx 1 ic_a $current]
}

proc bias::rppd {corner temp w l} {
    lookup rppd r r_ohm [list corner [dict get $corner res] temp_c $temp w_um $w l_um $l]
}

# Root of a falling function
proc bias::root {function low high steps {logarithmic 0} {tolerance 1e-7}} {
    if {$logarithmic} {
        set function [list apply {{function u} {{*}$function [expr {exp($u)}]}} $function]
        set low [expr {log($low)}]
        set high [expr {log($high)}]
    }
    set f_low [{*}$function $low]
    set f_high [{*}$function $high]
    if {$f_low <= 0 || $f_high >= 0} {
        set middle [expr {$f_low <= 0 ? $low : $high}]
        return [expr {$logarithmic ? exp($middle) : $middle}]
    }
    set side 0
    set middle $low
    for {set step 0} {$step < $steps && $high - $low > $tolerance} {incr step} {
        set middle [expr {($low * $f_high - $high * $f_low) / ($f_high - $f_low)}]
        set f_middle [{*}$function $middle]
        if {$f_middle > 0} {
            set low $middle
            set f_low $f_middle
            if {$side == 1} {
                set f_high [expr {$f_high / 2.0}]
            }
            set side 1
        } elseif {$f_middle < 0} {
            set high $middle
            set f_high $f_middle
            if {$side == -1} {
                set f_low [expr {$f_low / 2.0}]
            }
            set side -1
        } else {
            break
        }
    }
    return [expr {$logarithmic ? exp($middle) : $middle}]
}

# PTAT core

# Core diode Vsg
proc bias::diode_gate {corner temp w l current} {
    variable gate_steps
    set function [list apply {{corner temp w l current vgs} {
        expr {$current - [bias::pmos $corner $temp $w $l $vgs $vgs 0]}
    }} $corner $temp $w $l $current]
    return [root $function 0.0 [expr {min(1.6, [dict get $corner vdd])}] $gate_steps]
}

# Loop balance against QB's current
proc bias::core_balance {corner temp point current} {
    dict with point {}
    set vdd [dict get $corner vdd]
    set vgs [diode_gate $corner $temp $w_unit $l_unit $current]
    set cell [expr {$current / $cells}]
    set base_b [expr {$cells * [base_current $corner $temp $cell]}]
    set vb [vbe $corner $temp $current]
    foreach pass {1 2} {
        set feed [pmos $corner $temp $w_unit $l_unit $vgs [expr {$vdd - $vb}] 0]
        set collector_qa [expr {$feed - $base_b - [base_current $corner $temp $current]}]
        set vb [vbe $corner $temp [expr {max($collector_qa, 1e-9)}]]
    }
    set resistance [expr {$rptat_segments * [rppd $corner $temp $rptat_width $l_rptat]}]
    set ve [expr {($current + $base_b) * $resistance}]
    return [list [expr {$vb - [vbe $corner $temp $cell] - $ve}] $vgs $vb $ve $feed]
}

proc bias::core {corner temp point} {
    variable core_steps
    variable memo
    set key [list core [dict get $corner name] $temp [dict get $point cells] [dict get $point w_unit] \
        [dict get $point l_unit] [dict get $point l_rptat]]
    if {[dict exists $memo $key]} {
        return [dict get $memo $key]
    }
    set function [list apply {{corner temp point current} {
        lindex [bias::core_balance $corner $temp $point $current] 0
    }} $corner $temp $point]
    # The search starts at 0.105 uA a QB cell, because the npn13G2 table starts at 0.1 uA.
    set current [root $function [expr {[dict get $point cells] * 0.105e-6}] 60e-6 $core_steps 1 1e-6]
    lassign [core_balance $corner $temp $point $current] balance vgs vb ve feed
    set result [dict create current_a $current feed_a $feed vgs_v $vgs \
        pg_v [expr {[dict get $corner vdd] - $vgs}] vb_v $vb ve_v $ve \
        vbc_v [expr {$vb - ([dict get $corner vdd] - $vgs)}]]
    dict set memo $key $result
    return $result
}

# Cascode level from QC
proc bias::cascode {corner temp point core} {
    variable divider_width
    variable divider_length
    dict with point {}
    set vdd [dict get $corner vdd]
    set vgs [dict get $core vgs_v]
    set top [rppd $corner $temp $divider_width [expr {(1.0 - $fraction) * $divider_length}]]
    set bottom [rppd $corner $temp $divider_width [expr {$fraction * $divider_length}]]
    set level [vbe $corner $temp [dict get $core current_a]]
    foreach pass {1 2 3} {
        set feed [pmos $corner $temp $w_unit $l_unit $vgs [expr {$vdd - $level}] 0]
        set collector [expr {$feed - $level / ($top + $bottom)}]
        set collector [expr {max($collector, 1e-7) / (1.0 + [base_current $corner $temp [expr {max($collector, 1e-7)}]] / max($collector, 1e-7))}]
        set level [vbe $corner $temp $collector]
    }
    return [dict create top_v $level vcasc_v [expr {$level * $bottom / ($top + $bottom)}] \
        feed_a $feed divider_a [expr {$level / ($top + $bottom)}]]
}

# Unit source and steering switch
proc bias::stack {corner temp point core vcasc v} {
    variable stack_steps
    variable steer_length
    variable memo
    dict with point {}
    set vdd [dict get $corner vdd]
    set vgs [dict get $core vgs_v]
    set key [list stack [dict get $corner name] $temp $w_unit $l_unit $w_steer [format %.6f $vgs] \
        [format %.6f $vcasc] [format %.6f $v]]
    if {[dict exists $memo $key]} {
        return [dict get $memo $key]
    }
    set function [list apply {{corner temp point vgs vcasc v vdd length x} {
        dict with point {}
        expr {[bias::pmos $corner $temp $w_unit $l_unit $vgs [expr {$vdd - $x}] 0]
            - [bias::pmos $corner $temp $w_steer $length [expr {$x - $vcasc}] [expr {$x - $v}] [expr {$vdd - $x}]]}
    }} $corner $temp $point $vgs $vcasc $v $vdd $steer_length]
    set x [root $function $v $vdd $stack_steps]
    set current [pmos $corner $temp $w_unit $l_unit $vgs [expr {$vdd - $x}] 0]
    set result [dict create x_v $x current_a $current \
        vdsat_unit_v [pmos $corner $temp $w_unit $l_unit $vgs [expr {$vdd - $x}] 0 vdsat_v] \
        vdsat_steer_v [pmos $corner $temp $w_steer $steer_length [expr {$x - $vcasc}] [expr {$x - $v}] [expr {$vdd - $x}] vdsat_v]]
    dict set memo $key $result
    return $result
}

# Q1 current, p units on
proc bias::q1_current {corner temp point core vcasc p units} {
    variable steer_length
    dict with point {}
    set vdd [dict get $corner vdd]
    set estimate [expr {$p * [dict get $core feed_a]}]
    set v [vbe $corner $temp [expr {$estimate / $q1}]]
    set on [stack $corner $temp $point $core $vcasc $v]
    set x [dict get $on x_v]
    set off [pmos $corner $temp $w_steer $steer_length [expr {$x - $vdd}] [expr {$x - $v}] [expr {$vdd - $x}]]
    set current [expr {$p * [dict get $on current_a] + ($units - $p) * $off}]
    return [dict create current_a $current vq1_v $v x_v $x off_a $off \
        vdsat_unit_v [dict get $on vdsat_unit_v] vdsat_steer_v [dict get $on vdsat_steer_v]]
}

# Everything predicted at one corner
proc bias::operating {spec corner point {every 1}} {
    variable fixed
    variable sink_devices
    variable memo
    dict with point {}
    set key [list operating [dict get $corner name] $cells $w_unit $l_unit $l_rptat $w_steer $fraction $q1 $every]
    if {[dict exists $memo $key]} {
        return [dict get $memo $key]
    }
    set temp [dict get $corner temp]
    set vdd [dict get $corner vdd]
    set inputs [dict get $spec inputs]
    set units [dict get $inputs units]
    set ratios [dict get $inputs ratios]

    set core [core $corner $temp $point]
    set cascode [cascode $corner $temp $point $core]
    set vcasc [dict get $cascode vcasc_v]
    set result [dict create core_a [dict get $core current_a] vb_v [dict get $core vb_v] \
        pg_v [dict get $core pg_v] vbc_v [dict get $core vbc_v] vcasc_v $vcasc]

    # Ratios to evaluate
    set used [list [lindex $ratios 0] [lindex $ratios end]]
    if {$every} {
        set used $ratios
    }
    foreach p $used {
        dict set currents $p [q1_current $corner $temp $point $core $vcasc $p $units]
    }
    set first [dict get $currents [lindex $ratios 0]]
    set unit [expr {[dict get $first current_a] / [lindex $ratios 0]}]
    dict set result iu_a $unit
    foreach p [lrange $used 1 end] {
        set ratio [expr {100.0 * ([dict get $currents $p current_a] / ($p * $unit) - 1.0)}]
        dict set result ratio_p${p}_pct $ratio
    }
    set last [dict get $currents [lindex $ratios end]]
    dict set result vq1_v [dict get $last vq1_v]
    dict set result x_v [dict get $last x_v]
    dict set result headroom_v [expr {$vdd - [dict get $last vq1_v]}]
    dict set result headroom_need_v [expr {[dict get $last vdsat_unit_v] + [dict get $last vdsat_steer_v]}]
    dict set result off_a [dict get $first off_a]

    # The start-up sink's series devices count as one 40 um device, scaled from the
    # 5 um table by the inverse of the length.
    lassign [dict get $fixed Mstart_sink] kind width length
    set sink [expr {[nmos $corner $temp $width 5.0 $vdd $vdd] * 5.0 / ($length * $sink_devices)}]
    set supply [expr {2.0 * [dict get $core feed_a] + $units * $unit + [dict get $cascode feed_a] + $sink}]
    dict set result sink_a $sink
    dict set result supply_a $supply
    dict set memo $key $result
    return $result
}

# Choosing the sizes

# PTAT length trim
proc bias::trim {spec point} {
    variable trim_steps
    variable rptat_lengths
    set typical [::checks::corner $spec [::checks::typical $spec ::bias::fail]]
    set target [dict get $spec inputs unit_current]
    set length [dict get $point l_rptat]
    for {set step 0} {$step < $trim_steps} {incr step} {
        dict set point l_rptat $length
        set current [dict get [operating $spec $typical $point] iu_a]
        set length [expr {$length * $current / $target}]
        lassign $rptat_lengths least greatest
        if {$length < $least || $length > $greatest} {
            return {}
        }
    }
    return [snap $length]
}

proc bias::snap {value {grid 0.01}} {
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc bias::area {point} {
    variable npn_area
    variable steer_length
    variable divider_width
    variable divider_length
    variable fixed
    dict with point {}
    set area [expr {9 * $w_unit * $l_unit + 12 * $w_steer * $steer_length \
        + (3 + $cells + 2 * $q1) * $npn_area \
        + $rptat_segments * $rptat_width * $l_rptat + $divider_width * $divider_length}]
    if {[dict exists $point bypass]} {
        lassign $::bias::bypass_finger width length
        set area [expr {$area + $bypass * $width * $length}]
    }
    dict for {name device} $fixed {
        lassign $device kind width length
        set area [expr {$area + $width * $length}]
    }
    return $area
}

# Checks as rows of {check corner temp value budget limit unit sense}, SI units except
# the ratio error in percent. A max row holds the value at or below the tighter of
# budget and limit, a min row at or above the greater.
proc bias::checks {spec point} {
    variable budgets
    set limits [dict get $spec limits]
    set inputs [dict get $spec inputs]
    set rows {}
    set ratio_rows {}
    foreach p [lrange [dict get $inputs ratios] 1 end] {
        if {[dict exists $limits ratio_p$p]} {
            lappend ratio_rows $p
        }
    }

    set held {}
    foreach p $ratio_rows {
        set corners [dict get $limits ratio_p$p corners]
        if {[llength $corners] == 0} {
            set corners [dict keys [dict get $spec corners]]
        }
        lappend held {*}$corners
    }

    dict for {name corner} [dict get $spec corners] {
        dict set corner name $name
        set temp [dict get $corner temp]
        set values [operating $spec $corner $point [expr {$name in $held}]]

        lappend rows [list headroom $name $temp [dict get $values headroom_v] \
            [expr {[dict get $values headroom_need_v] + [dict get $budgets headroom]}] \
            [dict get $values headroom_need_v] V min]
        lappend rows [list vbc $name $temp [dict get $values vbc_v] [dict get $budgets vbc] {} V max]

        set limit {}
        if {[dict exists $limits startup min]} {
            set limit [dict get $limits startup min]
        }
        lappend rows [list startup $name $temp [dict get $values iu_a] {} $limit A min]

        if {[dict exists $point bypass]} {
            lappend rows [list cascode_kick $name $temp [kick $point $corner $values [dict get $inputs units]] \
                [dict get $budgets cascode_kick] {} V max]
        }

        set supply [expr {[dict get $values supply_a] + [dict get $budgets sampler_supply]}]
        lappend rows [list supply_current $name $temp $supply {} [dict get $limits supply_current max] A max]

        foreach p $ratio_rows {
            set corners [dict get $limits ratio_p$p corners]
            if {[llength $corners] > 0 && $name ni $corners} {
                continue
            }
            set limit [expr {min(abs([dict get $limits ratio_p$p max]), abs([dict get $limits ratio_p$p min]))}]
            lappend rows [list ratio_p$p $name $temp [expr {abs([dict get $values ratio_p${p}_pct])}] \
                [dict get $budgets ratio_error] $limit % max]
        }
    }
    return $rows
}

# Cascode kick, every unit switching
proc bias::kick {point corner values units} {
    variable steer_length
    variable bypass_finger
    lassign $bypass_finger width length
    set swing [expr {[dict get $corner vdd] - [dict get $values vcasc_v]}]

    # The steering gates share their charge with Mbypass. Both are thin oxide, so the
    # oxide capacitance cancels and only the areas count.
    set steering [expr {$units * [dict get $point w_steer] * $steer_length}]
    return [expr {$swing * $steering / ($steering + [dict get $point bypass] * $width * $length)}]
}

# Bypass fingers for the kick
proc bias::bypass_fingers {spec point} {
    variable budgets
    variable steer_length
    variable bypass_finger
    variable bypass_group
    lassign $bypass_finger width length
    set units [dict get $spec inputs units]
    set steering [expr {$units * [dict get $point w_steer] * $steer_length}]
    set fingers 1
    dict for {name corner} [dict get $spec corners] {
        dict set corner name $name
        set values [operating $spec $corner $point 0]
        set swing [expr {[dict get $corner vdd] - [dict get $values vcasc_v]}]
        set area [expr {$steering * ($swing / [dict get $budgets cascode_kick] - 1.0)}]
        set fingers [expr {max($fingers, int(ceil($area / ($width * $length) - 1e-9)))}]
    }
    return [expr {$bypass_group * int(ceil($fingers / double($bypass_group)))}]
}

# Candidates, smallest area first
proc bias::candidates {spec} {
    variable arrays
    variable unit_shapes
    variable steer_total_widths
    variable fractions
    variable q1_cells
    variable rptat_segments
    variable rptat_width
    set points {}
    foreach cells $arrays {
        foreach shape $unit_shapes {
            lassign $shape w_unit l_unit
            set point [dict create cells $cells w_unit $w_unit l_unit $l_unit \
                rptat_segments $rptat_segments rptat_width $rptat_width l_rptat 20.0 \
                w_steer [lindex $steer_total_widths 0] fraction 0.5 q1 [lindex $q1_cells 0]]
            set length [trim $spec $point]
            if {$length eq ""} {
                continue
            }
            dict set point l_rptat $length
            foreach w_steer $steer_total_widths {
                foreach fraction $fractions {
                    foreach q1 $q1_cells {
                        dict set point w_steer $w_steer
                        dict set point fraction $fraction
                        dict set point q1 $q1
                        lappend points [list [area $point] $point]
                    }
                }
            }
        }
    }
    return [lmap entry [lsort -real -index 0 $points] {lindex $entry 1}]
}

proc bias::size {spec folder} {
    variable char
    variable memo
    set char $folder
    set memo {}
    if {![file isdirectory $folder]} {
        return -code error -errorcode [list TABLE $folder] "$folder: no such table folder"
    }

    # Each array and unit shape is trimmed with the first steering point, and the winner
    # again with its own, because the steering moves the unit current a little.
    set best {}
    set closest {}
    set points [candidates $spec]
    set total [llength $points]
    tell "bias cell: $total candidates, smallest first"
    set tried 0
    foreach point $points {
        incr tried
        if {$tried % 20 == 0} {
            tell "bias cell: $tried of $total candidates tried"
        }
        set rows [checks $spec $point]
        set worst [::checks::worst $rows]
        if {$closest eq "" || [lindex $worst 0] < [lindex $closest 1 0]} {
            set closest [list $point $worst]
        }
        if {[lindex $worst 0] > 1} {
            continue
        }
        set length [trim $spec $point]
        if {$length eq ""} {
            continue
        }
        dict set point l_rptat $length
        dict set point bypass [bypass_fingers $spec $point]
        set rows [checks $spec $point]
        if {[lindex [::checks::worst $rows] 0] <= 1} {
            set best [list $point $rows]
            break
        }
    }
    if {$closest eq ""} {
        fail "no PTAT resistor of [set ::bias::rptat_segments] rppd segments gives the unit current"
    }
    if {$best eq ""} {
        lassign $closest point worst
        lassign [lindex $worst 1] check name temp value budget limit unit sense
        fail "no bias size meets every limit; closest: [describe $point]; it misses $check with\
            [show $unit $value] ([::checks::where $spec $name $temp]) against [::checks::held_to $::bias::scales $unit $budget $limit $sense]"
    }
    lassign $best point rows
    return [dict create point $point sizes [sizes $point] checks $rows \
        predictions [predictions $spec $point] summary [summary $spec $point $rows] \
        report [report $spec $point $rows]]
}

# Report text

proc bias::show {unit value} {
    variable scales
    return [::checks::show $scales $unit $value]
}

proc bias::describe {point} {
    dict with point {}
    return "QB [set cells] cells, Rptat [set rptat_segments] x [::sizes::um $rptat_width] / [::sizes::um $l_rptat] um,\
        units [::sizes::um $w_unit] / [::sizes::um $l_unit] um, steering [::sizes::um $w_steer] / [::sizes::um $::bias::steer_length] um,\
        divider at [format %g $fraction] of Vbe, Q1 [set q1] cells[expr {[info exists bypass] ? ", bypass $bypass fingers" : ""}]"
}

# Sizes file entries
proc bias::sizes {point} {
    variable fixed
    variable finger
    variable steer_length
    variable steer_fingers
    variable divider_width
    variable divider_length
    dict with point {}
    set fingers [expr {max(1, int(ceil($w_unit / $finger - 1e-9)))}]
    set result {}
    foreach name {Mcore_a Mcore_b Mcasc Munit} {
        dict set result $name [list w [::sizes::um $w_unit] l [::sizes::um $l_unit] ng $fingers m 1]
    }
    foreach name {Msteer_q1 Msteer_dump} {
        dict set result $name [list w [::sizes::um $w_steer] l [::sizes::um $steer_length] ng $steer_fingers m 1]
    }
    dict for {name device} $fixed {
        lassign $device kind width length count
        dict set result $name [list w [::sizes::um $width] l [::sizes::um $length] ng $count m 1]
    }
    foreach {name count} [list QA 1 QB $cells QC 1 Q1 $q1 QD $q1] {
        dict set result $name [list nx 1 m $count]
    }
    for {set segment 1} {$segment <= $rptat_segments} {incr segment} {
        dict set result Rptat$segment [list w [::sizes::um $rptat_width] l [::sizes::um $l_rptat] m 1]
    }
    set bottom [snap [expr {$fraction * $divider_length}]]
    set top [snap [expr {$divider_length - $bottom}]]
    dict set result Rcasc_top [list w [::sizes::um $divider_width] l [::sizes::um $top] m 1]
    dict set result Rcasc_bottom [list w [::sizes::um $divider_width] l [::sizes::um $bottom] m 1]
    if {[info exists bypass]} {
        lassign $::bias::bypass_finger width length
        dict set result Mbypass [list w [::sizes::um [expr {$bypass * $width}]] l [::sizes::um $length] ng $bypass m 1]
    }
    return $result
}

# Predictions at every corner
proc bias::predictions {spec point} {
    set result {}
    dict for {name corner} [dict get $spec corners] {
        dict set corner name $name
        dict set result $name [operating $spec $corner $point]
    }
    return $result
}

proc bias::summary {spec point rows} {
    set sections {}
    set sizes [sizes $point]
    set table {}
    foreach {name role} {Munit {unit source, and the core mirror} Msteer_q1 {steering switch and cascode}} {
        set entry [dict get $sizes $name]
        lappend table [list $name "[dict get $entry w] / [dict get $entry l] um" $role]
    }
    dict with point {}
    lappend table [list QB "$cells cells" "around one QA cell"]
    lappend table [list Rptat "$rptat_segments x [::sizes::um $rptat_width] / [::sizes::um $l_rptat] um" "rppd, for the unit current at tt"]
    lappend table [list Q1 "$q1 cells" "and QD the same"]
    lappend table [list Rcasc_bottom "[format %g $fraction] of the divider" "cascode level over QC's Vbe"]
    if {[info exists bypass]} {
        set entry [dict get $sizes Mbypass]
        lappend table [list Mbypass "[dict get $entry w] / [dict get $entry l] um" "gate from vcasc to vdd, against the steering kick"]
    }
    lappend sections [list "Bias cell: chosen sizes" {instance size note} $table]

    set table [lmap row [::checks::worst_rows $rows] {::checks::check_row $spec $::bias::scales $row}]
    lappend sections [list "Bias cell: worst of each check" $::checks::columns $table]
    return $sections
}

proc bias::report {spec point rows} {
    set sections {}
    set table {}
    dict for {name entry} [sizes $point] {
        if {[dict exists $entry ng]} {
            set size "[dict get $entry w] / [dict get $entry l]"
        } elseif {[dict exists $entry nx]} {
            set size "Nx [dict get $entry nx]"
        } else {
            set size "[dict get $entry w] / [dict get $entry l]"
        }
        lappend table [list $name $size [dict get $entry m]]
    }
    lappend sections [list "Bias cell: sizes (um)" {instance {w / l, or Nx} {m (npn13G2: cells)}} $table]

    set table [lmap row $rows {::checks::check_row $spec $::bias::scales $row}]
    lappend sections [list "Bias cell: checks" $::checks::columns $table]

    set table {}
    set ratios [lrange [dict get $spec inputs ratios] 1 end]
    dict for {name values} [predictions $spec $point] {
        set line [list $name [format %.3f [expr {[dict get $values iu_a] * 1e6}]] \
            [format %.1f [expr {[dict get $values headroom_v] * 1e3}]] \
            [format %.1f [expr {[dict get $values headroom_need_v] * 1e3}]] \
            [format %.0f [expr {[dict get $values vbc_v] * 1e3}]] \
            [format %.0f [expr {[dict get $values vcasc_v] * 1e3}]]]
        foreach p $ratios {
            lappend line [format %.4f [dict get $values ratio_p${p}_pct]]
        }
        lappend line [format %.1f [expr {[dict get $values supply_a] * 1e6}]]
        lappend table $line
    }
    set columns [list corner {I_u (uA)} {headroom (mV)} {needed (mV)} {QB Vbc (mV)} {cascode (mV)}]
    foreach p $ratios {
        lappend columns "ratio p = $p (%)"
    }
    lappend columns {bias supply (uA)}
    lappend sections [list "Bias cell: predictions at each corner's temperature" $columns $table]
    return $sections
}

package provide bias 1.0
