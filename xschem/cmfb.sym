v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=outp dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=outn dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=cmc dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
T {outp} -55 -27 0 0 0.15 0.15 {}
T {outn} -55 13 0 0 0.15 0.15 {}
T {cmc} 30 -7 0 0 0.15 0.15 {}
T {vdd} 5 -47 0 0 0.15 0.15 {}
T {vss} 5 33 0 0 0.15 0.15 {}
T {@symname} -25 -5 0 0 0.2 0.2 {}
T {@name} -60 -70 0 0 0.2 0.2 {}
