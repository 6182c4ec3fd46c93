# Review table: the design review's findings and the second review's cases, each with what shows it

The findings R1 to R10 are those of ../shared/design-review.md (first review of the plan); cases 1 and
2 come from the second review of the plan (issue 4). Each row names the bench, row or test that shows
the fix, and the run that showed it: `signoff run signoff/colamp.toml` of this first cut (schematic
netlists, corners typ tt 1.2 V 27 C, slow ss 1.1 V 0 C, fast ff 1.3 V 70 C), unless another run is
named. "Open" means the fix is in the circuit but the row or budget that shows it is not met yet;
every such row stands in signoff/pending.

| finding | fix in the design | shown by | run and result |
|---|---|---|---|
| R1 CMFB of the wrong sign | cmfb non-inverting overall: sense inverters into a diode-connected inverter, then the driver | stability bench: DC sign of every CM loop (pm_cm prints 0 when wrong); startup bench: cmc held at each rail | signoff run: every CM loop of the right sign; pm_cm 65.3 deg typ, 89.3 slow, 55.1 fast (met, after docs/design-notes.md 7); startup from cmc at vdd and at 0: 4 to 11 us at typ and fast, slow open (pending: startup) |
| R2 gain budget miscounted | op-amp gain printed at five output levels, its least over +-75 mV a side | stability bench: a0_db_oa*_*, a0_min_db | open: a0_min_db 40.9 dB typ, 38.1 slow, 39.4 fast against 60 / 54 dB (pending: invamp_a0); first-cut Cs trims; mm_gain open |
| R3 nothing sets the op-amp current | bias (beta multiplier, triode LVT resistor, start-up) sets every P tail | power bench: i_oa1..3_ua, i_bias_ua; startup bench: bias held at zero | power 36.2 uW typ (met); tails 7.7 to 7.9 uA each at typ (power bench, typ); start from bias at zero: met at typ and fast, slow open (pending: startup); the tails are in triode at slow (docs/design-notes.md 3) |
| R4 Cgd and wiring in parallel with Cf | ~100 fF units in stages 2 and 3; neutralisation dummies on the input inverters; Cp carried into 1/beta; Cs trims | settling bench: gain_s1..3 beside the capacitor ratios; staircase and function benches | stage gains over the step 4.95, 4.91, 3.93 against 5, 5, 4 (settling bench, typ, schematic, signoff sim); chain 95.2 V/V (function, typ); shown on the extracted stage: not yet (no layout) |
| R5 boosted gates overstressed at the rails | bootsw gate limited by an nfet diode from the boot top to vdd (MNC), MN2 weak | bootstress bench (0 to vdd, edges, over-range); startup bench: vpair_max_v over the 27 switch instances | boot_stress 1.79 V at fast (met); startup vpair_max_v 1.74 V at typ (startup bench, typ); ss 1.3 V 0 C 1.90 V (one run; pending: bootsw_crossings) |
| R6 floating nodes in .op, .ac, .noise | noise and stability benches hold every floating node at the transient's level (noiseless 1e15 H or 1e18 H holds) | op_dev_mv in both benches; they fail the figure above 5 mV | noise op_dev_mv 1.0 typ, 0.3 slow, 0.45 fast; stability 0.29 typ, 2.2 slow, 0.43 fast; before docs/design-notes.md 7 the fast .op could not match (21.9 and 76 mV) and both benches failed, as designed |
| R7 cross-coupled boost collapses over the swing | base gain from long-L input inverters; load inverters weak, long, equal diode and cross sizes (no latch by construction) | stability bench: a0 at five levels; mismatch bench: clip_pct | a0 flat within ~2 dB over +-75 mV at every corner; mm_clip 2.06 % worst seed (met); the model's THD not built (pending: model) |
| R8 current split ignored the loads | one op-amp design for the three stages, sized for stage 3's load | power bench: each op-amp's current; settling bench | 7.7 to 7.9 uA each at typ; settle_s1..3 open at every corner (pending) |
| R9 bench output switch without gate drive | modulator load's switches are bench copies of bootsw (W=0.42: R x 0.5 pF ~7 ns at slow) | reader bench: a known +-300 mV held level | reader 0.046 % typ, 0.023 % slow (met), 0.077 % fast (pending: reader) |
| R10 held sample read after its reset | reset from ck rise + ~100 ns (starved kit inverter into a MIM), read at ck rise + 50 ns | reader bench; planted fault tests/faults/reader_no_delay.patch (reset at ck rise) must fail reader | the patch on a copy gives err_pct ~100 % typ, 73 % slow, 100 % fast (one run each, bench only); signoff's fault check can't judge it until reader passes at fast (pending: reader_no_delay) |
| Case 1: stage-1 offset reaches the output x20 | Cf's output plates on vcm (vcmref, a diode-connected inverter) while sampling, so Cf stores the offset; a first form, plates joined and floating, drifted and was replaced (docs/design-notes.md 5) | project row gain_mm: the staircase with mismatch in all three stages, 10 seeds at typ | gain_mm 93.8 to 98.2 V/V over the 10 seeds (met) |
| Case 2: startup passes a latched stage | the startup bench applies +1 mV and requires each stage's amplify-phase difference within 10 % of nominal gain times input, as well as the common mode | startup bench (t_us = 1000 when a start never settles) | 11 us typ, 9 us fast; at slow no start meets the difference in 60 us (stage 3 87 mV against 100 +-10 mV): pending (startup) |

The second review's cases held for the plan: case 1 (the non-flip-around stage with Cf cleared does
not cancel the op-amp's offset, so stages 2 and 3 multiply it by 20) and case 2 (a common-mode-only
start-up criterion is met by a latched stage). Both are fixed as above.
