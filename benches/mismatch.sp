* mismatch: stage 1 under device and capacitor mismatch, one seed a run (rows mm_gain, mm_cm, mm_clip)
.include spice/stage1.spice
.include spice/stage2.spice
.include benches/lib/source.spice
.include benches/lib/clocks.spice
.param vicm=0.4 lv=15m
vdd vdd 0 {vdd}
vsp sp 0 pwl(0 {vicm}
+ 22.5u {vicm} 22.501u {vicm+lv/2}
+ 28.5u {vicm+lv/2} 28.501u {vicm+lv}
+ 34.5u {vicm+lv} 34.501u {vicm-lv/2}
+ 40.5u {vicm-lv/2} 40.501u {vicm-lv})
vsn sn 0 pwl(0 {vicm}
+ 22.5u {vicm} 22.501u {vicm-lv/2}
+ 28.5u {vicm-lv/2} 28.501u {vicm-lv}
+ 34.5u {vicm-lv} 34.501u {vicm+lv/2}
+ 40.5u {vicm+lv/2} 40.501u {vicm+lv})
xsrc sp sn inp inn 0 tiasrc
xck ck ckb 0 clksrc
xclk ck ckb p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 clkgen
xbias vbp vdd 0 bias
xs1 inp inn o1p o1n p1 p1b p1e p1eb p2 p2b vbp vdd 0 stage1
xs2 o1p o1n o2p o2n p2 p2b p2e p2eb p1 p1b vbp vdd 0 stage2
.save v(o1p) v(o1n)
* parameters the control section reads
.csparam vdd_c={vdd} lv_c={lv}
.control
set num_threads=1
tran 5n 47.5u 0 10n
let od = v(o1p) - v(o1n)
let oc = (v(o1p) + v(o1n))/2 - vdd_c/2
* stage 1's output 3 ns before the end of its amplify phase, third period of each level
meas tran y0 find od at=22.997u
meas tran y1 find od at=28.997u
meas tran y2 find od at=34.997u
meas tran y3 find od at=40.997u
meas tran y4 find od at=46.997u
meas tran c0 find oc at=22.997u
meas tran c1 find oc at=28.997u
meas tran c2 find oc at=34.997u
meas tran c3 find oc at=40.997u
meas tran c4 find oc at=46.997u
* inputs (differential) of the levels: 0, +lv, +2 lv, -lv, -2 lv
let gseg1 = (y3 - y4)/lv_c
let gseg2 = (y0 - y3)/lv_c
let gseg3 = (y1 - y0)/lv_c
let gseg4 = (y2 - y1)/lv_c
let gcent = (y1 - y3)/(2*lv_c)
let e1 = abs(gseg1/5 - 1)
let e2 = abs(gseg2/5 - 1)
let e3 = abs(gseg3/5 - 1)
let e4 = abs(gseg4/5 - 1)
* larger of two values: (a + b + |a - b|)/2
let e12 = (e1 + e2 + abs(e1 - e2))/2
let e34 = (e3 + e4 + abs(e3 - e4))/2
let emax = (e12 + e34 + abs(e12 - e34))/2
let gain_ok = emax le 0.03
let k1 = abs(gcent - gseg1)
let k4 = abs(gcent - gseg4)
* clip counts an expanding outer segment too
let clip_pct = 100*((k1 + k4 + abs(k1 - k4))/2)/abs(gcent)
let a01 = (abs(c0) + abs(c1) + abs(abs(c0) - abs(c1)))/2
let a23 = (abs(c2) + abs(c3) + abs(abs(c2) - abs(c3)))/2
let a03 = (a01 + a23 + abs(a01 - a23))/2
let cm_err_mv = 1000*(a03 + abs(c4) + abs(a03 - abs(c4)))/2
echo "gseg1 = $&gseg1"
echo "gseg2 = $&gseg2"
echo "gseg3 = $&gseg3"
echo "gseg4 = $&gseg4"
echo "gain_ok = $&gain_ok"
echo "clip_pct = $&clip_pct"
echo "cm_err_mv = $&cm_err_mv"
.endc
.end
