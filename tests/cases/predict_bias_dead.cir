* stand-in: a core that never starts, so nothing reaches Q1
.subckt bias vbe s5 s4 s3 s2 s1 s0 qe vdd vss
rq1 vbe qe 10k
.ends
