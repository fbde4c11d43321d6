* stand-in: each selected unit gives 6 uA and unit 5 gives twice that, so a swapped steering order shows, and n units together lose 0.01 % for each unit past the first (30 uA less 0.04 % at p = 5); Q1 is 10 k from vbe to qe
.subckt bias vbe s5 s4 s3 s2 s1 s0 qe vdd vss
bunits vdd vbe i = 6u * (v(s0) + v(s1) + v(s2) + v(s3) + v(s4) + 2 * v(s5)) / v(vdd) * (1 - 1e-4 * ((v(s0) + v(s1) + v(s2) + v(s3) + v(s4) + 2 * v(s5)) / v(vdd) - 1))
rq1 vbe qe 10k
.ends
