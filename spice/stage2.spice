* stage2: second gain stage, gain 5, on a 102 fF unit (cap_mim_m3_1 7 x 7 um)
.subckt stage2 inp inn outp outn s sb se seb a ab vbp vdd vss

* input sampling
xshp inp bp s sb vdd vss bootsw
xshn inn bn s sb vdd vss bootsw

* Cs 5 units a side, one instance a unit
xcsp1 gp bp sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xcsp2 gp bp sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xcsp3 gp bp sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xcsp4 gp bp sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xcsp5 gp bp sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xcsn1 gn bn sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xcsn2 gn bn sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xcsn3 gn bn sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xcsn4 gn bn sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xcsn5 gn bn sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1

* Cs trim, 55 fF (0.54 unit): restores the gain of the single-stage op-amp's
* ~41 dB at typ (4.53 without it, scratch colamp run, typ, schematic); right at typ only
xctp gp bp sky130_fd_pr__cap_mim_m3_1 W=5.1 L=5.1 MF=1 m=1
xctn gn bn sky130_fd_pr__cap_mim_m3_1 W=5.1 L=5.1 MF=1 m=1

* Cf 1 unit a side
xcfp gp fp sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xcfn gn fn sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1

* op-amp and common-mode feedback
xamp gn gp outp outn vbp cmc vdd vss invamp
xcm outp outn cmc vdd vss cmfb

* auto-zero, opened early (se)
xazp outp gp se seb vdd vss bootsw
xazn outn gn se seb vdd vss bootsw

* Cf output plates on vcm while sampling
xfrp vcm fp s sb vdd vss bootsw
xfrn vcm fn s sb vdd vss bootsw
xref vcm vdd vss vcmref
xfop outp fp a ab vdd vss bootsw
xfon outn fn a ab vdd vss bootsw

* bottom-plate short while amplifying
xbs bp bn a ab vdd vss bootsw

* estimated wire loads: summing nodes 8 fF, outputs 15 fF, Cs bottom plates 5 x 1 fF + 6 fF, Cf plates 1 + 4 fF
cw_gp gp vss 8f
cw_gn gn vss 8f
cw_op outp vss 15f
cw_on outn vss 15f
cw_bp bp vss 11f
cw_bn bn vss 11f
cw_fp fp vss 5f
cw_fn fn vss 5f
.ends stage2
