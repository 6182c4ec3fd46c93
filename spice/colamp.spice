* colamp: sampled column amplifier, 5 x 5 x 4 = 100 V/V, 500 kS/s
.include stage1.spice
.include stage2.spice
.include stage3.spice
.subckt colamp inp inn outp outn ck ckb vdd vss

* phases: stage 1 samples on p1 (ck high), stage 3 drives the output on p2
xclk ck ckb p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss clkgen
xbias vbp vdd vss bias
xs1 inp inn o1p o1n p1 p1b p1e p1eb p2 p2b vbp vdd vss stage1
xs2 o1p o1n o2p o2n p2 p2b p2e p2eb p1 p1b vbp vdd vss stage2
xs3 o2p o2n outp outn p1 p1b p1e p1eb p2 p2b vbp vdd vss stage3
* estimated wire loads between the stages and on the clock and bias lines (until drawn)
cw_o1p o1p vss 10f
cw_o1n o1n vss 10f
cw_o2p o2p vss 10f
cw_o2n o2n vss 10f
cw_vbp vbp vss 20f
.ends colamp
