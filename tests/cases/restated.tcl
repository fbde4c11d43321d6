# Same sizes as good.tcl, spelled differently
set sizes [dict create \
    C1 [dict create m 4 l 28 w 28.000] \
    M1 [dict create m 1 ng 1 l 0.130 w 0.20]]
