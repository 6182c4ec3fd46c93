* Bench-only parts of the stability bench (benches/stability.sp).
* The probe copies of the three stages (stage1lp, stage2lp, stage3lp: each stage with its op-amp's
* outputs and tail gate brought out to the bench's injection probes) are not kept here by hand: they
* are written from spice/stage*.spice at every build by benches/lib/make_loopprobe.py into
* build/benchlib/loopprobe_stages.spice (make benchlib), so a change to a stage reaches the bench.
* ---- dchold: holds a node pair's voltage at DC, open at every frequency that the bench sweeps ----
* vh sets v(p) - v(n) at DC through lh. For .op and .ac the bench sets lh to 1e18 H: under 2e-18 S from
* 0.1 Hz up, against >= 1e-13 S of the ~0.1 to 2 pF that each held node carries, its resonance with them
* below 0.01 Hz. rh switches the hold: 1e30 ohm (off: the transient, and every phase in which the node is
* driven) or 1 ohm (on). lh is 1 H by default because ngspice's transient cannot take 1e18 H (timestep
* too small at the first point); the hold is off then anyway. The bench sets vh, rh and lh with alter.
.subckt dchold p n
rh p m 1e30
lh m h 1
vh h n dc 0
.ends dchold
