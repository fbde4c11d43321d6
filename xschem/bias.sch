v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PTAT bias: QA against the eight QB over the Rptat string sets pg, which six unit sources mirror.
Unit k flows into Q1 (vbe, emitter on qe) while sel[k] is high and into the dump QD otherwise,
and the steering gates swing between vdd and vcasc.} 0 -1160 0 0 0.4 0.4 {}
T {PTAT core} 0 -980 0 0 0.4 0.4 {}
T {start-up} 640 -980 0 0 0.4 0.4 {}
T {cascode bias} 2400 -580 0 0 0.4 0.4 {}
T {unit sources and steering pairs} 1440 -980 0 0 0.4 0.4 {}
T {drivers} 1440 -580 0 0 0.4 0.4 {}
T {Q1 and the dump} 2160 -980 0 0 0.4 0.4 {}
N 80 -910 80 -890 {lab=vdd}
N 80 -830 80 -810 {lab=vb}
N 20 -860 40 -860 {lab=pg}
N 80 -860 100 -860 {lab=vdd}
N 320 -910 320 -890 {lab=vdd}
N 320 -830 320 -810 {lab=pg}
N 260 -860 280 -860 {lab=pg}
N 320 -860 340 -860 {lab=vdd}
N 80 -750 80 -730 {lab=vb}
N 80 -670 80 -650 {lab=vss}
N 20 -700 40 -700 {lab=vb}
N 80 -700 100 -700 {lab=vss}
N 320 -750 320 -730 {lab=pg}
N 320 -670 320 -650 {lab=ve}
N 260 -700 280 -700 {lab=vb}
N 320 -700 340 -700 {lab=vss}
N 320 -610 320 -590 {lab=ve}
N 320 -530 320 -510 {lab=r1}
N 320 -490 320 -470 {lab=r1}
N 320 -410 320 -390 {lab=r2}
N 320 -370 320 -350 {lab=r2}
N 320 -290 320 -270 {lab=r3}
N 320 -250 320 -230 {lab=r3}
N 320 -170 320 -150 {lab=vss}
N 720 -910 720 -890 {lab=vdd}
N 720 -830 720 -810 {lab=start}
N 660 -860 680 -860 {lab=pg}
N 720 -860 740 -860 {lab=vdd}
N 720 -790 720 -770 {lab=start,sink[1:3]}
N 720 -710 720 -690 {lab=sink[1:3],vss}
N 660 -740 680 -740 {lab=vdd}
N 720 -740 740 -740 {lab=vss}
N 960 -910 960 -890 {lab=vdd}
N 960 -830 960 -810 {lab=start_n}
N 900 -860 920 -860 {lab=start}
N 960 -860 980 -860 {lab=vdd}
N 960 -790 960 -770 {lab=start_n}
N 960 -710 960 -690 {lab=vss}
N 900 -740 920 -740 {lab=start}
N 960 -740 980 -740 {lab=vss}
N 1200 -790 1200 -770 {lab=pg}
N 1200 -710 1200 -690 {lab=vss}
N 1140 -740 1160 -740 {lab=start_n}
N 1200 -740 1220 -740 {lab=vss}
N 2480 -510 2480 -490 {lab=vdd}
N 2480 -430 2480 -410 {lab=casc_top}
N 2420 -460 2440 -460 {lab=pg}
N 2480 -460 2500 -460 {lab=vdd}
N 2480 -370 2480 -350 {lab=casc_top}
N 2480 -290 2480 -270 {lab=vss}
N 2420 -320 2440 -320 {lab=casc_top}
N 2480 -320 2500 -320 {lab=vss}
N 2720 -510 2720 -490 {lab=casc_top}
N 2720 -430 2720 -410 {lab=vcasc}
N 2720 -390 2720 -370 {lab=vcasc}
N 2720 -310 2720 -290 {lab=vss}
N 1580 -910 1580 -890 {lab=vdd}
N 1580 -830 1580 -810 {lab=x[5:0]}
N 1520 -860 1540 -860 {lab=pg}
N 1580 -860 1600 -860 {lab=vdd}
N 1580 -770 1580 -750 {lab=x[5:0]}
N 1580 -690 1580 -670 {lab=vbe}
N 1520 -720 1540 -720 {lab=gate_q1[5:0]}
N 1580 -720 1600 -720 {lab=vdd}
N 1880 -770 1880 -750 {lab=x[5:0]}
N 1880 -690 1880 -670 {lab=dump}
N 1820 -720 1840 -720 {lab=gate_dump[5:0]}
N 1880 -720 1900 -720 {lab=vdd}
N 1580 -510 1580 -490 {lab=vdd}
N 1580 -430 1580 -410 {lab=sel_n[5:0]}
N 1520 -460 1540 -460 {lab=sel[5:0]}
N 1580 -460 1600 -460 {lab=vdd}
N 1580 -390 1580 -370 {lab=sel_n[5:0]}
N 1580 -310 1580 -290 {lab=vss}
N 1520 -340 1540 -340 {lab=sel[5:0]}
N 1580 -340 1600 -340 {lab=vss}
N 1880 -510 1880 -490 {lab=vdd}
N 1880 -430 1880 -410 {lab=gate_q1[5:0]}
N 1820 -460 1840 -460 {lab=sel[5:0]}
N 1880 -460 1900 -460 {lab=vdd}
N 1880 -390 1880 -370 {lab=gate_q1[5:0]}
N 1880 -310 1880 -290 {lab=vcasc}
N 1820 -340 1840 -340 {lab=sel[5:0]}
N 1880 -340 1900 -340 {lab=vss}
N 2180 -510 2180 -490 {lab=vdd}
N 2180 -430 2180 -410 {lab=gate_dump[5:0]}
N 2120 -460 2140 -460 {lab=sel_n[5:0]}
N 2180 -460 2200 -460 {lab=vdd}
N 2180 -390 2180 -370 {lab=gate_dump[5:0]}
N 2180 -310 2180 -290 {lab=vcasc}
N 2120 -340 2140 -340 {lab=sel_n[5:0]}
N 2180 -340 2200 -340 {lab=vss}
N 2180 -910 2180 -890 {lab=vbe}
N 2180 -830 2180 -810 {lab=qe}
N 2120 -860 2140 -860 {lab=vbe}
N 2180 -860 2200 -860 {lab=vss}
N 2420 -910 2420 -890 {lab=dump}
N 2420 -830 2420 -810 {lab=vss}
N 2360 -860 2380 -860 {lab=dump}
N 2420 -860 2440 -860 {lab=vss}
C {devices/lab_pin.sym} 80 -910 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 -810 0 0 {name=l2 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 20 -860 0 0 {name=l3 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 100 -860 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -860 0 0 {name=Mcore_a
l=2u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -910 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -810 0 0 {name=l6 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 260 -860 0 0 {name=l7 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 340 -860 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -860 0 0 {name=Mcore_b
l=2u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 80 -750 0 0 {name=l9 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 80 -650 0 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -700 0 0 {name=l11 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 100 -700 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 60 -700 0 0 {name=QA
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 320 -750 0 0 {name=l13 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 320 -650 0 0 {name=l14 sig_type=std_logic lab=ve}
C {devices/lab_pin.sym} 260 -700 0 0 {name=l15 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 340 -700 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 -700 0 0 {name=QB[1:8]
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 320 -610 0 0 {name=l17 sig_type=std_logic lab=ve}
C {devices/lab_pin.sym} 320 -510 0 0 {name=l18 sig_type=std_logic lab=r1}
C {sg13g2_pr/rppd.sym} 320 -560 0 0 {name=Rptat1
w=1u
l=8.57u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 320 -490 0 0 {name=l19 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 320 -390 0 0 {name=l20 sig_type=std_logic lab=r2}
C {sg13g2_pr/rppd.sym} 320 -440 0 0 {name=Rptat2
w=1u
l=8.57u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 320 -370 0 0 {name=l21 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l22 sig_type=std_logic lab=r3}
C {sg13g2_pr/rppd.sym} 320 -320 0 0 {name=Rptat3
w=1u
l=8.57u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 320 -250 0 0 {name=l23 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 320 -150 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 320 -200 0 0 {name=Rptat4
w=1u
l=8.57u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 720 -910 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 -810 0 0 {name=l26 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 660 -860 0 0 {name=l27 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 740 -860 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -860 0 0 {name=Mstart_copy
l=4u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -790 0 0 {name=l29 sig_type=std_logic lab=start,sink[1:3]}
C {devices/lab_pin.sym} 720 -690 0 0 {name=l30 sig_type=std_logic lab=sink[1:3],vss}
C {devices/lab_pin.sym} 660 -740 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 -740 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -740 0 0 {name=Mstart_sink[1:4]
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 960 -910 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 960 -810 0 0 {name=l34 sig_type=std_logic lab=start_n}
C {devices/lab_pin.sym} 900 -860 0 0 {name=l35 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 980 -860 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -860 0 0 {name=Mstart_inv_p
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 960 -790 0 0 {name=l37 sig_type=std_logic lab=start_n}
C {devices/lab_pin.sym} 960 -690 0 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 -740 0 0 {name=l39 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 980 -740 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -740 0 0 {name=Mstart_inv_n
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 -790 0 0 {name=l41 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1200 -690 0 0 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1140 -740 0 0 {name=l43 sig_type=std_logic lab=start_n}
C {devices/lab_pin.sym} 1220 -740 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -740 0 0 {name=Mstart_kick
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2480 -510 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2480 -410 0 0 {name=l46 sig_type=std_logic lab=casc_top}
C {devices/lab_pin.sym} 2420 -460 0 0 {name=l47 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 2500 -460 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 -460 0 0 {name=Mcasc
l=2u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2480 -370 0 0 {name=l49 sig_type=std_logic lab=casc_top}
C {devices/lab_pin.sym} 2480 -270 0 0 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 -320 0 0 {name=l51 sig_type=std_logic lab=casc_top}
C {devices/lab_pin.sym} 2500 -320 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2460 -320 0 0 {name=QC
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 2720 -510 0 0 {name=l53 sig_type=std_logic lab=casc_top}
C {devices/lab_pin.sym} 2720 -410 0 0 {name=l54 sig_type=std_logic lab=vcasc}
C {sg13g2_pr/rppd.sym} 2720 -460 0 0 {name=Rcasc_top
w=0.5u
l=350u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2720 -390 0 0 {name=l55 sig_type=std_logic lab=vcasc}
C {devices/lab_pin.sym} 2720 -290 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2720 -340 0 0 {name=Rcasc_bottom
w=0.5u
l=350u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1580 -910 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 -810 0 0 {name=l58 sig_type=std_logic lab=x[5:0]}
C {devices/lab_pin.sym} 1520 -860 0 0 {name=l59 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1600 -860 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -860 0 0 {name=Munit[5:0]
l=2u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 -770 0 0 {name=l61 sig_type=std_logic lab=x[5:0]}
C {devices/lab_pin.sym} 1580 -670 0 0 {name=l62 sig_type=std_logic lab=vbe}
C {devices/lab_pin.sym} 1520 -720 0 0 {name=l63 sig_type=std_logic lab=gate_q1[5:0]}
C {devices/lab_pin.sym} 1600 -720 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -720 0 0 {name=Msteer_q1[5:0]
l=0.5u
w=6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1880 -770 0 0 {name=l65 sig_type=std_logic lab=x[5:0]}
C {devices/lab_pin.sym} 1880 -670 0 0 {name=l66 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 1820 -720 0 0 {name=l67 sig_type=std_logic lab=gate_dump[5:0]}
C {devices/lab_pin.sym} 1900 -720 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 -720 0 0 {name=Msteer_dump[5:0]
l=0.5u
w=6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 -510 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 -410 0 0 {name=l70 sig_type=std_logic lab=sel_n[5:0]}
C {devices/lab_pin.sym} 1520 -460 0 0 {name=l71 sig_type=std_logic lab=sel[5:0]}
C {devices/lab_pin.sym} 1600 -460 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -460 0 0 {name=Msel_inv_p[5:0]
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 -390 0 0 {name=l73 sig_type=std_logic lab=sel_n[5:0]}
C {devices/lab_pin.sym} 1580 -290 0 0 {name=l74 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 -340 0 0 {name=l75 sig_type=std_logic lab=sel[5:0]}
C {devices/lab_pin.sym} 1600 -340 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -340 0 0 {name=Msel_inv_n[5:0]
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1880 -510 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1880 -410 0 0 {name=l78 sig_type=std_logic lab=gate_q1[5:0]}
C {devices/lab_pin.sym} 1820 -460 0 0 {name=l79 sig_type=std_logic lab=sel[5:0]}
C {devices/lab_pin.sym} 1900 -460 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 -460 0 0 {name=Mdrive_q1_p[5:0]
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1880 -390 0 0 {name=l81 sig_type=std_logic lab=gate_q1[5:0]}
C {devices/lab_pin.sym} 1880 -290 0 0 {name=l82 sig_type=std_logic lab=vcasc}
C {devices/lab_pin.sym} 1820 -340 0 0 {name=l83 sig_type=std_logic lab=sel[5:0]}
C {devices/lab_pin.sym} 1900 -340 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 -340 0 0 {name=Mdrive_q1_n[5:0]
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2180 -510 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2180 -410 0 0 {name=l86 sig_type=std_logic lab=gate_dump[5:0]}
C {devices/lab_pin.sym} 2120 -460 0 0 {name=l87 sig_type=std_logic lab=sel_n[5:0]}
C {devices/lab_pin.sym} 2200 -460 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 -460 0 0 {name=Mdrive_dump_p[5:0]
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2180 -390 0 0 {name=l89 sig_type=std_logic lab=gate_dump[5:0]}
C {devices/lab_pin.sym} 2180 -290 0 0 {name=l90 sig_type=std_logic lab=vcasc}
C {devices/lab_pin.sym} 2120 -340 0 0 {name=l91 sig_type=std_logic lab=sel_n[5:0]}
C {devices/lab_pin.sym} 2200 -340 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 -340 0 0 {name=Mdrive_dump_n[5:0]
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2180 -910 0 0 {name=l93 sig_type=std_logic lab=vbe}
C {devices/lab_pin.sym} 2180 -810 0 0 {name=l94 sig_type=std_logic lab=qe}
C {devices/lab_pin.sym} 2120 -860 0 0 {name=l95 sig_type=std_logic lab=vbe}
C {devices/lab_pin.sym} 2200 -860 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2160 -860 0 0 {name=Q1[1:4]
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 2420 -910 0 0 {name=l97 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 2420 -810 0 0 {name=l98 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2360 -860 0 0 {name=l99 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 2440 -860 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2400 -860 0 0 {name=QD[1:4]
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/iopin.sym} 2680 -860 0 0 {name=p1 lab=vbe}
C {devices/ipin.sym} 2680 -820 0 0 {name=p2 lab=sel[5:0]}
C {devices/iopin.sym} 2680 -780 0 0 {name=p3 lab=qe}
C {devices/iopin.sym} 2680 -740 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 2680 -700 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 -460 0 0 {name=Mbypass
l=10u
w=80u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2840 -460 0 0 {name=l101 sig_type=std_logic lab=vcasc}
C {devices/lab_pin.sym} 2880 -490 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2880 -460 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2880 -430 0 1 {name=l104 sig_type=std_logic lab=vdd}
