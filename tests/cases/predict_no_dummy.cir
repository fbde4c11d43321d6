* stand-in: as predict_standin.cir without the dummy
.subckt sampler vin vout sample vdd vss
bswitch vin vout i = v(sample) * (v(vin) - v(vout)) / 6000
rleak vin vss 1g
gtrack vin vss sample vss 0.5n
binvert sample_n vss v = 1.2 - v(sample)
ckick sample_n kick 10f
rkick kick vout 10k
chold vout vss 1p
.ends
