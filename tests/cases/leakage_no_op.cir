* stand-in: vin tied to vout by a source, so no operating point exists
.subckt sampler vin vout sample vdd vss
vtie vin vout 0
.ends
