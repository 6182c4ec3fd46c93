# colamp: sampled column amplifier IP for an electrochemical biosensor imaging chip (SKY130)

colamp takes one electrode's transimpedance output and delivers a 100 V/V differential sample at
500 kS/s to a second-order delta-sigma modulator's 0.5 pF sampling capacitors, from a 1.1 to 1.3 V
supply over 0 to 70 C. It is three switched-capacitor gain stages (5 x 5 x 4) on fully differential
inverter op-amps with a cross-coupled inverter load, each with an inverter-based common-mode
feedback, a clock-bootstrapped input sample-and-hold, and a non-overlapping two-phase clock
generator; all of it nfet_01v8_lvt, pfet_01v8_lvt and cap_mim_m3_1 on the kit under `$PDK_ROOT`.
It keeps the architecture of a published 0.9 V design ("Low-power switched-capacitor amplifier and
sigma-delta modulator design for integrated biosensor applications", sections 3.3 to 3.6) and fixes
the failure seen in its silicon (section 5.3): switches without gate drive. docs/datasheet.md says
what changed and why.

**Status: first cut (issue 2).** The whole IP is at transistor level and does its job at the typical
corner; corners, mismatch, the model and the layout come next. Only `SIGNOFF PASS` is signed off:
this cut ends in SIGNOFF OPEN, every failing item standing in `signoff/pending` with its reason.

## Block diagram

```
 TIA model --20k--+ inp   +---------+ o1  +---------+ o2  +---------+ outp   +- loadsw -+- 0.5 pF
 (bench)     1pF  |------>| stage1  |---->| stage2  |---->| stage3  |------->| modulator load   |
           --20k--+ inn   | G=5, S/H|     | G=5     |     | G=4     | outn   | (bench)          |
                          +----^----+     +----^----+     +----^----+        +------------------+
 ck, ckb --1k--> clkgen --p1, p1e, p2, p2e (+ bars)--> bootsw switches of every stage
                 bias ----vbp (P tails: current)--> invamp x3;  cmfb x3 --cmc (N tails: common mode)
                 vcmref x3 (Cf plates while sampling)
 each stage: bootsw S/H -> Cs (5 units + trim) -> invamp (summing nodes auto-zeroed while sampling)
             Cf (1 unit) to the output while amplifying, to vcm while sampling (it holds the offset)
```

ck high (p1): stage 1 samples, stage 2 amplifies, stage 3 samples. ck low (p2): stage 1 amplifies,
stage 2 samples, stage 3 amplifies and the modulator tracks; it opens at ck's rise. Latency 3 us.

## Results (first cut)

Every figure comes from `signoff run signoff/colamp.toml` (benches in `benches/`, schematic netlists,
no layout yet), corner as named: `typ` tt 1.2 V 27 C, `slow` ss 1.1 V 0 C, `fast` ff 1.3 V 70 C.
The whole table, with every corner, is build/signoff/colamp/spec/table.md after a run.

| row | limit | typ | slow | fast | status |
|---|---|---|---|---|---|
| function_typ (function) | 90 to 110 V/V | 95.2 | | | met |
| gain (staircase, vicm 0.2 / 0.6) | 90 to 110 V/V | 95.2 / 95.0 | 90.3 / 91.2 | 92.2 / 91.9 | met |
| settle_s1, s2, s3 (settling) | <= 0.2 % | 0.61, 0.69, 0.60 | 2.26, 1.34, 0.88 | 0.73, 0.77, 0.71 | open |
| mm_gain (mismatch, 40 seeds, 0 / 70 C) | >= 0.95 | | 0.025 / 0.2 | | open |
| mm_cm (mismatch) | <= 60 mV | | 43.8 worst seed | | met |
| mm_clip (mismatch) | <= 3 % | | 2.06 worst seed | | met |
| boot_ron (bootsw) | <= 10 kohm | | 2.85 | | met |
| boot_ratio (bootsw) | <= 2 | | 1.43 | | met |
| boot_stress (bootstress) | <= 1.95 V | | | 1.79 | met |
| noise (noise, an estimate) | <= 30 uVrms | 10.7 | 9.1 | 12.8 | met |
| power (power) | <= 48 uW | 36.2 | | | met |
| pm_dm (stability) | >= 60 deg | 82.9 | 86.0 | 81.0 | met |
| pm_cm (stability) | >= 45 deg | 65.3 | 89.3 | 55.1 | met |
| startup (startup) | <= 50 us | 11 | never in 60 us | 9 | open at slow |
| thd, model_gain (model) | -50 dBc, 1.5 % | | | | not built |
| inl, stretch (staircase) | <= 1 % | 0.003 | 0.18 | 0.04 | met |
| gain_1v0, stretch (staircase, vdd 1.0 V) | 90 to 110 V/V | 88.4 | 58.3 | 85.2 | missed |
| gain_mm, own (staircase with mismatch, 10 seeds) | 90 to 110 V/V | 93.8 to 98.2 | | | met |
| reader, own (reader: the bench load's read) | <= 0.05 % | 0.046 | 0.023 | 0.077 | open at fast |
| clk_* own rows (clkgen: non-overlap, lead, fall after ck) | 10..30, 5..10, >= 6 ns | 15.5, 6.7, 10.4 | 23.5, 8.5, 13.9 | 12.5, 5.9, 8.8 | met |

All from `signoff run signoff/colamp.toml` of this first cut (schematic netlists; no stage is
extracted yet, so the rows that the specification judges on the extracted first stage, gain and
mm_*, hold the schematic for now). Open rows stand in `signoff/pending` with their reasons.

## What the project needs

- `signoff` (installed on the machine: `signoff help`): the project's sign-off. It runs the benches
  at the corners and holds each figure to the locked limits; its last line is the verdict, and only
  `SIGNOFF PASS` is signed off.
- ngspice 45, xschem 3.4 (with the kit's xschemrc), python3 with numpy and pytest, GNU make.

## How to run

```
make sim BENCH=function CORNER=typ   # the main job: the whole IP at typ, prints gain_vv
make test                            # the tests of measure/ (pytest)
```

`make netlists` turns the xschem leaf cells into build/netlist/, `make schematics` writes the
generated schematics again into build/gen/ (signoff compares them with the committed ones),
`make signoff` runs the whole sign-off, `.ci/run` is CI (installs, builds, tests, signs off, prints
`signoff/pending`).

## Repository

| path | what |
|---|---|
| xschem/ | leaf cells: invamp, cmfb, bias, bootsw, clkgen, caparray1, vcmref (.sch); xschem/gen/ writes bootsw and clkgen from their device tables |
| spice/ | levels above, hand-written: stage1, stage2, stage3, colamp |
| benches/ | one ngspice deck a row group; benches/lib/: source, clocks, modulator load, loop probes |
| measure/ | the held-sample reader and the sine and staircase fits (posts of function, staircase) |
| signoff/ | colamp.toml, the locked colamp.limits.toml, pending |
| tests/ | pytest for measure/; tests/faults/: planted test bugs |
| docs/ | datasheet.md, design-notes.md (failures, causes, fixes), review.md (findings and their tests) |
