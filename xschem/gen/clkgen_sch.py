#!/usr/bin/env python3
"""Generator of xschem/clkgen.sch and xschem/clkgen.sym: the device table below (nodes, sizes and the
reason for each size) drawn as an xschem schematic with a label on every device pin, and a box symbol.

    python3 xschem/gen/clkgen_sch.py OUTDIR        (the committed files: OUTDIR = xschem)

`make schematics` writes them again into build/gen/, and signoff's rebuilt check compares those with
the committed files."""
import sys
PORTS = [('ck','ipin'),('ckb','ipin'),('p1','opin'),('p1b','opin'),('p1e','opin'),('p1eb','opin'),
         ('p2','opin'),('p2b','opin'),('p2e','opin'),('p2eb','opin'),('vdd','iopin'),('vss','iopin')]

def phase(k, ckin, permit, other):
    """Device rows for phase k: (group title, [(name, type, d, g, s, b, W, L, why)])."""
    p = f'p{k}'
    G = []
    G.append((f'{p}: clock gate, NAND({ckin}, {permit})', [
        (f'MP{k}CK', 'p', f'req{k}_n', ckin, 'vdd', 'vdd', 0.42, 0.5, f'min P: {ckin} loads its 1 kohm source with ~3 fF'),
        (f'MP{k}PM', 'p', f'req{k}_n', permit, 'vdd', 'vdd', 0.42, 0.5, 'min P, L=0.5 for leakage at ff 70 C'),
        (f'MN{k}PM', 'n', f'req{k}_n', permit, f'req{k}_s', 'vss', 0.84, 0.35, 'series pair 2x min: fall ~ rise'),
        (f'MN{k}CK', 'n', f'req{k}_s', ckin, 'vss', 'vss', 0.84, 0.35, f'{ckin} on the bottom device'),
    ]))
    G.append((f'{p}: on{k} (high = phase {k} wanted) and its fast inverse', [
        (f'MP{k}ON', 'p', f'on{k}', f'req{k}_n', 'vdd', 'vdd', 1.0, 0.5, f'drives the lead stage and 2 gates'),
        (f'MN{k}ON', 'n', f'on{k}', f'req{k}_n', 'vss', 'vss', 0.42, 0.35, 'min N'),
        (f'MP{k}A', 'p', f'on{k}_n', f'on{k}', 'vdd', 'vdd', 1.0, 0.5, 'fast rise into MN{k}B: ~0.2 ns of the lead'.format(k=k)),
        (f'MN{k}A', 'n', f'on{k}_n', f'on{k}', 'vss', 'vss', 0.42, 0.35, 'min N'),
    ]))
    G.append((f'{p}: lead delay: on{k}_late falls ~6 ns (ff) after on{k}, by a long N into a gate cap', [
        (f'MP{k}B', 'p', f'on{k}_late', f'on{k}_n', 'vdd', 'vdd', 1.0, 0.5, 'quick recharge: p{k}, p{k}e rise together'.format(k=k)),
        (f'MN{k}B', 'n', f'on{k}_late', f'on{k}_n', 'vss', 'vss', 0.42, 4.0, 'long N (~1.4x ss/ff) sets the lead: L=4 with the cap gives ~6 ns at ff'),
        (f'MC{k}B', 'n', 'vss', f'on{k}_late', 'vss', 'vss', 5.3, 1.0, 'gate cap ~45 fF: lead 5.95 ns ff, 8.5 ns ss (window 5..10)'),
    ]))
    G.append((f'{p}: late detector: pull-up on while on{k} is low, pull-down while on{k}_late is high', [
        (f'MP{k}Y', 'p', f'late{k}_n', f'on{k}', 'vdd', 'vdd', 0.42, 0.5, 'weak: N wins until on{k}_late nears Vtn (trip tracks Vt, cuts the ss/ff spread)'.format(k=k)),
        (f'MN{k}Y', 'n', f'late{k}_n', f'on{k}_late', 'vss', 'vss', 2.0, 0.35, '5x MP{k}Y in W: pulls late{k}_n low through the lead'.format(k=k)),
    ]))
    G.append((f'{p}: early gate, NAND(on{k}, on{k}_late): p{k}e falls with on{k}, rises with on{k}_late', [
        (f'MP{k}G1', 'p', f'early{k}_n', f'on{k}', 'vdd', 'vdd', 0.84, 0.5, 'rise ~ the detector: lead = MN{k}B delay'.format(k=k)),
        (f'MP{k}G2', 'p', f'early{k}_n', f'on{k}_late', 'vdd', 'vdd', 0.84, 0.5, 'as MP{k}G1'.format(k=k)),
        (f'MN{k}G2', 'n', f'early{k}_n', f'on{k}_late', f'early{k}_s', 'vss', 0.84, 0.35, 'series pair 2x min: p{k}e rises 0.3..0.5 ns after p{k}'.format(k=k)),
        (f'MN{k}G1', 'n', f'early{k}_s', f'on{k}', 'vss', 'vss', 0.84, 0.35, 'as MN{k}G2'.format(k=k)),
    ]))
    def buf(tag, src, out, three):
        rows = []
        if three:
            rows += [(f'MP{k}{tag}1', 'p', f'{out}_a', src, 'vdd', 'vdd', 1.5, 0.5, 'stage 1 of 3 (FO ~3): matches the 2-stage complement'),
                     (f'MN{k}{tag}1', 'n', f'{out}_a', src, 'vss', 'vss', 0.42, 0.35, 'min N'),
                     (f'MP{k}{tag}2', 'p', f'{out}_b', f'{out}_a', 'vdd', 'vdd', 2.0, 0.5, 'pre-driver, FO ~3'),
                     (f'MN{k}{tag}2', 'n', f'{out}_b', f'{out}_a', 'vss', 'vss', 0.84, 0.35, 'pre-driver, FO ~3'),
                     (f'MP{k}{tag}D', 'p', out, f'{out}_b', 'vdd', 'vdd', 5.0, 0.5, '150 fF load: rise < 2.2 ns 10-90 % at ss 1.1 V'),
                     (f'MN{k}{tag}D', 'n', out, f'{out}_b', 'vss', 'vss', 1.5, 0.35, '150 fF load: fall < 1.6 ns 10-90 % at ss 1.1 V')]
        else:
            rows += [(f'MP{k}{tag}1', 'p', f'{out}_a', src, 'vdd', 'vdd', 2.0, 0.5, 'pre-driver, FO ~5 (2 stages vs 3)'),
                     (f'MN{k}{tag}1', 'n', f'{out}_a', src, 'vss', 'vss', 0.84, 0.35, 'pre-driver'),
                     (f'MP{k}{tag}D', 'p', out, f'{out}_a', 'vdd', 'vdd', 5.0, 0.5, '150 fF load: rise < 2.2 ns at ss'),
                     (f'MN{k}{tag}D', 'n', out, f'{out}_a', 'vss', 'vss', 1.5, 0.35, '150 fF load: fall < 1.6 ns at ss')]
        return rows
    G.append((f'{p} = on{k}_late: three inversions of late{k}_n', buf('P', f'late{k}_n', p, True)))
    G.append((f'{p}b: two inversions of late{k}_n, edges within 0.4 ns of {p}', buf('PB', f'late{k}_n', f'{p}b', False)))
    G.append((f'{p}e: three inversions of early{k}_n', buf('PE', f'early{k}_n', f'{p}e', True)))
    G.append((f'{p}eb: two inversions of early{k}_n', buf('PEB', f'early{k}_n', f'{p}eb', False)))
    G.append((f'non-overlap: {p}off rises ~12 ns (ff) after {p}b rises; it permits phase {other}', [
        (f'MP{k}F', 'p', f'{p}off_n', f'{p}b', 'vdd', 'vdd', 1.0, 0.5, f'quick: {p}off falls (blocks phase {other}) as soon as {p}b falls'),
        (f'MN{k}F', 'n', f'{p}off_n', f'{p}b', 'vss', 'vss', 0.42, 6.2, 'long N: sets the non-overlap (12.5 ns ff, 23.5 ns ss)'),
        (f'MC{k}F', 'n', 'vss', f'{p}off_n', 'vss', 'vss', 6.0, 1.0, 'gate cap ~50 fF, with MN{k}F'.format(k=k)),
        (f'MP{k}H', 'p', f'{p}off', f'{p}off_n', 'vdd', 'vdd', 0.42, 0.5, 'weak P, strong N: trip low, late'),
        (f'MN{k}H', 'n', f'{p}off', f'{p}off_n', 'vss', 'vss', 2.0, 0.35, 'strong N: blocks phase {other} at once'.format(other=other)),
    ]))
    return G

def dev_line(x, y, row, idx):
    name, t, d, g, s, b, W, L, why = row
    sym = 'sky130_fd_pr/nfet_01v8_lvt.sym' if t == 'n' else 'sky130_fd_pr/pfet_01v8_lvt.sym'
    model = 'nfet_01v8_lvt' if t == 'n' else 'pfet_01v8_lvt'
    out = [f'C {{{sym}}} {x} {y} 0 0 {{name={name} W={W:g} L={L:g} nf=1 mult=1 model={model} spiceprefix=X',
           "ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"",
           "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"",
           "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0}"]
    top, bot = (d, s) if t == 'n' else (s, d)   # nfet: D on top; pfet: S on top
    labs = [(x+20, y-30, 0, 0, top), (x-20, y, 0, 0, g), (x+20, y+30, 0, 0, bot), (x+20, y, 0, 1, b)]
    for i, (lx, ly, r, f, lab) in enumerate(labs):
        out.append(f'C {{devices/lab_pin.sym}} {lx} {ly} {r} {f} {{name=l_{name}_{i} lab={lab}}}')
    import textwrap
    txt = '\n'.join(textwrap.wrap(f'{name} {W:g}/{L:g}: {why}', 44))
    out.append(f'T {{{txt}}} {x-40} {y+45} 0 0 0.14 0.14 {{}}')
    return out

HEAD = '''Generated by xschem/gen/clkgen_sch.py from its device table: edit the table there and run it again.
clkgen: non-overlapping two-phase clock from ck, ckb (500 kHz, through 1 kohm). p1 is high while ck is high,
p2 while ck is low, never both. Core: two clock gates req1_n = NAND(ck, p2off), req2_n = NAND(ckb, p1off), cross-coupled
through delayed feedback: phase 2 may start only when p1off has risen, ~12 ns (ff) after p1 fell (MN1F + MC1F), and back.
Lead: on1 falls at once on ck's fall and ends p1e; on1_late follows through a long N into a gate cap (MN1B + MC1B), ending p1
~6 ns later. The late detector (MP1Y/MN1Y) trips near Vtn, so a slower die also trips at a higher level: lead ss/ff ~1.44.
p1e = on1 AND on1_late: rises with p1, falls first (bottom-plate sampling). Complements: 3 vs 2 inversions at FO 3 vs 5.
No latch: every state decays to the one that the clock sets, from any supply ramp. PMOS L=0.5: 1/6 of L=0.35 leakage at ff 70 C.
benches/clkgen.sp, 150 fF a output, typ / slow / fast: non-overlap 15.5 / 23.5 / 12.5 ns, lead 6.7 / 8.5 / 5.95 ns, fall after ck\n10.4 / 13.9 / 8.7 ns, 10-90 % edges <= 2.2 ns, 1.45 uW at typ with the loads. Outside the three corners the lead leaves 5..10 ns:\n4.6 ns at ff 1.3 V 0 C, 10.3 ns at ss 1.1 V 70 C (a MOS delay without a reference spreads ~2.2x over the whole box).'''

def main(outdir):
    L = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
    L.append(f'T {{{HEAD}}} -1200 -1500 0 0 0.25 0.25 {{}}')
    for i, (n, kind) in enumerate(PORTS):
        L.append(f'C {{devices/{kind}.sym}} -1100 {-1100 + 40*i} 0 0 {{name=p{i+1} lab={n}}}')
    groups = phase(1, 'ck', 'p2off', 2) + phase(2, 'ckb', 'p1off', 1)
    ngroups = len(groups) // 2
    for ph in range(2):
        x0 = -700 + ph * 2200
        y = -1100
        for gi in range(ngroups):
            title, rows = groups[ph*ngroups + gi]
            L.append(f'T {{{title}}} {x0-60} {y-90} 0 0 0.2 0.2 {{}}')
            for j, row in enumerate(rows):
                L += dev_line(x0 + 300*j, y, row, j)
            y += 260
    open(f'{outdir}/clkgen.sch', 'w').write('\n'.join(L) + '\n')
    # symbol: a plain box, pins in port order (inputs left, outputs right, supplies top/bottom)
    S = ['v {xschem version=3.4.5 file_version=1.2}',
         'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
         'G {}', 'V {}', 'S {}', 'E {}',
         'L 4 -80 -130 80 -130 {}', 'L 4 -80 130 80 130 {}', 'L 4 -80 -130 -80 130 {}', 'L 4 80 -130 80 130 {}',
         'T {@symname} -60 95 0 0 0.25 0.25 {}', 'T {@name} -60 -125 0 0 0.2 0.2 {}']
    pos = {'ck': (-100, -20, 'in'), 'ckb': (-100, 20, 'in'), 'vdd': (0, -150, 'inout'), 'vss': (0, 150, 'inout')}
    outs = [n for n, k in PORTS if k == 'opin']
    for i, n in enumerate(outs):
        pos[n] = (100, -105 + 30*i, 'out')
    for n, k in PORTS:
        x, y, d = pos[n]
        S.append(f'B 5 {x-2.5} {y-2.5} {x+2.5} {y+2.5} {{name={n} dir={d}}}')
        if x == -100:
            S.append(f'L 4 -100 {y} -80 {y} {{}}'); S.append(f'T {{{n}}} -75 {y-6} 0 0 0.15 0.15 {{}}')
        elif x == 100:
            S.append(f'L 4 80 {y} 100 {y} {{}}'); S.append(f'T {{{n}}} 75 {y-6} 0 1 0.15 0.15 {{}}')
        else:
            y2 = -130 if y < 0 else 130
            S.append(f'L 4 0 {y} 0 {y2} {{}}'); S.append(f'T {{{n}}} 5 {y2 + (5 if y < 0 else -20)} 0 0 0.15 0.15 {{}}')
    open(f'{outdir}/clkgen.sym', 'w').write('\n'.join(S) + '\n')

main(sys.argv[1])
