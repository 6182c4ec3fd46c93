# colamp datasheet

Sampled column amplifier IP, SKY130 (nfet_01v8_lvt, pfet_01v8_lvt, cap_mim_m3_1). Gain 100 V/V
(5 x 5 x 4) from one electrode's transimpedance output to a delta-sigma modulator's sampling
capacitors, 500 kS/s, 1.1 to 1.3 V, 0 to 70 C.

Every figure below names its run: a bench of benches/, the corner (`typ` tt 1.2 V 27 C, `slow` ss
1.1 V 0 C, `fast` ff 1.3 V 70 C) and the netlist (all schematic: no layout is drawn yet).
The figures of the last whole sign-off run are in build/signoff/colamp/spec/table.md after
`make signoff`; a figure marked "open" misses its limit and stands in signoff/pending.

## Pins

| pin | direction | what |
|---|---|---|
| inp, inn | in | differential input from the transimpedance amplifier, common mode 0.2 to 0.6 V, up to 3 mVppd differential; sampled while ck is high |
| outp, outn | out | differential output, common mode vdd/2, 300 mVppd full scale; valid at the end of ck low (the modulator samples at ck's rise) |
| ck, ckb | in | complementary 500 kHz clock, 50 %; each drives ~3 fF (clkgen bench) |
| vdd, vss | supply | 1.1 to 1.3 V |

## Operating conditions (the specification's Interpretation; every bench applies them)

- Source: each input an ideal source behind 20 kohm in series, with 1 pF of column wiring at the pin.
- Clock: ck, ckb with 5 ns edges, each through 1 kohm.
- Load: each output drives 0.5 pF (cap_mim_m3_1) through a switch that tracks while ck is low and
  opens at ck's rise; the capacitor is reset to vdd/2 while ck is high (benches/lib/modload.spice).

## Characteristics

| row | limit | typ | slow | fast | status |
|---|---|---|---|---|---|
| function_typ (function) | 90 to 110 V/V | 95.8 | | | met |
| gain (staircase, vicm 0.2 / 0.6) | 90 to 110 V/V | 95.8 / 95.6 | 91.1 / 91.6 | 92.4 / 92.1 | met |
| settle_s1, s2, s3 (settling) | <= 0.2 % | 0.61, 0.69, 0.27 | 2.04, 1.15, 0.61 | 0.70, 0.75, 0.42 | open |
| mm_gain (mismatch, 40 seeds, 0 / 70 C) | >= 0.95 | | 0.025 / 0.25 | | open |
| mm_cm (mismatch) | <= 60 mV | | 41.7 worst seed | | met |
| mm_clip (mismatch) | <= 3 % | | 1.53 worst seed | | met |
| boot_ron (bootsw) | <= 10 kohm | | 2.85 | | met |
| boot_ratio (bootsw) | <= 2 | | 1.43 | | met |
| boot_stress (bootstress) | <= 1.95 V | | | 1.79 | met |
| noise (noise, an estimate) | <= 30 uVrms | 10.7 | 9.1 | 12.8 | met |
| power (power) | <= 48 uW | 36.5 | | | met |
| pm_dm (stability) | >= 60 deg | 83.3 | 86.0 | 81.0 | met |
| pm_cm (stability) | >= 45 deg | 62.1 | 88.7 | 52.8 | met |
| startup (startup) | <= 50 us | 11 | never in 60 us | 10 | open at slow |
| thd, model_gain (model) | -50 dBc, 1.5 % | | | | not built |
| inl, stretch (staircase) | <= 1 % | 0.022 | 0.15 | 0.038 | met |
| gain_1v0, stretch (staircase, vdd 1.0 V) | 90 to 110 V/V | 89.1 | 59.3 | 86.0 | missed |
| gain_mm, own (staircase with mismatch, 10 seeds) | 90 to 110 V/V | 92.8 to 97.3 | | | met |
| reader, own (reader: the bench load's read) | <= 0.05 % | 0.0095 | 0.0050 | 0.0107 | met |
| clk_* own rows (clkgen: non-overlap, lead, fall after ck) | 10..30, 5..10, >= 6 ns | 16.0, 6.5, 10.3 | 24.0, 5.9, 11.3 | 13.0, 8.5, 11.4 | met |

All from `signoff run signoff/colamp.toml` with the single-stage op-amp (schematic netlists; no stage
is extracted yet, so the rows that the specification judges on the extracted first stage, gain and
mm_*, hold the schematic for now). Open rows stand in `signoff/pending` with their reasons.

## Curves

![function bench](function_typ.png)

![staircase bench](staircase_typ.png)

Both written by doc/plots.py (`make plots`) from a function and a staircase run at typ on the
schematic netlists (signoff sim, the same benches as the sign-off run).

## Blocks

| cell | what | sizes and reasons |
|---|---|---|
| invamp | inverter pair (N 16/4, P 60/2) with a cross-coupled inverter load (diode and cross inverters 2.5/8 and 5/8, equal), P tail from vbp (40/2), N tail from cmc (40/1), neutralisation dummies | xschem/invamp.sch |
| cmfb | sense inverters on outp, outn into a diode-connected inverter, a driver inverter to cmc, MCC (pfet MOS cap 32/16, ~4 pF) behind MRZ (triode nfet 0.42/0.6, ~15 kohm): a lead zero | xschem/cmfb.sch |
| vcmref | diode-connected inverter at the cmfb's trip point: the Cf plates' level while sampling | xschem/vcmref.sch |
| bias | beta multiplier (K = 8) with a triode LVT nfet as its resistor, start-up | xschem/bias.sch |
| bootsw | clock-bootstrapped NMOS switch (W=2 L=0.35), 250 fF boot capacitor, gate limited by an nfet diode to vdd | xschem/bootsw.sch |
| clkgen | cross-coupled NAND clock gates, long-L lead delays for p1e/p2e starved from a local weak-inversion reference, 3/2-inversion drivers | xschem/clkgen.sch |
| caparray1 | stage-1 capacitors: Cs 5 x 206 fF + ~140 fF trim, Cf 206 fF a side, 18 dummies (drawn in layout/stage1.tcl) | xschem/caparray1.sch |
| stage1, stage2, stage3 | auto-zeroed, offset-storing SC gain stages, 9 bootstrapped switches each; stages 2, 3 on 102 fF units | spice/stage*.spice |
| colamp | clkgen, bias, three stages | spice/colamp.spice |

## Layout

Stage 1 is drawn whole by layout/stage1.tcl (`make layout`), 43,988 um2: the capacitor array in the
middle with its dummy ring, the bootstrapped switches beside their capacitors on either side, the
op-amp below with its input pair interdigitated and its halves mirrored, and the cmfb and vcmref at
its side. `signoff run signoff/stage1.toml` finds no DRC error, an LVS match and, on the
capacitance-extracted netlist, a stage-1 gain of 5.115, 4.873 and 5.044 V/V at typ, slow and fast.

![stage 1 layout](stage1_layout.png)

## What changed from the 0.9 V original, and why

The original is "Low-power switched-capacitor amplifier and sigma-delta modulator design for
integrated biosensor applications" (sections cited below).

| | 0.9 V original | colamp | why |
|---|---|---|---|
| process, supply | 0.18 um CMOS, 0.9 V (section 3.2) | SKY130 LVT devices, 1.1 to 1.3 V, 0 to 70 C | the imaging chip's process and supply |
| gains | 5 x 5 x 4 (section 3.6, table 3-6), 500 kHz in revision B | the same, 500 kS/s | kept |
| switches | NMOS 0.54/0.18 driven by a bootstrapped clock line (section 3.6.2); outputs clipped above ~460 mV in silicon, blamed on low switch voltage (section 5.3) | every switch a constant-Vgs clock-bootstrapped NMOS, its gate limited so no device sees over 1.85 V (design rule; 1.95 V limit) | the original's failure: switches without gate drive at the signal's level |
| op-amp | inverter pair with tails; the cross-coupled load dropped once the tails were added (section 3.4.1); 48.5 dB, 2.3 uW | inverter pair with the cross-coupled inverter load kept (weak, equal diode and cross inverters, so it never latches), P tail from a bias reference, N tail from the cmfb | the load is the technique this design rests on; the P tail holds the current over corners |
| common-mode feedback | switched-capacitor sensing and a sub-threshold op-amp (section 3.5) | continuous inverter cmfb, non-inverting overall, slow (MOS cap) with a lead zero | no extra clocked capacitors on the outputs; the stability bench checks the loop's sign |
| stage | two feedback capacitors so the output holds over both phases (section 3.6.1) | one Cf, held on vcm while sampling: it stores the op-amp's offset, and the output is read at the end of the amplify phase | the op-amp's offset no longer reaches the output amplified by the later stages |
| gain trims | none | a trim capacitor in each Cs (~140, 55, 40 fF; stage 1's set for its extracted layout) | the single-stage op-amp's ~41 dB leaves a 6 to 9 % static error a stage (doc/design-notes.md) |
