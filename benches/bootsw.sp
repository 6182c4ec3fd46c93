bootsw: on-resistance of the bootstrapped switch over a = 0.2 to 0.65 V (rows boot_ron, boot_ratio)
.include benches/lib/clocks.spice

* supplies: the switch (vdut, its own so its power can be read) and the bench's clock inverters.
* Both ramp from 0 in 0.5 us, so the switch starts from rest.
vdut vddd 0 pwl(0 0 0.5u {vdd})
vinv vddi 0 pwl(0 0 0.5u {vdd})

xclk ck ckb 0 clksrc

* kit inverters making en and enb from ck (bench only; in the IP the clock generator drives them)
.subckt benchinv in out vdd vss
* P W=1 / N W=0.5 sets the trip point near vdd/2; a few fF of load switches in < 1 ns
XMP out in vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMN out in vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
.ends benchinv
xi1 ck enbd vddi 0 benchinv
xi2 enbd end vddi 0 benchinv
* 0 V sources: ammeters for the charge that en and enb draw
vmen end en 0
vmenb enbd enb 0

* the switch under test
x1 a b en enb vddd 0 bootsw

* a: the tracked side, an ideal source stepping in the off phases
va a 0 pwl(0 0.2 6.5u 0.2 6.501u 0.3 10.5u 0.3 10.501u 0.4 14.5u 0.4 14.501u 0.5
+ 18.5u 0.5 18.501u 0.6 22.5u 0.6 22.501u 0.65)

* b: stage 1's sampling capacitor, 5 units of 200 fF (cap_mim_m3_1 9.85 x 9.85 um)
xcs1 b 0 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 m=1
xcs2 b 0 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 m=1
xcs3 b 0 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 m=1
xcs4 b 0 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 m=1
xcs5 b 0 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 m=1

* the test current, on from on-edge + 100 ns to on-edge + 900 ns of on phases 3, 5, 7, ...
ib b 0 pulse(0 1u 5.1u 1n 1n 798n 4u)

.tran 0.5n 27u
.save v(a) v(b) v(en) v(enb) v(vddd) i(vdut) i(vmen) i(vmenb) v(x1.gate)

.control
set num_threads=1
run
let vab = v(a) - v(b)
* level i: on phase without current from 3 + 4i us, with current from 5 + 4i us
* Both are read at on-edge + 880 ns, where the boot capacitor has lost the most charge. The reading
* without current removes the offset left by leakage and by the edge.
meas tran z0 find vab at=3.88u
meas tran e0 find vab at=5.88u
meas tran z1 find vab at=7.88u
meas tran e1 find vab at=9.88u
meas tran z2 find vab at=11.88u
meas tran e2 find vab at=13.88u
meas tran z3 find vab at=15.88u
meas tran e3 find vab at=17.88u
meas tran z4 find vab at=19.88u
meas tran e4 find vab at=21.88u
meas tran z5 find vab at=23.88u
meas tran e5 find vab at=25.88u
let r0p2 = (e0 - z0) / 1e-6 / 1e3
let r0p3 = (e1 - z1) / 1e-6 / 1e3
let r0p4 = (e2 - z2) / 1e-6 / 1e3
let r0p5 = (e3 - z3) / 1e-6 / 1e3
let r0p6 = (e4 - z4) / 1e-6 / 1e3
let r0p65 = (e5 - z5) / 1e-6 / 1e3
let rv = vector(5)
let rv[0] = r0p2
let rv[1] = r0p3
let rv[2] = r0p4
let rv[3] = r0p5
let rv[4] = r0p6
let rmax = vecmax(rv)
let rmin = vecmin(rv)
* a resistance that is not positive means a switch that did not conduct or a broken reading
if rmin <= 0
  echo "bootsw: R_on reading not positive: the switch did not conduct"
  quit 1
end
let ratio = rmax / rmin
* the switch's mean power over 3 .. 27 us (12 periods)
meas tran idd avg i(vdut) from=3u to=27u
meas tran vsup find v(vddd) at=26u
let pwr = -idd * vsup * 1e9
* en and enb: charge through each pin on its rising edge (7 us for en, 8 us for enb) and on its
* falling edge (8 us for en, 9 us for enb), over vdd: the effective load on the clock generator
meas tran qenr integ i(vmen) from=6.99u to=7.05u
meas tran qenf integ i(vmen) from=7.99u to=8.05u
meas tran qenbr integ i(vmenb) from=7.99u to=8.05u
meas tran qenbf integ i(vmenb) from=8.99u to=9.05u
let cenr = abs(qenr) / vsup * 1e15
let cenf = abs(qenf) / vsup * 1e15
let cenbr = abs(qenbr) / vsup * 1e15
let cenbf = abs(qenbf) / vsup * 1e15
echo "ron_0p2_kohm = $&r0p2"
echo "ron_0p3_kohm = $&r0p3"
echo "ron_0p4_kohm = $&r0p4"
echo "ron_0p5_kohm = $&r0p5"
echo "ron_0p6_kohm = $&r0p6"
echo "ron_max_kohm = $&rmax"
echo "ron_ratio = $&ratio"
echo "ron_0p65_kohm = $&r0p65"
echo "power_nw = $&pwr"
echo "cin_en_rise_ff = $&cenr"
echo "cin_en_fall_ff = $&cenf"
echo "cin_enb_rise_ff = $&cenbr"
echo "cin_enb_fall_ff = $&cenbf"
.endc
.end
