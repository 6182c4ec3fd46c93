v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -500 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -600 -440 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -600 -380 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -600 -320 0 0 {name=p4 lab=enb}
C {devices/iopin.sym} -600 -260 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -600 -200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MS W=2 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=a}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=b}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=gate}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {MS, the switch: W=2 L=0.35 gives R_on 2.0 to 3.0 kohm over a = 0.2..0.6 V at ss 1.1 V 0 C, Vgs ~0.9 V (limit 10 k, aim 5 k); minimum L for the least channel charge} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MN2 W=0.42 L=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=a}
C {devices/lab_pin.sym} 420 30 0 0 {name=l6 lab=bot}
C {devices/lab_pin.sym} 380 0 0 0 {name=l7 lab=gate}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {MN2 ties the boot cap bottom to a while on. W/L=0.42/16 is weak on purpose: bot (and top) then rise slowly enough for the gate limit to follow when a is over-range; the price is a turn-on of ~100 ns at slow} 340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MN1 W=0.42 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=bot}
C {devices/lab_pin.sym} 820 30 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 780 0 0 0 {name=l11 lab=enb}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
T {MN1 empties the boot cap bottom while off: minimum size (1 us to do it)} 740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=MP1 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l13 lab=top}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l15 lab=gate}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l16 lab=top}
T {MP1 charges the boot cap top to vdd while off (gate low); off while on (gate = top). L=0.5: an L=0.35 pfet_01v8_lvt leaks ~70 nA at ff 70 C with Vgs=0, L=0.5 ~13x less} -60 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -400 0 0 {name=MP2 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -370 0 0 {name=l17 lab=gate}
C {devices/lab_pin.sym} 420 -430 0 0 {name=l18 lab=top}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l19 lab=xg}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l20 lab=top}
T {MP2 puts the boot cap top on the gate while on; off while off (xg = top = vdd). L=0.5 for its off-leakage into the gate discharge path (static power at ff 70 C)} 340 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -400 0 0 {name=MP3 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -370 0 0 {name=l21 lab=xg}
C {devices/lab_pin.sym} 820 -430 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l23 lab=en}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l24 lab=vdd}
T {MP3 holds xg at vdd while off (MP2 off); minimum W, L=0.5 for off-leakage} 740 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MN3 W=0.42 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l25 lab=xg}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l26 lab=bot}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l27 lab=en}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l28 lab=vss}
T {MN3 pulls xg to the cap bottom while on, so MP2 sees Vsg = boost; minimum size} 1140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -400 0 0 {name=MN4 W=0.42 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -430 0 0 {name=l29 lab=gate}
C {devices/lab_pin.sym} 1220 -370 0 0 {name=l30 lab=gdis}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l32 lab=vss}
T {MN4, gate at vdd: cascode that shares the boosted gate voltage with MN5 (stress); minimum size} 1140 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -200 0 0 {name=MN5 W=0.42 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l33 lab=gdis}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l35 lab=enb}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l36 lab=vss}
T {MN5 empties the gate while off: minimum size (the gate node, ~70 fF with MN2, falls in a few ns)} 1140 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -600 0 0 {name=MNC W=36 L=0.35 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 -630 0 0 {name=l37 lab=top}
C {devices/lab_pin.sym} 2020 -570 0 0 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 1980 -600 0 0 {name=l39 lab=top}
C {devices/lab_pin.sym} 2020 -600 0 1 {name=l40 lab=vss}
T {MNC, the gate limit: an nfet diode from top to vdd, its threshold raised by the body effect at Vsb = vdd. It bleeds the boot cap once top is ~0.5 V (ff 70 C) to ~0.6 V (ss 0 C) above vdd: 1 uA at top - vdd = 0.5 V (ff), 0.55 V (tt), 0.6 V (ss); ~3 nA at 0.42 V at ss 0 C, where a = 0.6 V puts top at slow. W=36 (nf=6) from a sweep of R_on ratio at slow against stress at 1.3 V} 1940 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -200 0 0 {name=CB model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -230 0 0 {name=l41 lab=top}
C {devices/lab_pin.sym} 2000 -170 0 0 {name=l42 lab=bot}
T {CB, the boot cap, one cap_mim_m3_1 unit 11x11 um (~249 fF): against ~40 fF on the gate and top it keeps Vgs at ~0.83 vdd at slow; a smaller unit lowers the boost and raises the R_on ratio at slow} 1940 -150 0 0 0.2 0.2 {}
T {bootsw: clock-bootstrapped NMOS switch (constant Vgs), on while en is high (enb its complement). a: tracked side, b: capacitor side.
Off: CB is charged to vdd (MP1 with the gate low, MN1), the gate is held at vss (MN4, MN5), xg at vdd (MP3) keeps MP2 off.
On: MN3 pulls xg to the cap bottom, MP2 puts the cap top on the gate, MN2 lifts the bottom to a: gate = a + ~0.83 vdd.
Gate limit: MNC, an nfet diode, bleeds top to vdd once it is ~0.5 to 0.6 V above vdd,
so the gate stays at or under 1.85 V at ff 1.3 V 70 C for any a in 0..vdd; MN2 is weak so that top rises no faster than the limit bleeds.} -600 -1000 0 0 0.3 0.3 {}
