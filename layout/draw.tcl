# Magic drawing helpers, in um

namespace eval draw {
    variable cells [dict create]
}

# Sizes for every drawn instance
proc draw::sizes {root cell kinds} {
    lappend ::auto_path [file join $root lib]
    package require sizes
    set sizes [sizes::read [file join $root sizes $cell.tcl] $kinds]
    foreach inst [dict keys $kinds] {
        if {![dict exists $sizes $inst]} {
            error "sizes/$cell.tcl has no entry for $inst"
        }
    }
    return $sizes
}

# Generated cell per parameter set
proc draw::cell {type params} {
    variable cells
    set key [list $type $params]
    if {![dict exists $cells $key]} {
        # gencell_makecell skips the generator's check, so we run it here. The check
        # clamps a size into the generator's range, and we stop on that rather than
        # find it later as an LVS mismatch.
        set full [dict merge [sg13g2::${type}_defaults] $params]
        set full [sg13g2::${type}_check $full]
        foreach name {w l nf nx ny} {
            if {[dict exists $params $name]
                    && abs([dict get $full $name] - [dict get $params $name]) > 1e-6} {
                error "$type $name [dict get $params $name] is out of the generator's range\
                       (it would draw [dict get $full $name])"
            }
        }
        dict set cells $key [magic::gencell_makecell sg13g2::$type {*}$full]
    }
    return [dict get $cells $key]
}

# Instance at (x, y)
proc draw::place {inst type params x y {orient 0}} {
    if {[catch {draw::cell $type $params} name]} {
        error "$inst: $name"
    }
    getcell $name $orient child 0 0 parent ${x}um ${y}um
    identify $inst
    select clear
}

proc draw::shift {inst dx dy} {
    select cell $inst
    if {$dx > 0} {move e ${dx}um} elseif {$dx < 0} {move w [expr {-$dx}]um}
    if {$dy > 0} {move n ${dy}um} elseif {$dy < 0} {move s [expr {-$dy}]um}
    select clear
}

# Pin position in top-cell um
proc draw::pin {inst pin} {
    findlabel $inst/$pin
    return [lrange [box values] 0 1]
}

proc draw::bbox {inst} {
    select cell $inst
    set values [box values]
    select clear
    return $values
}

# 5 nm grid
proc draw::snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc draw::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# Square centred on (x, y)
proc draw::square {layer x y side} {
    set h [expr {$side / 2.0}]
    draw::rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Manhattan path, square ends
proc draw::path {layer points {width 0.2}} {
    set h [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} break
        if {$x1 != $x2 && $y1 != $y2} {
            error "path segment ($x1 $y1) to ($x2 $y2) on $layer is not Manhattan"
        }
        draw::rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
            [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
    }
}

# Via up from metal$level
proc draw::via {level x y {pad 0.3}} {
    set upper [expr {$level + 1}]
    draw::square metal$level $x $y $pad
    draw::square metal$upper $x $y $pad
    draw::square via$level $x $y 0.2
}

# Via stack, metal$bottom to metal$top
proc draw::stack {x y bottom top} {
    for {set level $bottom} {$level < $top} {incr level} {
        # A TopVia1 takes 0.62 um of Metal5 and 1.64 um of TopMetal1.
        if {$level == 5} {
            draw::square metal5 $x $y 0.62
            draw::square metal6 $x $y 1.64
            draw::square via5 $x $y 0.62
            continue
        }

        # Inner pads are 0.4 um square, which meets the 0.144 um2 minimum area of
        # Metal2 to Metal5 with nothing else drawn on them.
        set lower [expr {$level == $bottom ? 0.3 : 0.4}]
        set upper [expr {$level + 1 == $top ? 0.3 : 0.4}]
        draw::square metal$level $x $y $lower
        draw::square metal[expr {$level + 1}] $x $y $upper
        draw::square via$level $x $y 0.2
    }
}

# Substrate or well tie
proc draw::tap {kind x1 y1 x2 y2} {
    # We paint psd/nsd and never Magic's ptap/ntap types, because those write
    # SubCut or nBuLay (32/0) under the tie.
    switch $kind {
        sub    {set contact psc;   set diff psd}
        well   {set contact nsc;   set diff nsd}
        hvsub  {set contact hvpsc; set diff hvpsd}
        hvwell {set contact hvnsc; set diff hvnsd}
        default {error "unknown tap kind $kind"}
    }
    draw::rect metal1 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    draw::rect $diff [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    draw::rect $contact $x1 $y1 $x2 $y2
}

# Port label on top-cell metal
proc draw::label {name layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um

    # Magic looks commands up by the word typed, so inside a namespace they must be
    # called as magic::label and magic::port (::label fails without a message).
    magic::label $name c $layer
    select area label
    magic::port make
    select clear
}

# Transistor, diffusion edge at y
proc draw::transistor {inst type params x edge y orient} {
    draw::place $inst $type $params $x 0 $orient
    set half [expr {[dict get $params w] / 2.0}]
    lassign [draw::pin $inst D] -> pin_y

    # Rows are aligned on the edge that faces the channel, so the gate contacts
    # line up and a wider device grows towards its rail.
    if {$edge eq "top"} {
        set target [expr {$y - $half}]
    } else {
        set target [expr {$y + $half}]
    }
    draw::shift $inst 0 [draw::snap [expr {$target - $pin_y}]]
}

# Contact to a side Via1
proc draw::side_via {inst pin x} {
    lassign [draw::pin $inst $pin] px py
    draw::path metal1 [list $px $py $x $py]
    draw::via 1 $x $py
    return [list $x $py]
}

# Contact to a rail
proc draw::to_rail {inst pin y} {
    lassign [draw::pin $inst $pin] px py
    draw::path metal1 [list $px $py $px $y]
}

# Wire end at a gate
proc draw::gate_end {y towards} {
    # A 0.2 um wire ends 0.02 um short of the contact's centre, because the
    # contact's Metal1 is only 0.16 um tall and the diffusion contacts sit
    # 0.18 um beyond it.
    if {$towards > $y} {
        return [expr {$y + 0.02}]
    }
    return [expr {$y - 0.02}]
}

# Gate to a track
proc draw::gate_to_track {inst track} {
    lassign [draw::pin $inst G] x y
    draw::path metal1 [list $x [gate_end $y $track] $x $track]
    draw::stack $x $track 1 3
    return $x
}

# Gate pair to a track
proc draw::gate_column {p n track} {
    lassign [draw::pin $p G] x1 y1
    lassign [draw::pin $n G] x2 y2
    draw::path metal1 [list $x1 [gate_end $y1 $y2] $x1 [gate_end $y2 $y1]]
    draw::stack $x1 $track 1 3
    return $x1
}

# Via1 to a track
proc draw::to_track {point track} {
    lassign $point x y
    draw::path metal2 [list $x $y $x $track]
    draw::via 2 $x $track
    return $x
}

# Drain pair to a track
proc draw::drain_column {p n x track} {
    lassign [side_via $p D $x] -> y1
    lassign [side_via $n D $x] -> y2
    draw::path metal2 [list $x $y1 $x $y2]
    draw::via 2 $x $track
    return $x
}

# Metal3 track
proc draw::track {y x1 x2} {
    draw::path metal3 [list $x1 $y $x2 $y]
}

# Size and Magic DRC count
proc draw::size_line {} {
    select top cell
    lassign [box values] x1 y1 x2 y2
    drc check
    drc catchup
    set width [expr {$x2 - $x1}]
    set height [expr {$y2 - $y1}]
    return "[format %.2f $width] x [format %.2f $height] um, [format %.0f [expr {$width * $height}]] um2,\
        [drc list count total] Magic DRC errors"
}

# GDS with fixed dates
proc draw::write_gds {path} {
    # Magic takes the library's creation date from gds datestamp, but stamps every
    # record's modification date from the clock in local time. We pin TZ and copy
    # the creation date over all the others, so the same sources give the same bytes.
    set ::env(TZ) UTC
    gds datestamp 0
    gds write $path
    if {![file exists $path]} {
        error "Magic wrote no $path"
    }
    fix_dates $path
}

# Library date over every record
proc draw::fix_dates {path} {
    set channel [open $path rb]
    try {
        set data [read $channel]
    } finally {
        close $channel
    }

    set length [string length $data]
    set offset 0
    set stamp {}
    set ended 0
    while {$offset < $length} {
        if {[binary scan $data @${offset}Sucu size type] != 2 || $size < 4 || $offset + $size > $length} {
            error "$path: GDS record at byte $offset is cut short or garbled"
        }
        if {$type == 1 || $type == 5} {
            if {$size != 28} {
                error "$path: GDS date record at byte $offset is $size bytes long, not 28"
            }
            if {$stamp eq ""} {
                if {$type != 1} {
                    error "$path: GDS cell record at byte $offset comes before the library record"
                }
                set stamp [string range $data $offset+4 $offset+15]
            }
            set data [string replace $data $offset+4 $offset+27 $stamp$stamp]
        }
        incr offset $size
        if {$type == 4} {
            set ended 1
            break
        }
    }
    if {$stamp eq ""} {
        error "$path: no GDS library record"
    }
    if {!$ended} {
        error "$path: GDS file ends without its end-of-library record"
    }

    set channel [open $path wb]
    try {
        puts -nonewline $channel $data
    } finally {
        close $channel
    }
}
