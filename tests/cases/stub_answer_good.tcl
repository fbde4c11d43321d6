# Stub answer for the toy cell: new sizes, check rows, a prediction line a corner of
# the specification and a report whose cells need escaping in reStructuredText
set answer [dict create sizes {
    M1 {w 0.3  l 0.13 ng 2 m 1}
    C1 {w 20.0 l 20.0 m 2}
}]
set predictions {}
dict for {corner settings} [dict get $specification corners] {
    dict set predictions $corner [list vdd_v [dict get $settings vdd] ron_ohm 6012.3 injection_c -4.2e-17]
}
dict set answer predictions $predictions
dict set answer checks {
    {settling ss_hot 125 20e-6 30e-6 50e-6 V}
    {leakage ff_hot 125 0.3e-9 0.5e-9 2e-9 A}
    {leakage tt 125 0.1e-9 0.5e-9 2e-9 A}
}
dict set answer summary [list \
    [list "Chosen sizes" {instance size} {{M1 {0.3 / 0.13 um}} {C1 {2 x 20.0 um square}}}] \
    [list "Worst of each check" {check {held to}} {{settling {budget 30 uV (limit 50 uV)}}}]]
dict set answer report [list \
    [list "Switch" {device w_um l_um} {{Mswitch_in 0.9 0.13} {Mswitch_out 0.3 0.13}}] \
    [list "Rows at tt" {row figure note} [list \
        [list track_leakage -4.2e-17 "-"] \
        [list tables [file tail $char] "1. from *char*"] \
        [list ron_ohm 6012.3 ""]]]]
