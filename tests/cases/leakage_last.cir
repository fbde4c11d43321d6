* stand-in: largest magnitude at the last point
.subckt sampler vin vout sample vdd vss
rground vin vss 1g
gout vin vss vout vss 1n
.ends
