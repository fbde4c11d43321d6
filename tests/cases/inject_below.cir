* stand-in: vout follows vin 30 uV lower, pullup_late is sample 1 ns earlier
.subckt sampler vin vout sample vdd vss
voffset vin vout 30u
egate gate step vin vss 1
vstep step vss pwl(0 -1 3.4991u -1 3.5001u 1 4.0002u 1 4.0012u -1)
vlate pullup_late vss pwl(0 0 3.499u 0 3.5u {vdd} 3.999u {vdd} 4u 0)
.ends
