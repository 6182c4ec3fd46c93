v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
L 4 -80 -130 80 -130 {}
L 4 -80 130 80 130 {}
L 4 -80 -130 -80 130 {}
L 4 80 -130 80 130 {}
T {@symname} -60 95 0 0 0.25 0.25 {}
T {@name} -60 -125 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=ck dir=in}
L 4 -100 -20 -80 -20 {}
T {ck} -75 -26 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=ckb dir=in}
L 4 -100 20 -80 20 {}
T {ckb} -75 14 0 0 0.15 0.15 {}
B 5 97.5 -107.5 102.5 -102.5 {name=p1 dir=out}
L 4 80 -105 100 -105 {}
T {p1} 75 -111 0 1 0.15 0.15 {}
B 5 97.5 -77.5 102.5 -72.5 {name=p1b dir=out}
L 4 80 -75 100 -75 {}
T {p1b} 75 -81 0 1 0.15 0.15 {}
B 5 97.5 -47.5 102.5 -42.5 {name=p1e dir=out}
L 4 80 -45 100 -45 {}
T {p1e} 75 -51 0 1 0.15 0.15 {}
B 5 97.5 -17.5 102.5 -12.5 {name=p1eb dir=out}
L 4 80 -15 100 -15 {}
T {p1eb} 75 -21 0 1 0.15 0.15 {}
B 5 97.5 12.5 102.5 17.5 {name=p2 dir=out}
L 4 80 15 100 15 {}
T {p2} 75 9 0 1 0.15 0.15 {}
B 5 97.5 42.5 102.5 47.5 {name=p2b dir=out}
L 4 80 45 100 45 {}
T {p2b} 75 39 0 1 0.15 0.15 {}
B 5 97.5 72.5 102.5 77.5 {name=p2e dir=out}
L 4 80 75 100 75 {}
T {p2e} 75 69 0 1 0.15 0.15 {}
B 5 97.5 102.5 102.5 107.5 {name=p2eb dir=out}
L 4 80 105 100 105 {}
T {p2eb} 75 99 0 1 0.15 0.15 {}
B 5 -2.5 -152.5 2.5 -147.5 {name=vdd dir=inout}
L 4 0 -150 0 -130 {}
T {vdd} 5 -125 0 0 0.15 0.15 {}
B 5 -2.5 147.5 2.5 152.5 {name=vss dir=inout}
L 4 0 150 0 130 {}
T {vss} 5 110 0 0 0.15 0.15 {}
