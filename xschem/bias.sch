v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: all-MOS current reference for the op-amps' P tails. Beta multiplier: MBN2 is
K = 8 times MBN1, and the resistor in MBN2's source is an LVT nfet in triode (MR, gate at vdd). In weak
inversion I ~ n UT ln(K) / R: PTAT over a MOS resistance, so the tails' gm = I/(n UT) moves with R only.
vbp is the gate of the diode-connected MBP2 (W=2 L=2); each op-amp's tail (W=20 L=2) mirrors it x10.
Start-up: at rest vbn = 0, MSU2 is off and MSU3 holds su high, so MSU1 pulls vbp down until current flows;
then vbn turns MSU2 on, su falls and MSU1 turns off (it carries no current in operation).} -400 -640 0 0 0.25 0.25 {}
C {devices/opin.sym} -560 -400 0 0 {name=p1 lab=vbp}
C {devices/iopin.sym} -560 -360 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} -560 -320 0 0 {name=p3 lab=vss}
T {PMOS mirror, L=2 as the tails} -20 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=MBP1 W=2 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l3 lab=vbn}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -400 0 0 {name=MBP2 W=2 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -430 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l6 lab=vbp}
C {devices/lab_pin.sym} 220 -370 0 0 {name=l7 lab=vbp}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l8 lab=vdd}
T {NMOS pair, K = 8 (W 2 and 16, L=4)} -20 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -250 0 0 {name=MBN1 W=2 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -280 0 0 {name=l9 lab=vbn}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l10 lab=vbn}
C {devices/lab_pin.sym} 20 -220 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -250 0 0 {name=MBN2 W=16 L=4 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -280 0 0 {name=l13 lab=vbp}
C {devices/lab_pin.sym} 180 -250 0 0 {name=l14 lab=vbn}
C {devices/lab_pin.sym} 220 -220 0 0 {name=l15 lab=rs}
C {devices/lab_pin.sym} 220 -250 0 1 {name=l16 lab=vss}
T {MOS resistor: triode, gate at vdd; W/L = 0.42/10 sets ~0.66 uA at typ (0.49 slow 0 C, 0.81 fast)} 180 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -100 0 0 {name=MR W=0.42 L=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l17 lab=rs}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l20 lab=vss}
T {start-up} 400 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -400 0 0 {name=MSU1 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -430 0 0 {name=l21 lab=vbp}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l22 lab=su}
C {devices/lab_pin.sym} 420 -370 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -400 0 0 {name=MSU3 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -430 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 620 -370 0 0 {name=l27 lab=su}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -250 0 0 {name=MSU2 W=2 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -280 0 0 {name=l29 lab=su}
C {devices/lab_pin.sym} 580 -250 0 0 {name=l30 lab=vbn}
C {devices/lab_pin.sym} 620 -220 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 620 -250 0 1 {name=l32 lab=vss}
