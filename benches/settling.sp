* settling: each stage's settling error at the end of its amplify phase (rows settle_s1, settle_s2, settle_s3)
.include spice/colamp.spice
.include benches/lib/source.spice
.include benches/lib/modload.spice
.param vicm=0.4 vstep=1.5m tper=2u tedge=5n
* stretch: the clock's own time stands still for dx from ts (the middle of the phase), so that phase
* lasts tper/2 + dx and its edges keep their 5 ns; dx = 0: no stretch, dx = 9 tper/2: tenfold
.param ts=100u dx=0
vdd vdd 0 {vdd}
vsp sp 0 pwl(0 {vicm-vstep/2} 20.5u {vicm-vstep/2} 20.501u {vicm+vstep/2})
vsn sn 0 pwl(0 {vicm+vstep/2} 20.5u {vicm+vstep/2} 20.501u {vicm-vstep/2})
xsrc sp sn inp inn 0 tiasrc

* The clock is a behavioural source, so that one phase can be stretched.
* clock: warped time tw, then a trapezoid that rises at tper/2 and falls at tper in tw
.func tw(t) {(t < ts) ? t : ((t < ts+dx) ? ts : t - dx)}
.func ph(t) {tw(t) - tper*floor(tw(t)/tper)}
bck ckx 0 v = {vdd} * (min(max((ph(time) - tper/2)/tedge, 0), 1) - min(max((ph(time) - tper + tedge)/tedge, 0), 1))
bckb ckbx 0 v = {vdd} - v(ckx)
rck ckx ck 1k
rckb ckbx ckb 1k
xdut inp inn outp outn ck ckb vdd 0 colamp
xload outp outn heldp heldn ck vdd 0 modload
.save v(ck) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(outp) v(outn)
* parameters the control section reads
.csparam vstep_c={vstep}
.control
set num_threads=1
* run 0: normal clock
tran 2n 25.5u 0 2n
* the step reaches the amplify phases of stage 1 at [22, 23] us, stage 2 at [23, 24] us, stage 3 at [24, 25] us
let d1 = v(xdut.o1p) - v(xdut.o1n)
let d2 = v(xdut.o2p) - v(xdut.o2n)
let d3 = v(outp) - v(outn)
meas tran s1_prev find d1 at=20.99u
meas tran s1_end find d1 at=22.99u
meas tran s2_prev find d2 at=21.99u
meas tran s2_end find d2 at=23.99u
meas tran s3_prev find d3 at=22.99u
meas tran s3_end find d3 at=24.99u
* the stages' outputs around the step, for the datasheet's plot (doc/plots.py)
set wr_singlescale
set wr_vecnames
wrdata settling.dat d1 d2 d3
* keep the figures as variables: each run makes a new plot
set s1p = $&s1_prev
set s1e = $&s1_end
set s2p = $&s2_prev
set s2e = $&s2_end
set s3p = $&s3_prev
set s3e = $&s3_end
* run 1: stretch stage 1's amplify phase [22, 23] us tenfold: it ends at 32 us
alterparam ts=22.5u
alterparam dx=9u
reset
tran 2n 32.5u 0 2n
let d1 = v(xdut.o1p) - v(xdut.o1n)
meas tran s1_long find d1 at=31.99u
set s1l = $&s1_long
* run 2: stretch stage 2's amplify phase [23, 24] us: it ends at 33 us
alterparam ts=23.5u
reset
tran 2n 33.5u 0 2n
let d2 = v(xdut.o2p) - v(xdut.o2n)
meas tran s2_long find d2 at=32.99u
set s2l = $&s2_long
* run 3: stretch stage 3's amplify phase [24, 25] us: it ends at 34 us
alterparam ts=24.5u
reset
tran 2n 34.5u 0 2n
let d3 = v(outp) - v(outn)
meas tran s3_long find d3 at=33.99u
set s3l = $&s3_long
let err_s1_pct = 100*abs(($s1e) - ($s1l))/abs(($s1e) - ($s1p))
let err_s2_pct = 100*abs(($s2e) - ($s2l))/abs(($s2e) - ($s2p))
let err_s3_pct = 100*abs(($s3e) - ($s3l))/abs(($s3e) - ($s3p))
let step_s1_mv = 1000*(($s1e) - ($s1p))
let step_s2_mv = 1000*(($s2e) - ($s2p))
let step_s3_mv = 1000*(($s3e) - ($s3p))
echo "step_s1_mv = $&step_s1_mv"
echo "step_s2_mv = $&step_s2_mv"
echo "step_s3_mv = $&step_s3_mv"
* each stage's gain over the step, beside its capacitor ratio
let gain_s1 = step_s1_mv/(2000*vstep_c)
let gain_s2 = step_s2_mv/step_s1_mv
let gain_s3 = step_s3_mv/step_s2_mv
echo "gain_s1 = $&gain_s1"
echo "gain_s2 = $&gain_s2"
echo "gain_s3 = $&gain_s3"
echo "err_s1_pct = $&err_s1_pct"
echo "err_s2_pct = $&err_s2_pct"
echo "err_s3_pct = $&err_s3_pct"
.endc
.end
