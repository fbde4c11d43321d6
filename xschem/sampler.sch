v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bootstrapped sampler: the series switch Mswitch_in and Mswitch_out tracks vin while sample is high, Cboost lifts its gate to vin + vdd;
in hold Mpullup and Mpullup_late hold the middle node at vdd.} 60 -840 0 0 0.4 0.4 {}
N 100 -570 100 -550 {lab=sample_n}
N 100 -650 100 -630 {lab=vdd}
N 40 -600 60 -600 {lab=sample}
N 100 -600 120 -600 {lab=vdd}
N 100 -530 100 -510 {lab=sample_n}
N 100 -450 100 -430 {lab=vss}
N 40 -480 60 -480 {lab=sample}
N 100 -480 120 -480 {lab=vss}
N 100 -290 100 -270 {lab=delay1}
N 100 -370 100 -350 {lab=vdd}
N 40 -320 60 -320 {lab=sample}
N 100 -320 120 -320 {lab=vdd}
N 100 -250 100 -230 {lab=delay1}
N 100 -170 100 -150 {lab=vss}
N 40 -200 60 -200 {lab=sample}
N 100 -200 120 -200 {lab=vss}
N 280 -290 280 -270 {lab=sample_late}
N 280 -370 280 -350 {lab=vdd}
N 220 -320 240 -320 {lab=delay1}
N 280 -320 300 -320 {lab=vdd}
N 280 -250 280 -230 {lab=sample_late}
N 280 -170 280 -150 {lab=vss}
N 220 -200 240 -200 {lab=delay1}
N 280 -200 300 -200 {lab=vss}
N 100 -10 100 10 {lab=delay3}
N 100 -90 100 -70 {lab=vdd}
N 40 -40 60 -40 {lab=sample_late}
N 100 -40 120 -40 {lab=vdd}
N 100 30 100 50 {lab=delay3}
N 100 110 100 130 {lab=vss}
N 40 80 60 80 {lab=sample_late}
N 100 80 120 80 {lab=vss}
N 280 -10 280 10 {lab=pullup_late}
N 280 -90 280 -70 {lab=vdd}
N 220 -40 240 -40 {lab=delay3}
N 280 -40 300 -40 {lab=vdd}
N 280 30 280 50 {lab=pullup_late}
N 280 110 280 130 {lab=vss}
N 220 80 240 80 {lab=delay3}
N 280 80 300 80 {lab=vss}
N 460 -610 460 -590 {lab=nor_mid}
N 460 -690 460 -670 {lab=vdd}
N 400 -640 420 -640 {lab=sample}
N 460 -640 480 -640 {lab=vdd}
N 460 -490 460 -470 {lab=bottom_off}
N 460 -570 460 -550 {lab=nor_mid}
N 400 -520 420 -520 {lab=sample_late}
N 460 -520 480 -520 {lab=vdd}
N 460 -430 460 -410 {lab=bottom_off}
N 460 -350 460 -330 {lab=vss}
N 400 -380 420 -380 {lab=sample}
N 460 -380 480 -380 {lab=vss}
N 460 -310 460 -290 {lab=bottom_off}
N 460 -230 460 -210 {lab=vss}
N 400 -260 420 -260 {lab=sample_late}
N 460 -260 480 -260 {lab=vss}
N 720 -610 720 -590 {lab=vdd}
N 720 -690 720 -670 {lab=boost_top}
N 660 -640 680 -640 {lab=gate}
N 720 -640 740 -640 {lab=boost_top}
N 720 -470 720 -450 {lab=gate}
N 720 -550 720 -530 {lab=boost_top}
N 660 -500 680 -500 {lab=sample_n}
N 720 -500 740 -500 {lab=boost_top}
N 720 -410 720 -390 {lab=gate}
N 720 -330 720 -310 {lab=vss}
N 660 -360 680 -360 {lab=sample_n}
N 720 -360 740 -360 {lab=vss}
N 920 -410 920 -390 {lab=boost_bottom}
N 920 -330 920 -310 {lab=vin}
N 860 -360 880 -360 {lab=gate}
N 920 -360 940 -360 {lab=vss}
N 920 -270 920 -250 {lab=boost_bottom}
N 920 -190 920 -170 {lab=vss}
N 860 -220 880 -220 {lab=bottom_off}
N 920 -220 940 -220 {lab=vss}
N 1140 -550 1140 -530 {lab=middle}
N 1140 -470 1140 -450 {lab=vin}
N 1080 -500 1100 -500 {lab=gate}
N 1140 -500 1160 -500 {lab=vss}
N 1140 -690 1140 -670 {lab=vout}
N 1140 -610 1140 -590 {lab=middle}
N 1080 -640 1100 -640 {lab=gate}
N 1140 -640 1160 -640 {lab=vss}
N 1140 -410 1140 -390 {lab=vout}
N 1140 -330 1140 -310 {lab=vout}
N 1080 -360 1100 -360 {lab=sample_n}
N 1140 -360 1160 -360 {lab=vss}
N 1140 -170 1140 -150 {lab=pullup_stack}
N 1140 -250 1140 -230 {lab=vdd}
N 1080 -200 1100 -200 {lab=sample}
N 1140 -200 1160 -200 {lab=vdd}
N 1140 -30 1140 -10 {lab=middle}
N 1140 -110 1140 -90 {lab=pullup_stack}
N 1080 -60 1100 -60 {lab=pullup_late}
N 1140 -60 1160 -60 {lab=vdd}
N 900 -610 900 -590 {lab=boost_top}
N 900 -530 900 -510 {lab=boost_bottom}
N 1320 -550 1320 -530 {lab=vout}
N 1320 -470 1320 -450 {lab=vss}
N 1320 -350 1320 -330 {lab=vin}
N 1320 -270 1320 -250 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -600 0 0 {name=Mclock_p
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -480 0 0 {name=Mclock_n
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -320 0 0 {name=Mdelay1_p
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -200 0 0 {name=Mdelay1_n
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -320 0 0 {name=Mdelay2_p
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -200 0 0 {name=Mdelay2_n
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -40 0 0 {name=Mdelay3_p
l=2u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 80 0 0 {name=Mdelay3_n
l=2u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -40 0 0 {name=Mdelay4_p
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 80 0 0 {name=Mdelay4_n
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -640 0 0 {name=Mnor_pa
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -520 0 0 {name=Mnor_pb
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -380 0 0 {name=Mnor_na
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -260 0 0 {name=Mnor_nb
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -640 0 0 {name=Mcharge
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -500 0 0 {name=Mpass
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -360 0 0 {name=Mgate_off
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -360 0 0 {name=Mbottom_in
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -220 0 0 {name=Mbottom_off
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -500 0 0 {name=Mswitch_in
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -640 0 0 {name=Mswitch_out
l=0.13u
w=0.25u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 -200 0 0 {name=Mpullup
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 -60 0 0 {name=Mpullup_late
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -360 0 0 {name=Mdummy
l=0.13u
w=0.33u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 900 -560 0 0 {name=Cboost
model=cap_cmim
w=18.8u
l=18.8u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1320 -500 0 0 {name=Chold
model=cap_cmim
w=26.35u
l=26.35u
m=4
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1320 -300 0 0 {name=Cin
model=cap_cmim
w=18.8u
l=18.8u
m=1
spiceprefix=X
}
C {devices/iopin.sym} 1500 -700 0 0 {name=p1 lab=vin}
C {devices/opin.sym} 1500 -660 0 0 {name=p2 lab=vout}
C {devices/ipin.sym} 1500 -620 0 0 {name=p3 lab=sample}
C {devices/iopin.sym} 1500 -580 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 1500 -540 0 0 {name=p5 lab=vss}
C {devices/lab_pin.sym} 100 -550 0 0 {name=l1 sig_type=std_logic lab=sample_n}
C {devices/lab_pin.sym} 100 -650 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 40 -600 0 0 {name=l3 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 120 -600 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 -530 0 0 {name=l5 sig_type=std_logic lab=sample_n}
C {devices/lab_pin.sym} 100 -430 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 40 -480 0 0 {name=l7 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 120 -480 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 100 -270 0 0 {name=l9 sig_type=std_logic lab=delay1}
C {devices/lab_pin.sym} 100 -370 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 40 -320 0 0 {name=l11 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 120 -320 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 -250 0 0 {name=l13 sig_type=std_logic lab=delay1}
C {devices/lab_pin.sym} 100 -150 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 40 -200 0 0 {name=l15 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 120 -200 0 1 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 -270 0 0 {name=l17 sig_type=std_logic lab=sample_late}
C {devices/lab_pin.sym} 280 -370 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -320 0 0 {name=l19 sig_type=std_logic lab=delay1}
C {devices/lab_pin.sym} 300 -320 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -250 0 0 {name=l21 sig_type=std_logic lab=sample_late}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l23 sig_type=std_logic lab=delay1}
C {devices/lab_pin.sym} 300 -200 0 1 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 -590 0 0 {name=l25 sig_type=std_logic lab=nor_mid}
C {devices/lab_pin.sym} 460 -690 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 -640 0 0 {name=l27 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 480 -640 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 460 -470 0 0 {name=l29 sig_type=std_logic lab=bottom_off}
C {devices/lab_pin.sym} 460 -570 0 0 {name=l30 sig_type=std_logic lab=nor_mid}
C {devices/lab_pin.sym} 400 -520 0 0 {name=l31 sig_type=std_logic lab=sample_late}
C {devices/lab_pin.sym} 480 -520 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 460 -430 0 0 {name=l33 sig_type=std_logic lab=bottom_off}
C {devices/lab_pin.sym} 460 -330 0 0 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 -380 0 0 {name=l35 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 480 -380 0 1 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 -310 0 0 {name=l37 sig_type=std_logic lab=bottom_off}
C {devices/lab_pin.sym} 460 -210 0 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 -260 0 0 {name=l39 sig_type=std_logic lab=sample_late}
C {devices/lab_pin.sym} 480 -260 0 1 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -590 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 -690 0 0 {name=l42 sig_type=std_logic lab=boost_top}
C {devices/lab_pin.sym} 660 -640 0 0 {name=l43 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 740 -640 0 1 {name=l44 sig_type=std_logic lab=boost_top}
C {devices/lab_pin.sym} 720 -450 0 0 {name=l45 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 720 -550 0 0 {name=l46 sig_type=std_logic lab=boost_top}
C {devices/lab_pin.sym} 660 -500 0 0 {name=l47 sig_type=std_logic lab=sample_n}
C {devices/lab_pin.sym} 740 -500 0 1 {name=l48 sig_type=std_logic lab=boost_top}
C {devices/lab_pin.sym} 720 -410 0 0 {name=l49 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 720 -310 0 0 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 -360 0 0 {name=l51 sig_type=std_logic lab=sample_n}
C {devices/lab_pin.sym} 740 -360 0 1 {name=l52 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 -410 0 0 {name=l53 sig_type=std_logic lab=boost_bottom}
C {devices/lab_pin.sym} 920 -310 0 0 {name=l54 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 860 -360 0 0 {name=l55 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 940 -360 0 1 {name=l56 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 -270 0 0 {name=l57 sig_type=std_logic lab=boost_bottom}
C {devices/lab_pin.sym} 920 -170 0 0 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 -220 0 0 {name=l59 sig_type=std_logic lab=bottom_off}
C {devices/lab_pin.sym} 940 -220 0 1 {name=l60 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1140 -550 0 0 {name=l61 sig_type=std_logic lab=middle}
C {devices/lab_pin.sym} 1140 -450 0 0 {name=l62 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1080 -500 0 0 {name=l63 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1160 -500 0 1 {name=l64 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1140 -410 0 0 {name=l65 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 1140 -310 0 0 {name=l66 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 1080 -360 0 0 {name=l67 sig_type=std_logic lab=sample_n}
C {devices/lab_pin.sym} 1160 -360 0 1 {name=l68 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 -610 0 1 {name=l69 sig_type=std_logic lab=boost_top}
C {devices/lab_pin.sym} 900 -510 0 1 {name=l70 sig_type=std_logic lab=boost_bottom}
C {devices/lab_pin.sym} 1320 -550 0 1 {name=l71 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 1320 -450 0 1 {name=l72 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 -350 0 1 {name=l73 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1320 -250 0 1 {name=l74 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 100 10 0 0 {name=l75 sig_type=std_logic lab=delay3}
C {devices/lab_pin.sym} 100 -90 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 40 -40 0 0 {name=l77 sig_type=std_logic lab=sample_late}
C {devices/lab_pin.sym} 120 -40 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 30 0 0 {name=l79 sig_type=std_logic lab=delay3}
C {devices/lab_pin.sym} 100 130 0 0 {name=l80 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 40 80 0 0 {name=l81 sig_type=std_logic lab=sample_late}
C {devices/lab_pin.sym} 120 80 0 1 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 10 0 0 {name=l83 sig_type=std_logic lab=pullup_late}
C {devices/lab_pin.sym} 280 -90 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -40 0 0 {name=l85 sig_type=std_logic lab=delay3}
C {devices/lab_pin.sym} 300 -40 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 30 0 0 {name=l87 sig_type=std_logic lab=pullup_late}
C {devices/lab_pin.sym} 280 130 0 0 {name=l88 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 80 0 0 {name=l89 sig_type=std_logic lab=delay3}
C {devices/lab_pin.sym} 300 80 0 1 {name=l90 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1140 -690 0 0 {name=l91 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 1140 -590 0 0 {name=l92 sig_type=std_logic lab=middle}
C {devices/lab_pin.sym} 1080 -640 0 0 {name=l93 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1160 -640 0 1 {name=l94 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1140 -150 0 0 {name=l95 sig_type=std_logic lab=pullup_stack}
C {devices/lab_pin.sym} 1140 -250 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=l97 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 1160 -200 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1140 -10 0 0 {name=l99 sig_type=std_logic lab=middle}
C {devices/lab_pin.sym} 1140 -110 0 0 {name=l100 sig_type=std_logic lab=pullup_stack}
C {devices/lab_pin.sym} 1080 -60 0 0 {name=l101 sig_type=std_logic lab=pullup_late}
C {devices/lab_pin.sym} 1160 -60 0 1 {name=l102 sig_type=std_logic lab=vdd}
