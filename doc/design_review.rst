Design review
=============

Each row is a concrete case in which the plan, or a circuit built to it, fails: worked through at
its worst corner with real loads and parasitics. R1 to R10 and P1, P2 were found in the plan before
design work. R11 to R20 come from the single-stage op-amp, as built and measured, and from the plan of the
two-stage op-amp meant to replace it; R21 from building that op-amp; R22 and R23 from the drawn stage 1.

Severity is high when a binding row fails, or passes falsely, at some corner; medium when the case
leaves a row at the edge of its limit; low when it only erodes a margin. The last column names the
run that showed the fix, with its figures. Unless the cell says otherwise, that run is
``signoff run signoff/colamp.toml`` on the schematic netlists with the single-stage op-amp, at the
corners ``typ`` (tt 1.2 V 27 C), ``slow`` (ss 1.1 V 0 C) and ``fast`` (ff 1.3 V 70 C). A row whose
fix does not meet its limit yet stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 26 6 26 18 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - run
   * - R1
     - The cmfb has two inversions, so the common-mode loop is positive feedback at every corner.
       From rest each op-amp's common mode runs to a rail, and a margin read only at ``|T| = 1`` can
       still pass.
     - high
     - A non-inverting cmfb: sense inverters into a diode-connected inverter, then a driver to cmc.
     - stability (DC sign of every common-mode loop, pm_cm); startup with cmc held at each rail
     - every common-mode loop negative; pm_cm 62.1 deg typ, 88.7 slow, 52.8 fast; startup 11 us typ,
       10 us fast (cmc held at either rail among the starts), open at slow
   * - R2
     - Finite op-amp gain was counted at the bias point only and underestimated: 48 dB loses 2.6 %
       a stage, which takes most of the 3 % mm_gain window at slow.
     - high
     - Op-amp gain taken as its least over +-75 mV a side, >= 60 dB at typ, printed at five output
       levels at each corner.
     - stability (a0_min_db)
     - a0_min_db 40.9 dB typ, 38.1 slow, 39.4 fast: open, see R11 to R13
   * - R3
     - Nothing sets the op-amps' current. From typ to slow it falls about tenfold, so settling fails
       at slow or power fails at typ.
     - high
     - ``bias``, an all-MOS beta multiplier with start-up, sets every P tail; the cmfb sets the N
       tails.
     - power (i_oa2_ua, i_oa3_ua: stage 1 is extracted flat, its devices unnamed; i_bias_ua); startup with the bias held at zero
     - power 36.5 uW typ (37.5 uW with stage 1 extracted); tails 7.7 to 7.9 uA at typ; at slow the tails fall into triode (R14)
   * - R4
     - The input inverters' Cgd and the input-output wiring sit beside Cf: with 50 fF units the
       chain reads 85 to 90 V/V at typ.
     - high
     - Units of ~100 fF in stages 2 and 3, neutralising devices on the input inverters, Cp carried
       into 1/beta.
     - settling (gain_s1..3 beside the capacitor ratios); function, staircase
     - stage gains 4.95, 4.91, 3.93 (settling, typ); 95.8 V/V (function, typ); with stage 1
       extracted 99.02 V/V (function, typ) and 90.35 to 99.07 V/V (staircase, three corners)
   * - R5
     - A boosted gate tracking a node at the rail reaches ~2.4 V to bulk at fast, while a stress
       bench that sweeps 0.2 to 0.6 V only would pass.
     - high
     - Every boosted gate limited by an nfet diode from the boot top to vdd, for any node from 0 to
       vdd (1.85 V design rule).
     - bootstress (0 to vdd, edges, over-range); startup (vpair_max_v over all 27 switches)
     - boot_stress 1.79 V fast; vpair_max_v 1.75 V (startup, typ); 1.90 V at ss 1.3 V 0 C
       (bootstress, one run)
   * - R6
     - In .op, .ac and .noise the summing nodes, shorted bottom plates and boot nodes float, so the
       stability and noise figures come from a dead circuit.
     - high
     - Every floating node held at the transient's level through a DC-only path; the figure is void
       unless the operating point is within 5 mV of the transient.
     - op_dev_mv in the stability and noise benches
     - noise 0.74 mV typ, 0.28 slow, 0.69 fast; stability 0.20 mV typ, 2.24 slow, 0.35 fast
   * - R7
     - In weak inversion the cross-coupled load's conductance grows as cosh(v/nUT) over the swing
       and spreads under mismatch, so the outer segments lose 5 to 10 % at slow.
     - high
     - Gain from long-L input inverters; weak, long load inverters, equal diode and cross sizes, so
       the load never latches.
     - stability (a0 at five levels); mismatch (clip_pct)
     - a0 flat within ~2 dB over +-75 mV at every corner; mm_clip 1.53 % worst seed (slow)
   * - R8
     - Op-amp 3 drives the heaviest load on the least current: at slow tau is ~190 ns and settle_s3
       reads ~0.7 %.
     - high
     - The op-amp sized for stage 3's load at slow, its current and unity-gain frequency derived
       from that load.
     - power (each op-amp's current); settling
     - 7.7 to 7.9 uA each at typ; settle_s1..3 open at every corner (R13)
   * - R9
     - A plain nfet as the bench load's switch is nearly off at slow, so every transistor row reads
       its figure through a clipped switch.
     - high
     - The load's switches are bench copies of bootsw, narrowed to W=0.42 (R x 0.5 pF ~7 ns at
       slow).
     - reader (a known +-300 mV held level)
     - reader 0.0095 % typ, 0.0050 % slow, 0.0107 % fast, with the bench copy's gate limit left out
   * - R10
     - The load opens and resets on the same ck edge, so a read 10 ns after the edge returns
       vdd/2 and settle_s3 passes falsely.
     - high
     - Reset from ck rise + ~100 ns, made from kit inverters; the held sample read at ck rise +
       50 ns.
     - reader; fault ``tests/faults/reader_no_delay.patch`` must fail reader
     - with the patch err_pct ~100 % typ, 73 % slow, 100 % fast (reader, one run each); the fault
       can't be judged while reader misses at fast
   * - P1
     - A stage that clears Cf while sampling does not cancel its op-amp's offset, so the stage-1
       offset reaches the output 20 times larger and eats the output swing.
     - high
     - Cf's output plates sit on vcm (``vcmref``) while sampling, so Cf holds the offset and the
       output carries none.
     - staircase_mm, row gain_mm (mismatch in all three stages, 10 seeds at typ)
     - gain_mm 92.8 to 97.3 V/V over the 10 seeds
   * - P2
     - A start-up row that checks only the common mode passes a stage latched at opposite rails.
     - high
     - The startup bench also requires each stage's difference, at the end of every amplify phase,
       within 10 % of the input times its nominal gain.
     - startup
     - 11 us typ, 10 us fast; at slow no start settles in 60 us
   * - R11
     - The op-amp's ~0.6 pF input makes 1/beta 9.5 in stage 1 and 13 in stages 2 and 3, so at slow
       stage 1 gives 4.67 and the gain row reads 90.3 V/V, 0.3 % inside its limit.
     - medium
     - 1/beta <= 8 in every stage with the op-amp's input counted: a smaller input pair behind a
       second stage, and larger units in stages 2 and 3 where the pair can't shrink.
     - settling (gain_s1..3); staircase (gain at slow)
     - Not fixed in the IP: the single-stage op-amp is still in. The two-stage op-amp's input (L = 0.5, 7 + 14 um) holds 1/beta near 6.9 in stages 2 and 3 (doc/design-notes.md 27).
   * - R12
     - Fractional Cs trims set at typ are wrong elsewhere: 1 and 8 of 40 seeds keep stage 1 within
       3 % at slow 0 and 70 C, and the staircase reads 88.9 V/V at ff 1.1 V 70 C.
     - high
     - Every Cs and Cf a whole number of units; the gain comes from loop gain (>= 60 dB typ,
       >= 57 dB at slow and fast).
     - mismatch (mm_gain); staircase (gain at every corner)
     - Not fixed: the trims stay with the single-stage op-amp (doc/design-notes.md 31). With the two-stage op-amp and whole units, function read 96.2 V/V at typ (schematic, from its operating point).
   * - R13
     - A single stage with a cross-coupled load gets no gain from it, because a boost at the centre
       latches at the ends of the swing: 38 to 42 dB, and settling misses by 0.6 to 2.3 %.
     - high
     - A two-stage op-amp: stage A's diode and cross-coupled load swings only a few mV, where its
       conductance is flat; stage B, one inverter a side, gives the swing. Miller compensation.
     - stability (a0_min_db); settling (settle_s1..3)
     - The two-stage op-amp reached 59.8, 58.7, 51.7 dB at typ, slow, fast (unity-feedback opamp bench variant, schematic) but is not in the IP; a0_min_db of the IP's op-amp is in the stability bench's log.
   * - R14
     - At ss 1.1 V 0 C the tails have 24 to 31 mV across them and the supply current falls from
       30.5 to 12.2 uA, so settle_s1 reads 2.26 % and startup misses.
     - high
     - As R16: the tails regulate at typ and fast only.
     - power (op-amp currents at each corner); settling and startup at slow
     - Shown, not fixed: the opamp bench (make regime) reads the single-stage op-amp's P tail at 27 mV against a 112 mV saturation voltage at slow, 2.5 uA against 7.6 uA at typ (schematic).
   * - R15
     - With a second stage, more N-tail current raises the output common mode, so the single-stage
       op-amp's cmfb becomes positive feedback.
     - high
     - A cmfb with one inversion fewer; its loop's DC sign checked at every corner.
     - stability (DC sign, pm_cm); startup with cmc at each rail
     - Shown while designing: with cmc on stage A's N tail and an inverting cmfb the loop was negative at the operating point, but from rest the auto-zero short latched it (R21). Not in the IP.
   * - R16
     - At ss 0 C the thresholds (0.54 V and 0.665 V) add up to more than 1.1 V, so a four-device
       stack has no room for saturated tails: the loop crosses at ~0.45 MHz and settling fails.
     - high
     - Tails regulate the current at typ and fast only; at slow the current comes from the devices'
       geometry, with forward body bias of the input pfets as a lever.
     - each op-amp device's inversion level and Vds at slow and fast; settling at slow
     - Shown by the opamp bench (make regime) at slow and fast: the single-stage op-amp's input and load devices at gm*UT/id 0.44 to 0.54 at slow and 0.39 to 0.43 at fast (0.7 in weak inversion), its P tail in triode at slow (schematic).
   * - R17
     - Stage B biased from the supply moves 0.06 to 4.5 times over the corners: pm_dm ~20 deg at
       slow, and the chain ~90.5 V/V at fast.
     - high
     - Stage B's current set from vbp by a tail copied from the bias.
     - stability (pm_dm at slow); staircase (gain at fast); power
     - Designed in the two-stage op-amp (stage B's tail from vbp, 2.9 to 9.5 uA over the corners, opamp bench variant); not in the IP.
   * - R18
     - In the auto-zero phase op-amp 1 drives ~1.4 pF at beta = 1, so a compensation set for the
       amplify load leaves ~24 deg, ~7 deg with the auto-zero switch's pole.
     - high
     - Non-dominant pole >= 2 times the unity-gain frequency in the auto-zero loop, the switch pole
       counted; cmfb gain near 0.3; the nulling device gated to stay in triode at slow.
     - stability (pm_dm and pm_cm in the auto-zero configuration)
     - Open: the two-stage op-amp's auto-zero margin was 42 to 59 deg at typ and 38 to 54 deg at fast in three attempts (doc/design-notes.md 28); the IP's single stage keeps pm_dm (stability bench).
   * - R19
     - Unity-gain frequencies of 8 and 7 MHz at 1/beta 7.8 and 6.8 give tau ~155 ns, so
       settle_s2 and settle_s3 read ~0.34 % at slow.
     - high
     - Each op-amp's unity-gain frequency >= 1.3 MHz x 1/beta of its stage at slow, 9 to 10 MHz.
     - settling (settle_s1..3 at slow)
     - Open with R13: the two-stage op-amp's unity-gain frequency at slow was 10.0 MHz (1/beta ~6.5 needs 8.5). Not in the IP.
   * - R20
     - In weak inversion the cross-coupling ratio alpha spreads as sigma(ln alpha) ~0.15: at a
       nominal 0.85, 4 to 7 of 40 seeds pass 1 and latch.
     - high
     - Nominal alpha 0.5 to 0.6 with load devices large enough that alpha < 0.9 for 40 of 40 seeds,
       and a weak diode load (g_d <= 0.2 of the input gm).
     - mismatch (mm_gain at slow 0 C)
     - Open with R13: alpha by size 0.57 in the two-stage op-amp; no mismatch row yet, since the IP's single-stage load runs at alpha ~1 by design.
   * - R21
     - With the auto-zero short a two-stage op-amp's outputs drive its own inputs, so a common-mode
       change passes two inversions and returns with the same sign. From rest every op-amp latched
       with both outputs near 0 V and cmc at the rail, where the N tail that cmc steers cannot reach
       stage A's outputs because the input nfets are off.
     - high
     - Open. Tried: cmc on stage A's P tail with a fixed N tail, cmc-gated pull-downs and pull-ups
       on stage A's outputs, four cmfb compensations; cmc on stage B's N tail (one operating point,
       but the cmc loop read positive); a local common-mode loop on stage A (every loop negative,
       but the amplify loop too slow or the common-mode loops ringing). The single-stage op-amp
       stays in the IP.
     - startup (every start); staircase, settling and mismatch at slow
     - Scratch colamp runs and startup bench at typ, schematic: no start settled within 60 us
       (doc/design-notes.md 29, 31); opamp, cmsweep and stability benches on the later schemes,
       schematic (doc/design-notes.md 46 to 50).
   * - R22
     - The drawn stage 1's summing nodes see unequal capacitance to quiet nets (vbp's track beside
       one input only: 68.2 against 60.3 fF), and the summing nodes' common-mode step between the
       phases leaves a 0.81 mV offset at stage 1's output; with 1 mV in, the startup bench never
       saw the right difference.
     - medium
     - A vdd track beside the other input mirrors vbp's (layout/stage1.tcl): 70.5 and 68.7 fF,
       0.25 mV; with R23's reordering 69.8 and 69.9 fF, 0.34 mV.
     - startup (difference at every amplify end); stage1_gain
     - startup 12 us at typ (signoff sim, extracted stage 1); stage1_gain 4.868 to 5.108 V/V
       (signoff/stage1.toml); doc/design-notes.md 37
   * - R23
     - On the drawn stage 1, cmc (which moves as the common-mode loop settles) had 31.7 fF to outn
       against 1.1 fF to outp and 5.13 fF to gp against 3.66 fF to gn: over a tenfold-stretched
       amplify phase the held difference drifted 1.27 mV at slow, settle_s1 8.60 % at slow and
       4.85 % at fast.
     - high
     - cmc's bus line at the far edge, vss's next to the op-amp, vss's jumper beside inn's, cmc's
       jumper in the cmfb away from outn's: 8.0 and 1.1 fF, 3.69 and 4.21 fF; settle_s1 4.42 % at
       slow, 5.39 % at fast. Then vss tracks either side of cmc's and of the input tracks in the
       op-amp's gate channel: 0.65 fF to outn, 1.19 and 0.97 fF to gp and gn; settle_s1 2.49 % at
       slow, 3.09 % at fast (sign-off run). Open: at slow that is the schematic's own figure
       (2.04 %), at fast a part still comes from the layout (settle_s1 in signoff/pending).
     - settling (settle_s1 at slow and fast)
     - Scratch runs of the settling bench's deck at slow, extracted (doc/design-notes.md 38, 51); the
       sign-off run's figures stand in signoff/pending
