# Design notes: failures met on the way, with cause and fix

Each entry names the block, what failed, why, and what changed. Figures name their run (bench or
scratch run, corner, netlist). Scratch runs are plain ngspice decks on the schematic netlists, not
committed; the committed benches are named where they show the result.

## invamp

1. **Single-stage gain below the budget (open).** The gain budget is >= 60 dB at typ and
   >= 57 dB at slow. The single-stage op-amp reaches 41.9 dB at typ at zero output and 40.9 dB at the
   least over +-75 mV a side (stability bench, typ, schematic); 38.1 dB at slow, 39.4 dB at fast. Cause: the intrinsic gain of the LVT devices at these
   currents is 100 to 190 (nfet L=4 ~190, pfet L=2 ~105), and the cross-coupled load cannot add gain
   that survives the swing: in weak inversion the load inverters' conductance grows as
   cosh(v/n UT) at +-75 mV a side, so a load strong enough to boost the gain latches at the ends of
   the swing. The input capacitance (~0.6 pF) makes 1/beta ~9.5 in stage 1 and ~13 in stages 2, 3, so
   the static gain error is 6 to 9 % a stage. Stand-in: Cs trims (entry 9). The two-stage op-amp that
   should replace it is not working yet (entries 27 to 31).
2. **Input pfet W=40 left the P tail in triode at typ** (tp 0.1 V below vdd, tail 3.7 uA; stage-1
   settling time constant 167 ns, scratch stage-1 run, typ). Fix: input pfet W=60, tail W=40:
   tail 6.9 uA, time constant ~100 ns.
3. **Slow corner headroom (open).** At ss, 1.1 V, 0 C the input inverters need ~0.95 V of the 1.1 V to
   carry their current; the tails are left in triode (P tail Vds ~25 mV) and the tail current falls to
   ~1.9 uA (scratch stage-1 run, slow): settling time constant ~270 ns against the 130 ns budget;
   settle_s1 2.26 % (settling bench, slow) and a chain gain of 90.3 V/V (staircase, slow, vicm 0.2),
   at the edge of the gain row. The pfet_01v8_lvt at ss 0 C carries
   ~15 nA per square at 0.45 V (L=1). Listed in signoff/pending.

## bias

4. **Too little current.** With the triode resistor MR at W/L 0.42/20 the reference gave 0.30 uA and
   each tail 1.7 uA (stage-1 settling time constant 300 ns at typ). Fix: MR L=10: 0.66 uA at typ,
   0.49 uA slow 0 C, 0.81 uA fast (scratch bias run).

## Stage and vcmref

5. **Joined, floating Cf plates drift.** The first form of the offset fix joined the two Cf output
   plates to each other, floating, while sampling. That node has no DC path: it integrates the
   switches' charge from cycle to cycle. The stage's output common mode moved ~5 mV a cycle until
   the cmfb saturated (cmc at 0.02 V, the op-amp starved; scratch stage-1 run, typ). Fix: a
   mid-supply reference, `vcmref` (a diode-connected inverter with the cmfb's N/P sizes), on which
   both plates sit while sampling.

## cmfb

6. **A fast cmfb fights the stage's own common-mode feedback.** With the driver inverter loading only
   the N tail's gate (~0.3 pF), cmc swung between 0.03 and 0.45 V from phase to phase in a two-cycle
   limit cycle (scratch stage-1 run, typ). Cause: in the amplify phase the stage's capacitive path
   already sets the output common mode; a cmfb that acts within the phase fights it. Fix: MCC, a
   pfet MOS capacitor (~2 pF; ~4 pF after entry 7) on cmc: the cmfb averages over both phases, and cmc holds within
   0.2 mV over a period.

7. **The common-mode loop rang at typ and oscillated at fast.** The stability bench read pm_cm 24 deg
   at typ (op-amp 3 amplifying at +-75 mV, crossing ~2.7 MHz) and unstable common-mode loops at fast;
   the fast transient showed a growing ~6 MHz common-mode oscillation of +-50 to 100 mV in the amplify
   phase (stability and noise benches, and a scratch stage-1 run, fast). Cause: two low poles in the
   loop: MCC's at cmc, and the output's own, since the output common mode sits between two
   current-source tails and has a very high resistance. A larger tail in triode, or a short-L tail,
   stopped it only by spending current or losing the tail's output resistance (scratch runs). Fix:
   MRZ, a triode nfet in series with MCC (a lead zero), and MCC doubled. Swept on the stability bench
   (pm_cm at typ / fast): MRZ 0.42/2 (~50 kohm) with MCC 16/16: 35 deg / unstable; MRZ 0.42/4: 22 /
   unstable; MRZ 0.42/1: 51 / 41; MRZ 0.42/0.6 (~15 kohm): 55 / 42; the same with a driver of twice
   the L: 55 / unstable; MRZ 0.42/0.6 with MCC 32/16 (~4 pF): 65 / 55 deg, kept.
8. **The settling error of ~0.6 % at typ is not the common-mode ringing** (settling bench, typ: 0.60,
   0.67, 0.63 % before entry 7's fix, 0.63, 0.72, 0.61 % after). In the tenfold-stretched phase the
   stage's output keeps creeping for ~5 us: the floating summing nodes and shorted bottom plates drift
   in common mode (a few mV over the phase, switch charge), and the op-amp's gain moves with that
   operating point (from ~106 to ~133 over the phase, stage 2, typ), which with a 9 % static gain
   error moves the output by ~0.7 %. Open: the cure is more op-amp gain (entry 1), which shrinks this
   sensitivity tenfold.

## Gain trims

9. **Chain gain 77 V/V at typ without trims** (stage gains 4.64, 4.53, 3.66; scratch colamp run,
   typ, schematic, DC input). Cause: entry 1. Stand-in: a trim capacitor in each
   stage's Cs (stage 1: 83 fF, stage 2: 55 fF, stage 3: 40 fF) that restores the nominal gain at the
   typical corner: 5.00, 5.0, 4.0, chain 99.9 V/V (same run). The function bench then reads 95.2 V/V
   at typ (settling, entry 8). The trims do not track the op-amp's gain over corners.

## bootsw

10. **A pfet clamp referenced to vdd** (and the precharge pfet doubling as the clamp) leaked 10 to
    130 nA at ss 0 C with the boot top 0.4 to 0.5 V above vdd: the gate drooped 0.3 V in one on phase.
    Fix: MP1's gate goes to the switch gate, so it is off while the switch is on.
11. **pfet_01v8_lvt at L=0.35 leaks ~70 nA at ff 70 C with Vgs = 0** (W=0.42): the boot top bled down
    to vdd. Fix: MP1, MP2, MP3 at L=0.5 (about 13 times less).
12. **Gating xg's pull-up from the switch gate lost the ratio fight with MN3 at ss**: the switch never
    turned on. Fix: MP3 from vdd, gated by en.
13. **The bottom plate jumping 0 to 1.3 V overshot the boot top to 2.3 V.** Fix: MN2 weak (0.42/16),
    so the top rises no faster than the limit bleeds it.
14. **Two stacked pfet diodes as the gate limit** passed at fast (1.74 V) but reached 1.97 V at tt
    1.3 V and 2.16 V at ss 1.3 V (their threshold moves ~0.3 V over corners), and at fast bled the boost
    within the input range (7.6 kohm at 0.65 V). Fix: MNC, one nfet diode from the boot top to vdd,
    its threshold raised by the body effect: bootstress 1.79 V at fast; the crossing ss 1.3 V 0 C
    reads 1.90 V, over the 1.85 V design rule and under the 1.95 V limit (bootstress, one run).
48. **The gate limit at the 1.3 V crossings (open).** At 1.1 V an input of 0.6 V already puts the
    boot top 0.46 to 0.49 V above vdd, and at 1.3 V it must stay within 0.55 V of vdd: a limit
    referenced to vdd has a 0.09 V window, while MNC's threshold spreads 0.15 to 0.2 V from ss 0 C
    to ff 70 C. Tried: MNC W=72 (1.87 V at ss 1.3 V 0 C, but boot_ratio 2.01 at ff 1.1 V 70 C); MN2
    gated from en, so that the bottom plate stops a threshold under vdd, with MNC W=60, CB 10 x 10
    um and a pfet beside the switch for the top of the range: at most 1.82 V, ratio at most 1.66
    over every crossing (bootsw and bootstress benches, schematic), but stage1_gain fell to 4.807
    V/V at slow against 4.85 (stage1 bench, extracted): the pfet's charge on the auto-zero and
    input switches costs 1.1 % there.
15. **The zero-current on-resistance baseline** at +90 ns was taken before b had settled (-0.5 kohm
    at 0.65 V). Fix: the baseline comes from a separate on phase at the same instant (bootsw bench).

## Bench load (modload) and its reader

16. **An exact bootsw copy read the held difference 0.08 to 0.3 % high**: the charge injected at
    opening depends on the level. The copy's switch device is W=0.42 (R x 0.5 pF ~7 ns at slow,
    within 15 ns).
17. **The narrowed copy still read 0.077 % at fast against 0.05 %** (reader bench), because its gate
    limit bled the boost on the vdd/2 + 150 mV side only. Fix: the bench copy has no gate limit:
    0.0095, 0.0050, 0.0107 % at typ, slow, fast and at most 0.015 % over the crossings (reader
    bench, schematic). Its gate then reaches 1.94 V at fast, which is accepted in a bench part only.
    Moving the comments of modload.spice for this broke the reader fault's patch context once;
    the comments were moved so that the patch applies again.

## clkgen

18. **Lead (p1e before p1) spread too wide**: an inverter chain read by a NAND gave 4.2 ns (fast) to
    8.1 ns (slow) against the 5 to 10 ns window; the gate reading the slow edge tripped where the P/N
    ratio put it, and the LVT pfet moves 2.4 times over corners against 1.4 for the nfet. A weak-PMOS
    inverter detector was worse (1.84 ratio). Fix: a long-L nfet discharge read by a detector whose
    pull-up is on only during the lead, so its trip follows the nfet threshold: ratio 1.43.
19. **pfet leakage at fast**: L=0.35 pfets leak 190 nA/um at ff 70 C, 9 uW in all. Fix: every pfet
    at L=0.5: 2.45 uW at fast, loads included (clkgen bench).
20. **The lead left its 5 to 10 ns window outside the three corners**: 4.64 ns at ff 1.3 V 0 C and
    10.33 ns at ss 1.1 V 70 C (clkgen bench, one run each). Every plain MOS delay here spreads 2.2 to
    2.5 times between those two conditions (device currents compared at all seven, scratch runs).
    Three attempts: a lower detector trip (MN1Y W 2 to 0.5) moved the spread from 2.24 to 2.18; a
    short discharge device (L=0.35, larger capacitor) left it at 2.23; kept, a weak-inversion beta
    multiplier inside clkgen (three 0.42/20 nfets in triode, gates at vdd, ~0.09 uA at typ, with
    start-up) starving MN1B and MN2B through copies, whose current rises with vdd - Vtn much as the
    swing does: spread 1.47, lead 5.80 to 8.55 ns over the corners and crossings (clkgen bench,
    schematic). It costs ~0.3 uW. The reference is local rather than taken from vbp, because vbp
    follows the same law as the delay and clock edges on it would reach the op-amps' tails.
    Widening the starved copy (W 8.4 to 16.8 at L=4) collapsed the lead to ~1 ns by charge
    sharing at its drain, so the lead is steep in that width and must be checked when drawn.

## Layout (stage 1)

21. **Summing nodes routed through the port bus** carried 164 fF each in the first floorplan. Fix:
    the op-amp sits straight under the capacitor array and the summing nodes take short metal-4
    routes (gp, gn ~139 fF in all, 56 fF of it to bp inside the array, the same for every unit).
22. **MIM plate stubs on metal 3** broke Magic's capm spacing (1.34 um) to the next plate. Fix: the
    bottom plates connect only through full-width plate extensions or the generator's metal-4 strip.
23. **A one-via vdd jumper** left a 0.3 um metal-3 stub under the minimum area (met3.6). Fix: the left
    vdd and vss jumpers go; those tracks span the whole row and the right side carries the ports.
24. **Summing nodes across the op-amp.** Each summing node first ran the op-amp's full width to the
    input on the far side, 1.5 um from the cmc line: gn-gp 17.8 fF, gp-cmc 12.7 fF, stage-1 gain
    4.641 at slow (stage1 bench, extracted). Fix: the op-amp is placed mirrored, so that inn faces
    the gp spine and inp the gn spine: 12.7 and 5.1 fF, 4.667 at slow.
25. **A track order that passed for the wrong reason.** Each input track beside its own-side output
    met the stage-1 row at every corner (5.127, 4.852, 5.088), but 19 to 21 fF of input-to-output
    coupling was cancelling part of Cf, so the gain rested on the wiring. Rejected; the kept order
    only separates outp from outn and the stage's inn from outp on the bus.
26. **The drawn stage lost 1.4 % of its gain at typ and 3.6 % at slow** against its schematic
    without wire loads (stage1 bench: 4.877, 4.667, 4.809 extracted against 4.945, 4.843, 4.907 at
    typ, slow, fast), and with it the chain's gain at slow fell to 86.8 V/V (staircase, slow,
    extracted stage 1). Each fF between a summing node and an output is ~0.5 % of Cf, and the gp, gn
    and output parasitics raise 1/beta, which the single-stage op-amp's ~40 dB turns into gain error.
    Removing the extracted capacitors group by group (slow): all 4.837, those on gp/gn 4.786, on the
    outputs 4.787. Fix within the stopgap of entry 9: stage 1's trim units grow from 6.3 to 8.25 um
    (83 to ~140 fF), centred on the drawn stage's spread over the corners: stage1_gain 5.115, 4.873,
    5.044 (signoff/stage1.toml, extracted), chain 98.9, 90.6, 94.8 V/V at typ, slow, fast
    (staircase, extracted stage 1). Both rows now pass by little at slow.

37. **An offset from one quiet track.** Keyed into the whole IP, the extracted stage 1 never
    started in the startup bench (typ): its difference at every amplify end read 5.93 mV for 1 mV
    in, against 4.5 to 5.5 mV. The stage had a 0.81 mV output offset (scratch run of the stage1
    bench's circuit at +30 and -30 mV differential, typ, extracted): vbp's track ran beside inp (the stage's
    gn) across the op-amp's P row, so gn had 68.2 fF to quiet nets (vdd, vss, vbp) against 60.3 fF
    on gp, and the summing nodes' common-mode step between the phases moved that difference's
    charge onto Cf. Removing the capacitors on vbp took the offset to -0.06 mV; a 2 pF
    decoupling capacitor on vbp did not move it (0.82 mV), so it was static. Fix: a vdd track above
    inn mirrors vbp below inp (70.5 and 68.7 fF to quiet nets): 0.25 mV, stage-1 gain unchanged
    (5.119 V/V), DRC and LVS clean. With entry 38's reordering: 69.8 and 69.9 fF, 0.34 mV.

38. **cmc beside one output and one summing node.** With stage 1 extracted, settle_s1 read 8.60 %
    at slow and 4.85 % at fast (0.40 % at typ; whole sign-off run): the tenfold-stretched phase
    ended 1.27 mV below the normal one at slow, a drift rather than a slow approach. cmc, which
    moves as the common-mode loop settles, had 31.7 fF to outn against 1.1 fF to outp (their bus
    lines side by side) and 5.13 fF to gp against 3.66 fF to gn (the op-amp's cmc jumper beside
    inn's). Removing every capacitor on cmc took settle_s1 at slow to 0.19 %, removing those to
    gp and gn alone to 0.31 % (scratch runs of the settling bench's deck, slow, extracted). Fix:
    cmc's bus line at the far edge beside vdd and vss's next to the op-amp, vss's jumper beside
    inn's, and cmc's jumper in the cmfb away from outn's: 8.0 and 1.1 fF to outn and outp, 3.69 and
    4.21 fF to gp and gn: settle_s1 4.42 % at slow but 5.39 % at fast (sign-off run). A second cmc track mirroring the
    first beside inn made it worse (10.1 against 4.75 fF) and was dropped. Open: the drift scales
    with a fraction of a fF of difference, so it goes only with a common-mode loop that settles
    within the phase or summing nodes shielded from cmc (settle_s1 in signoff/pending).
51. **The rest of cmc's charge on the summing nodes came from the op-amp's gate channel**, where
    cmc's track ran beside inp's (3.69 and 4.21 fF to gp and gn, 8.0 fF to outn; extracted stage 1).
    Fix: cmc's track between two vss tracks and a vss track either side of the two input tracks:
    1.19 and 0.97 fF to gp and gn, 0.65 fF to outn, the summing nodes' capacitance to quiet nets
    within 1.3 fF of each other. settle_s1 0.40, 2.49, 3.09 % at typ, slow, fast (settling bench,
    extracted stage 1, scratch run), against 0.40, 4.42, 5.39; stage1_gain 5.108, 4.869 (stage1
    bench).

## Two-stage op-amp (not in the IP yet)

The two-stage op-amp was drawn, sized and run at the three corners, and then taken out again: its
common-mode loop has more than one stable state, or (entries 46 to 50) one state but too little speed. The schematics are not kept in the repository;
the sizes below are enough to rebuild it.

27. **Sizing.** Stage A: input inverters at L=0.5 (nfet 7, pfet 14 um) so that even at slow the
    tails, not the devices, limit the current; diode-connected load inverters at W/L 0.05 of the
    input's and cross-coupled ones at 0.57 of those (alpha by size). Stage B: inverters 12/0.7 and
    18/0.7 from a P tail at 16 times the bias pfet. Miller capacitor 13 x 13 um with a triode nfet
    (3/0.5, gate at vdd) in series. On a unity-feedback bench with 0.8 pF a side (schematic): DC gain
    59.8, 58.7, 51.7 dB at typ, slow, fast (stage A 27.4, 26.3, 25.6 dB; stage B 32.4, 32.4,
    26.1 dB), op-amp current 9.2, 4.3, 12.8 uA, unity-gain frequency 15.5, 10.0, 19.2 MHz. With it
    and whole capacitor units the whole IP read 96.2 V/V (function bench, typ, schematic, started
    from its operating point) and 45.2 uW (power bench, typ).
28. **Phase margin of the auto-zero loop (beta = 1) below 60 degrees at typ and fast**, same bench.
    Three attempts: the nulling device at 3/0.5 on vdd: 42, 67, 38 deg at typ, slow, fast; the
    nulling device gated from stage B's tail node, to follow stage B: 23 to 54 deg at typ and 13 to
    27 at fast, because its resistance decoupled the Miller capacitor; the nulling device at 1.5/0.5:
    54, 56, 45 deg. With a 15 x 15 um capacitor, 12 % more stage-B current and a 0.57 pF load
    (smaller units in stages 1 and 2) the figures were 59, 83, 54 deg. Cause: stage A's gm moves
    1.55 times from slow to typ and 1.9 times to fast, so the unity-gain frequency that settling
    needs at slow is twice as high elsewhere, while stage B's pole, bounded by the power row, does
    not follow; and a vdd-gated nulling device sits at threshold at slow.
29. **The auto-zero short makes the common-mode loop positive.** With the outputs tied to the
    inputs, a common-mode change passes two inversions and comes back with the same sign. With cmc
    on stage A's N tail every op-amp latched from rest with both outputs at ~18 mV and cmc at the
    rail (scratch colamp run, typ): the inputs are then low, the input nfets off, and the N tail
    cannot reach stage A's outputs. Tried: cmc on the P tail and a fixed N tail from an internal
    mirror of vbp, so that either tail can overpower the other. The function bench then met its row
    at typ from the operating point (entry 27).
30. **The cmfb's speed against its accuracy.** Without the MOS capacitor the stages' common mode
    wandered between 0.33 and 0.65 V from phase to phase (cmfb DC gain ~8); with a DC gain of ~2 it
    settled but 100 to 150 mV low; with the capacitor (32/16) and its series device it was periodic
    and 40 to 56 mV low, the sense inverters' trip at P/N 2 and L=4 (0.561 V at typ). P/N 4 at L=2
    moves the trip to -2, -32, +33 mV of vdd/2 at typ, slow, fast (scratch inverter runs).
31. **Still more than one stable state (open).** From a supply ramp and from every held start no
    start settled within 60 us (startup bench, typ, schematic) with four compensations of the cmfb
    (capacitor 32/16, 16/16, 8/16, series device 0.42/0.35 or 0.42/1) and with cmc-gated pull-downs,
    and pull-ups, added on stage A's outputs. In the whole sign-off run at slow the staircase at
    vicm 0.2, the settling bench and 30 of 40 mismatch seeds found latched states (schematic). Until
    the common-mode loop has a single stable state at every corner, the single-stage op-amp and
    its trims stay in the IP; the whole-unit capacitors go with the two-stage op-amp.
46. **cmc moved to stage B's N tail: one operating point, but the cmc loop reads positive.** With
    cmc on stage B's tail, the cmfb reaches the outputs whatever stage A does, and stage A's N tail
    became two nfets gated by its own outputs (a common-mode diode that holds them ~0.5 V above
    vss). A broken-loop sweep of the auto-zeroed op-amp from 0 to vdd crossed once at every corner
    (0.595, 0.525, 0.675 V at typ, slow, fast), and every start settled to one state (startup
    bench, schematic). With cmc held, though, the auto-zero common-mode path through both stages
    keeps a gain of 5, 30 and 1.15 (stage A's common-mode gain -0.86 at slow, where its P tail is in
    triode), so the loop broken at cmc reads positive feedback at 10 Hz and pm_cm fails (stability
    bench). At slow the unity-gain frequency was 6.9 MHz against ~9 and stage-1 gain 4.73 V/V.
47. **A local common-mode loop on stage A: right sign everywhere, too slow.** A five-device amplifier
    compares stage A's outputs with a diode replica of stage B's inverter and drives stage A's N
    tail, with two pull-downs from its output onto stage A's outputs so that it keeps authority with
    the input nfets off. Stage A's common-mode gain fell to 0.0004 to 0.008, the inner path with
    cmc held to 0.02 to 0.42, and every common-mode loop read negative at DC with one operating
    point at every corner (stability and cmsweep benches, schematic); DC gain 61.6, 60.4, 61.1 dB.
    With 35 x 35 um Miller capacitors the amplify loop crossed at 0.13 to 0.34 MHz and the chain
    read 34 V/V at typ; with 20 x 20 um the typical chain worked (92.8 V/V) but the common-mode
    loops rang (pm_cmo 6 deg at slow). The op-amp's current at slow was 0.37 of typ: stage B's
    output pole at slow (5 to 9 MHz on 1.4 pF) bounds the unity-gain frequency that the auto-zero
    loop can hold at 60 deg.
49. **With the local loop, the amplify loop crossed at the nulling zero.** The zero of the nulling
    device (1.6/0.5, gate at vdd) and the 35 x 35 um Miller capacitor sat near 0.3 MHz, and above it
    the gain stays flat at gm_A R_z, below 1/beta ~6.5: the auto-zero loop crossed on that plateau
    with a good margin, the amplify loop at the zero. With stage A four times as wide, stage B's P
    tail at 13 times the bias pfet, CC 18 x 18 um and the nulling device at 3/0.5, the amplify
    crossover rose to 0.87 to 1.36 MHz at typ and 0.53 to 0.72 MHz at slow against 1.3, the op-amp
    drew 7.35, 2.99, 10.95 uA at typ, slow, fast (0.41 of typ at slow), and the auto-zero margin was
    65, 56, 52 deg (opamp and stability benches, schematic). 1.3 MHz at slow would take CC near
    12 x 12 um, where the auto-zero margin at fast falls to ~31 deg: stage A's gm is three times at
    fast what it is at slow, and stage B's output pole, bounded by the current row, does not follow.
50. **A smaller Miller capacitor makes the common-mode loops ring (open).** With CC 18 x 18 um the
    chain's transient never became periodic at typ and fast (75 and 135 mV over a period), and the
    cmo and cmc breaks crossed near 8 to 10 MHz at fast with -9 to -71 deg, far above the cmfb's own
    1 to 2 MHz; re-compensating the cmfb (series device 0.42/1.5, capacitor 48/16) made it worse.
    With CC 25 x 25 um the chain read 91.1 V/V at typ and 61.7 at slow (staircase bench, schematic)
    and settled to 1.31, 1.95, 0.94 % in stages 1 to 3 at typ (settling bench, schematic). The
    differential speed and the common-mode path through the inputs both scale with gm_A/CC, so a
    next design needs a common-mode path that does not: stage A's common-mode gain kept low at
    high frequency, or a local loop as fast as the differential path. Until then the single-stage
    op-amp stays in the IP.

## Benches

32. **Holding floating nodes with 1e15 ohm resistors failed the 5 mV operating-point check** in the noise bench (the .op 0.73 V off
    the transient at typ). Fix: noiseless 1e15 H inductors; and the outputs and cmc are held too,
    since with current-source tails and a slow cmc the common mode has no static level of its own
    (85 mV off at fast otherwise).
33. **ngspice's transient cannot take a 1e18 H hold** (time step too small): the stability bench's
    hold is 1 H in the transient and altered to 1e18 H for .op and .ac.
34. **A single frozen phase drives cmc to that phase's own balance**, hundreds of mV from its
    periodic level at slow: the stability bench holds cmc and the boot bottom plates at their
    transient levels.
35. **The first settling bench stretched the phase by slowing the clock's time**, which also slowed
    the edge that ends the phase tenfold (stage 2 read 103 %). Fix: the clock's time stands still in
    the middle of the phase; the edges keep their 5 ns.
36. **`{vdd}` in a .control section is not a parameter**: the mismatch bench's figures failed. Fix:
    .csparam for every parameter that a control section reads.
45. **The function bench on the extracted stage 1 takes 23 to 24 min** (about 101,400 time points,
    typ), the sign-off run's longest path, and the CI comes to 27 to 30 min. Tried: ngspice's KLU
    solver for every bench (`options = "klu"` in signoff/colamp.toml). Alone on the machine a 60 us
    cut of the same deck took 56 s against 65 s with the default solver (scratch run, typ,
    extracted stage 1), but in the clean-clone CI, with every core busy, the function bench took
    1430 s against 1398 s before and the CI 27.7 min: the gain does not survive a full machine. KLU
    has no .noise, so the noise bench and the model's op-amp deck take the sparse solver. Open: the
    function bench stays the CI's longest path.

## Error-and-noise model

39. **The first model read 104.5 V/V against the transistors' 100.5 (4.0 %, model bench, typ,
    schematic).** It took the op-amp's gain from its DC sweep (125 at typ) and an AC time constant
    (107 to 119 ns); in place the op-amp works at ~108, and the amplify phase has a 170 to 240 ns
    tail. Stage 2 on a plain 0.47 pF load read 4.944, on stage 3 sampling 4.906. Fix: the op-amp
    and the loop's Gm are fitted from stages 2 and 3 run as blocks on their real loads.
40. **The settling fit broke on the planted diode-load fault**: it measured settling against the
    DC-sweep static value, and with the fault stage 2 ended 1.2 % above it. Fix: the settled value
    comes from the window's tail, apart from the settling.
41. **Stage 3 taking stage 2's fit gave -85.6 dBc at typ**: stage 3's in-place gain differs (115
    against 108). Fix: stage 3 runs as its own block on the modulator's load (-75.0 dBc).
42. **The op-amp's feedback capacitance read 161 fF from its output current**, since Gm's phase at
    100 kHz leaks into it; from the gate current with the outputs driven it is 0.46 fF (the
    neutralising devices cancel Cgd).
43. **ngspice batch traps met in the model's decks**: `meas ... val=$&v` is not substituted; `ac
    lin 2` gives one point; a MIM capacitor with a floating plate warns of a singular matrix;
    vectors of an earlier analysis need `{$plot}.name`.
44. **Stage 1 taking stage 2's fit missed the extracted stage 1 at slow**: model_gain 2.16 % at
    slow (model 93.44 against 91.46 V/V; model bench, slow, extracted stage 1), 0.49 % with the
    schematic stage 1. The drawn stage works its op-amp differently from stage 2 (its summing
    nodes carry the drawn parasitics, and cmc drifts it, entry 38). Fix: stage 1 runs as a block
    too, on stage 2 sampling: 0.04, 0.49, 0.02 % at typ, slow, fast.
