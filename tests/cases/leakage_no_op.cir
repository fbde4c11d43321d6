* stand-in: vin tied to vss by a source, so no operating point exists
.subckt sampler vin vout sample vdd vss
vtie vin vss 0
.ends
