* stability: phase margins of every op-amp's differential and common-mode loops, and its DC gain (rows pm_dm, pm_cm)
.include benches/lib/source.spice
.include benches/lib/clocks.spice
.include benches/lib/loopprobe.spice
.include build/benchlib/loopprobe_stages.spice
.include benches/lib/modload.spice
* every .op here starts from a far point (holds on): gmin stepping at once is ~2x faster than Newton first
.options noopiter
.param vicm=0.4

vdd vdd 0 {vdd}
xck ck ckb 0 clksrc

* input staircase (differential, on vicm): 0 for 101 us (start-up: at the slow corner the cmfb takes
* ~80 us to settle from rest), then each level from the start of a p1 phase (odd us)
.param d1=0.75m d2=-0.75m d3=1.5m d4=-1.5m d5=3m d6=-3m d7=6m d8=-6m d9=15m d10=-15m d11=30m d12=-30m
vsp sp 0 dc {vicm} pwl(0 {vicm} 101u {vicm} 101.001u {vicm+d1/2} 105u {vicm+d1/2} 105.001u {vicm+d2/2} 109u {vicm+d2/2}
+ 109.001u {vicm+d3/2} 113u {vicm+d3/2} 113.001u {vicm+d4/2} 117u {vicm+d4/2} 117.001u {vicm+d5/2}
+ 121u {vicm+d5/2} 121.001u {vicm+d6/2} 125u {vicm+d6/2} 125.001u {vicm+d7/2} 129u {vicm+d7/2}
+ 129.001u {vicm+d8/2} 133u {vicm+d8/2} 133.001u {vicm+d9/2} 135u {vicm+d9/2} 135.001u {vicm+d10/2}
+ 137u {vicm+d10/2} 137.001u {vicm+d11/2} 139u {vicm+d11/2} 139.001u {vicm+d12/2})
vsn sn 0 dc {vicm} pwl(0 {vicm} 101u {vicm} 101.001u {vicm-d1/2} 105u {vicm-d1/2} 105.001u {vicm-d2/2} 109u {vicm-d2/2}
+ 109.001u {vicm-d3/2} 113u {vicm-d3/2} 113.001u {vicm-d4/2} 117u {vicm-d4/2} 117.001u {vicm-d5/2}
+ 121u {vicm-d5/2} 121.001u {vicm-d6/2} 125u {vicm-d6/2} 125.001u {vicm-d7/2} 129u {vicm-d7/2}
+ 129.001u {vicm-d8/2} 133u {vicm-d8/2} 133.001u {vicm-d9/2} 135u {vicm-d9/2} 135.001u {vicm-d10/2}
+ 137u {vicm-d10/2} 137.001u {vicm-d11/2} 139u {vicm-d11/2} 139.001u {vicm-d12/2})
xsrc sp sn inp inn 0 tiasrc

* ---- the chain: spice/colamp.spice with the probe-able stage copies ----
xclk ck ckb p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 clkgen
xbias vbp vdd 0 bias
x1 inp inn o1p o1n p1 p1b p1e p1eb p2 p2b vbp vdd 0 a1p a1n m1a m1c stage1lp
x2 o1p o1n o2p o2n p2 p2b p2e p2eb p1 p1b vbp vdd 0 a2p a2n m2a m2c stage2lp
x3 o2p o2n o3p o3n p1 p1b p1e p1eb p2 p2b vbp vdd 0 a3p a3n m3a m3c stage3lp
* colamp's estimated wire loads
cw_o1p o1p 0 10f
cw_o1n o1n 0 10f
cw_o2p o2p 0 10f
cw_o2n o2n 0 10f
cw_vbp vbp 0 20f

* ---- modulator load ----
xload o3p o3n heldp heldn ck vdd 0 modload

* ---- probes: op-amp k, x = op-amp side, y = loop side ----
vtp1 o1p a1p dc 0 ac 0
vtn1 o1n a1n dc 0 ac 0
vtc1 m1a m1c dc 0 ac 0
itp1 0 o1p dc 0 ac 0
itn1 0 o1n dc 0 ac 0
itc1 0 m1a dc 0 ac 0
vtp2 o2p a2p dc 0 ac 0
vtn2 o2n a2n dc 0 ac 0
vtc2 m2a m2c dc 0 ac 0
itp2 0 o2p dc 0 ac 0
itn2 0 o2n dc 0 ac 0
itc2 0 m2a dc 0 ac 0
vtp3 o3p a3p dc 0 ac 0
vtn3 o3n a3n dc 0 ac 0
vtc3 m3a m3c dc 0 ac 0
itp3 0 o3p dc 0 ac 0
itn3 0 o3n dc 0 ac 0
itc3 0 m3a dc 0 ac 0

* ---- DC holds (off until the bench sets them), named h<what><stage>, l<switch><stage> for boot bottom plates ----
* amplify phase: charge on each Cf, level of the shorted Cs bottom plates
xhfp1 x1.fp x1.gp dchold
xhfn1 x1.fn x1.gn dchold
xhbp1 x1.bp 0 dchold
xhfp2 x2.fp x2.gp dchold
xhfn2 x2.fn x2.gn dchold
xhbp2 x2.bp 0 dchold
xhfp3 x3.fp x3.gp dchold
xhfn3 x3.fn x3.gn dchold
xhbp3 x3.bp 0 dchold
* boot capacitors of the switches that are on in the sampling phase (sh, az, fr) and in the amplify phase (fo, bs)
xhshp1 x1.xshp.top x1.xshp.bot dchold
xhshn1 x1.xshn.top x1.xshn.bot dchold
xhazp1 x1.xazp.top x1.xazp.bot dchold
xhazn1 x1.xazn.top x1.xazn.bot dchold
xhfrp1 x1.xfrp.top x1.xfrp.bot dchold
xhfrn1 x1.xfrn.top x1.xfrn.bot dchold
xhfop1 x1.xfop.top x1.xfop.bot dchold
xhfon1 x1.xfon.top x1.xfon.bot dchold
xhbs1 x1.xbs.top x1.xbs.bot dchold
xhshp2 x2.xshp.top x2.xshp.bot dchold
xhshn2 x2.xshn.top x2.xshn.bot dchold
xhazp2 x2.xazp.top x2.xazp.bot dchold
xhazn2 x2.xazn.top x2.xazn.bot dchold
xhfrp2 x2.xfrp.top x2.xfrp.bot dchold
xhfrn2 x2.xfrn.top x2.xfrn.bot dchold
xhfop2 x2.xfop.top x2.xfop.bot dchold
xhfon2 x2.xfon.top x2.xfon.bot dchold
xhbs2 x2.xbs.top x2.xbs.bot dchold
xhshp3 x3.xshp.top x3.xshp.bot dchold
xhshn3 x3.xshn.top x3.xshn.bot dchold
xhazp3 x3.xazp.top x3.xazp.bot dchold
xhazn3 x3.xazn.top x3.xazn.bot dchold
xhfrp3 x3.xfrp.top x3.xfrp.bot dchold
xhfrn3 x3.xfrn.top x3.xfrn.bot dchold
xhfop3 x3.xfop.top x3.xfop.bot dchold
xhfon3 x3.xfon.top x3.xfon.bot dchold
xhbs3 x3.xbs.top x3.xbs.bot dchold
* cmc, the cmfb's output on its MOS capacitor: it settles over many periods (tens of us at slow) to the
* level where the cmfb's charge over a whole period balances; a single phase frozen in .op would drive it
* to that phase's own balance instead (hundreds of mV away at slow, where the common mode differs between
* the phases by ~50 mV and the cmfb's gain is low), so it is held in both phases
xhcm1 m1c 0 dchold
xhcm2 m2c 0 dchold
xhcm3 m3c 0 dchold
* load switches: track (on in p2; the reset is a plain transmission gate)
xhltp xload.xswp.top xload.xswp.bot dchold
xhltn xload.xswn.top xload.xswn.bot dchold
* bottom plates of those boot capacitors: driven only through the weak MN2 (W/L = 0.42/16) from the switch's
* a side, they lag it by up to ~10 mV at the end of a phase at slow; held at that level too
xlshp1 x1.xshp.bot 0 dchold
xlshn1 x1.xshn.bot 0 dchold
xlazp1 x1.xazp.bot 0 dchold
xlazn1 x1.xazn.bot 0 dchold
xlfrp1 x1.xfrp.bot 0 dchold
xlfrn1 x1.xfrn.bot 0 dchold
xlfop1 x1.xfop.bot 0 dchold
xlfon1 x1.xfon.bot 0 dchold
xlbs1 x1.xbs.bot 0 dchold
xlshp2 x2.xshp.bot 0 dchold
xlshn2 x2.xshn.bot 0 dchold
xlazp2 x2.xazp.bot 0 dchold
xlazn2 x2.xazn.bot 0 dchold
xlfrp2 x2.xfrp.bot 0 dchold
xlfrn2 x2.xfrn.bot 0 dchold
xlfop2 x2.xfop.bot 0 dchold
xlfon2 x2.xfon.bot 0 dchold
xlbs2 x2.xbs.bot 0 dchold
xlshp3 x3.xshp.bot 0 dchold
xlshn3 x3.xshn.bot 0 dchold
xlazp3 x3.xazp.bot 0 dchold
xlazn3 x3.xazn.bot 0 dchold
xlfrp3 x3.xfrp.bot 0 dchold
xlfrn3 x3.xfrn.bot 0 dchold
xlfop3 x3.xfop.bot 0 dchold
xlfon3 x3.xfon.bot 0 dchold
xlbs3 x3.xbs.bot 0 dchold
xlltp xload.xswp.bot 0 dchold
xlltn xload.xswn.bot 0 dchold

.save v(ck) v(vdd) v(vbp) v(o1p) v(o1n) v(o2p) v(o2n) v(o3p) v(o3n) v(a1p) v(a1n) v(a2p) v(a2n) v(a3p) v(a3n)
+ v(m1a) v(m1c) v(m2a) v(m2c) v(m3a) v(m3c) v(heldp) v(heldn)
+ v(x1.gp) v(x1.gn) v(x1.bp) v(x1.bn) v(x1.fp) v(x1.fn) v(x1.vcm)
+ v(x2.gp) v(x2.gn) v(x2.bp) v(x2.bn) v(x2.fp) v(x2.fn) v(x2.vcm)
+ v(x3.gp) v(x3.gn) v(x3.bp) v(x3.bn) v(x3.fp) v(x3.fn) v(x3.vcm)
+ v(x1.xshp.top) v(x1.xshp.bot) v(x1.xshn.top) v(x1.xshn.bot) v(x1.xazp.top) v(x1.xazp.bot)
+ v(x1.xazn.top) v(x1.xazn.bot) v(x1.xfrp.top) v(x1.xfrp.bot) v(x1.xfrn.top) v(x1.xfrn.bot)
+ v(x1.xfop.top) v(x1.xfop.bot) v(x1.xfon.top) v(x1.xfon.bot) v(x1.xbs.top) v(x1.xbs.bot)
+ v(x2.xshp.top) v(x2.xshp.bot) v(x2.xshn.top) v(x2.xshn.bot) v(x2.xazp.top) v(x2.xazp.bot)
+ v(x2.xazn.top) v(x2.xazn.bot) v(x2.xfrp.top) v(x2.xfrp.bot) v(x2.xfrn.top) v(x2.xfrn.bot)
+ v(x2.xfop.top) v(x2.xfop.bot) v(x2.xfon.top) v(x2.xfon.bot) v(x2.xbs.top) v(x2.xbs.bot)
+ v(x3.xshp.top) v(x3.xshp.bot) v(x3.xshn.top) v(x3.xshn.bot) v(x3.xazp.top) v(x3.xazp.bot)
+ v(x3.xazn.top) v(x3.xazn.bot) v(x3.xfrp.top) v(x3.xfrp.bot) v(x3.xfrn.top) v(x3.xfrn.bot)
+ v(x3.xfop.top) v(x3.xfop.bot) v(x3.xfon.top) v(x3.xfon.bot) v(x3.xbs.top) v(x3.xbs.bot)
+ v(xload.xswp.top) v(xload.xswp.bot) v(xload.xswn.top) v(xload.xswn.bot)
+ i(vtp1) i(vtn1) i(vtc1) i(vtp2) i(vtn2) i(vtc2) i(vtp3) i(vtn3) i(vtc3)

.control
set num_threads=1

* ==== holds: name, positive node, negative node, phase in which it is on (1: ck high, p1; 0: p2; 2: both),
* stage, and whether the negative node is ground ====
set hname = ( hfp1 hfn1 hbp1 hfp2 hfn2 hbp2 hfp3 hfn3 hbp3 hcm1 hcm2 hcm3 )
set hpos  = ( x1.fp x1.fn x1.bp x2.fp x2.fn x2.bp x3.fp x3.fn x3.bp m1c m2c m3c )
set hneg  = ( x1.gp x1.gn 0 x2.gp x2.gn 0 x3.gp x3.gn 0 0 0 0 )
set hck   = ( 0 0 0 1 1 1 0 0 0 2 2 2 )
set hst   = ( 1 1 1 2 2 2 3 3 3 1 2 3 )
set hgnd  = ( 0 0 1 0 0 1 0 0 1 1 1 1 )
* boot capacitors: stage 1 and 3 sample in p1, stage 2 in p2
set hname = ( $hname hshp1 hshn1 hazp1 hazn1 hfrp1 hfrn1 hfop1 hfon1 hbs1 )
set hpos  = ( $hpos x1.xshp.top x1.xshn.top x1.xazp.top x1.xazn.top x1.xfrp.top x1.xfrn.top x1.xfop.top x1.xfon.top x1.xbs.top )
set hneg  = ( $hneg x1.xshp.bot x1.xshn.bot x1.xazp.bot x1.xazn.bot x1.xfrp.bot x1.xfrn.bot x1.xfop.bot x1.xfon.bot x1.xbs.bot )
set hck   = ( $hck 1 1 1 1 1 1 0 0 0 )
set hst   = ( $hst 1 1 1 1 1 1 1 1 1 )
set hgnd  = ( $hgnd 0 0 0 0 0 0 0 0 0 )
set hname = ( $hname hshp2 hshn2 hazp2 hazn2 hfrp2 hfrn2 hfop2 hfon2 hbs2 )
set hpos  = ( $hpos x2.xshp.top x2.xshn.top x2.xazp.top x2.xazn.top x2.xfrp.top x2.xfrn.top x2.xfop.top x2.xfon.top x2.xbs.top )
set hneg  = ( $hneg x2.xshp.bot x2.xshn.bot x2.xazp.bot x2.xazn.bot x2.xfrp.bot x2.xfrn.bot x2.xfop.bot x2.xfon.bot x2.xbs.bot )
set hck   = ( $hck 0 0 0 0 0 0 1 1 1 )
set hst   = ( $hst 2 2 2 2 2 2 2 2 2 )
set hgnd  = ( $hgnd 0 0 0 0 0 0 0 0 0 )
set hname = ( $hname hshp3 hshn3 hazp3 hazn3 hfrp3 hfrn3 hfop3 hfon3 hbs3 hltp hltn )
set hpos  = ( $hpos x3.xshp.top x3.xshn.top x3.xazp.top x3.xazn.top x3.xfrp.top x3.xfrn.top x3.xfop.top x3.xfon.top x3.xbs.top xload.xswp.top xload.xswn.top )
set hneg  = ( $hneg x3.xshp.bot x3.xshn.bot x3.xazp.bot x3.xazn.bot x3.xfrp.bot x3.xfrn.bot x3.xfop.bot x3.xfon.bot x3.xbs.bot xload.xswp.bot xload.xswn.bot )
set hck   = ( $hck 1 1 1 1 1 1 0 0 0 0 0 )
set hst   = ( $hst 3 3 3 3 3 3 3 3 3 3 3 )
set hgnd  = ( $hgnd 0 0 0 0 0 0 0 0 0 0 0 )
* boot capacitor bottom plates, to ground
set hname = ( $hname lshp1 lshn1 lazp1 lazn1 lfrp1 lfrn1 lfop1 lfon1 lbs1 lshp2 lshn2 lazp2 lazn2 lfrp2 lfrn2 lfop2 lfon2 lbs2 lshp3 lshn3 lazp3 lazn3 lfrp3 lfrn3 lfop3 lfon3 lbs3 lltp lltn )
set hpos  = ( $hpos x1.xshp.bot x1.xshn.bot x1.xazp.bot x1.xazn.bot x1.xfrp.bot x1.xfrn.bot x1.xfop.bot x1.xfon.bot x1.xbs.bot x2.xshp.bot x2.xshn.bot x2.xazp.bot x2.xazn.bot x2.xfrp.bot x2.xfrn.bot x2.xfop.bot x2.xfon.bot x2.xbs.bot x3.xshp.bot x3.xshn.bot x3.xazp.bot x3.xazn.bot x3.xfrp.bot x3.xfrn.bot x3.xfop.bot x3.xfon.bot x3.xbs.bot xload.xswp.bot xload.xswn.bot )
set hneg  = ( $hneg 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 )
set hck   = ( $hck 1 1 1 1 1 1 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 0 0 0 0 0 )
set hst   = ( $hst 1 1 1 1 1 1 1 1 1 2 2 2 2 2 2 2 2 2 3 3 3 3 3 3 3 3 3 3 3 )
set hgnd  = ( $hgnd 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 )
* nodes compared with the transient (besides every held node), and their stage (0: shared)
set cmp = ( vbp o1p o1n a1p a1n x1.bn x1.vcm o2p o2n a2p a2n x2.bn x2.vcm o3p o3n a3p a3n x3.bn x3.vcm heldp heldn )
set cst = ( 0 1 1 1 1 1 1 2 2 2 2 2 2 3 3 3 3 3 3 3 3 )
set cidx = ( 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 )

* ==== states: time read, ck (1 high), input (V), and the job of each op-amp (0 none, 1 loops and gain, 2 gain only), level ====
* state  read at  phase  input    op-amp 1         op-amp 2         op-amp 3         stages compared
*   1     99.98u   p1    0        sampling: loops  amplify: loops   sampling: loops  1 2 3
*   2    100.98u   p2    0        amplify: loops   sampling: loops  amplify: loops   1 2 3
*   3,4  104.98u,  p2    +-0.75m  -                -                amplify: gain    1 2 3
*        108.98u                                                    at +-37.5 mV
*   5,6  112.98u,  p2    +-1.5m   -                -                amplify: loops   1 2 3
*        116.98u                                                    at +-75 mV
*   7,8  119.98u,  p1    +-3m     -                amplify: gain    -                1 2 3
*        123.98u                                   at +-37.5 mV
*   9,10 127.98u,  p1    +-6m     -                amplify: loops   -                1 2 3
*        131.98u                                   at +-75 mV
*  11,12 134.98u,  p2    +-15m    amplify: gain    -                -                1 2
*        136.98u                  at +-37.5 mV
*  13,14 138.98u,  p2    +-30m    amplify: loops   -                -                1 2
*        140.98u                  at +-75 mV
set st_t  = ( 99.98u 100.98u 104.98u 108.98u 112.98u 116.98u 119.98u 123.98u 127.98u 131.98u 134.98u 136.98u 138.98u 140.98u )
set st_ck = ( 1 0 0 0 0 0 1 1 1 1 0 0 0 0 )
set st_vd = ( 0 0 0.75m -0.75m 1.5m -1.5m 3m -3m 6m -6m 15m -15m 30m -30m )
set st_lv = ( z z p37p5 m37p5 p75 m75 p37p5 m37p5 p75 m75 p37p5 m37p5 p75 m75 )
* states at which the transient must be periodic: each held and compared node within 5 mV of its value one
* period (2 us) before, or the figures are void (tran_drift_mv)
set st_dr = ( 1 1 0 0 0 0 0 0 0 0 0 0 0 0 )
* the output level aimed at, mV a side (the measured op-amp, in its amplify phase)
set st_tg = ( 0 0 37.5 -37.5 75 -75 37.5 -37.5 75 -75 37.5 -37.5 75 -75 )
* jobs, three a state (op-amps 1, 2, 3)
set st_j  = ( 1 1 1  1 1 1  0 0 2  0 0 2  0 0 1  0 0 1  0 2 0  0 2 0  0 1 0  0 1 0  2 0 0  2 0 0  1 0 0  1 0 0 )
* stages compared, three a state: with op-amp 1 at +-37.5 or +-75 mV, stage 3 is overdriven (gain 4 on 0.375
* to 0.75 V) and amplifies with its input switches open, cut off from op-amp 1's loops; its saturated state
* creeps (~10 mV from the transient at typ), so it is left out of the comparison in those four states
set st_c  = ( 1 1 1  1 1 1  1 1 1  1 1 1  1 1 1  1 1 1  1 1 1  1 1 1  1 1 1  1 1 1  1 1 0  1 1 0  1 1 0  1 1 0 )

* ==== step 1: transient ====
tran 2n 141.2u 0 5n
set tp = $curplot
let vsup = v(vdd)[0]
let vicm = 0.4
foreach h $hname
  alter l.x{$h}.lh inductance = 1e18
end
set hidx = ( 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 64 65 66 67 68 69 70 )

* ==== steps 2 and 3, state by state (running figures live in the const plot) ====
set ltname = ( dm cmo cmc )
set cfgname = ( az amp )
setplot const
let opdev = 0
let drift = 0
let pmdm = 1000
let pmcm = 1000
let a0min = 1000
foreach s 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  set t = $st_t[$s]
  set ck = $st_ck[$s]
  set vd = $st_vd[$s]
  set lv = $st_lv[$s]
  set tg = $st_tg[$s]
  * --- read the transient: set every hold to its level, on where its node floats ---
  * (levels interpolated at t between the two points around it, ia and ix)
  setplot $tp
  let nt = length(time)
  let ix = nt - mean(time ge $t)*nt
  let ia = ix - 1
  let wt = ($t - time[ia])/(time[ix] - time[ia])
  foreach i $hidx
    set hp = $hpos[$i]
    set hn = $hneg[$i]
    set hh = $hname[$i]
    let qp = v($hp)[ia] + wt*(v($hp)[ix] - v($hp)[ia])
    let qn = 0
    if $hgnd[$i] = 0
      let qn = v($hn)[ia] + wt*(v($hn)[ix] - v($hn)[ia])
    end
    let hv = qp - qn
    alter @v.x{$hh}.vh[dc] = hv
    alter r.x{$hh}.rh resistance = 1e30
    if $hck[$i] = $ck
      alter r.x{$hh}.rh resistance = 1
    end
    if $hck[$i] = 2
      alter r.x{$hh}.rh resistance = 1
    end
  end
  * --- periodic state: every held and compared node against its value one period before ---
  if $st_dr[$s] = 1
    let t2 = $t - 2e-6
    let ix2 = nt - mean(time ge t2)*nt
    let ia2 = ix2 - 1
    let wt2 = (t2 - time[ia2])/(time[ix2] - time[ia2])
    let drm = 0
    set nodes = ( $hpos x1.gp x1.gn x2.gp x2.gn x3.gp x3.gn $cmp )
    foreach c $nodes
      let d = abs(v($c)[ia] + wt*(v($c)[ix] - v($c)[ia]) - v($c)[ia2] - wt2*(v($c)[ix2] - v($c)[ia2]))
      if d > drm
        let drm = d
        set drworst = $c
      end
    end
    let drmv = drm*1000
    echo "state $s: transient against one period before $&drmv mV (worst at $drworst)"
    setplot const
    let dnow = {$tp}.drm
    if dnow > drift
      let drift = dnow
    end
    setplot $tp
  end
  * --- freeze the clock and the input at this state ---
  let vckh = $ck*vsup
  let vckl = (1 - $ck)*vsup
  alter @v.xck.vck[dc] = vckh
  alter @v.xck.vckb[dc] = vckl
  let vp = vicm + $vd/2
  let vn = vicm - $vd/2
  alter @vsp[dc] = vp
  alter @vsn[dc] = vn
  op
  set po = $curplot
  * --- compare with the transient: every held node and the listed nodes, of the compared stages ---
  let dmax = 0
  set dworst = none
  foreach i $hidx
    set hp = $hpos[$i]
    set hn = $hneg[$i]
    let jc = 3*($s - 1) + $hst[$i]
    set use = $st_c[$&jc]
    if $use = 1
      setplot $tp
      let qp = v($hp)[ia] + wt*(v($hp)[ix] - v($hp)[ia])
      setplot $po
      let d = abs(v($hp) - {$tp}.qp)
      if d > dmax
        let dmax = d
        set dworst = $hp
      end
      if $hgnd[$i] = 0
        setplot $tp
        let qn = v($hn)[ia] + wt*(v($hn)[ix] - v($hn)[ia])
        setplot $po
        let d = abs(v($hn) - {$tp}.qn)
        if d > dmax
          let dmax = d
          set dworst = $hn
        end
      end
    end
  end
  foreach ic $cidx
    set c = $cmp[$ic]
    set use = 1
    if $cst[$ic] > 0
      let jc = 3*($s - 1) + $cst[$ic]
      set use = $st_c[$&jc]
    end
    if $use = 1
      setplot $tp
      let qc = v($c)[ia] + wt*(v($c)[ix] - v($c)[ia])
      setplot $po
      let d = abs(v($c) - {$tp}.qc)
      if d > dmax
        let dmax = d
        set dworst = $c
      end
    end
  end
  setplot $po
  let dmv = dmax*1000
  echo "state $s ($t, ck $ck, vid $vd): op against transient $&dmv mV (worst at $dworst)"
  setplot const
  let dnow = {$po}.dmax
  if dnow > opdev
    let opdev = dnow
  end
  * --- loops and gain of each op-amp with a job in this state ---
  foreach k 1 2 3
    setplot const
    let jk = 3*($s - 1) + $k
    set job = $st_j[$&jk]
    if $job > 0
      * the op-amp amplifies when its stage's a phase is on: stages 1, 3 in p2 (ck low), stage 2 in p1
      let amp = 1 - $ck
      if $k = 2
        let amp = $ck
      end
      let icfg = amp + 1
      set cfg = $cfgname[$&icfg]
      * the level reached by the nominal input offset (5, 25, 100 V/V) is a few % short of the aim: shift the
      * charge held on the two Cf by the difference (the stage's DC loop puts the outputs there), and redo the op
      let lvfix = 0
      if amp = 1
        setplot $po
        let lvl0 = 500*(v(o{$k}p) - v(o{$k}n))
        setplot const
        let lvfix = $tg - {$po}.lvl0
        if abs(lvfix) > 0.01
          let hvp = @v.xhfp{$k}.vh[dc] + lvfix/1000
          let hvn = @v.xhfn{$k}.vh[dc] - lvfix/1000
          alter @v.xhfp{$k}.vh[dc] = hvp
          alter @v.xhfn{$k}.vh[dc] = hvn
          destroy $po
          op
          set po = $curplot
        end
        setplot $po
        let lvl = 500*(v(o{$k}p) - v(o{$k}n))
        let lvf = const.lvfix
        echo "lvl_mv_oa{$k}_{$lv} = $&lvl"
        echo "lvl_fix_mv_oa{$k}_{$lv} = $&lvf"
        setplot const
      end
      set ltl = ( 1 2 3 )
      if $job = 2
        set ltl = ( 1 )
      end
      foreach lt $ltl
        set ltn = $ltname[$lt]
        * -- run 1: series voltage injection (dm: +1/2, -1/2; cmo: +1/2, +1/2; cmc: 1)
        if $lt = 3
          alter @vtc{$k}[acmag] = 1
        else
          alter @vtp{$k}[acmag] = 0.5
          alter @vtn{$k}[acmag] = 0.5
          alter @vtn{$k}[acphase] = 0
          if $lt = 1
            alter @vtn{$k}[acphase] = 180
          end
        end
        ac dec 20 10 10g
        set pv = $curplot
        alter @vtp{$k}[acmag] = 0
        alter @vtn{$k}[acmag] = 0
        alter @vtc{$k}[acmag] = 0
        let sg = 1
        if $lt = 1
          let sg = -1
        end
        if $lt = 3
          let tv = -v(m{$k}c)/v(m{$k}a)
        else
          let tv = -(v(a{$k}p) + sg*v(a{$k}n))/(v(o{$k}p) + sg*v(o{$k}n))
        end
        if $lt = 1
          if amp = 1
            * open-loop gain of the op-amp at 10 Hz: its input gp drives outp, gn drives outn
            let av = -(v(a{$k}p) - v(a{$k}n))/(v(x{$k}.gp) - v(x{$k}.gn))
            let a0 = real(av[0])
            let a0db = 20*log10(abs(a0))
            if a0 < 0
              echo "op-amp $k at $lv: negative open-loop gain (its cross-coupled load over-compensates: alone it latches)"
              let a0db = -999
            end
            echo "a0_db_oa{$k}_{$lv} = $&a0db"
            setplot const
            let a0n = {$pv}.a0db
            if a0n < a0min
              let a0min = a0n
            end
            setplot $pv
          end
        end
        if $job = 1
          * -- run 2: shunt current injection into the loop side
          if $lt = 3
            alter @itc{$k}[acmag] = 1
          else
            alter @itp{$k}[acmag] = 0.5
            alter @itn{$k}[acmag] = 0.5
            alter @itn{$k}[acphase] = 0
            if $lt = 1
              alter @itn{$k}[acphase] = 180
            end
          end
          ac dec 20 10 10g
          set pj = $curplot
          alter @itp{$k}[acmag] = 0
          alter @itn{$k}[acmag] = 0
          alter @itc{$k}[acmag] = 0
          let sg = 1
          if $lt = 1
            let sg = -1
          end
          if $lt = 3
            let ix = i(vtc{$k})
          else
            let ix = i(vtp{$k}) + sg*i(vtn{$k})
          end
          let ti = ix/(1 - ix)
          let tvv = {$pv}.tv
          * Tian's double injection, which keeps the DC path through the break
          let tl = (tvv*ti - 1)/(tvv + ti + 2)
          * -- margin: 180 + unwrapped phase at each |T| = 1 crossing, the least; the DC sign first
          let n = length(tl)
          let tdb = db(tl)
          let tph = 180/pi*cph(tl)
          let fr = real(frequency)
          let ga = tdb[0,n-2]
          let gb = tdb[1,n-1]
          let pa = tph[0,n-2]
          let pb = tph[1,n-1]
          let fa = fr[0,n-2]
          let fb = fr[1,n-1]
          let cr = (ga*gb) le 0
          let den = gb - ga
          let den = den + (abs(den) lt 1e-9)
          let w = -ga/den
          let w = w*cr
          let pmc = 180 + pa + w*(pb - pa)
          let pm = vecmin(cr*pmc + (1 - cr)*1000)
          let fcx = vecmax(cr*fa*exp(w*ln(fb/fa)))
          let t0db = tdb[0]
          let re0 = real(tl[0])
          if pm > 999
            let pm = 180
          end
          if tdb[n-1] > 0
            echo "op-amp $k $cfg $lv $ltn: |T| still above 1 at 10 GHz"
            let pm = -999
          end
          * the output-break CM port is a clean mode only at level 0: with the outputs apart, DM-to-CM conversion
          * outweighs its residual at 10 Hz (~1/T); there the cmc break gives the cmfb loop's DC sign
          let chk = 1
          if $lt = 2
            if $tg ne 0
              let chk = 0
            end
          end
          if re0 <= 0
            if chk = 1
              echo "op-amp $k $cfg $lv $ltn: wrong DC sign (positive feedback at 10 Hz)"
              let pm = 0
            else
              echo "op-amp $k $cfg $lv $ltn: T(10 Hz) < 0 at an unbalanced level (mode conversion, see the header); margin read at |T| = 1"
            end
          end
          let fcm = fcx/1e6
          echo "pm_{$ltn}_oa{$k}_{$cfg}_{$lv} = $&pm"
          echo "t0_{$ltn}_db_oa{$k}_{$cfg}_{$lv} = $&t0db"
          echo "fc_{$ltn}_mhz_oa{$k}_{$cfg}_{$lv} = $&fcm"
          setplot const
          let pmn = {$pj}.pm
          if $lt = 1
            if pmn < pmdm
              let pmdm = pmn
            end
          else
            if pmn < pmcm
              let pmcm = pmn
            end
          end
          destroy $pj
        end
        destroy $pv
      end
    end
  end
  destroy $po
end
setplot const
let opdevmv = opdev*1000
let driftmv = drift*1000
echo "op_dev_mv = $&opdevmv"
echo "tran_drift_mv = $&driftmv"
* an operating point more than 5 mV from the transient, or a transient not yet periodic, voids every
* figure (printed as -999)
if opdev > 5e-3
  echo "op_dev_fail: the operating point is more than 5 mV from the transient"
  let pmdm = -999
  let pmcm = -999
  let a0min = -999
end
if drift > 5e-3
  echo "tran_drift_fail: the transient is not periodic yet at its level-0 states"
  let pmdm = -999
  let pmcm = -999
  let a0min = -999
end
echo "pm_dm_deg = $&pmdm"
echo "pm_cm_deg = $&pmcm"
echo "a0_min_db = $&a0min"
.endc
.end
