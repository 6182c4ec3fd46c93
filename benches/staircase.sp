* staircase: the whole IP's gain and static nonlinearity from a five-level input staircase (rows gain, inl, gain_1v0)
.include spice/colamp.spice
.include benches/lib/source.spice
.include benches/lib/clocks.spice
.include benches/lib/modload.spice
.param vicm=0.4 lv=0.75m
* levels change 0.5 us after a ck rise (p1 has begun: that sample is not steady and is dropped)
.param t1=17.5u tl=12u tr=1n
vdd vdd 0 {vdd}
vsp sp 0 pwl(0 {vicm}
+ {t1} {vicm} {t1+tr} {vicm+lv/2}
+ {t1+tl} {vicm+lv/2} {t1+tl+tr} {vicm+lv}
+ {t1+2*tl} {vicm+lv} {t1+2*tl+tr} {vicm-lv/2}
+ {t1+3*tl} {vicm-lv/2} {t1+3*tl+tr} {vicm-lv}
+ {t1+4*tl} {vicm-lv} {t1+4*tl+tr} {vicm})
vsn sn 0 pwl(0 {vicm}
+ {t1} {vicm} {t1+tr} {vicm-lv/2}
+ {t1+tl} {vicm-lv/2} {t1+tl+tr} {vicm-lv}
+ {t1+2*tl} {vicm-lv} {t1+2*tl+tr} {vicm+lv/2}
+ {t1+3*tl} {vicm+lv/2} {t1+3*tl+tr} {vicm+lv}
+ {t1+4*tl} {vicm+lv} {t1+4*tl+tr} {vicm})
xsrc sp sn inp inn 0 tiasrc
xck ck ckb 0 clksrc
xdut inp inn outp outn ck ckb vdd 0 colamp
xload outp outn heldp heldn ck vdd 0 modload
.save v(ck) v(heldp) v(heldn) v(sp) v(sn)
.control
set num_threads=1
tran 5n 82u 0 20n
set wr_singlescale
set wr_vecnames
wrdata staircase.dat v(ck) v(heldp) v(heldn) v(sp) v(sn)
.endc
.end
