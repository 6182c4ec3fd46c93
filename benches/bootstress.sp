bootstress: largest voltage across any terminal pair of bootsw, a swept from 0 to vdd (row boot_stress)
.include benches/lib/clocks.spice

vdut vddd 0 pwl(0 0 2u {vdd})
vinv vddi 0 pwl(0 0 2u {vdd})
xclk ck ckb 0 clksrc

.subckt benchinv in out vdd vss
* P W=1 / N W=0.5 sets the trip point near vdd/2; a few fF of load switches in < 1 ns
XMP out in vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMN out in vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
.ends benchinv
xi1 ck enb vddi 0 benchinv
xi2 enb en vddi 0 benchinv

x1 a b en enb vddd 0 bootsw

* a: start-up ramp, eight held levels, over-range steps on and between edges, slow ramp
va a 0 pwl(0.0000u 0 2.0000u {vdd} 2.5000u {vdd} 2.5010u 0 6.5000u 0 6.5010u 0.2 10.5000u 0.2 10.5010u 0.4
+ 14.5000u 0.4 14.5010u 0.6 18.5000u 0.6 18.5010u 0.8 22.5000u 0.8 22.5010u 1.0 26.5000u 1.0
+ 26.5010u 1.2 30.5000u 1.2 30.5010u {vdd} 34.5000u {vdd} 34.5010u 0.2 35.5000u 0.2 35.5050u {vdd}
+ 37.5000u {vdd} 37.5050u 0 39.0000u 0 39.0050u {vdd} 40.0000u {vdd} 40.0050u 0 42.0000u 0
+ 42.0050u {vdd} 44.5000u {vdd} 44.5010u 0 54.5000u {vdd} 64.5000u 0)

* b: stage 1's Cs, 5 units
xcs1 b 0 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 m=1
xcs2 b 0 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 m=1
xcs3 b 0 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 m=1
xcs4 b 0 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 m=1
xcs5 b 0 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 m=1

.tran 0.2n 65u
.save v(a) v(b) v(en) v(enb) v(vddd) v(x1.gate) v(x1.top) v(x1.bot) v(x1.xg) v(x1.gdis)

.control
set num_threads=1
run

* every device's six terminal pairs, in the order of xschem/bootsw.sch
* A device added to bootsw must be added here too.
* MS, the switch: d g s b = v(a) v(x1.gate) v(b) 0
let p = vector(6)
let p[0] = vecmax(abs(v(a) - v(x1.gate)))
let p[1] = vecmax(abs(v(a) - v(b)))
let p[2] = vecmax(abs(v(a) - 0))
let p[3] = vecmax(abs(v(x1.gate) - v(b)))
let p[4] = vecmax(abs(v(x1.gate) - 0))
let p[5] = vecmax(abs(v(b) - 0))
let vp_ms = vecmax(p)
* MN2, boot cap bottom to a: d g s b = v(a) v(x1.gate) v(x1.bot) 0
let p = vector(6)
let p[0] = vecmax(abs(v(a) - v(x1.gate)))
let p[1] = vecmax(abs(v(a) - v(x1.bot)))
let p[2] = vecmax(abs(v(a) - 0))
let p[3] = vecmax(abs(v(x1.gate) - v(x1.bot)))
let p[4] = vecmax(abs(v(x1.gate) - 0))
let p[5] = vecmax(abs(v(x1.bot) - 0))
let vp_mn2 = vecmax(p)
* MN1, bottom reset: d g s b = v(x1.bot) v(enb) 0 0
let p = vector(6)
let p[0] = vecmax(abs(v(x1.bot) - v(enb)))
let p[1] = vecmax(abs(v(x1.bot) - 0))
let p[2] = vecmax(abs(v(x1.bot) - 0))
let p[3] = vecmax(abs(v(enb) - 0))
let p[4] = vecmax(abs(v(enb) - 0))
let p[5] = vecmax(abs(0 - 0))
let vp_mn1 = vecmax(p)
* MP1, top precharge: d g s b = v(x1.top) v(x1.gate) v(vddd) v(x1.top)
let p = vector(6)
let p[0] = vecmax(abs(v(x1.top) - v(x1.gate)))
let p[1] = vecmax(abs(v(x1.top) - v(vddd)))
let p[2] = vecmax(abs(v(x1.top) - v(x1.top)))
let p[3] = vecmax(abs(v(x1.gate) - v(vddd)))
let p[4] = vecmax(abs(v(x1.gate) - v(x1.top)))
let p[5] = vecmax(abs(v(vddd) - v(x1.top)))
let vp_mp1 = vecmax(p)
* MP2, top to gate: d g s b = v(x1.gate) v(x1.xg) v(x1.top) v(x1.top)
let p = vector(6)
let p[0] = vecmax(abs(v(x1.gate) - v(x1.xg)))
let p[1] = vecmax(abs(v(x1.gate) - v(x1.top)))
let p[2] = vecmax(abs(v(x1.gate) - v(x1.top)))
let p[3] = vecmax(abs(v(x1.xg) - v(x1.top)))
let p[4] = vecmax(abs(v(x1.xg) - v(x1.top)))
let p[5] = vecmax(abs(v(x1.top) - v(x1.top)))
let vp_mp2 = vecmax(p)
* MP3, xg pull-up: d g s b = v(x1.xg) v(en) v(vddd) v(vddd)
let p = vector(6)
let p[0] = vecmax(abs(v(x1.xg) - v(en)))
let p[1] = vecmax(abs(v(x1.xg) - v(vddd)))
let p[2] = vecmax(abs(v(x1.xg) - v(vddd)))
let p[3] = vecmax(abs(v(en) - v(vddd)))
let p[4] = vecmax(abs(v(en) - v(vddd)))
let p[5] = vecmax(abs(v(vddd) - v(vddd)))
let vp_mp3 = vecmax(p)
* MN3, xg to bottom: d g s b = v(x1.xg) v(en) v(x1.bot) 0
let p = vector(6)
let p[0] = vecmax(abs(v(x1.xg) - v(en)))
let p[1] = vecmax(abs(v(x1.xg) - v(x1.bot)))
let p[2] = vecmax(abs(v(x1.xg) - 0))
let p[3] = vecmax(abs(v(en) - v(x1.bot)))
let p[4] = vecmax(abs(v(en) - 0))
let p[5] = vecmax(abs(v(x1.bot) - 0))
let vp_mn3 = vecmax(p)
* MN4, gate discharge cascode: d g s b = v(x1.gate) v(vddd) v(x1.gdis) 0
let p = vector(6)
let p[0] = vecmax(abs(v(x1.gate) - v(vddd)))
let p[1] = vecmax(abs(v(x1.gate) - v(x1.gdis)))
let p[2] = vecmax(abs(v(x1.gate) - 0))
let p[3] = vecmax(abs(v(vddd) - v(x1.gdis)))
let p[4] = vecmax(abs(v(vddd) - 0))
let p[5] = vecmax(abs(v(x1.gdis) - 0))
let vp_mn4 = vecmax(p)
* MN5, gate discharge: d g s b = v(x1.gdis) v(enb) 0 0
let p = vector(6)
let p[0] = vecmax(abs(v(x1.gdis) - v(enb)))
let p[1] = vecmax(abs(v(x1.gdis) - 0))
let p[2] = vecmax(abs(v(x1.gdis) - 0))
let p[3] = vecmax(abs(v(enb) - 0))
let p[4] = vecmax(abs(v(enb) - 0))
let p[5] = vecmax(abs(0 - 0))
let vp_mn5 = vecmax(p)
* MNC, gate limit: d g s b = v(x1.top) v(x1.top) v(vddd) 0
let p = vector(6)
let p[0] = vecmax(abs(v(x1.top) - v(x1.top)))
let p[1] = vecmax(abs(v(x1.top) - v(vddd)))
let p[2] = vecmax(abs(v(x1.top) - 0))
let p[3] = vecmax(abs(v(x1.top) - v(vddd)))
let p[4] = vecmax(abs(v(x1.top) - 0))
let p[5] = vecmax(abs(v(vddd) - 0))
let vp_mnc = vecmax(p)
* CB, the boot capacitor: c0 c1 = top bot
let vp_cb = vecmax(abs(v(x1.top) - v(x1.bot)))
let vpall = vector(11)
let vpall[0] = vp_ms
let vpall[1] = vp_mn2
let vpall[2] = vp_mn1
let vpall[3] = vp_mp1
let vpall[4] = vp_mp2
let vpall[5] = vp_mp3
let vpall[6] = vp_mn3
let vpall[7] = vp_mn4
let vpall[8] = vp_mn5
let vpall[9] = vp_mnc
let vpall[10] = vp_cb
let vmax = vecmax(vpall)
* the boosted gate and boot cap top at their highest (for the report)
let gmax = vecmax(v(x1.gate))
let tmax = vecmax(v(x1.top))
echo "vpair_ms_v = $&vp_ms"
echo "vpair_mn2_v = $&vp_mn2"
echo "vpair_mn1_v = $&vp_mn1"
echo "vpair_mp1_v = $&vp_mp1"
echo "vpair_mp2_v = $&vp_mp2"
echo "vpair_mp3_v = $&vp_mp3"
echo "vpair_mn3_v = $&vp_mn3"
echo "vpair_mn4_v = $&vp_mn4"
echo "vpair_mn5_v = $&vp_mn5"
echo "vpair_mnc_v = $&vp_mnc"
echo "vpair_cb_v = $&vp_cb"
echo "gate_max_v = $&gmax"
echo "top_max_v = $&tmax"
echo "vpair_max_v = $&vmax"
.endc
.end
