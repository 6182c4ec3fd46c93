* noise: input-referred noise of the IP from 1 Hz to 1 kHz, an estimate from .noise plus kT/C (row noise)
* the specification judges noise on the schematic: stage 1 here is its schematic copy (make benchlib)
.include spice/stage2.spice
.include spice/stage3.spice
.include build/benchlib/colamp_schematic.spice
.include benches/lib/source.spice
.include benches/lib/clocks.spice
* KLU breaks .noise, so the sparse solver is used
.option sparse
.param vicm=0.4
.csparam vddv = {vdd}
vdd vdd 0 {vdd}
* the simulator's temperature in kelvin, for kT
btk tk 0 v = temper + 273.15

* modulator load (bench only; the specification's Interpretation, "Load"): each output tracks a 0.5 pF
* cap_mim_m3_1 (15.7 x 15.7 um) through a transmission gate while ck is low (trk = ckb, trkb = ck); the
* capacitor is reset to vdd/2 while rst is high (ck rise + 100 ns to ck fall - 100 ns).
.subckt nzload outp outn heldp heldn trk trkb rst vdd vss
XTNP outp trk heldp vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
XTPP outp trkb heldp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
XTNN outn trk heldn vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
XTPN outn trkb heldn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
XRP heldp rst vmid vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XRN heldn rst vmid vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
vmid vmid vss {vdd/2}
XCLP heldp vss sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1 m=1
XCLN heldn vss sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1 m=1
.ends nzload

* hold of a node n: noiseless switchable resistor, 1e15 H inductor, level source vl
* The inductor is a DC short and open over the whole noise band. A 1e15 ohm resistor in its place
* did not hold (the .op ended 0.73 V off the transient at typ).
.subckt nzhold n
rsw n m 1e30 noisy=0
lh m lvl 1e15
vl lvl 0 0
.ends nzhold

* the IP with the bench's source, clock and load; vsp (ac 1) is the noise runs' input
vsp sp 0 dc {vicm} ac 1
vsn sn 0 {vicm}
xsrc sp sn inp inn 0 tiasrc
xck ck ckb 0 clksrc
xa inp inn outp outn ck ckb vdd 0 colampsch
vrst rst 0 pulse(0 {vdd} 1.1u 5n 5n 0.79u 2u)
xload outp outn heldp heldn ckb ck rst vdd 0 nzload

* probes (noiseless VCVS, no load). csd: differential voltage across stage 1's Cs, (bp - gp) - (bn - gn).
ecs1 ncs1 0 xa.xs1.bp xa.xs1.gp 1
ecs2 csd ncs1 xa.xs1.bn xa.xs1.gn -1
* cq: stage 1's summing-node charge over Cs, differential, as it is frozen when se opens in sampling:
* q/Cs = (Cgp/Cs) v(gp) - v(bp) - (Cf/Cs) v(fp), p minus n (gains set in .control from the capacitances)
eq1 nq1 0 xa.xs1.gp 0 1
eq2 nq2 nq1 xa.xs1.bp 0 -1
eq3 nq3 nq2 xa.xs1.fp 0 -1
eq4 nq4 nq3 xa.xs1.gn 0 -1
eq5 nq5 nq4 xa.xs1.bn 0 1
eq6 cq nq5 xa.xs1.fn 0 1

* holds: each stage's outputs, cmc, summing nodes, bottom plate and the gates of its nine switches
* With the clock stopped these nodes have no DC path, and the current-source tails leave each op-amp's
* common mode tens of mV off its running level, so all are held at the transient's levels.
xh1op xa.o1p nzhold
xh1on xa.o1n nzhold
xh1gp xa.xs1.gp nzhold
xh1gn xa.xs1.gn nzhold
xh1bp xa.xs1.bp nzhold
xh1cmc xa.xs1.cmc nzhold
xh1fop xa.xs1.xfop.gate nzhold
xh1fon xa.xs1.xfon.gate nzhold
xh1bs xa.xs1.xbs.gate nzhold
xh1shp xa.xs1.xshp.gate nzhold
xh1shn xa.xs1.xshn.gate nzhold
xh1azp xa.xs1.xazp.gate nzhold
xh1azn xa.xs1.xazn.gate nzhold
xh1frp xa.xs1.xfrp.gate nzhold
xh1frn xa.xs1.xfrn.gate nzhold
xh2op xa.o2p nzhold
xh2on xa.o2n nzhold
xh2gp xa.xs2.gp nzhold
xh2gn xa.xs2.gn nzhold
xh2bp xa.xs2.bp nzhold
xh2cmc xa.xs2.cmc nzhold
xh2fop xa.xs2.xfop.gate nzhold
xh2fon xa.xs2.xfon.gate nzhold
xh2bs xa.xs2.xbs.gate nzhold
xh2shp xa.xs2.xshp.gate nzhold
xh2shn xa.xs2.xshn.gate nzhold
xh2azp xa.xs2.xazp.gate nzhold
xh2azn xa.xs2.xazn.gate nzhold
xh2frp xa.xs2.xfrp.gate nzhold
xh2frn xa.xs2.xfrn.gate nzhold
xh3op outp nzhold
xh3on outn nzhold
xh3gp xa.xs3.gp nzhold
xh3gn xa.xs3.gn nzhold
xh3bp xa.xs3.bp nzhold
xh3cmc xa.xs3.cmc nzhold
xh3fop xa.xs3.xfop.gate nzhold
xh3fon xa.xs3.xfon.gate nzhold
xh3bs xa.xs3.xbs.gate nzhold
xh3shp xa.xs3.xshp.gate nzhold
xh3shn xa.xs3.xshn.gate nzhold
xh3azp xa.xs3.xazp.gate nzhold
xh3azn xa.xs3.xazn.gate nzhold
xh3frp xa.xs3.xfrp.gate nzhold
xh3frn xa.xs3.xfrn.gate nzhold

.save onoise_spectrum inoise_spectrum onoise_total inoise_total v(tk) v(ck) v(csd) v(cq) v(xa.vbp)
+ v(xa.p1) v(xa.p1e) v(xa.p2) v(xa.p2e) v(xa.o1p) v(xa.o1n) v(xa.o2p) v(xa.o2n) v(outp) v(outn)
+ v(xa.xs1.gp) v(xa.xs1.gn) v(xa.xs1.bp) v(xa.xs1.bn) v(xa.xs1.cmc)
+ v(xa.xs2.gp) v(xa.xs2.gn) v(xa.xs2.bp) v(xa.xs2.bn) v(xa.xs2.cmc)
+ v(xa.xs3.gp) v(xa.xs3.gn) v(xa.xs3.bp) v(xa.xs3.bn) v(xa.xs3.cmc)
+ v(xa.xs1.xamp.tp) v(xa.xs1.xamp.tn) v(xa.xs1.xcm.sns) v(xa.xs2.xamp.tp) v(xa.xs2.xamp.tn) v(xa.xs2.xcm.sns)
+ v(xa.xs3.xamp.tp) v(xa.xs3.xamp.tn) v(xa.xs3.xcm.sns)
+ v(xa.xs1.xfop.gate) v(xa.xs1.xfon.gate) v(xa.xs1.xbs.gate) v(xa.xs1.xshp.gate) v(xa.xs1.xshn.gate)
+ v(xa.xs1.xazp.gate) v(xa.xs1.xazn.gate) v(xa.xs1.xfrp.gate) v(xa.xs1.xfrn.gate)
+ v(xa.xs2.xfop.gate) v(xa.xs2.xfon.gate) v(xa.xs2.xbs.gate) v(xa.xs2.xshp.gate) v(xa.xs2.xshn.gate)
+ v(xa.xs2.xazp.gate) v(xa.xs2.xazn.gate) v(xa.xs2.xfrp.gate) v(xa.xs2.xfrn.gate)
+ v(xa.xs3.xfop.gate) v(xa.xs3.xfon.gate) v(xa.xs3.xbs.gate) v(xa.xs3.xshp.gate) v(xa.xs3.xshn.gate)
+ v(xa.xs3.xazp.gate) v(xa.xs3.xazn.gate) v(xa.xs3.xfrp.gate) v(xa.xs3.xfrn.gate)
+ v(xa.xs1.xfop.top) v(xa.xs1.xfon.top) v(xa.xs1.xbs.top) v(xa.xs1.xshp.top) v(xa.xs1.xshn.top)
+ v(xa.xs1.xazp.top) v(xa.xs1.xazn.top) v(xa.xs1.xfrp.top) v(xa.xs1.xfrn.top)
+ v(xa.xs2.xfop.top) v(xa.xs2.xfon.top) v(xa.xs2.xbs.top) v(xa.xs2.xshp.top) v(xa.xs2.xshn.top)
+ v(xa.xs2.xazp.top) v(xa.xs2.xazn.top) v(xa.xs2.xfrp.top) v(xa.xs2.xfrn.top)
+ v(xa.xs3.xfop.top) v(xa.xs3.xfon.top) v(xa.xs3.xbs.top) v(xa.xs3.xshp.top) v(xa.xs3.xshn.top)
+ v(xa.xs3.xazp.top) v(xa.xs3.xazn.top) v(xa.xs3.xfrp.top) v(xa.xs3.xfrn.top)

.control
set num_threads=1
* ---- 1. transient, resampled on its 5 ns grid (no printout, unlike meas): point 2196 is 10.98 us, 20 ns
* before p2 ends (ck rises at 11 us); point 2396 is 11.98 us, before p1 ends. Levels: a... (end of p2),
* b... (end of p1); k is the stage; o1, o2, o3 are the stage outputs (o3 = the IP's outp, outn).
tran 5n 12.1u 0 5n
linearize
let ip2 = 2196
let ip1 = 2396
let grid_ok = (abs(time[$&ip2] - 10.98e-6) lt 1e-9) * (abs(time[$&ip1] - 11.98e-6) lt 1e-9)
foreach k 1 2 3
  foreach n gp gn bp bn cmc
    let a$k$n = v(xa.xs{$k}.{$n})[$&ip2]
    let b$k$n = v(xa.xs{$k}.{$n})[$&ip1]
  end
  foreach n tp tn
    let a$k$n = v(xa.xs{$k}.xamp.{$n})[$&ip2]
    let b$k$n = v(xa.xs{$k}.xamp.{$n})[$&ip1]
  end
  let a{$k}sns = v(xa.xs{$k}.xcm.sns)[$&ip2]
  let b{$k}sns = v(xa.xs{$k}.xcm.sns)[$&ip1]
  foreach n fop fon bs shp shn azp azn frp frn
    let a$k$n = v(xa.xs{$k}.x{$n}.gate)[$&ip2]
    let b$k$n = v(xa.xs{$k}.x{$n}.gate)[$&ip1]
    let at$k$n = v(xa.xs{$k}.x{$n}.top)[$&ip2]
    let bt$k$n = v(xa.xs{$k}.x{$n}.top)[$&ip1]
  end
end
foreach n p1 p1e p2 p2e vbp
  let a$n = v(xa.{$n})[$&ip2]
  let b$n = v(xa.{$n})[$&ip1]
end
let a1op = v(xa.o1p)[$&ip2]
let a1on = v(xa.o1n)[$&ip2]
let a2op = v(xa.o2p)[$&ip2]
let a2on = v(xa.o2n)[$&ip2]
let a3op = v(outp)[$&ip2]
let a3on = v(outn)[$&ip2]
let b1op = v(xa.o1p)[$&ip1]
let b1on = v(xa.o1n)[$&ip1]
let b2op = v(xa.o2p)[$&ip1]
let b2on = v(xa.o2n)[$&ip1]
let b3op = v(outp)[$&ip1]
let b3on = v(outn)[$&ip1]
set trp = $curplot

* ---- 2. p2 state (ck low, its source's initial value), holds at the levels of the end of p2: every
* stage's outputs and cmc; at stages 1 and 3 (amplifying) gp, gn, bp and the gates of xfop, xfon, xbs; at
* stage 2 (sampling) the gates of its input, auto-zero and Cf-reset switches
foreach k 1 2 3
  foreach n op on cmc
    alter @v.xh$k{$n}.vl[dc] = {$trp}.a$k$n
    alter @r.xh$k{$n}.rsw[resistance] = 1
  end
end
foreach k 1 3
  foreach n gp gn bp fop fon bs
    alter @v.xh$k{$n}.vl[dc] = {$trp}.a$k$n
    alter @r.xh$k{$n}.rsw[resistance] = 1
  end
end
foreach n shp shn azp azn frp frn
  alter @v.xh2{$n}.vl[dc] = {$trp}.a2$n
  alter @r.xh2{$n}.rsw[resistance] = 1
end
op
* largest |op - transient|, and where
let dev = 0
set devat = none
foreach k 1 2 3
  foreach n gp gn bp bn cmc
    let d = abs(v(xa.xs{$k}.{$n}) - {$trp}.a$k$n)
    if d > dev
      let dev = d
      set devat = "p2 xs$k $n"
    end
  end
  foreach n tp tn
    let d = abs(v(xa.xs{$k}.xamp.{$n}) - {$trp}.a$k$n)
    if d > dev
      let dev = d
      set devat = "p2 xs$k xamp $n"
    end
  end
  let d = abs(v(xa.xs{$k}.xcm.sns) - {$trp}.a{$k}sns)
  if d > dev
    let dev = d
    set devat = "p2 xs$k xcm sns"
  end
end
foreach k 1 3
  foreach n fop fon bs
    let d = abs(v(xa.xs{$k}.x{$n}.gate) - {$trp}.a$k$n)
    let e = abs(v(xa.xs{$k}.x{$n}.top) - {$trp}.at$k$n)
    let d = (d + e + abs(d - e))/2
    if d > dev
      let dev = d
      set devat = "p2 xs$k x$n gate/top"
    end
  end
end
foreach n shp shn azp azn frp frn
  let d = abs(v(xa.xs2.x{$n}.gate) - {$trp}.a2$n)
  let e = abs(v(xa.xs2.x{$n}.top) - {$trp}.at2$n)
  let d = (d + e + abs(d - e))/2
  if d > dev
    let dev = d
    set devat = "p2 xs2 x$n gate/top"
  end
end
foreach n p1 p1e p2 p2e vbp
  let d = abs(v(xa.{$n}) - {$trp}.a$n)
  if d > dev
    let dev = d
    set devat = "p2 $n"
  end
end
let dev_p2 = 1000*dev
set devat_p2 = "$devat"
* capacitances at the corner, read from the netlist's instances (p side; the n side is its copy):
* Cs = 5 units + trim (stages 1, 2), 4 units + trim (stage 3); Cf = 1 unit; Cp = the summing node's wire
* load + the gate capacitance (cgg at this operating point) of the four op-amp devices whose gate it is
* (input inverter MN2, MP2 and the neutralising MXN2, MXP2). Stage 2 samples in this state: its Cp here.
let kt = boltz*v(tk)
let cs1 = 0
foreach u csp1 csp2 csp3 csp4 csp5 ctp
  let cs1 = cs1 + @c.xa.xs1.xcap.x{$u}.c1[capacitance]
end
let cf1 = @c.xa.xs1.xcap.xcfp.c1[capacitance]
let cs2 = 0
foreach u csp1 csp2 csp3 csp4 csp5 ctp
  let cs2 = cs2 + @c.xa.xs2.x{$u}.c1[capacitance]
end
let cf2 = @c.xa.xs2.xcfp.c1[capacitance]
let cs3 = 0
foreach u csp1 csp2 csp3 csp4 ctp
  let cs3 = cs3 + @c.xa.xs3.x{$u}.c1[capacitance]
end
let cf3 = @c.xa.xs3.xcfp.c1[capacitance]
let cp2 = @c.xa.xs2.cw_gp[capacitance] + @m.xa.xs2.xamp.xmn2.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xa.xs2.xamp.xmp2.msky130_fd_pr__pfet_01v8_lvt[cgg] + @m.xa.xs2.xamp.xmxn2.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xa.xs2.xamp.xmxp2.msky130_fd_pr__pfet_01v8_lvt[cgg]
set opp2 = $curplot

* .noise at stage 1's and stage 3's outputs (differential), 20 points a decade from 1 Hz to 1 GHz: point i
* is at 10^(i/20) Hz (60: 1 kHz; 100: 100 kHz). Split of each output spectrum S(f):
*   white level  Sw = S(100 kHz): flicker is negligible there and the closed loop is still flat (in these
*                runs the flicker corner was 1.6 to 4.5 kHz and the -3 dB point 0.8 to 2 MHz);
*   flicker      fl = integral over 1 Hz..1 kHz of (S - Sw): counted in band directly;
*   sampled      wh = integral over 1 Hz..1 GHz of S, minus fl: the variance that the next sampling (or
*                the modulator) holds; it spreads over 0..250 kHz.
noise v(xa.o1p,xa.o1n) vsp dec 20 1 1G
setplot previous
let s = onoise_spectrum^2
let is = integ(s)
let sw = s[100]
let fl1 = is[60] - sw*(frequency[60] - frequency[0])
let wh1 = is[length(is)-1] - fl1
set np1 = $curplot
noise v(outp,outn) vsp dec 20 1 1G
setplot previous
let s = onoise_spectrum^2
let is = integ(s)
let sw = s[100]
let fl3 = is[60] - sw*(frequency[60] - frequency[0])
let wh3 = is[length(is)-1] - fl3
set np3 = $curplot

* ---- 3. p1 state (ck high, the load's reset on), holds at the levels of the end of p1: every stage's
* outputs and cmc; at stage 2 (amplifying) gp, gn, bp and the gates of xfop, xfon, xbs; at stages 1 and 3
* (sampling) the gates of their input, auto-zero and Cf-reset switches
alter @v.xck.vck[pulse] = [ $&vddv 0 1u 5n 5n 1u 2u ]
alter @v.xck.vckb[pulse] = [ 0 $&vddv 1u 5n 5n 1u 2u ]
alter @vrst[pulse] = [ $&vddv 0 1u 5n 5n 1u 2u ]
foreach k 1 2 3
  foreach n op on cmc
    alter @v.xh$k{$n}.vl[dc] = {$trp}.b$k$n
  end
end
foreach k 1 3
  foreach n gp gn bp fop fon bs
    alter @r.xh$k{$n}.rsw[resistance] = 1e30
  end
  foreach n shp shn azp azn frp frn
    alter @v.xh$k{$n}.vl[dc] = {$trp}.b$k$n
    alter @r.xh$k{$n}.rsw[resistance] = 1
  end
end
foreach n shp shn azp azn frp frn
  alter @r.xh2{$n}.rsw[resistance] = 1e30
end
foreach n gp gn bp fop fon bs
  alter @v.xh2{$n}.vl[dc] = {$trp}.b2$n
  alter @r.xh2{$n}.rsw[resistance] = 1
end
op
let dev = 0
set devat = none
foreach k 1 2 3
  foreach n gp gn bp bn cmc
    let d = abs(v(xa.xs{$k}.{$n}) - {$trp}.b$k$n)
    if d > dev
      let dev = d
      set devat = "p1 xs$k $n"
    end
  end
  foreach n tp tn
    let d = abs(v(xa.xs{$k}.xamp.{$n}) - {$trp}.b$k$n)
    if d > dev
      let dev = d
      set devat = "p1 xs$k xamp $n"
    end
  end
  let d = abs(v(xa.xs{$k}.xcm.sns) - {$trp}.b{$k}sns)
  if d > dev
    let dev = d
    set devat = "p1 xs$k xcm sns"
  end
end
foreach n fop fon bs
  let d = abs(v(xa.xs2.x{$n}.gate) - {$trp}.b2$n)
  let e = abs(v(xa.xs2.x{$n}.top) - {$trp}.bt2$n)
  let d = (d + e + abs(d - e))/2
  if d > dev
    let dev = d
    set devat = "p1 xs2 x$n gate/top"
  end
end
foreach k 1 3
  foreach n shp shn azp azn frp frn
    let d = abs(v(xa.xs{$k}.x{$n}.gate) - {$trp}.b$k$n)
    let e = abs(v(xa.xs{$k}.x{$n}.top) - {$trp}.bt$k$n)
    let d = (d + e + abs(d - e))/2
    if d > dev
      let dev = d
      set devat = "p1 xs$k x$n gate/top"
    end
  end
end
foreach n p1 p1e p2 p2e vbp
  let d = abs(v(xa.{$n}) - {$trp}.b$n)
  if d > dev
    let dev = d
    set devat = "p1 $n"
  end
end
let dev_p1 = 1000*dev
set devat_p1 = "$devat"
* Cp of stages 1 and 3, which sample in this state; the source's resistance
let cp1 = @m.xa.xs1.xamp.xmn2.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xa.xs1.xamp.xmp2.msky130_fd_pr__pfet_01v8_lvt[cgg] + @m.xa.xs1.xamp.xmxn2.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xa.xs1.xamp.xmxp2.msky130_fd_pr__pfet_01v8_lvt[cgg]
let cp3 = @c.xa.xs3.cw_gp[capacitance] + @m.xa.xs3.xamp.xmn2.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xa.xs3.xamp.xmp2.msky130_fd_pr__pfet_01v8_lvt[cgg] + @m.xa.xs3.xamp.xmxn2.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xa.xs3.xamp.xmxp2.msky130_fd_pr__pfet_01v8_lvt[cgg]
let rsrc = @r.xsrc.rsp[resistance]
set opp1 = $curplot
* stage 1's sampled-charge probe: gains from stage 1's capacitances (cgp1 = Cs + Cf + Cp)
let cgp1 = {$opp2}.cs1 + {$opp2}.cf1 + cp1
let kgp = cgp1/{$opp2}.cs1
let mkgp = -kgp
let kf = {$opp2}.cf1/{$opp2}.cs1
let mkf = -kf
alter eq1 gain = kgp
alter eq3 gain = mkf
alter eq4 gain = mkgp
alter eq6 gain = kf

* .noise at stage 2's output (split as above)
noise v(xa.o2p,xa.o2n) vsp dec 20 1 1G
setplot previous
let s = onoise_spectrum^2
let is = integ(s)
let sw = s[100]
let fl2 = is[60] - sw*(frequency[60] - frequency[0])
let wh2 = is[length(is)-1] - fl2
set np2 = $curplot
* the source's share of what stage 1 samples: its two 20 kohm resistors (4kTR each, in series with vsp and
* vsn) reach the voltage across Cs as vsp does: Ssrc = 2 x 4kTR |H|^2 with |H| = onoise/inoise; all of it
* is white (the source's pole is at ~4 MHz), so it spreads over 0..250 kHz
noise v(csd) vsp dec 20 1 1G
setplot previous
let h2 = (onoise_spectrum/inoise_spectrum)^2
let ssrc = 2*4*{$opp2}.kt*{$opp1}.rsrc*h2
let is = integ(ssrc)
let var_src = is[length(is)-1]
set nps = $curplot
* cross-check of the kT/C estimate of stage 1 (not part of the figure): the white part (split as above) of
* the simulated sampled summing-node charge (source, switches and op-amp 1 in auto-zero: all of it) over
* the analytic 2kT(Cs + Cf + Cp)/Cs^2 below
noise v(cq) vsp dec 20 1 1G
setplot previous
let s = onoise_spectrum^2
let is = integ(s)
let sw = s[100]
let var_cq = is[length(is)-1] - (is[60] - sw*(frequency[60] - frequency[0]))
set npq = $curplot

* ---- 4. the estimate, input-referred (V^2). Nominal gains g1, g2, g3.
* kT/C, one term a sampling, differential (2x a side). The charge frozen on a summing node when its
* auto-zero switch opens (bottom-plate sampling: se opens first) is Cs x vin plus noise, and has the
* variance kT x (the node's capacitance) of a passive network in equilibrium: kT (Cs + Cf + Cp) a side, that
* is, referred to the stage's input through Cs, the sum of
*   kT/Cs        the input switch sampling vin (stage 1: the input; stages 2, 3: the previous stage);
*   kT Cf/Cs^2   Cf's output plate reset on vcm (vcm's own noise is common to both sides and cancels);
*   kT Cp/Cs^2   the auto-zero switch and op-amp on the summing node's own capacitance;
* stage k's is referred to the IP's input by the gains before it. The amplify phase's noise (its switches'
* and op-amp's, sampled by the next stage at its end) is the .noise-integrated part (wh, fl above).
setplot {$opp1}
let g1 = 5
let g2 = 5
let g3 = 4
let ktc1 = 2*{$opp2}.kt*cgp1/{$opp2}.cs1^2
let ktc2 = 2*{$opp2}.kt*({$opp2}.cs2 + {$opp2}.cf2 + {$opp2}.cp2)/{$opp2}.cs2^2/g1^2
let ktc3 = 2*{$opp2}.kt*({$opp2}.cs3 + {$opp2}.cf3 + cp3)/{$opp2}.cs3^2/(g1*g2)^2
let var_ktc = ktc1 + ktc2 + ktc3
let var_white = {$np1}.wh1/g1^2 + {$np2}.wh2/(g1*g2)^2 + {$np3}.wh3/(g1*g2*g3)^2
let var_flick = {$np1}.fl1/g1^2 + {$np2}.fl2/(g1*g2)^2 + {$np3}.fl3/(g1*g2*g3)^2
let vn_ktc_uvrms = 1e6*sqrt(var_ktc/250)
let vn_white_uvrms = 1e6*sqrt(var_white/250)
let vn_flicker_uvrms = 1e6*sqrt(var_flick)
let vn_est = 1e6*sqrt(var_ktc/250 + var_white/250 + var_flick)
let vn_src_uvrms = 1e6*sqrt({$nps}.var_src/250)
let ktc_sim_ratio = {$npq}.var_cq/ktc1
let dp2 = {$opp2}.dev_p2
let op_dev_mv = (dev_p1 + dp2 + abs(dev_p1 - dp2))/2
* an operating point off the transient by more than 5 mV (or a transient read off its grid) makes the
* figure impossible: 1e6 uVrms is added to it (a fail, by design)
let vn_in_uvrms = vn_est + 1e6*((op_dev_mv gt 5) + ({$trp}.grid_ok eq 0))
echo "op_dev at: $devat_p2 (p2 state), $devat_p1 (p1 state)"
echo "vn_in_uvrms = $&vn_in_uvrms"
echo "vn_ktc_uvrms = $&vn_ktc_uvrms"
echo "vn_white_uvrms = $&vn_white_uvrms"
echo "vn_flicker_uvrms = $&vn_flicker_uvrms"
echo "vn_src_uvrms = $&vn_src_uvrms"
echo "op_dev_mv = $&op_dev_mv"
echo "ktc_sim_ratio = $&ktc_sim_ratio"
.endc
.end
