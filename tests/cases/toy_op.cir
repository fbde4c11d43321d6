* Operating point of the toy cell, instantiated by name from its netlist
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include toy.spice

X1 a b g 0 toy
Va a 0 0.6
Vg g 0 1.2
Rb b 0 10k

.control
op
print v(b)
.endc
.end
