* Bench-only: the two-phase clock as the specification gives it (Interpretation: "Clock"):
* complementary 500 kHz, 50 % phases ck and ckb with 5 ns edges, each through 1 kohm.
* tper is the period (2 us; the settling bench stretches phases with its own sources).
* ck rises at t = tper/2 and falls at t = tper, so the first p1 phase starts half a period in.
.subckt clksrc ck ckb vss tper=2u tedge=5n
vck ckx vss pulse(0 {vdd} {tper/2} {tedge} {tedge} {tper/2-tedge} {tper})
vckb ckbx vss pulse({vdd} 0 {tper/2} {tedge} {tedge} {tper/2-tedge} {tper})
rck ckx ck 1k
rckb ckbx ckb 1k
.ends clksrc
