* stand-in: vout follows vin 50 uV higher
.subckt sampler vin vout sample vdd vss
voffset vout vin 50u
.ends
