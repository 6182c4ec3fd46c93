* modload: the modulator's 0.5 pF sampling input on each output, tracking while ck is low (bench only)
.subckt modload outp outn heldp heldn ck vdd vss

* --- the two track switches and the held capacitors ---
xswp outp heldp en enb vdd vss loadsw
xswn outn heldn en enb vdd vss loadsw
* 0.5 pF each: one cap_mim_m3_1 unit, (15.66 + 0.15)^2 um2 x 2 fF/um2 = 500 fF nominal
xchp heldp vss sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1
xchn heldn vss sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1

* --- reset to vdd/2 ---
* the vdd/2 level: a bench source (ideal) that follows this subcircuit's supply
ehalf half vss vdd vss 0.5
* transmission gates: at vdd/2 both devices are on with ~vdd/2 of drive; N W=2, P W=4 give
* ~20 kohm at slow, so 0.5 pF resets within ~10 tau of the >= 0.6 us that the reset lasts
xrnp heldp rst half vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xrpp heldp rstb half vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xrnn heldn rst half vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xrpn heldn rstb half vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* --- the reset delay: ck's rising edge delayed ~100 ns ---
* ck -> ckn (plain inverter) -> dly: a starved inverter whose pull-up is a long pfet (W/L =
* 0.42/6) charging a 200 fF MIM unit, so dly rises ~150 ns after ck (~85 ns at fast, past the
* read at + 50 ns; ~300 ns at slow, leaving ~700 ns to reset); its pull-down is a plain nfet, so
* dly falls within ns of ck's fall.
* Two plain inverters square dly up into ckd, and rst = ck and ckd resets from ck rise + ~100 ns
* until ck falls.
xd0 ck ckn vdd vss modload_inv
xdp dly ckn vdd vdd sky130_fd_pr__pfet_01v8_lvt L=6 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xdn dly ckn vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xcd dly vss sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 m=1
xd1 dly dlyb vdd vss modload_inv
xd2 dlyb ckd vdd vss modload_inv

* --- reset and track controls ---
xg1 ck ckd rstb vdd vss modload_nand2
xg2 rstb rst vdd vss modload_inv
* rstl: rst two inverters later, so that the track switch's enable waits ~2 gate delays more
* after the reset gate's control has fallen
xg5 rst rstlb vdd vss modload_inv
xg6 rstlb rstl vdd vss modload_inv
* en = not (ck or rstl) opens the track switch one NOR delay after ck's rise and closes it only
* after the reset gate has opened
xg3 ck rstl en vdd vss modload_nor2
xg4 en enb vdd vss modload_inv
.ends modload

* kit gates for the load's clocking (bench only). P W=1 / N W=0.5 (L=0.35) puts an inverter's
* trip point near vdd/2; the NAND's series nfets and the NOR's series pfets are doubled.
.subckt modload_inv in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
.ends modload_inv

.subckt modload_nand2 a b out vdd vss
xpa out a vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xpb out b vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xna out a mid vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xnb mid b vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
.ends modload_nand2

.subckt modload_nor2 a b out vdd vss
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xpb out b mid vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xna out a vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
xnb out b vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
.ends modload_nor2

* loadsw: a bench copy of the IP's bootstrapped switch, xschem/bootsw.sch, device for device
* (the reasons for each size are there; keep the two in step), but for two changes. The switch
* device is W=0.42 against 2 in bootsw. Its 0.5 pF is half of stage 1's 1 pF, and the narrow device
* (R_on ~14 kohm at slow: R x 0.5 pF ~ 7 ns, limit 15 ns) takes a fifth of the channel charge that
* the opening pushes onto the held capacitor (with W=2 the held difference reads 0.08 to 0.3 % high).
* The gate limit MNC is left out. At fast it bleeds the boost on the vdd/2 + 150 mV side only, so the
* two sides open with different gate drive and the held difference read 0.077 % off. Without it the
* gate reaches a + ~0.88 vdd (1.94 V at fast on the reader bench, more with an output near vdd), past
* what the IP's own switches may see: acceptable in a bench part, never in the IP.
* Junction areas as the kit symbol computes them (ad = as = W x 0.29 um for one finger; folded
* devices as for nf fingers).
.subckt loadsw a b en enb vdd vss
xms a gate b vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xmn2 a gate bot vss sky130_fd_pr__nfet_01v8_lvt L=16 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xmn1 bot enb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xmp1 top gate vdd top sky130_fd_pr__pfet_01v8_lvt L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xmp2 gate xg top top sky130_fd_pr__pfet_01v8_lvt L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xmp3 xg en vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xmn3 xg en bot vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xmn4 gate vdd gdis vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xmn5 gdis enb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xcb top bot sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
.ends loadsw
