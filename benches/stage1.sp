* stage1: gain of the first stage alone at two DC input levels (row stage1_gain)
.include spice/stage1.spice
.include spice/stage2.spice
.include benches/lib/source.spice
.include benches/lib/clocks.spice
.param vicm=0.4 lv=30m
vdd vdd 0 {vdd}

* +lv/2 a side until 22.5 us, then -lv/2 a side
vsp sp 0 pwl(0 {vicm+lv/2} 22.5u {vicm+lv/2} 22.501u {vicm-lv/2})
vsn sn 0 pwl(0 {vicm-lv/2} 22.5u {vicm-lv/2} 22.501u {vicm+lv/2})
xsrc sp sn inp inn 0 tiasrc
xck ck ckb 0 clksrc
xclk ck ckb p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 clkgen
xbias vbp vdd 0 bias
xs1 inp inn o1p o1n p1 p1b p1e p1eb p2 p2b vbp vdd 0 stage1
xs2 o1p o1n o2p o2n p2 p2b p2e p2eb p1 p1b vbp vdd 0 stage2
.save v(o1p) v(o1n)
.csparam lv_c={lv}

.control
set num_threads=1
tran 5n 29.5u 0 10n
let od = v(o1p) - v(o1n)
* end of the amplify phase (ck rise - 3 ns), three periods after each level starts
meas tran ya find od at=22.997u
meas tran yb find od at=28.997u
let gain_vv = (ya - yb)/(2*lv_c)
echo "gain_vv = $&gain_vv"
.endc
.end
