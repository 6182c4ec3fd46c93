v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -50 -40 50 -40 {}
L 4 50 -40 50 40 {}
L 4 50 40 -50 40 {}
L 4 -50 40 -50 -40 {}
L 4 50 0 70 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 67.5 -2.5 72.5 2.5 {name=vcm dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {vcm} 22 -7 0 0 0.15 0.15 {}
T {vdd} 5 -37 0 0 0.15 0.15 {}
T {vss} 5 23 0 0 0.15 0.15 {}
T {@symname} -40 -5 0 0 0.2 0.2 {}
T {@name} -50 -60 0 0 0.2 0.2 {}
