# Project xschemrc: the kit's own set-up plus our symbols

# The kit's rc follows $PDK, which this machine sets to another kit, so we pin it here.
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
  error "PDK_ROOT is not set"
}
set env(PDK) ihp-sg13g2
set kit_xschemrc $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc
if {![file readable $kit_xschemrc]} {
  error "no xschemrc of $env(PDK) under $env(PDK_ROOT)"
}
source $kit_xschemrc

append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
set netlist_dir [file normalize [file dirname [info script]]/../build/xschem]
