v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 4 60 -50 80 -50 {}
L 4 60 -20 80 -20 {}
L 4 -80 -50 -60 -50 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 -80 50 -60 50 {}
L 4 0 80 0 100 {}
B 5 77.5 -52.5 82.5 -47.5 {name=xp dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=xn dir=inout}
B 5 -82.5 -52.5 -77.5 -47.5 {name=sp dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=sn dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=fp dir=inout}
B 5 -82.5 47.5 -77.5 52.5 {name=fn dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {xp} 35 -57 0 0 0.15 0.15 {}
T {xn} 35 -27 0 0 0.15 0.15 {}
T {sp} -55 -57 0 0 0.15 0.15 {}
T {sn} -55 -27 0 0 0.15 0.15 {}
T {fp} -55 13 0 0 0.15 0.15 {}
T {fn} -55 43 0 0 0.15 0.15 {}
T {vss} 5 63 0 0 0.15 0.15 {}
T {@symname} -40 -5 0 0 0.2 0.2 {}
T {@name} -60 -100 0 0 0.2 0.2 {}
