* startup: start-up of the whole IP from a supply ramp, five starts (row startup)
.include spice/colamp.spice
.include benches/lib/source.spice
.include benches/lib/clocks.spice
.include benches/lib/modload.spice
.param vicm=0.4 vid=1m tramp=10u
.param hold_oc=0 hold_cmc_hi=0 hold_cmc_lo=0 hold_bias=0
.param trel={tramp+0.2u}
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vsp sp 0 {vicm+vid/2}
vsn sn 0 {vicm-vid/2}
xsrc sp sn inp inn 0 tiasrc
xck ck ckb 0 clksrc
xdut inp inn outp outn ck ckb vdd 0 colamp
xload outp outn heldp heldn ck vdd 0 modload
* bench holds: outputs at opposite rails, cmc high, cmc low, bias off; released 0.2 us after the ramp
.model hold sw vt=0.5 vh=0 ron=100 roff=1e15
vhoc ctl_oc 0 pwl(0 {hold_oc} {trel} {hold_oc} {trel+1n} 0)
vhch ctl_ch 0 pwl(0 {hold_cmc_hi} {trel} {hold_cmc_hi} {trel+1n} 0)
vhcl ctl_cl 0 pwl(0 {hold_cmc_lo} {trel} {hold_cmc_lo} {trel+1n} 0)
vhbi ctl_bi 0 pwl(0 {hold_bias} {trel} {hold_bias} {trel+1n} 0)
sh1p xdut.o1p vdd ctl_oc 0 hold
sh1n xdut.o1n 0 ctl_oc 0 hold
sh2p xdut.o2p vdd ctl_oc 0 hold
sh2n xdut.o2n 0 ctl_oc 0 hold
sh3p outp vdd ctl_oc 0 hold
sh3n outn 0 ctl_oc 0 hold
sc1h xdut.xs1.cmc vdd ctl_ch 0 hold
sc2h xdut.xs2.cmc vdd ctl_ch 0 hold
sc3h xdut.xs3.cmc vdd ctl_ch 0 hold
sc1l xdut.xs1.cmc 0 ctl_cl 0 hold
sc2l xdut.xs2.cmc 0 ctl_cl 0 hold
sc3l xdut.xs3.cmc 0 ctl_cl 0 hold
sbia xdut.vbp vdd ctl_bi 0 hold
.save v(vdd) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(outp) v(outn)
* the boosted nodes of every switch instance (9 a stage: xshp xshn xazp xazn xfrp xfrn xfop xfon xbs);
* stage 1 is the extracted layout, flat: its switches' nodes are named xshp_gate, xshp_top, ...
.save v(xdut.xs1.xshp_gate) v(xdut.xs1.xshp_top) v(xdut.xs1.xshn_gate) v(xdut.xs1.xshn_top) v(xdut.xs1.xazp_gate) v(xdut.xs1.xazp_top)
+ v(xdut.xs1.xazn_gate) v(xdut.xs1.xazn_top) v(xdut.xs1.xfrp_gate) v(xdut.xs1.xfrp_top) v(xdut.xs1.xfrn_gate) v(xdut.xs1.xfrn_top)
+ v(xdut.xs1.xfop_gate) v(xdut.xs1.xfop_top) v(xdut.xs1.xfon_gate) v(xdut.xs1.xfon_top) v(xdut.xs1.xbs_gate) v(xdut.xs1.xbs_top)
+ v(xdut.xs2.xshp.gate) v(xdut.xs2.xshp.top) v(xdut.xs2.xshn.gate) v(xdut.xs2.xshn.top) v(xdut.xs2.xazp.gate) v(xdut.xs2.xazp.top)
+ v(xdut.xs2.xazn.gate) v(xdut.xs2.xazn.top) v(xdut.xs2.xfrp.gate) v(xdut.xs2.xfrp.top) v(xdut.xs2.xfrn.gate) v(xdut.xs2.xfrn.top)
+ v(xdut.xs2.xfop.gate) v(xdut.xs2.xfop.top) v(xdut.xs2.xfon.gate) v(xdut.xs2.xfon.top) v(xdut.xs2.xbs.gate) v(xdut.xs2.xbs.top)
+ v(xdut.xs3.xshp.gate) v(xdut.xs3.xshp.top) v(xdut.xs3.xshn.gate) v(xdut.xs3.xshn.top) v(xdut.xs3.xazp.gate) v(xdut.xs3.xazp.top)
+ v(xdut.xs3.xazn.gate) v(xdut.xs3.xazn.top) v(xdut.xs3.xfrp.gate) v(xdut.xs3.xfrp.top) v(xdut.xs3.xfrn.gate) v(xdut.xs3.xfrn.top)
+ v(xdut.xs3.xfop.gate) v(xdut.xs3.xfop.top) v(xdut.xs3.xfon.gate) v(xdut.xs3.xfon.top) v(xdut.xs3.xbs.gate) v(xdut.xs3.xbs.top)
* parameters the control section reads
.csparam vid_c={vid}
.control
set num_threads=1
set worst = 0
set vbmax = 0
let run = 0
while run < 5
  if run = 0
    alterparam tramp=10u
  else
    alterparam tramp=1u
  end
  alterparam hold_oc=0
  alterparam hold_cmc_hi=0
  alterparam hold_cmc_lo=0
  alterparam hold_bias=0
  if run = 1
    alterparam hold_oc=1
  end
  if run = 2
    alterparam hold_cmc_hi=1
  end
  if run = 3
    alterparam hold_cmc_lo=1
  end
  if run = 4
    alterparam hold_bias=1
  end
  reset
  tran 5n 60u 0 20n uic
  let d1 = v(xdut.o1p) - v(xdut.o1n)
  let d2 = v(xdut.o2p) - v(xdut.o2n)
  let d3 = v(outp) - v(outn)
  let m1 = (v(xdut.o1p) + v(xdut.o1n))/2 - v(vdd)/2
  let m2 = (v(xdut.o2p) + v(xdut.o2n))/2 - v(vdd)/2
  let m3 = (v(outp) + v(outn))/2 - v(vdd)/2
* largest boosted node of any switch in this start
* Every other switch node lies between 0 and vdd, so this bounds each terminal pair.
  let vb = 0
  foreach sw xs1.xshp_ xs1.xshn_ xs1.xazp_ xs1.xazn_ xs1.xfrp_ xs1.xfrn_ xs1.xfop_ xs1.xfon_ xs1.xbs_ xs2.xshp. xs2.xshn. xs2.xazp. xs2.xazn. xs2.xfrp. xs2.xfrn. xs2.xfop. xs2.xfon. xs2.xbs. xs3.xshp. xs3.xshn. xs3.xazp. xs3.xazn. xs3.xfrp. xs3.xfrn. xs3.xfop. xs3.xfon. xs3.xbs.
    foreach nd gate top
      let vn = vecmax(v(xdut.{$sw}{$nd}))
      let vb = (vb + vn + abs(vb - vn))/2
    end
  end
  if vb > $vbmax
    set vbmax = $&vb
  end
* A stage has started when its common mode is within 60 mV of vdd/2 at every later phase end and its
* difference within 10 % of the input times its gain at every later amplify end: a stage latched at
* opposite rails has the right common mode but the wrong difference.
* phase ends: ck edges at k us; stages 1 and 3 amplify while ck is low (ends at odd k), stage 2 while ck is high (even k)
  let tlast = 0
  let k = 1
  while k < 60
    let tk = k*1e-6 - 3e-9
    meas tran q1 find m1 at=$&tk
    meas tran q2 find m2 at=$&tk
    meas tran q3 find m3 at=$&tk
    let bad = (abs(q1) gt 0.06) + (abs(q2) gt 0.06) + (abs(q3) gt 0.06)
    let odd = k - 2*floor(k/2)
    if odd = 1
      meas tran e1 find d1 at=$&tk
      meas tran e3 find d3 at=$&tk
      let bad = bad + (abs(e1 - 5*vid_c) gt 0.5*vid_c) + (abs(e3 - 100*vid_c) gt 10*vid_c)
    else
      meas tran e2 find d2 at=$&tk
      let bad = bad + (abs(e2 - 25*vid_c) gt 2.5*vid_c)
    end
    if bad > 0
      let tlast = k
    end
    let k = k + 1
  end
* started after the last bad phase end; a bad one in the last 4 us means it never settled in the run
  if tlast > 55
    let tstart = 1000
  else
    let tstart = tlast + 1
  end
  echo "t_us_start$&run = $&tstart"
  if tstart > $worst
    set worst = $&tstart
  end
  let run = run + 1
end
echo "t_us = $worst"
echo "vpair_max_v = $vbmax"
.endc
.end
