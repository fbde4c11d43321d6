* stand-in: vout follows vin 30 uV lower
.subckt sampler vin vout sample vdd vss
voffset vin vout 30u
.ends
