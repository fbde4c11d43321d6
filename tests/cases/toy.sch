v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 320 -260 320 -230 {lab=a}
N 240 -200 280 -200 {lab=g}
N 320 -200 360 -200 {lab=vss}
N 320 -170 320 -140 {lab=b}
N 320 -140 400 -140 {lab=b}
N 320 -80 320 -50 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=M1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 320 -110 0 0 {name=C1
model=cap_cmim
w=7.0e-6
l=7.0e-6
m=1
spiceprefix=X
}
C {devices/iopin.sym} 320 -260 0 0 {name=p1 lab=a}
C {devices/ipin.sym} 240 -200 0 0 {name=p2 lab=g}
C {devices/lab_pin.sym} 360 -200 0 1 {name=p3 sig_type=std_logic lab=vss}
C {devices/iopin.sym} 400 -140 0 0 {name=p4 lab=b}
C {devices/iopin.sym} 320 -50 0 0 {name=p5 lab=vss}
