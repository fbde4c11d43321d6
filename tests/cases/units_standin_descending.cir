* Stand-in bias cell for the units bench: unit k sends 6.5 - 0.1 k uA into qe while sel[k] is high
.subckt bias vbe sel5 sel4 sel3 sel2 sel1 sel0 qe vdd vss
rq1 vbe qe 10k
b0 vdd vbe i = v(sel0) > 0.6 ? 6.5u : 0
b1 vdd vbe i = v(sel1) > 0.6 ? 6.4u : 0
b2 vdd vbe i = v(sel2) > 0.6 ? 6.3u : 0
b3 vdd vbe i = v(sel3) > 0.6 ? 6.2u : 0
b4 vdd vbe i = v(sel4) > 0.6 ? 6.1u : 0
b5 vdd vbe i = v(sel5) > 0.6 ? 6.0u : 0
.ends
