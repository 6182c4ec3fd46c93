* stage1: input sample-and-hold and first gain stage, gain 5
.subckt stage1 inp inn outp outn s sb se seb a ab vbp vdd vss

* input sample-and-hold
xshp inp bp s sb vdd vss bootsw
xshn inn bn s sb vdd vss bootsw

* Cs 5 units, Cf 1 unit a side, dummy ring
xcap gp gn bp bn fp fn vss caparray1

* op-amp and common-mode feedback
xamp gn gp outp outn vbp cmc vdd vss invamp
xcm outp outn cmc vdd vss cmfb

* auto-zero, opened early (se) for bottom-plate sampling
xazp outp gp se seb vdd vss bootsw
xazn outn gn se seb vdd vss bootsw

* Cf output plates on vcm while sampling, so that Cf holds the op-amp's offset
xfrp vcm fp s sb vdd vss bootsw
xfrn vcm fn s sb vdd vss bootsw
xref vcm vdd vss vcmref
xfop outp fp a ab vdd vss bootsw
xfon outn fn a ab vdd vss bootsw

* bottom-plate short while amplifying: the input common mode moves no charge
xbs bp bn a ab vdd vss bootsw

.ends stage1
