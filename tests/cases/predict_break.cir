* stand-in: the circuit breaks down as soon as sample rises
.subckt sampler vin vout sample vdd vss
rleak vin vss 1g
chold vout vss 1p
bbreak vin vss i = v(sample) > 0.6 ? 1/0 : 0
.ends
