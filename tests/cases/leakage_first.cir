* stand-in: largest magnitude at the first point, every current negative
.subckt sampler vin vout sample vdd vss
vtwo two vss 2
rtwo vin two 1g
gout vin vss vout vss 1n
gtrack vin vss sample vss 0.5n
chold vout vss 1p
.ends
