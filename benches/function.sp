* function: the whole IP amplifying a 1 kHz, 3 mVppd sine (row function_typ)
.include spice/colamp.spice
.include benches/lib/source.spice
.include benches/lib/clocks.spice
.include benches/lib/modload.spice
.param vicm=0.4 vid_pk=1.5m fsig=1k
vdd vdd 0 {vdd}
* ideal differential sine behind the source impedance (in tiasrc)
vsp sp 0 sin({vicm} {vid_pk/2} {fsig} 0 0 0)
vsn sn 0 sin({vicm} {-vid_pk/2} {fsig} 0 0 0)
xsrc sp sn inp inn 0 tiasrc
xck ck ckb 0 clksrc
xdut inp inn outp outn ck ckb vdd 0 colamp
xload outp outn heldp heldn ck vdd 0 modload
.save v(ck) v(heldp) v(heldn) v(sp) v(sn)
.control
set num_threads=1
tran 5n 1.02m 0 20n
set wr_singlescale
set wr_vecnames
wrdata function.dat v(ck) v(heldp) v(heldn) v(sp) v(sn)
.endc
.end
