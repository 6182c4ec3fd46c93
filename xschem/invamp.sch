v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {invamp: fully differential inverter op-amp with a cross-coupled inverter load (Nauta 1992).
P tail from vbp sets the current (bias block); N tail from cmc sets the output common mode (cmfb).
Single stage, about 41 dB at typ; all devices LVT, L >= 0.35 um.} -400 -560 0 0 0.3 0.3 {}
C {devices/ipin.sym} -560 -400 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -560 -360 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -560 -320 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -560 -280 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -560 -240 0 0 {name=p5 lab=vbp}
C {devices/ipin.sym} -560 -200 0 0 {name=p6 lab=cmc}
C {devices/iopin.sym} -560 -160 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -560 -120 0 0 {name=p8 lab=vss}
T {P tail: mirrors the bias pfet (W=2 L=2) x10; L=2 as in bias for matching;
wide so that it saturates with ~0.1 V at typ (it runs into triode at slow 1.1 V)} -400 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=MTP W=40 L=2 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l1 lab=tp}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdd}
T {N tail: gate cmc from cmfb; wide and short so it needs < 0.1 V at the op-amp current} 200 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -400 0 0 {name=MTN W=40 L=1 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -430 0 0 {name=l5 lab=tn}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l6 lab=cmc}
C {devices/lab_pin.sym} 320 -370 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l8 lab=vss}
T {Input inverters. N: L=4 (intrinsic gain ~190, and the nfet_01v8_lvt current per square rises with L);
P: L=2 (intrinsic gain ~105; longer pfets lose too much current at slow). W sets ~1.6 uA a side at typ,
gm (n+p) ~60 uS a side; input capacitance ~0.5 pF} -400 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -150 0 0 {name=MN1 W=16 L=4 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -180 0 0 {name=l9 lab=outn}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l10 lab=inp}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l11 lab=tn}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -230 0 0 {name=MP1 W=60 L=2 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -260 0 0 {name=l13 lab=tp}
C {devices/lab_pin.sym} -20 -230 0 0 {name=l14 lab=inp}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l15 lab=outn}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -150 0 0 {name=MN2 W=16 L=4 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -180 0 0 {name=l17 lab=outp}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l18 lab=inn}
C {devices/lab_pin.sym} 320 -120 0 0 {name=l19 lab=tn}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -230 0 0 {name=MP2 W=60 L=2 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -260 0 0 {name=l21 lab=tp}
C {devices/lab_pin.sym} 280 -230 0 0 {name=l22 lab=inn}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l23 lab=outp}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l24 lab=vdd}
T {Cross-coupled inverter load (Nauta): diode-connected inverters (MDN, MDP) and cross-coupled inverters
(MCN, MCP), equal sizes, on the starved rails tp, tn. Weak and long (W/L 2.5/8 n, 5/8 p: >= 20 um2 a device,
so their swing-dependent conductance stays small): their DM conductances cancel to within mismatch, so the load adds little DM conductance and
never latches (negative conductance < positive at every output level); their CM conductance is positive.} -400 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MDN1 W=2.5 L=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 0 0 {name=l25 lab=outp}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 lab=outp}
C {devices/lab_pin.sym} 20 230 0 0 {name=l27 lab=tn}
C {devices/lab_pin.sym} 20 200 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 120 0 0 {name=MDP1 W=5 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 90 0 0 {name=l29 lab=tp}
C {devices/lab_pin.sym} -20 120 0 0 {name=l30 lab=outp}
C {devices/lab_pin.sym} 20 150 0 0 {name=l31 lab=outp}
C {devices/lab_pin.sym} 20 120 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 200 0 0 {name=MDN2 W=2.5 L=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 170 0 0 {name=l33 lab=outn}
C {devices/lab_pin.sym} 180 200 0 0 {name=l34 lab=outn}
C {devices/lab_pin.sym} 220 230 0 0 {name=l35 lab=tn}
C {devices/lab_pin.sym} 220 200 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 120 0 0 {name=MDP2 W=5 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 90 0 0 {name=l37 lab=tp}
C {devices/lab_pin.sym} 180 120 0 0 {name=l38 lab=outn}
C {devices/lab_pin.sym} 220 150 0 0 {name=l39 lab=outn}
C {devices/lab_pin.sym} 220 120 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=MCN1 W=2.5 L=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 170 0 0 {name=l41 lab=outn}
C {devices/lab_pin.sym} 380 200 0 0 {name=l42 lab=outp}
C {devices/lab_pin.sym} 420 230 0 0 {name=l43 lab=tn}
C {devices/lab_pin.sym} 420 200 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 120 0 0 {name=MCP1 W=5 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 90 0 0 {name=l45 lab=tp}
C {devices/lab_pin.sym} 380 120 0 0 {name=l46 lab=outp}
C {devices/lab_pin.sym} 420 150 0 0 {name=l47 lab=outn}
C {devices/lab_pin.sym} 420 120 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 200 0 0 {name=MCN2 W=2.5 L=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 170 0 0 {name=l49 lab=outp}
C {devices/lab_pin.sym} 580 200 0 0 {name=l50 lab=outn}
C {devices/lab_pin.sym} 620 230 0 0 {name=l51 lab=tn}
C {devices/lab_pin.sym} 620 200 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 120 0 0 {name=MCP2 W=5 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 90 0 0 {name=l53 lab=tp}
C {devices/lab_pin.sym} 580 120 0 0 {name=l54 lab=outn}
C {devices/lab_pin.sym} 620 150 0 0 {name=l55 lab=outp}
C {devices/lab_pin.sym} 620 120 0 1 {name=l56 lab=vdd}
T {Neutralisation: each input also drives the non-inverting output through a dummy of half the
input device's width with drain and source joined (off: Vgs ~ 0). Its two overlaps equal the input device's
gate-drain overlap, so the DM charge through Cgd cancels and Cf is not enlarged by it; L=0.35 keeps its gate area small.} -400 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 450 0 0 {name=MXN1 W=8 L=0.35 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 420 0 0 {name=l57 lab=outp}
C {devices/lab_pin.sym} -20 450 0 0 {name=l58 lab=inp}
C {devices/lab_pin.sym} 20 480 0 0 {name=l59 lab=outp}
C {devices/lab_pin.sym} 20 450 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 450 0 0 {name=MXP1 W=20 L=0.35 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 420 0 0 {name=l61 lab=outp}
C {devices/lab_pin.sym} 180 450 0 0 {name=l62 lab=inp}
C {devices/lab_pin.sym} 220 480 0 0 {name=l63 lab=outp}
C {devices/lab_pin.sym} 220 450 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 450 0 0 {name=MXN2 W=8 L=0.35 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 420 0 0 {name=l65 lab=outn}
C {devices/lab_pin.sym} 380 450 0 0 {name=l66 lab=inn}
C {devices/lab_pin.sym} 420 480 0 0 {name=l67 lab=outn}
C {devices/lab_pin.sym} 420 450 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 450 0 0 {name=MXP2 W=20 L=0.35 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 420 0 0 {name=l69 lab=outn}
C {devices/lab_pin.sym} 580 450 0 0 {name=l70 lab=inn}
C {devices/lab_pin.sym} 620 480 0 0 {name=l71 lab=outn}
C {devices/lab_pin.sym} 620 450 0 1 {name=l72 lab=vdd}

