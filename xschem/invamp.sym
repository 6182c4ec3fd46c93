v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 4 -60 -60 60 0 -60 60 -60 -60 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 30 -60 30 {}
L 4 30 -20 80 -20 {}
L 4 30 20 80 20 {}
L 4 -20 -80 -20 -40 {}
L 4 20 -80 20 -20 {}
L 4 0 10 0 80 {}
L 4 -20 40 -20 80 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=inp dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=inn dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=outp dir=out}
B 5 77.5 17.5 82.5 22.5 {name=outn dir=out}
B 5 -22.5 -82.5 -17.5 -77.5 {name=vbp dir=in}
B 5 17.5 -82.5 22.5 -77.5 {name=cmc dir=in}
B 5 -2.5 77.5 2.5 82.5 {name=vdd dir=inout}
B 5 -22.5 77.5 -17.5 82.5 {name=vss dir=inout}
T {inp} -55 -37 0 0 0.15 0.15 {}
T {inn} -55 23 0 0 0.15 0.15 {}
T {outp} 40 -32 0 0 0.15 0.15 {}
T {outn} 40 8 0 0 0.15 0.15 {}
T {vbp} -35 -95 0 0 0.15 0.15 {}
T {cmc} 22 -95 0 0 0.15 0.15 {}
T {vdd} 3 85 0 0 0.15 0.15 {}
T {vss} -40 85 0 0 0.15 0.15 {}
T {@symname} -50 -5 0 0 0.2 0.2 {}
T {@name} -60 -80 0 0 0.2 0.2 {}
