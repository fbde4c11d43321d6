v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 7 60 -20 80 -20 {}
L 7 -80 -20 -60 -20 {}
L 7 -80 20 -60 20 {}
L 7 60 20 80 20 {}
L 7 0 -80 0 -60 {}
L 7 0 60 0 80 {}
B 5 77.5 -22.5 82.5 -17.5 {name=vout dir=out}
B 5 -82.5 -22.5 -77.5 -17.5 {name=sample dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=sel[5:0] dir=in}
B 5 77.5 17.5 82.5 22.5 {name=qe dir=inout}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {@symname} -35 -6 0 0 0.3 0.3 {}
T {@name} -60 -75 0 0 0.2 0.2 {}
T {sample} -55 -26 0 0 0.2 0.2 {}
T {sel[5:0]} -55 14 0 0 0.2 0.2 {}
T {vout} 55 -26 0 1 0.2 0.2 {}
T {qe} 55 14 0 1 0.2 0.2 {}
T {vdd} 5 -58 0 0 0.2 0.2 {}
T {vss} 5 45 0 0 0.2 0.2 {}
