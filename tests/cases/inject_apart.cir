* stand-in: vout 0.2 V above vin, gate edges of 1 V/ns, pullup_late is sample 3 ns later
.subckt sampler vin vout sample vdd vss
voffset vout vin 0.2
egate gate step vin vss 1
vstep step vss pwl(0 -0.5 3.5015u -0.5 3.5025u 0.5 4.0005u 0.5 4.0015u -0.5)
vlate pullup_late vss pwl(0 0 3.503u 0 3.504u {vdd} 4.003u {vdd} 4.004u 0)
.ends
