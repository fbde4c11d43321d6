* stand-in: largest magnitude at the last point
.subckt sampler vin vout sample vdd vss
rground vin vss 1g
gout vin vss vout vss 1n
gtrack vin vss sample vss 0.5n
chold vout vss 1p
.ends
