# Drawing helpers over the sg13g2 Magic generators (coordinates in um)

namespace eval draw {
    variable cells [dict create]
}

# generated cells, one per parameter set
# gencell_makecell skips the generator's check, so we run it here. The check
# clamps a size into the generator's range, and we stop on that rather than
# find it later as an LVS mismatch.
proc draw::cell {type params} {
    variable cells
    set key [list $type $params]
    if {![dict exists $cells $key]} {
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

# instance with its origin at (x, y), orient as in getcell (0, 90, h, v, 180)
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

# point label of an instance (D, S, G) in top-cell um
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

# square centred on (x, y)
proc draw::square {layer x y side} {
    set h [expr {$side / 2.0}]
    draw::rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Manhattan path through {x1 y1 x2 y2 ...}, ends extended by half the width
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

# via from metal$level to the metal above
proc draw::via {level x y {pad 0.3}} {
    set upper [expr {$level + 1}]
    draw::square metal$level $x $y $pad
    draw::square metal$upper $x $y $pad
    draw::square via$level $x $y 0.2
}

# via stack from metal$bottom to metal$top
# Inner pads are 0.4 um square, which meets the 0.144 um2 minimum area of
# Metal2 to Metal5 with nothing else drawn on them. A TopVia1 takes 0.62 um
# of Metal5 and 1.64 um of TopMetal1.
proc draw::stack {x y bottom top} {
    for {set level $bottom} {$level < $top} {incr level} {
        if {$level == 5} {
            draw::square metal5 $x $y 0.62
            draw::square metal6 $x $y 1.64
            draw::square via5 $x $y 0.62
            continue
        }
        set lower [expr {$level == $bottom ? 0.3 : 0.4}]
        set upper [expr {$level + 1 == $top ? 0.3 : 0.4}]
        draw::square metal$level $x $y $lower
        draw::square metal[expr {$level + 1}] $x $y $upper
        draw::square via$level $x $y 0.2
    }
}

# substrate or well tie over the box of its contacts
# We paint psd/nsd and never Magic's ptap/ntap types, because those write
# SubCut or nBuLay (32/0) under the tie.
proc draw::tap {kind x1 y1 x2 y2} {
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

# port label on top-cell metal
# Magic looks commands up by the word typed, so inside a namespace they must be
# called as magic::label and magic::port (::label fails without a message).
proc draw::label {name layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    magic::label $name c $layer
    select area label
    magic::port make
    select clear
}
