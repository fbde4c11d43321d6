# Stop for test files that need the ihp-sg13g2 kit

# One line and exit 1 when PDK_ROOT holds no kit. tests/all.tcl counts a file
# that stops before its summary as a failure.
proc needs_kit {} {
    set name [file tail $::argv0]
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        puts "$name: PDK_ROOT is not set, and these tests need the ihp-sg13g2 kit under it"
        exit 1
    }
    set tech [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech]
    foreach file {magic/ihp-sg13g2.magicrc xschem/xschemrc ngspice/models/cornerMOSlv.lib} {
        if {![file isfile [file join $tech $file]]} {
            puts "$name: PDK_ROOT ($::env(PDK_ROOT)) holds no ihp-sg13g2 kit, and these tests need it"
            exit 1
        }
    }
}
