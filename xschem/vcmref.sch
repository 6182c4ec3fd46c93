v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vcmref: mid-supply reference for the Cf plates while a stage samples.
A diode-connected inverter: it sits at its own trip point, and with the N/P sizes of the cmfb inverters
that is the level the cmfb holds the outputs at (near vdd/2). Each Cf output plate is tied to vcm while
sampling, so Cf stores the op-amp's offset against one defined node and no charge is carried from cycle
to cycle (a floating joint of the two plates integrates switch charge and drifts).
N: W=0.42 L=4, P: W=0.6 L=2, as in cmfb; output resistance ~ 1/(gm_n + gm_p) ~ 0.3 Mohm at typ,
so the Cf plates (2 x 206 fF in stage1) settle in ~0.15 us of the 1 us phase.} -400 -600 0 0 0.25 0.25 {}
C {devices/opin.sym} -560 -400 0 0 {name=p1 lab=vcm}
C {devices/iopin.sym} -560 -360 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} -560 -320 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -330 0 0 {name=MP W=0.6 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -360 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -330 0 0 {name=l2 lab=vcm}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l3 lab=vcm}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -230 0 0 {name=MN W=0.42 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -260 0 0 {name=l5 lab=vcm}
C {devices/lab_pin.sym} -20 -230 0 0 {name=l6 lab=vcm}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l8 lab=vss}
