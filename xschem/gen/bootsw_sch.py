#!/usr/bin/env python3
"""Generator of xschem/bootsw.sch: the device table below (nodes, sizes and the reason for each size)
drawn as an xschem schematic with a label on every device pin.

    python3 xschem/gen/bootsw_sch.py xschem/bootsw.sch [key=value ...]

The keys (ws, wm2, lm2, cw, wn, nfn, ...) override the sizes in P, for sweeps; the committed schematic is
the one written with no keys. `make schematics` writes it again into build/gen/, and signoff's
rebuilt check compares that with the committed file."""
import sys
P = dict(ws=2, wm2=0.42, lm2=16, wk=0, nfk=4, lk=0.6, lp=0.5, cw=11, wn=36, nfn=6)
for a in sys.argv[2:]:
    k, v = a.split('='); P[k] = float(v) if '.' in v else int(v)
out = sys.argv[1]
AD = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'"\n'
      'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'"\n'
      'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')
def g(v):
    return ('%g' % v)
# name, kind, x, y, D, G, S, B, W, L, nf, comment
DEV = [
 ('MS',  'n', 0,    0,   'a',   'gate', 'b',   'vss',  P['ws'], 0.35, 1,
  'MS, the switch: W=%s L=0.35 gives R_on 2.0 to 3.0 kohm over a = 0.2..0.6 V at ss 1.1 V 0 C, Vgs ~0.9 V (limit 10 k, aim 5 k); minimum L for the least channel charge' % g(P['ws'])),
 ('MN2', 'n', 400,  0,   'a',   'gate', 'bot', 'vss',  P['wm2'], P['lm2'], 1,
  'MN2 ties the boot cap bottom to a while on. W/L=%s/%s is weak on purpose: bot (and top) then rise slowly enough for the gate limit to follow when a is over-range; the price is a turn-on of ~100 ns at slow' % (g(P['wm2']), g(P['lm2']))),
 ('MN1', 'n', 800,  0,   'bot', 'enb',  'vss', 'vss',  0.42, 0.35, 1,
  'MN1 empties the boot cap bottom while off: minimum size (1 us to do it)'),
 ('MP1', 'p', 0,    -400, 'top', 'gate', 'vdd', 'top', 0.42, P['lp'], 1,
  'MP1 charges the boot cap top to vdd while off (gate low); off while on (gate = top). L=%s: an L=0.35 pfet_01v8_lvt leaks ~70 nA at ff 70 C with Vgs=0, L=0.5 ~13x less' % g(P['lp'])),
 ('MP2', 'p', 400,  -400, 'gate', 'xg',  'top', 'top', 0.42, P['lp'], 1,
  'MP2 puts the boot cap top on the gate while on; off while off (xg = top = vdd). L=%s for its off-leakage into the gate discharge path (static power at ff 70 C)' % g(P['lp'])),
 ('MP3', 'p', 800,  -400, 'xg',  'en',   'vdd', 'vdd', 0.42, P['lp'], 1,
  'MP3 holds xg at vdd while off (MP2 off); minimum W, L=%s for off-leakage' % g(P['lp'])),
 ('MN3', 'n', 1200, 0,   'xg',  'en',   'bot', 'vss',  0.42, 0.35, 1,
  'MN3 pulls xg to the cap bottom while on, so MP2 sees Vsg = boost; minimum size'),
 ('MN4', 'n', 1200, -400, 'gate', 'vdd', 'gdis', 'vss', 0.42, 0.35, 1,
  'MN4, gate at vdd: cascode that shares the boosted gate voltage with MN5 (stress); minimum size'),
 ('MN5', 'n', 1200, -200, 'gdis', 'enb', 'vss', 'vss', 0.42, 0.35, 1,
  'MN5 empties the gate while off: minimum size (the gate node, ~70 fF with MN2, falls in a few ns)'),
 ('MPA', 'p', 1600, -400, 'clm', 'clm',  'top', 'top', P['wk'], P['lk'], P['nfk'],
  'MPA + MPB, gate limit (R5) for fast silicon: two pfet diodes in series from top to vdd, each in its own well; 1.6 uA at top - vdd = 0.5 V at ff 70 C, ~1 nA at 0.42 V at ss 0 C (top with a = 0.6 V at slow). W/L=%s/%s (nf=%d) from a sweep of R_on ratio at slow against stress at fast' % (g(P['wk']), g(P['lk']), P['nfk'])),
 ('MPB', 'p', 1600, 0,   'vdd', 'vdd',  'clm', 'clm', P['wk'], P['lk'], P['nfk'], ''),
]
if not P['wk']:
    DEV = [d for d in DEV if d[0] not in ('MPA', 'MPB')]
if P['wn']:
    DEV.append(('MNC', 'n', 2000, -600, 'top', 'top', 'vdd', 'vss', P['wn'], 0.35, P['nfn'],
      'MNC, the gate limit (R5): an nfet diode from top to vdd, its threshold raised by the body effect at Vsb = vdd. It bleeds the boot cap once top is ~0.5 V (ff 70 C) to ~0.6 V (ss 0 C) above vdd: 1 uA at top - vdd = 0.5 V (ff), 0.55 V (tt), 0.6 V (ss); ~3 nA at 0.42 V at ss 0 C, where a = 0.6 V puts top at slow. W=%s (nf=%d) from a sweep of R_on ratio at slow against stress at 1.3 V' % (g(P['wn']), P['nfn'])))
CAP = ('CB', 2000, -200, 'top', 'bot', P['cw'],
       'CB, the boot cap, one cap_mim_m3_1 unit %sx%s um (~%.0f fF): against ~40 fF on the gate and top it keeps Vgs at ~0.83 vdd at slow; a smaller unit lowers the boost and raises the R_on ratio at slow' % (g(P['cw']), g(P['cw']), 2*(P['cw']+0.15)**2))

L = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
# ports, in port order a b en enb vdd vss
ports = [('a', 'iopin'), ('b', 'iopin'), ('en', 'ipin'), ('enb', 'ipin'), ('vdd', 'iopin'), ('vss', 'iopin')]
for i, (n, k) in enumerate(ports):
    L.append('C {devices/%s.sym} -600 %d 0 0 {name=p%d lab=%s}' % (k, -500 + 60*i, i+1, n))
li = [0]
def lab(x, y, n, flip=0):
    li[0] += 1
    L.append('C {devices/lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}' % (x, y, flip, li[0], n))
for (nm, k, x, y, D, G, S, B, W, Ln, nf, c) in DEV:
    sym = 'nfet_01v8_lvt' if k == 'n' else 'pfet_01v8_lvt'
    L.append('C {sky130_fd_pr/%s.sym} %d %d 0 0 {name=%s W=%s L=%s nf=%d mult=1 model=%s spiceprefix=X\n%s}'
             % (sym, x, y, nm, g(W), g(Ln), nf, sym, AD))
    if k == 'n':
        lab(x+20, y-30, D); lab(x+20, y+30, S)
    else:
        lab(x+20, y+30, D); lab(x+20, y-30, S)
    lab(x-20, y, G); lab(x+20, y, B, 1)
    if c:
        L.append('T {%s} %d %d 0 0 0.2 0.2 {}' % (c, x-60, y+50))
nm, x, y, c0, c1, w, c = CAP
L.append('C {sky130_fd_pr/cap_mim_m3_1.sym} %d %d 0 0 {name=%s model=cap_mim_m3_1 W=%s L=%s MF=1 spiceprefix=X}' % (x, y, nm, g(w), g(w)))
lab(x, y-30, c0); lab(x, y+30, c1)
L.append('T {%s} %d %d 0 0 0.2 0.2 {}' % (c, x-60, y+50))
L.append('T {Generated by xschem/gen/bootsw_sch.py from its device table: edit the table there and run it again.} -600 -1100 0 0 0.3 0.3 {}')
L.append('T {bootsw: clock-bootstrapped NMOS switch (constant Vgs), on while en is high (enb its complement). a: tracked side, b: capacitor side.\n'
         'Off: CB is charged to vdd (MP1 with the gate low, MN1), the gate is held at vss (MN4, MN5), xg at vdd (MP3) keeps MP2 off.\n'
         'On: MN3 pulls xg to the cap bottom, MP2 puts the cap top on the gate, MN2 lifts the bottom to a: gate = a + ~0.83 vdd.\n'
         'Gate limit (R5): MNC, an nfet diode, bleeds top to vdd once it is ~0.5 to 0.6 V above vdd,\n'
         'so the gate stays at or under 1.85 V at ff 1.3 V 70 C for any a in 0..vdd; MN2 is weak so that top rises no faster than the limit bleeds.} -600 -1000 0 0 0.3 0.3 {}')
open(out, 'w').write('\n'.join(L) + '\n')
