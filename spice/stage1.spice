* stage1: input sample-and-hold and first gain stage, gain 5 (Cs = 5 units + an 83 fF trim, Cf = 1 unit of 206 fF).
* Auto-zeroed, non-flip-around SC gain stage (architecture.md, "Signal path and phases"):
*   sampling (s, early se): bootstrapped switches put vin on the Cs bottom plates (bp, bn); the op-amp's
*     summing nodes (gp, gn) are shorted to its outputs (auto-zero, opened first on se: bottom-plate
*     sampling); Cf's output plates (fp, fn) are off the outputs and both tied to vcm (vcmref), so Cf
*     stores the op-amp's offset against one defined node (second review, case 1): the stage's output
*     carries no offset, and no charge is carried over from one cycle to the next.
*   amplify (a): the Cs bottom plates are shorted to each other (input common mode moves no charge) and
*     Cf's plates go back to the outputs: out_d = (Cs/Cf) * vin_d.
* Path p: inp -> bp -> Cs -> gp (op-amp pin inn) -> Cf -> fp -> outp, so the stage does not invert.
* Every switch is a bootsw (a = the driven side). Estimated wire loads (cw_*) stand until stage1 is drawn.
* ports: inp inn outp outn s sb se seb a ab vbp vdd vss
.subckt stage1 inp inn outp outn s sb se seb a ab vbp vdd vss
* input sample-and-hold: bootstrapped, tracks inp while s is high
xshp inp bp s sb vdd vss bootsw
xshn inn bn s sb vdd vss bootsw
* capacitor array: Cs 5 units, Cf 1 unit a side, dummy ring
xcap gp gn bp bn fp fn vss caparray1
* op-amp and its common-mode feedback
xamp gn gp outp outn vbp cmc vdd vss invamp
xcm outp outn cmc vdd vss cmfb
* auto-zero: summing node to its own output, opened early (se)
xazp outp gp se seb vdd vss bootsw
xazn outn gn se seb vdd vss bootsw
* Cf output plates on vcm while sampling (Cf then holds the offset), back on the outputs while amplifying
xfrp vcm fp s sb vdd vss bootsw
xfrn vcm fn s sb vdd vss bootsw
xref vcm vdd vss vcmref
xfop outp fp a ab vdd vss bootsw
xfon outn fn a ab vdd vss bootsw
* bottom-plate short while amplifying
xbs bp bn a ab vdd vss bootsw
* estimated wire loads (to be replaced by the extracted layout): summing nodes 10 fF, outputs 20 fF,
* Cs bottom plates 5 x 2 fF (met3 plate to substrate) + 8 fF of wire, Cf plates 2 fF + 5 fF
cw_gp gp vss 10f
cw_gn gn vss 10f
cw_op outp vss 20f
cw_on outn vss 20f
cw_bp bp vss 18f
cw_bn bn vss 18f
cw_fp fp vss 7f
cw_fn fn vss 7f
.ends stage1
