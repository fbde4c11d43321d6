* stand-in: 5 k switch closed by sample at 1.2 V, 1 G and in track 0.5 nS times sample from vin to vss, 10 fF through 10 k from the inverted sample to vout (12 fC, the switch charge), and a dummy of 4 fF from the inverted sample to vout (4.8 fC more, 16.8 fC net)
.subckt sampler vin vout sample vdd vss
bswitch vin vout i = v(sample) * (v(vin) - v(vout)) / 6000
rleak vin vss 1g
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
