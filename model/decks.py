"""The model's block decks, and the transistor staircase that the model is compared with."""
import os

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SWITCH_LEVELS = (0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8)   # V, the bootsw's a side: the inputs of all stages
VID_SPAN = 0.02              # V, the op-amp's DC sweep: +-20 mV differential drives its output to the rails
VID_STEP = 0.0002


def header(paths):
    """The .include lines every deck opens with: signoff's header (models, corner) and netlist."""
    return "".join(f".include {path}\n" for path in paths)


OPAMP = """* opamp: one op-amp with its cmfb and the bias: DC transfer, input and feedback capacitance, Gm, output load, noise
{includes}
* KLU (signoff's header) has no .noise, so this deck takes the sparse solver
.option sparse
vdd vdd 0 {{vdd}}
xbias vbp vdd 0 bias
xamp inp inn outp outn vbp cmc vdd 0 invamp
xcm outp outn cmc vdd 0 cmfb
* auto-zero tie as the stages wire it (summing node gp = inn, its output outp): a DC short through an
* inductor that is open over the AC band, switched off (1e15) for the DC sweep
rtp outp tp 1
ltp tp inn 1e9
rtn outn tn 1
ltn tn inp 1e9
* DC drive of the inputs, vx +- vd/2 (off: 1e15 until the sweep)
vx xn 0 0.6
vd dn 0 0
eip dp 0 vol='v(xn)+v(dn)/2'
ein dm 0 vol='v(xn)-v(dn)/2'
rdp dp inp 1e15
rdn dm inn 1e15
* AC drive, differential (vac = inp - inn), through 1 F (open at DC); vmip, vmin read the input current
vac an 0 dc 0 ac 1
eacp ap 0 an 0 0.5
eacn am 0 an 0 -0.5
vmip ap ap2 0
vmin am am2 0
cacp ap2 inp 1
cacn am2 inn 1
* outputs held at AC ground through 1 F (vmop, vmon read their current); 1e-18 F frees them
cohp outp ohp 1
cohn outn ohn 1
vmop ohp 0 dc 0 ac 0
vmon ohn 0 dc 0 ac 0
* outputs forced to a level (off: 1e15) for the largest output current
vfop fop 0 0.6
vfon fon 0 0.6
rfp outp fop 1e15
rfn outn fon 1e15
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 1. the auto-zero operating point
op
set opplot = $curplot
let vx_op = (v(inp) + v(inn))/2
let vo_cm = (v(outp) + v(outn))/2
let vo_dm_az = v(outp) - v(outn)
let cmc_op = v(cmc)
echo "vx_op = $&vx_op"
echo "vo_cm = $&vo_cm"
echo "vo_dm_az = $&vo_dm_az"
echo "cmc_op = $&cmc_op"
* 2. outputs held: input capacitance (per side, differential drive) and Gm (per side) at {f_c} Hz
ac lin 1 {f_c} {f_c}
let w = 2*pi*{f_c}
let cin = imag(i(vmip))/(w*0.5)
let gm = real(i(vmop))
echo "cin = $&cin"
echo "gm = $&gm"
set gmplot = $curplot
* 2b. inputs held, outputs driven (outp - outn = 1): the summing node's charge against the output,
* Cff = C(inn, outp) - C(inn, outn), from the input current (the gate's, free of Gm's phase)
alter vac acmag = 0
alter vmop acmag = 0.5
alter vmon acmag = -0.5
ac lin 1 {f_c} {f_c}
let cff = -2*imag(i(vmin))/(2*pi*{f_c})
echo "cff = $&cff"
alter vac acmag = 1
alter vmop acmag = 0
alter vmon acmag = 0
* 3. outputs free: the open-loop gain at low frequency and the output's own load at {f_o} Hz
alter cohp capacitance = 1e-18
alter cohn capacitance = 1e-18
ac lin 1 {f_lo} {f_lo}
let a0_ac = real(v(outp) - v(outn))
echo "a0_ac = $&a0_ac"
ac lin 1 {f_o} {f_o}
let y = 2*{{$gmplot}}.gm/(v(outp) - v(outn))
let co = imag(y)/(2*pi*{f_o})
let go = real(y)
echo "co = $&co"
echo "go = $&go"
* 4. noise referred to the differential input: white at {f_w} Hz, and at 1 kHz
noise v(outp,outn) vac dec 10 100 10meg
setplot previous
let nw = inoise_spectrum[length(inoise_spectrum) - 11]
let fw = frequency[length(frequency) - 11]
let n1k = inoise_spectrum[10]
let f1k = frequency[10]
echo "noise_white = $&nw"
echo "noise_white_f = $&fw"
echo "noise_1k = $&n1k"
echo "noise_1k_f = $&f1k"
* 5. DC transfer: ties off, inputs at vx_op +- vd/2, swept both ways (a load that latches shows as two paths)
alter rtp resistance = 1e15
alter rtn resistance = 1e15
alter rdp resistance = 1
alter rdn resistance = 1
alter vx dc = {{$opplot}}.vx_op
dc vd -{span} {span} {step}
let vout = v(outp) - v(outn)
let vocm = (v(outp) + v(outn))/2
wrdata opamp_up.dat vout vocm
dc vd {span} -{span} -{step}
let vout = v(outp) - v(outn)
wrdata opamp_down.dat vout
* 6. largest output current: outputs forced to vo_cm, input +-0.2 V
alter rfp resistance = 1
alter rfn resistance = 1
alter vfop dc = {{$opplot}}.vo_cm
alter vfon dc = {{$opplot}}.vo_cm
dc vd -0.2 0.2 0.4
let imax = (abs(i(vfop)[0]) + abs(i(vfop)[1]) + abs(i(vfon)[0]) + abs(i(vfon)[1]))/4
echo "imax = $&imax"
.endc
.end
"""

SWITCH = """* switches: the clock generator's phase widths, bootsw's on-resistance against its input level, the MIM units
{includes}
vdd vdd 0 {{vdd}}
* ck as the benches' clock source: rises at 1 us, 5 ns edges, 1 kohm
vck ckx 0 pulse(0 {{vdd}} 1u 5n 5n 995n 2u)
vckb ckbx 0 pulse({{vdd}} 0 1u 5n 5n 995n 2u)
rck ckx ck 1k
rckb ckbx ckb 1k
xclk ck ckb p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 clkgen
* the phases' loads (the gates of the switches they drive, estimated)
cp1 p1 0 150f
cp1b p1b 0 150f
cp1e p1e 0 150f
cp1eb p1eb 0 150f
cp2 p2 0 150f
cp2b p2b 0 150f
cp2e p2e 0 150f
cp2eb p2eb 0 150f
* one switch pair a level, on in p1, on a {c_track}F load: s<k> carries 1 uA out of its b side over the last
* 200 ns of the third p1 phase, z<k> carries none
{switches}
{mims}
.control
set num_threads=1
tran 1n 6.5u 0 2n
* phase widths at vdd/2 over the third period
meas tran p1_on trig v(p1) val={vh} rise=3 targ v(p1) val={vh} fall=3
meas tran p2_on trig v(p2) val={vh} rise=2 targ v(p2) val={vh} fall=3
meas tran p1e_lead trig v(p1e) val={vh} fall=3 targ v(p1) val={vh} fall=3
echo "p1_on = $&p1_on"
echo "p2_on = $&p2_on"
echo "p1e_lead = $&p1e_lead"
{reads}
{mim_reads}
.endc
.end
"""

SWITCH_PAIR = """va{k} a{k} 0 {level}
xs{k} a{k} b{k} p1 p1b vdd 0 bootsw
cs{k} b{k} 0 {c_track}
is{k} b{k} 0 pwl(0 0 5.7u 0 5.71u 1u)
xz{k} a{k} z{k} p1 p1b vdd 0 bootsw
cz{k} z{k} 0 {c_track}
"""

SWITCH_READ = """meas tran vb{k} find v(b{k}) at=5.95u
meas tran vz{k} find v(z{k}) at=5.95u
let ron{k} = (vz{k} - vb{k})/1u
echo "ron{k} = $&ron{k}"
"""

MIM_UNIT = "xmim{k} m{k} 0 sky130_fd_pr__cap_mim_m3_1 W={w} L={l} MF=1 m=1\nvmim{k} m{k} 0 0.6\n"
MIM_READ = 'let cmim{k} = @c.xmim{k}.c1[capacitance]\necho "cmim{k} = $&cmim{k}"\n'


def opamp_deck(includes):
    return OPAMP.format(includes=header(includes), f_c="1e5", f_lo="100", f_o="2e6", f_w="1e6",
                        span=f"{VID_SPAN:g}", step=f"{VID_STEP:g}")


def switch_deck(includes, sizes, c_track, vdd):
    switches = "".join(SWITCH_PAIR.format(k=k, level=level, c_track=f"{c_track:.4g}")
                       for k, level in enumerate(SWITCH_LEVELS))
    reads = "".join(SWITCH_READ.format(k=k) for k in range(len(SWITCH_LEVELS)))
    mims = "".join(MIM_UNIT.format(k=k, w=f"{w:g}", l=f"{l:g}") for k, (w, l) in enumerate(sizes))
    mim_reads = "".join(MIM_READ.format(k=k) for k in range(len(sizes)))
    return SWITCH.format(includes=header(includes), switches=switches, reads=reads, mims=mims,
                         mim_reads=mim_reads, c_track=f"{c_track:.4g}", vh=f"{vdd / 2:.6g}")


def colamp_top(text):
    """spice/colamp.spice without its .include lines: stage 1 comes from signoff's netlist, stages 2 and 3
    are included by the deck."""
    return "".join(line + "\n" for line in text.splitlines() if not line.lower().lstrip().startswith(".include"))


def staircase_deck(includes, staircase_text):
    """benches/staircase.sp with its includes made whole: signoff's header and netlist, stages 2 and 3,
    the top without its includes, the bench's library parts by absolute path."""
    out = [staircase_text.splitlines()[0] + "\n", header(includes)]
    for line in staircase_text.splitlines()[1:]:
        words = line.split()
        if words[:1] == [".include"]:
            if words[1] == "spice/colamp.spice":
                continue                      # in `includes`
            line = f".include {os.path.join(ROOT, words[1])}"
        out.append(line + "\n")
    return "".join(out)


OUT_LEVELS = (0.0, 0.04, -0.04, 0.08, -0.08, 0.12, -0.12, 0.16, -0.16, 0.2, -0.2)   # V, the output aimed at
STAGE_HOLD = 4e-6            # s a level: two periods
# each block's stage and wiring as in colamp, and its first step: 0.5 us into an amplify phase, after a
# start-up as long as the staircase's
STAGE_WIRING = {
    "stage1": dict(start=18.5e-6, phases="p1 p1b p1e p1eb p2 p2b", samples="p1 (ck high)", amplifies="p2 (ck low)",
                   load="""* its load: stage 2 sampling, colamp's wires between them; stage 2 on ~stage 3's input
xs2 outp outn o2p o2n p2 p2b p2e p2eb p1 p1b vbp vdd 0 stage2
cwp outp 0 {c_wire}
cwn outn 0 {c_wire}
c2p o2p 0 0.5p
c2n o2n 0 0.5p"""),
    "stage2": dict(start=17.5e-6, phases="p2 p2b p2e p2eb p1 p1b", samples="p2 (ck low)", amplifies="p1 (ck high)",
                   load="""* its load: stage 3 sampling, colamp's wires between them, the modulator's 0.5 pF on stage 3
xs3 outp outn o3p o3n p1 p1b p1e p1eb p2 p2b vbp vdd 0 stage3
cwp outp 0 {c_wire}
cwn outn 0 {c_wire}
clp o3p 0 0.5p
cln o3n 0 0.5p"""),
    "stage3": dict(start=18.5e-6, phases="p1 p1b p1e p1eb p2 p2b", samples="p1 (ck high)", amplifies="p2 (ck low)",
                   load="""* its load: the modulator's sampling input (the specification's load, as the benches hold it)
xload outp outn heldp heldn ck vdd 0 modload"""),
}

STAGE = """* stage block: {stage} in its phases with clkgen and bias, on ideal inputs, on its real load: its output
* over the end of each amplify phase (settling, and the op-amp's transfer as it works there)
{includes}
.include {stage2}
.include {stage3}
.include {clocks}
.include {modload}
vdd vdd 0 {{vdd}}
xck ck ckb 0 clksrc
xclk ck ckb p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 clkgen
xbias vbp vdd 0 bias
* as in colamp: {stage} samples in {samples} and amplifies in {amplifies}
xs inp inn outp outn {phases} vbp vdd 0 {stage}
{load}
* levels step 0.5 us into an amplify phase, are sampled in the next sampling phase and read at the end of
* the amplify phase after it and of the one after that
vsp inp 0 pwl({pwl_p})
vsn inn 0 pwl({pwl_n})
.save v(ck) v(inp) v(inn) v(outp) v(outn)
.control
set num_threads=1
tran 5n {t_stop} 0 5n
let vod = v(outp) - v(outn)
{reads}
.endc
.end
"""

STAGE_READ = """meas tran vo{k} find vod at={t_read}
meas tran vb{k} find vod at={t_before}
meas tran vc{k} find vod at={t_mid}
"""


def stage_levels(nominal):
    """The block's input levels: the output levels aimed at over the stage's nominal gain."""
    return tuple(level / nominal for level in OUT_LEVELS)


def stage_reads(stage):
    """The read instants of the stage block: the end (3 ns before the ck edge that ends it) of the second
    amplify phase on each level's sample."""
    start = STAGE_WIRING[stage]["start"]
    return [start + k * STAGE_HOLD + STAGE_HOLD + 0.5e-6 - 3e-9 for k in range(len(OUT_LEVELS))]


def stage_deck(stage, includes, c_wire, vcm, nominal):
    """The stage block deck of `stage`: `vcm` is its inputs' common mode (the op-amp output level of the
    stage before), `nominal` its Cs/Cf."""
    wiring = STAGE_WIRING[stage]
    levels = stage_levels(nominal)
    times, p, n = [0.0], [vcm], [vcm]
    for k, level in enumerate(levels):
        t_step = wiring["start"] + k * STAGE_HOLD
        times += [t_step, t_step + 1e-9]
        previous = levels[k - 1] if k else 0.0
        p += [vcm + previous / 2, vcm + level / 2]
        n += [vcm - previous / 2, vcm - level / 2]
    pwl_p = " ".join(f"{t:.6g} {v:.6g}" for t, v in zip(times, p))
    pwl_n = " ".join(f"{t:.6g} {v:.6g}" for t, v in zip(times, n))
    reads = "".join(STAGE_READ.format(k=k, t_read=f"{t:.6g}", t_before=f"{t - 300e-9:.6g}", t_mid=f"{t - 150e-9:.6g}")
                    for k, t in enumerate(stage_reads(stage)))
    t_stop = stage_reads(stage)[-1] + 0.1e-6
    lib = os.path.join(ROOT, "benches", "lib")
    return STAGE.format(stage=stage, includes=header(includes), clocks=os.path.join(lib, "clocks.spice"),
                        modload=os.path.join(lib, "modload.spice"),
                        stage2=os.path.join(ROOT, "spice", "stage2.spice"), stage3=os.path.join(ROOT, "spice", "stage3.spice"),
                        samples=wiring["samples"], amplifies=wiring["amplifies"], phases=wiring["phases"],
                        load=wiring["load"].format(c_wire=f"{c_wire:.4g}"), pwl_p=pwl_p, pwl_n=pwl_n, reads=reads,
                        t_stop=f"{t_stop:.6g}")
