* stand-in: 1.5 nA into a middle node joined to vin and to vout by 1 k
.subckt sampler vin vout sample vdd vss
rin vin middle 1k
rout middle vout 1k
iinject vdd middle 1.5n
chold vout vss 1p
.ends
