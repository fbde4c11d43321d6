* stand-in: vout follows vin 50 uV higher, pullup_late is sample 3 ns later
.subckt sampler vin vout sample vdd vss
voffset vout vin 50u
egate gate step vin vss 1
vstep step vss pwl(0 -1 3.5015u -1 3.5025u 1 4.0005u 1 4.0015u -1)
vlate pullup_late vss pwl(0 0 3.503u 0 3.504u {vdd} 4.003u {vdd} 4.004u 0)
.ends
