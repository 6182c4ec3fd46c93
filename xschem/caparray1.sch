v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {caparray1: stage-1 capacitor array, cap_mim_m3_1 units of 10 x 10 um (206 fF at typ), one instance
each (no m=, so each unit draws its own mismatch). Per side: Cs = 5 units (CS*), Cf = 1 unit (CF*).
Top plates (c0) all go to the op-amp input side (xp, xn): the bottom plate's parasitic to substrate then
sits on the driven nodes (sp, sn, fp, fn). Laid out common-centroid in 3 x 4 with a ring of 18 dummy
units (DM*), both plates on vss. 5:1 sets the stage-1 gain of 5; MIM matching 0.28 % per 100 um2 unit.
CTP, CTN (8.25 x 8.25 um, ~140 fF = 0.68 unit) add to Cs: they restore the gain that the single-stage op-amp's
~41 dB, its input capacitance (~0.7 pF) and the drawn summing nodes take away, 5 / (1 + (Cs + Cf + Cp)/(Cf A)),
set for the extracted stage at slow, where the loss is largest. A stopgap until the op-amp has the gain.} -400 -700 0 0 0.25 0.25 {}
C {devices/iopin.sym} -560 -500 0 0 {name=p1 lab=xp}
C {devices/iopin.sym} -560 -460 0 0 {name=p2 lab=xn}
C {devices/iopin.sym} -560 -420 0 0 {name=p3 lab=sp}
C {devices/iopin.sym} -560 -380 0 0 {name=p4 lab=sn}
C {devices/iopin.sym} -560 -340 0 0 {name=p5 lab=fp}
C {devices/iopin.sym} -560 -300 0 0 {name=p6 lab=fn}
C {devices/iopin.sym} -560 -260 0 0 {name=p7 lab=vss}
T {side p: Cs = 5 units, Cf = 1 unit} -20 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -480 0 0 {name=CSP1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -510 0 0 {name=l1 lab=xp}
C {devices/lab_pin.sym} 0 -450 0 0 {name=l2 lab=sp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -480 0 0 {name=CSP2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 -510 0 0 {name=l3 lab=xp}
C {devices/lab_pin.sym} 100 -450 0 0 {name=l4 lab=sp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -480 0 0 {name=CSP3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -510 0 0 {name=l5 lab=xp}
C {devices/lab_pin.sym} 200 -450 0 0 {name=l6 lab=sp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -480 0 0 {name=CSP4 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -510 0 0 {name=l7 lab=xp}
C {devices/lab_pin.sym} 300 -450 0 0 {name=l8 lab=sp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -480 0 0 {name=CSP5 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -510 0 0 {name=l9 lab=xp}
C {devices/lab_pin.sym} 400 -450 0 0 {name=l10 lab=sp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -480 0 0 {name=CFP model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -510 0 0 {name=l11 lab=xp}
C {devices/lab_pin.sym} 500 -450 0 0 {name=l12 lab=fp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -480 0 0 {name=CTP model=cap_mim_m3_1 W=8.25 L=8.25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -510 0 0 {name=l61 lab=xp}
C {devices/lab_pin.sym} 600 -450 0 0 {name=l62 lab=sp}
T {side n: Cs = 5 units, Cf = 1 unit} -20 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -320 0 0 {name=CTN model=cap_mim_m3_1 W=8.25 L=8.25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -350 0 0 {name=l63 lab=xn}
C {devices/lab_pin.sym} 600 -290 0 0 {name=l64 lab=sn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -320 0 0 {name=CSN1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -350 0 0 {name=l13 lab=xn}
C {devices/lab_pin.sym} 0 -290 0 0 {name=l14 lab=sn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -320 0 0 {name=CSN2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 -350 0 0 {name=l15 lab=xn}
C {devices/lab_pin.sym} 100 -290 0 0 {name=l16 lab=sn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -320 0 0 {name=CSN3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -350 0 0 {name=l17 lab=xn}
C {devices/lab_pin.sym} 200 -290 0 0 {name=l18 lab=sn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -320 0 0 {name=CSN4 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -350 0 0 {name=l19 lab=xn}
C {devices/lab_pin.sym} 300 -290 0 0 {name=l20 lab=sn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -320 0 0 {name=CSN5 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -350 0 0 {name=l21 lab=xn}
C {devices/lab_pin.sym} 400 -290 0 0 {name=l22 lab=sn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -320 0 0 {name=CFN model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -350 0 0 {name=l23 lab=xn}
C {devices/lab_pin.sym} 500 -290 0 0 {name=l24 lab=fn}
T {dummy ring: 18 units, both plates on vss} -20 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -160 0 0 {name=DM1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -190 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 0 -130 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -160 0 0 {name=DM2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 -190 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 100 -130 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -160 0 0 {name=DM3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -190 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 200 -130 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -160 0 0 {name=DM4 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -190 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 300 -130 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -160 0 0 {name=DM5 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -190 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 400 -130 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -160 0 0 {name=DM6 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -190 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 500 -130 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -60 0 0 {name=DM7 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -90 0 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -60 0 0 {name=DM8 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 -90 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -60 0 0 {name=DM9 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -90 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -60 0 0 {name=DM10 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -90 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -60 0 0 {name=DM11 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -90 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -60 0 0 {name=DM12 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -90 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 40 0 0 {name=DM13 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 10 0 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 0 70 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 40 0 0 {name=DM14 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 10 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 100 70 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 40 0 0 {name=DM15 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 10 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 200 70 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 40 0 0 {name=DM16 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 10 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 300 70 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 40 0 0 {name=DM17 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 10 0 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} 400 70 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 40 0 0 {name=DM18 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 10 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 500 70 0 0 {name=l60 lab=vss}
