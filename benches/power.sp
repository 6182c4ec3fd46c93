* power: supply power of the whole IP with the clocks running (row power)
.include spice/colamp.spice
.include benches/lib/source.spice
.include benches/lib/clocks.spice
.include benches/lib/modload.spice
.param vicm=0.4 vid=1.5m
vdd vdd 0 {vdd}
* the bench load on its own supply, out of the figure
vddl vddl 0 {vdd}
vsp sp 0 {vicm+vid/2}
vsn sn 0 {vicm-vid/2}
xsrc sp sn inp inn 0 tiasrc
xck ck ckb 0 clksrc
xdut inp inn outp outn ck ckb vdd 0 colamp
xload outp outn heldp heldn ck vddl 0 modload
* each op-amp's P-tail current, at stages 2 and 3: stage 1 is the extracted layout, flat, whose devices
* have no schematic names (the same cell and bias as stages 2 and 3)
.save i(vdd) @m.xdut.xs2.xamp.xmtp.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xs3.xamp.xmtp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xbias.xmbp2.msky130_fd_pr__pfet_01v8_lvt[id]
* parameters the control section reads
.csparam vdd_c={vdd}
.control
set num_threads=1
tran 5n 60u 0 20n
meas tran iavg avg i(vdd) from=20u to=60u
let p_uw = -iavg*vdd_c*1e6
let ioa2 = @m.xdut.xs2.xamp.xmtp.msky130_fd_pr__pfet_01v8_lvt[id]
let ioa3 = @m.xdut.xs3.xamp.xmtp.msky130_fd_pr__pfet_01v8_lvt[id]
let ibias = @m.xdut.xbias.xmbp2.msky130_fd_pr__pfet_01v8_lvt[id]
meas tran i2 avg ioa2 from=20u to=60u
meas tran i3 avg ioa3 from=20u to=60u
meas tran ib avg ibias from=20u to=60u
let i_oa2_ua = abs(i2)*1e6
let i_oa3_ua = abs(i3)*1e6
let i_bias_ua = abs(ib)*1e6
echo "p_uw = $&p_uw"
echo "i_oa2_ua = $&i_oa2_ua"
echo "i_oa3_ua = $&i_oa3_ua"
echo "i_bias_ua = $&i_bias_ua"
.endc
.end
