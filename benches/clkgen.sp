* clkgen: non-overlap, early lead, fall after ck, edges and power of the two-phase clock generator (rows clk_*)
.include benches/lib/clocks.spice
.csparam vddc = {vdd}

vsup vdd 0 pwl(0 0 1u {vdd})
vsup2 vdd2 0 pwl(0 0 1u {vdd})
xclk ck ckb 0 clksrc
xclk2 ck2 ckb2 0 clksrc

* generator 1: ck low while its supply ramps; generator 2: its ck pin (ckb2) high during the ramp
xdut ck ckb p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 clkgen
xdut2 ckb2 ck2 q1 q1b q1e q1eb q2 q2b q2e q2eb vdd2 0 clkgen

* 150 fF an output: one MIM unit, the en and enb pins of up to 9 bootstrapped switches plus wiring
.subckt clkload150f a vss
xc a vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
.ends clkload150f
xl1 p1 0 clkload150f
xl2 p1b 0 clkload150f
xl3 p1e 0 clkload150f
xl4 p1eb 0 clkload150f
xl5 p2 0 clkload150f
xl6 p2b 0 clkload150f
xl7 p2e 0 clkload150f
xl8 p2eb 0 clkload150f
xm1 q1 0 clkload150f
xm2 q1b 0 clkload150f
xm3 q1e 0 clkload150f
xm4 q1eb 0 clkload150f
xm5 q2 0 clkload150f
xm6 q2b 0 clkload150f
xm7 q2e 0 clkload150f
xm8 q2eb 0 clkload150f

.save v(ck) v(ck2) v(xclk.ckx) i(vsup)
.save v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(p2e) v(p2eb)
.save v(q1) v(q1b) v(q1e) v(q1eb) v(q2) v(q2b) v(q2e) v(q2eb)
.tran 0.2n 6.5u 0 0.2n

.control
set num_threads=1
run
let vh = 0.5*vddc
let v10 = 0.1*vddc
let v90 = 0.9*vddc
* 8 cases: each ck edge from 3 to 6 us, for each generator; E is the phase that the edge ends, S the
* one that it starts (ck rises: generator 1 ends p2, generator 2 ends q1; ck falls: the other way)
set tlist = ( 3u 3u 4u 4u 5u 5u 6u 6u )
set ckl = ( ck ck2 ck ck2 ck ck2 ck ck2 )
set el = ( p2 q1 p1 q2 p2 q1 p1 q2 )
set ebl = ( p2b q1b p1b q2b p2b q1b p1b q2b )
set eel = ( p2e q1e p1e q2e p2e q1e p1e q2e )
set eebl = ( p2eb q1eb p1eb q2eb p2eb q1eb p1eb q2eb )
set sl = ( p1 q2 p2 q1 p1 q2 p2 q1 )
set sbl = ( p1b q2b p2b q1b p1b q2b p2b q1b )
set sel = ( p1e q2e p2e q1e p1e q2e p2e q1e )
set sebl = ( p1eb q2eb p2eb q1eb p1eb q2eb p2eb q1eb )
let no_min = 1
let no_max = -1
let ea_min = 1
let ea_max = -1
let fa_min = 1
let lag_min = 1
let al_max = -1
let tr_max = -1
let tf_max = -1
let i = 1
repeat 8
  let t0 = $tlist[$&i] - 20n
  let tw = $tlist[$&i] - 30n
  set c = $ckl[$&i]
  set e = $el[$&i]
  set eb = $ebl[$&i]
  set ee = $eel[$&i]
  set eeb = $eebl[$&i]
  set s = $sl[$&i]
  set sb = $sbl[$&i]
  set se = $sel[$&i]
  set seb = $sebl[$&i]
* the clock edge: ck (ck2) crosses mid-rail together with ckb (ckb2), complementary 5 ns ramps
  meas tran tck when v($c)=$&vh cross=1 td=$&t0
  meas tran te when v($e)=$&vh fall=1 td=$&tw
  meas tran tee when v($ee)=$&vh fall=1 td=$&tw
  meas tran ts when v($s)=$&vh rise=1 td=$&tw
  meas tran tse when v($se)=$&vh rise=1 td=$&tw
  meas tran teb when v($eb)=$&vh rise=1 td=$&tw
  meas tran teeb when v($eeb)=$&vh rise=1 td=$&tw
  meas tran tsb when v($sb)=$&vh fall=1 td=$&tw
  meas tran tseb when v($seb)=$&vh fall=1 td=$&tw
* 10-90 % edges: E, Ee, Sb, Seb fall; S, Se, Eb, Eeb rise
  meas tran f1 trig v($e) val=$&v90 fall=1 td=$&tw targ v($e) val=$&v10 fall=1 td=$&tw
  meas tran f2 trig v($ee) val=$&v90 fall=1 td=$&tw targ v($ee) val=$&v10 fall=1 td=$&tw
  meas tran f3 trig v($sb) val=$&v90 fall=1 td=$&tw targ v($sb) val=$&v10 fall=1 td=$&tw
  meas tran f4 trig v($seb) val=$&v90 fall=1 td=$&tw targ v($seb) val=$&v10 fall=1 td=$&tw
  meas tran r1 trig v($s) val=$&v10 rise=1 td=$&tw targ v($s) val=$&v90 rise=1 td=$&tw
  meas tran r2 trig v($se) val=$&v10 rise=1 td=$&tw targ v($se) val=$&v90 rise=1 td=$&tw
  meas tran r3 trig v($eb) val=$&v10 rise=1 td=$&tw targ v($eb) val=$&v90 rise=1 td=$&tw
  meas tran r4 trig v($eeb) val=$&v10 rise=1 td=$&tw targ v($eeb) val=$&v90 rise=1 td=$&tw
  let no = ts - te
  let ea = te - tee
  let fa = te - tck
  let lag = tse - ts
  let al1 = abs(teb - te)
  let al2 = abs(teeb - tee)
  let al3 = abs(tsb - ts)
  let al4 = abs(tseb - tse)
  if no < no_min
    let no_min = no
  end
  if no > no_max
    let no_max = no
  end
  if ea < ea_min
    let ea_min = ea
  end
  if ea > ea_max
    let ea_max = ea
  end
  if fa < fa_min
    let fa_min = fa
  end
  if lag < lag_min
    let lag_min = lag
  end
  foreach a al1 al2 al3 al4
    if $a > al_max
      let al_max = $a
    end
  end
  foreach a r1 r2 r3 r4
    if $a > tr_max
      let tr_max = $a
    end
  end
  foreach a f1 f2 f3 f4
    if $a > tf_max
      let tf_max = $a
    end
  end
  let i = i + 1
end
* power of generator 1 with its loads over 2 whole periods; the input charge of ck over its rise at 3 us
meas tran isup avg i(vsup) from=2.5u to=6.5u
let ick = (v(xclk.ckx) - v(ck))/1000
meas tran qck integ ick from=2.99u to=3.06u
let nonoverlap_min_ns = no_min*1e9
let nonoverlap_max_ns = no_max*1e9
let early_min_ns = ea_min*1e9
let early_max_ns = ea_max*1e9
let fall_after_ck_min_ns = fa_min*1e9
let rise_max_ns = tr_max*1e9
let fall_max_ns = tf_max*1e9
let p_uw = -isup*vddc*1e6
* early rise lag >= 0: p1e rises with or after p1
let early_rise_lag_min_ns = lag_min*1e9
let align_max_ns = al_max*1e9
let ck_cin_ff = qck/vddc*1e15
echo "nonoverlap_min_ns = $&nonoverlap_min_ns"
echo "nonoverlap_max_ns = $&nonoverlap_max_ns"
echo "early_min_ns = $&early_min_ns"
echo "early_max_ns = $&early_max_ns"
echo "fall_after_ck_min_ns = $&fall_after_ck_min_ns"
echo "rise_max_ns = $&rise_max_ns"
echo "fall_max_ns = $&fall_max_ns"
echo "p_uw = $&p_uw"
echo "early_rise_lag_min_ns = $&early_rise_lag_min_ns"
echo "align_max_ns = $&align_max_ns"
echo "ck_cin_ff = $&ck_cin_ff"
.endc
.end
