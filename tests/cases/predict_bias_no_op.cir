* stand-in: two sources that disagree across Q1, so no operating point exists
.subckt bias vbe s5 s4 s3 s2 s1 s0 qe vdd vss
vfirst vbe qe 0.7
vsecond vbe qe 0.6
.ends
