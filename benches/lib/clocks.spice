* clksrc: complementary 500 kHz clocks ck, ckb with 5 ns edges, each through 1 kohm (bench only)
* ck rises at tper/2, so the first p1 phase starts half a period in
.subckt clksrc ck ckb vss tper=2u tedge=5n
vck ckx vss pulse(0 {vdd} {tper/2} {tedge} {tedge} {tper/2-tedge} {tper})
vckb ckbx vss pulse({vdd} 0 {tper/2} {tedge} {tedge} {tper/2-tedge} {tper})
rck ckx ck 1k
rckb ckbx ckb 1k
.ends clksrc
