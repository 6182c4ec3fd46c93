"""The model's parameters, fitted from its block runs at the corner and from the netlists' capacitors."""
import math

import numpy as np

from model import chain, decks, netlist
from model.spice import FitInputError, figures, table

OPAMP_FIGURES = ("vx_op", "vo_cm", "vo_dm_az", "cmc_op", "cin", "gm", "cff", "a0_ac", "co", "go",
                 "noise_white", "noise_white_f", "noise_1k", "noise_1k_f", "imax")
SWITCH_FIGURES = ("p1_on", "p2_on", "p1e_lead")
MODULATOR_LOAD = 0.5e-12      # F a side: the modulator's sampling capacitor (the specification's load)


def positive(values, names, where):
    """Raise unless each named value is > 0 (a block run that gave a dead or garbled circuit)."""
    for name in names:
        if not values[name] > 0:
            raise FitInputError(f"{where}: {name} = {values[name]:.4g}, not > 0")


def opamp(log_text, up_path, down_path, where="opamp run"):
    """The op-amp from its block run: DC transfer (up sweep), Gm, output load, largest current, noise;
    and the figures that the stages and the report use."""
    values = figures(log_text, OPAMP_FIGURES, where)
    positive(values, ("gm", "co", "imax", "noise_white", "cin", "a0_ac"), where)
    up = table(up_path, ("v-sweep", "vout"), min_rows=20)
    down = table(down_path, ("v-sweep", "vout"), min_rows=20)
    vid, vout = up["v-sweep"], up["vout"]
    if np.any(np.diff(vid) <= 0):
        raise FitInputError(f"{up_path}: the sweep does not rise")
    back = np.interp(vid, down["v-sweep"][::-1], down["vout"][::-1])
    values["hysteresis_mv"] = 1e3 * float(np.max(np.abs(back - vout)))
    amp = chain.OpAmp(vid=vid, vout=vout, gm=values["gm"], c_out=values["co"], i_max=values["imax"],
                      noise_density=values["noise_white"] ** 2)
    values["a0_dc"] = float(amp.gain_at(np.array([0.0]))[0])
    return amp, values


def switch_and_timing(log_text, where="switch run"):
    """The switch's R_on at each level, the phase windows, and the MIM unit capacitances (per size)."""
    names = SWITCH_FIGURES + tuple(f"ron{k}" for k in range(len(decks.SWITCH_LEVELS)))
    values = figures(log_text, names, where)
    positive(values, names, where)
    switch = chain.Switch(level=np.array(decks.SWITCH_LEVELS),
                          r_on=np.array([values[f"ron{k}"] for k in range(len(decks.SWITCH_LEVELS))]))
    timing = chain.Timing(t_amplify=min(values["p1_on"], values["p2_on"]),
                          t_sample=values["p1_on"] - values["p1e_lead"])
    return switch, timing, values


def mim_values(log_text, sizes, where="switch run"):
    """{(W, L): farads} of each MIM unit size at the corner."""
    values = figures(log_text, tuple(f"cmim{k}" for k in range(len(sizes))), where)
    positive(values, values.keys(), where)
    return {size: values[f"cmim{k}"] for k, size in enumerate(sizes)}


def mim_sum(units, farads):
    """The capacitance of a list of MIM units."""
    return sum(farads[(m.w_um, m.l_um)] * m.mult for m in units)


def stages(caps, farads, amp, opamp_values, interstage, names=("stage1", "stage2", "stage3")):
    """The three stages: Cs = its units + the plain capacitors to its bottom plate; Cf = its unit + the plain
    capacitors to Cf's plate + the op-amp's Cff; Cp = the summing node's other plain capacitors + the op-amp's
    input capacitance - Cff (Cff's share of Cin is counted in Cf). The load of stage k is the next stage's
    Cs with its bottom-plate and the wires between (interstage[k]), or the modulator's capacitor."""
    out = []
    cff, cin = opamp_values["cff"], opamp_values["cin"]
    for k, name in enumerate(names):
        c = caps[name]
        cs = mim_sum(c.cs, farads) + sum(c.plain_cs)
        cf = mim_sum(c.cf, farads) + sum(c.plain_cf) + cff
        cp = sum(c.plain_cp) + cin - cff
        if k + 1 < len(names):
            nxt = caps[names[k + 1]]
            load = mim_sum(nxt.cs, farads) + sum(nxt.plain_cs) + sum(nxt.plain_bottom)
        else:
            load = MODULATOR_LOAD
        load += sum(c.plain_out) + interstage[k]
        if not (cs > 0 and cf > 0 and cp > 0):
            raise FitInputError(f"{name}: Cs {cs:.4g}, Cf {cf:.4g}, Cp {cp:.4g} F: each must be > 0")
        nominal = chain.ideal_gain(mim_sum(c.cs, farads), mim_sum(c.cf, farads))
        out.append(chain.Stage(name=name, cs=cs, cf=cf, cp=cp, c_load=load, opamp=amp, nominal=nominal))
    return out


def stage_block(log_text, levels, where="stage run"):
    """(level, output 300 ns and 150 ns before the window's end, output at its end) of each level of a
    stage block, each less the zero level's output at the same instant."""
    names = tuple(f"{kind}{k}" for k in range(len(levels)) for kind in ("vo", "vb", "vc"))
    values = figures(log_text, names, where)
    if levels[0] != 0.0:
        raise FitInputError("a stage block's first level must be zero")
    return [(level, values[f"vb{k}"] - values["vb0"], values[f"vc{k}"] - values["vc0"], values[f"vo{k}"] - values["vo0"])
            for k, level in enumerate(levels) if k]


def settled_value(v_early, v_mid, v_end, where="stage run"):
    """The value an exponential tail tends to, from three equally spaced points (Aitken):
    q = (v3 - v2)/(v2 - v1), v_inf = v3 + (v3 - v2) q / (1 - q); q must lie in (0, 1)."""
    q = (v_end - v_mid) / (v_mid - v_early) if v_mid != v_early else math.nan
    if not 0.0 < q < 1.0:
        raise FitInputError(f"{where}: the output's tail ({v_early:.6g}, {v_mid:.6g}, {v_end:.6g} V) is not a "
                            f"decaying exponential (ratio {q:.3g})")
    return v_end + (v_end - v_mid) * q / (1.0 - q)


INSITU_DEGREE = 5            # vid(vo), a polynomial through the stage block's settled points


def insitu_opamp(stage, reads, amp_dc, timing, where="stage run"):
    """The op-amp as it works in a stage on its real load. Each level's settled output vo_inf (from the tail
    of the window) gives the op-amp's input by charge, vid = (Cs vs - Cf vo_inf) / (Cs + Cf + Cp): points of
    its transfer at several output levels, through which vid(vo) is fitted. The part of each step left at
    the window's end, e = 1 - vo(T)/vo_inf, gives tau = T / ln(1/e) and the loop's effective
    Gm = C_L,eff / (2 beta tau), the median over the levels."""
    levels = np.array([level for level, _, _, _ in reads])
    final = np.array([settled_value(b, c, o, f"{where}, level {level * 1e3:g} mV") for level, b, c, o in reads])
    ends = np.array([o for _, _, _, o in reads])
    vid = (stage.cs * levels - stage.cf * final) / stage.c_sum
    fraction = ends / final
    if not np.all((fraction > 0.5) & (fraction < 1.0)):
        raise FitInputError(f"{where}: the window's end reached {', '.join(f'{x:.4f}' for x in fraction)} of the "
                            f"settled output: outside (0.5, 1)")
    taus = np.array([chain.settled_fraction_time_constant(x, timing.t_amplify) for x in fraction])
    tau = float(np.median(taus))
    gm = chain.effective_load(stage) / (2.0 * stage.beta * tau)
    vo_points = np.concatenate([[0.0], final])
    vid_points = np.concatenate([[0.0], vid])
    coefficients = np.polyfit(vo_points, vid_points, INSITU_DEGREE)
    reach = 1.25 * np.max(np.abs(vo_points))
    vo_grid = np.linspace(-reach, reach, 4001)
    vid_grid = np.polyval(coefficients, vo_grid)
    if np.any(np.diff(vid_grid) <= 0):
        raise FitInputError(f"{where}: the op-amp's fitted transfer is not monotonic over +-{reach:.3g} V")
    amp = chain.OpAmp(vid=vid_grid, vout=vo_grid, gm=amp_dc.gm, c_out=amp_dc.c_out, i_max=amp_dc.i_max,
                      noise_density=amp_dc.noise_density)
    gain_points = final / vid
    return amp, gm, tau, fraction, gain_points, float(np.max(np.abs(np.polyval(coefficients, final) - vid)))
