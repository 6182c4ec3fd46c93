v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmfb: inverter-based common-mode feedback, non-inverting overall.
Sense inverters on outp and outn with joined outputs (sns) into a diode-connected inverter: sns falls
~2 mV per mV of output common mode. The driver inverter turns that into cmc, which rises and raises the
op-amp's N-tail current, which lowers the output common mode: negative feedback. All five inverters have
the same N/P ratio, so the loop settles where the sense inverters trip, near vdd/2.
N: W=0.42 L=4 (WL >= 1 um2 for matching); P: W=0.6 L=2 (trip near vdd/2 at slow, where mm_cm is judged).
The driver's output resistance and MCC (pfet gate, ~4 pF in inversion) with the N tail's gate set the
loop's dominant pole well below the 500 kHz clock; MRZ in series with MCC adds the zero that keeps it stable: the cmfb averages the common mode over both phases,
since a fast cmfb fought the stage's own capacitive common-mode feedback each phase.} -400 -600 0 0 0.25 0.25 {}
C {devices/ipin.sym} -560 -400 0 0 {name=p1 lab=outp}
C {devices/ipin.sym} -560 -360 0 0 {name=p2 lab=outn}
C {devices/opin.sym} -560 -320 0 0 {name=p3 lab=cmc}
C {devices/iopin.sym} -560 -280 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -560 -240 0 0 {name=p5 lab=vss}
T {sense on outp} -20 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -330 0 0 {name=MS1P W=0.6 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -360 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -330 0 0 {name=l2 lab=outp}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l3 lab=sns}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -230 0 0 {name=MS1N W=0.42 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -260 0 0 {name=l5 lab=sns}
C {devices/lab_pin.sym} -20 -230 0 0 {name=l6 lab=outp}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l8 lab=vss}
T {sense on outn} 180 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -330 0 0 {name=MS2P W=0.6 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -360 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 180 -330 0 0 {name=l10 lab=outn}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l11 lab=sns}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -230 0 0 {name=MS2N W=0.42 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -260 0 0 {name=l13 lab=sns}
C {devices/lab_pin.sym} 180 -230 0 0 {name=l14 lab=outn}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l16 lab=vss}
T {diode-connected load on sns} 380 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -330 0 0 {name=MDP W=0.6 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -360 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 380 -330 0 0 {name=l18 lab=sns}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l19 lab=sns}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -230 0 0 {name=MDN W=0.42 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -260 0 0 {name=l21 lab=sns}
C {devices/lab_pin.sym} 380 -230 0 0 {name=l22 lab=sns}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l24 lab=vss}
T {driver: sns -> cmc} 580 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -330 0 0 {name=MRP W=0.6 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -360 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 580 -330 0 0 {name=l26 lab=sns}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l27 lab=cmc}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -230 0 0 {name=MRN W=0.42 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -260 0 0 {name=l29 lab=cmc}
C {devices/lab_pin.sym} 580 -230 0 0 {name=l30 lab=sns}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l32 lab=vss}
T {compensation: MOS capacitor MCC (pfet 32/16, S/D/B on vdd, inverted at Vsg ~0.8 V: ~4 pF) behind MRZ,
a triode nfet (0.42/0.6, gate at vdd, ~15 kohm at typ): a lead zero near 2.5 MHz, where the output's own
common-mode pole (between two current-source tails) has taken its 90 degrees. From a sweep on the
stability bench (pm_cm at typ / fast): MRZ 0.42/2 and MCC 16/16: 35 / unstable; 0.42/0.6 and 16/16:
55 / 42; 0.42/0.6 and 32/16: 65 / 55 degrees; a weaker driver made fast unstable} 780 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -330 0 0 {name=MCC W=32 L=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -360 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 780 -330 0 0 {name=l34 lab=cmcz}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -330 0 0 {name=MRZ W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -360 0 0 {name=l37 lab=cmc}
C {devices/lab_pin.sym} 980 -330 0 0 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l39 lab=cmcz}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l40 lab=vss}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l36 lab=vdd}
