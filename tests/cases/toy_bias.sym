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
L 7 0 40 0 60 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=a dir=inout}
B 5 -62.5 17.5 -57.5 22.5 {name=b dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {@symname} -25 -6 0 0 0.3 0.3 {}
T {@name} -40 -55 0 0 0.2 0.2 {}
