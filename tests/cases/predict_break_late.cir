* stand-in: as predict_standin.cir, but the circuit breaks down when sample rises for the second track at 3 us
.subckt sampler vin vout sample vdd vss
bswitch vin vout i = v(sample) * (v(vin) - v(vout)) / 6000
rleak vin vss 1g
binvert sample_n vss v = 1.2 - v(sample)
xdummy vout sample_n vout vss sg13_lv_nmos
chold vout vss 1p
bbreak vin vss i = time > 2u && v(sample) > 0.6 ? 1/0 : 0
.ends

.subckt sg13_lv_nmos d g s b
cgate g d 4f
.ends
