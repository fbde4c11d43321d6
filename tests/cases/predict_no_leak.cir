* stand-in: as predict_standin.cir without the 1 G from vin, so no current leaves vin in hold
.subckt sampler vin vout sample vdd vss
bswitch vin vout i = v(sample) * (v(vin) - v(vout)) / 6000
gtrack vin vss sample vss 0.5n
binvert sample_n vss v = 1.2 - v(sample)
ckick sample_n kick 10f
rkick kick vout 10k
xdummy vout sample_n vout vss sg13_lv_nmos
chold vout vss 1p
.ends

.subckt sg13_lv_nmos d g s b
cgate g d 4f
.ends
