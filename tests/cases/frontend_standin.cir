* stand-in: unit k gives 6.00 + 0.01 k uA into qe while sel[k] is high, and every unit selected past the first takes 0.1 % off the sum, so DEM gives -0.1 (p - 1) % and iu_ua = 6.00
.subckt frontend vout sample sel5 sel4 sel3 sel2 sel1 sel0 qe vdd vss
bunits vdd qe i = (6.00u*v(sel0) + 6.01u*v(sel1) + 6.02u*v(sel2) + 6.03u*v(sel3) + 6.04u*v(sel4) + 6.05u*v(sel5)) / max(v(vdd), 0.1) * (1 - 1m*((v(sel0) + v(sel1) + v(sel2) + v(sel3) + v(sel4) + v(sel5)) / max(v(vdd), 0.1) - 1))
rvout vout vss 1g
rsample sample vss 1g
.ends
