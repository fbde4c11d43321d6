* stand-in: rbreak reads the bench's rout and vin_level, so the circuit of the track run at vin 0.70 V does not parse and tran stores no plot
.subckt sampler vin vout sample vdd vss
rground vin vss 1g
chold vout vss 1p
rbreak vin vss {1/(rout > 1 && vin_level > 0.6 ? 0 : 1)}
.ends
