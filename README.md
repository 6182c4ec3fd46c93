# colamp: sampled column amplifier IP for an electrochemical biosensor imaging chip (SKY130)

colamp takes one electrode's transimpedance output and delivers a 100 V/V differential sample at
500 kS/s to a second-order delta-sigma modulator's 0.5 pF sampling capacitors, from a 1.1 to 1.3 V
supply over 0 to 70 C. It is three switched-capacitor gain stages (5 x 5 x 4) on fully differential
inverter op-amps with a cross-coupled inverter load, each with an inverter-based common-mode
feedback, a clock-bootstrapped input sample-and-hold, and a non-overlapping two-phase clock
generator; all of it nfet_01v8_lvt, pfet_01v8_lvt and cap_mim_m3_1 on the kit under `$PDK_ROOT`.
It keeps the architecture of a published 0.9 V design ("Low-power switched-capacitor amplifier and
sigma-delta modulator design for integrated biosensor applications", sections 3.3 to 3.6) and fixes
the failure seen in its silicon (section 5.3): switches without gate drive. doc/datasheet.md says
what changed and why.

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

## Results

Every figure comes from `signoff run signoff/colamp.toml` on the schematic netlists with the
single-stage op-amp and stage 1's earlier 6.3 um trim units, at the corners `typ` (tt 1.2 V 27 C), `slow` (ss 1.1 V 0 C) and `fast`
(ff 1.3 V 70 C). After a run the whole table is in build/signoff/colamp/spec/table.md, and every
open row stands in `signoff/pending` with its reason. The two-stage op-amp that the settling and
mismatch rows need is not in the IP yet (doc/design-notes.md, entries 27 to 31). Stage 1 is drawn
and passes `signoff run signoff/stage1.toml` (DRC, LVS, stage1_gain 5.115, 4.873, 5.044 V/V at typ,
slow, fast on the extracted netlist); its trim units grew to 8.25 um for the drawn parasitics, and
with the extracted stage the staircase read 98.9, 90.6, 94.8 V/V (signoff sim, extracted stage 1).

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

## Testbenches

Every bench is a plain ngspice deck in benches/, run by signoff, which supplies the models, the
corner, the seed and the parameters. The benches that drive the whole IP feed it through the
transimpedance source (benches/lib/source.spice), clock it from benches/lib/clocks.spice and load it
with the modulator's sampling input (benches/lib/modload.spice). Each of them reads the held sample at
ck rise + 50 ns, before the load's reset starts. Stage 1 is the capacitance-extracted layout in
every bench of signoff/colamp.toml except stability and noise, which say why.

| bench | what it holds | rows | method |
|---|---|---|---|
| function | colamp, source, clocks, load | function_typ | A 1 kHz, 3 mVppd sine for 1 ms; measure/function.py fits a sine to the held samples and to the input at their sampling instants. |
| staircase | colamp, source, clocks, load | gain, inl, gain_1v0; gain_mm (as staircase_mm, with mismatch) | Levels of 0, +0.75, +1.5, -0.75 and -1.5 mV, six samples each; measure/staircase.py fits a line to the reads whose input was steady. |
| settling | colamp with a clock that can stretch one phase, source, load | settle_s1, settle_s2, settle_s3 | A 3 mV input step; each stage's amplify phase is run again stretched tenfold, and the two phase ends are compared over the stage's step. |
| mismatch | stage 1 with clkgen and bias, loaded by stage 2 | mm_gain, mm_cm, mm_clip | One seed a run; levels of 0, +-15 and +-30 mV drive stage 1's output across 300 mVppd, read at the end of its amplify phase. |
| bootsw | bootsw on stage 1's Cs, clocked by kit inverters | boot_ron, boot_ratio | a at 0.2 to 0.65 V; R_on is the change of v(a) - v(b) when 1 uA is drawn, read late in the on phase. |
| bootstress | bootsw as above | boot_stress | A supply ramp, held levels from 0 to vdd, over-range steps on and between the clock edges and a slow ramp; the largest voltage over every device's terminal pairs. |
| clkgen | two clkgens with 150 fF on every output, one starting with ck low and one with ck high | clk_* | Four ck edges from 3 to 6 us, timed at vdd/2. |
| stability | colamp with probe copies of the stages (make benchlib), stage 1 as schematic: the probes go inside each stage, which the flat extracted stage 1 can't take | pm_dm, pm_cm | A transient under an input staircase, then 14 frozen states whose floating nodes are held at the transient's levels; Tian's double injection at each op-amp's outputs and at cmc. |
| noise | colamp with stage 1 as schematic (a renamed copy, make benchlib: the specification judges noise on the schematic), source, clocks, load | noise | .op and .noise in each frozen phase, held as in stability; kT/C of every sampling plus the integrated .noise, referred to the input by the nominal gains. An estimate. |
| power | colamp, with the load on its own supply | power | Mean supply current over 20 periods after a 20 us start-up; the P-tail currents of stages 2 and 3 (stage 1's devices have no schematic names in its flat extracted netlist). |
| startup | colamp from a supply ramp | startup | Five starts: at rest, outputs at opposite rails, cmc at vdd, cmc at 0, bias off. A stage has started when both its common mode and its difference are right at every later phase end. |
| reader | the modulator load alone, on ideal sources | reader | Held levels of +300 and -300 mV, read as every bench reads. |
| stage1 | stage 1 (the extracted layout in signoff/stage1.toml) with clkgen and bias, loaded by stage 2 | stage1_gain | Two DC levels of +30 and -30 mV differential; the gain over them. |
| opamp | one op-amp with its cmfb and the bias, outputs tied to inputs at DC, 0.8 pF a side | none (make regime) | Each device's current, gm*UT/id (0.7 in weak inversion) and Vds against its saturation voltage; open-loop gain, unity-gain frequency and margin at beta = 1. |

The stability and noise benches are void unless their operating points match the transient within
5 mV, because a node left floating in .op makes figures from a dead circuit.

## Repository

| path | what |
|---|---|
| xschem/ | leaf cells: invamp, cmfb, bias, bootsw, clkgen, caparray1, vcmref (.sch, .sym) |
| spice/ | levels above, hand-written: stage1, stage2, stage3, colamp |
| benches/ | one ngspice deck a row group; benches/lib/: source, clocks, modulator load, loop probes |
| measure/ | the held-sample reader and the sine and staircase fits (posts of function, staircase) |
| signoff/ | colamp.toml (every locked row), stage1.toml (stage 1 drawn: DRC, LVS, extraction, its row), the locked colamp.limits.toml, pending |
| tests/ | pytest for measure/ and the bench tools; tests/faults/: planted test bugs |
| layout/ | stage1.tcl, the Magic script that draws the first stage (make layout) |
| doc/ | datasheet.md, design-notes.md (failures, causes, fixes), design_review.rst (failing cases, fixes and the runs that cover them), plots.py and its PNGs |
| .ci/run | CI: installs, builds the netlists, runs the tests, signs off every configuration |

## What the project needs

colamp needs `signoff`, its sign-off tool (installed on the machine, see `signoff help`), and
ngspice 45, xschem 3.4 with the kit's xschemrc, Magic and netgen (layout, DRC, LVS), KLayout (the
layout's picture), python3 with numpy and pytest (matplotlib for the plots) and GNU make.

## How to run

```
make sim BENCH=function CORNER=typ   # the main job: the whole IP at typ, prints gain_vv
make test                            # the tests of measure/ (pytest)
```

`make netlists` turns the xschem leaf cells into build/netlist/, `make benchlib` writes the
stability bench's probe copies of the stages and the noise bench's schematic copy of stage 1 into build/benchlib/, `make layout` draws stage 1
into build/layout/stage1.gds, `make regime` prints every op-amp device's regime at slow and fast,
`make crossings` runs the short benches at the crossings into doc/crossings.md, `make plots` draws the
datasheet's curves, and `.ci/run` is CI (installs, builds, tests, signs off, prints
`signoff/pending`).

`make signoff` runs `signoff run` on every configuration in signoff/. Its last line is the verdict,
and only `SIGNOFF PASS` is signed off.
