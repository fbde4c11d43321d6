* stand-in: vout follows vin, no pullup_late net
.subckt sampler vin vout sample vdd vss
vcopy vout vin 0
egate gate step vin vss 1
vstep step vss pwl(0 -1 3.5015u -1 3.5025u 1 4.0005u 1 4.0015u -1)
.ends
