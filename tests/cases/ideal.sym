v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 7 -60 -20 -40 -20 {}
L 7 -60 20 -40 20 {}
L 7 40 -20 60 -20 {}
L 7 40 20 60 20 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=a dir=inout}
B 5 62.5 -22.5 57.5 -17.5 {name=b dir=inout}
B 5 -62.5 17.5 -57.5 22.5 {name=g dir=in}
B 5 62.5 17.5 57.5 22.5 {name=vss dir=inout}
T {@symname} -30 -6 0 0 0.3 0.3 {}
T {@name} -40 -55 0 0 0.2 0.2 {}
T {a} -35 -26 0 0 0.2 0.2 {}
T {g} -35 14 0 0 0.2 0.2 {}
T {b} 35 -26 0 1 0.2 0.2 {}
T {vss} 35 14 0 1 0.2 0.2 {}
