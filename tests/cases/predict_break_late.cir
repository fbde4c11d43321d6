* stand-in: as predict_standin.cir, but the circuit breaks down when sample rises for the second track at 3 us
.subckt sampler vin vout sample vdd vss
bswitch vin vout i = v(sample) * (v(vin) - v(vout)) / 6000
rleak vin vss 1g
chold vout vss 1p
bbreak vin vss i = time > 2u && v(sample) > 0.6 ? 1/0 : 0
.ends
