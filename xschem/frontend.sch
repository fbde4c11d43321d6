v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The bias cell's Q1 node is the sampler's input (vbe). sel[5:0] and sample come from outside the cell.} 0 -380 0 0 0.3 0.3 {}
C {bias.sym} 0 -180 0 0 {name=xbias}
C {sampler.sym} 400 -180 0 0 {name=xsampler}
C {devices/lab_pin.sym} -80 -160 0 0 {name=l1 sig_type=std_logic lab=sel[5:0]}
C {devices/lab_pin.sym} 80 -200 0 1 {name=l2 sig_type=std_logic lab=qe}
C {devices/lab_pin.sym} -80 -200 0 0 {name=l3 sig_type=std_logic lab=vbe}
C {devices/lab_pin.sym} 0 -260 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 -100 0 0 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l10 sig_type=std_logic lab=vbe}
C {devices/lab_pin.sym} 320 -160 0 0 {name=l6 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 480 -200 0 1 {name=l7 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 400 -260 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 -100 0 0 {name=l9 sig_type=std_logic lab=vss}
C {devices/opin.sym} 640 -300 0 0 {name=p1 lab=vout}
C {devices/ipin.sym} 600 -260 0 0 {name=p2 lab=sample}
C {devices/ipin.sym} 600 -220 0 0 {name=p3 lab=sel[5:0]}
C {devices/iopin.sym} 600 -180 0 0 {name=p4 lab=qe}
C {devices/iopin.sym} 600 -140 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 600 -100 0 0 {name=p6 lab=vss}
