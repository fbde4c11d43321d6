* stand-in: vout follows vin, no gate net
.subckt sampler vin vout sample vdd vss
vcopy vout vin 0
vlate pullup_late vss pwl(0 0 3.503u 0 3.504u {vdd} 4.003u {vdd} 4.004u 0)
.ends
