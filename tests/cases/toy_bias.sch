v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 320 -230 320 -200 {lab=a}
N 280 -170 260 -170 {lab=a}
N 320 -140 320 -110 {lab=vss}
N 320 -170 340 -170 {lab=vss}
N 480 -230 480 -200 {lab=a}
N 480 -140 480 -110 {lab=b}
C {sg13g2_pr/npn13G2.sym} 300 -170 0 0 {name=Q1[1:2]
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/rppd.sym} 480 -170 0 0 {name=R1
w=0.5u
l=2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/iopin.sym} 320 -230 0 0 {name=p1 lab=a}
C {devices/lab_pin.sym} 260 -170 0 0 {name=p2 sig_type=std_logic lab=a}
C {devices/iopin.sym} 320 -110 0 0 {name=p3 lab=vss}
C {devices/lab_pin.sym} 340 -170 0 1 {name=p4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 -230 0 0 {name=p5 sig_type=std_logic lab=a}
C {devices/iopin.sym} 480 -110 0 0 {name=p6 lab=b}
