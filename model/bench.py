"""Command bench of the error-and-noise model: block runs, fit, THD and gain against the transistors."""
import math
import os
import re
import sys

import numpy as np

from model import chain, decks, fit, netlist
from model.spice import FitInputError, start, finish, read_text
from measure import held, staircase

ROOT = decks.ROOT
SAMPLES = 2 ** 14            # the THD record
CYCLES = 33                  # input cycles in the record (odd, coprime with 2^14): fin = 33/16384 x 500 kHz
FS = 500e3
OUT_VPPD = 0.3               # the THD row's output level
LEVEL_STEPS = 3              # rescalings of the input toward OUT_VPPD
C_TRACK = 1.2e-12            # the switch run's load (stage 1's Cs); R_on is read at rest, so it hardly matters
SKIP = 4                     # staircase reads left out for start-up, as measure/staircase.py does
TOL = 1e-6
TIMEOUT_S = {"opamp": 300, "switch": 300, "stage": 900, "staircase": 1500}
BLOCKS = (0, 1, 2)           # the stages (0-based) run as blocks on their real loads


def environment():
    """signoff's settings for this run; a missing one raises."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise FitInputError(f"not set: {', '.join(missing)}")
    env = {name: os.environ[name] for name in names}
    env["SIGNOFF_SEED"] = os.environ.get("SIGNOFF_SEED") or "1"
    return env


def staircase_levels(text):
    """The differential levels and vicm of benches/staircase.sp: 0, +lv, +2 lv, -lv, -2 lv."""
    match = re.search(r"^\.param\s+vicm=(\S+)\s+lv=(\S+)", text, re.M)
    if not match:
        raise FitInputError("benches/staircase.sp: no `.param vicm=... lv=...` line")
    vicm, lv = netlist.number(match.group(1)), netlist.number(match.group(2))
    return np.array([0.0, lv, 2 * lv, -lv, -2 * lv]), vicm


def transistor_gain(path):
    """The transistor staircase's gain, read as measure/staircase.py reads it."""
    waves = held.read_wrdata(path)
    reads = held.read_held(waves).after(SKIP)
    keep = staircase.steady(waves, reads, TOL)
    vin, out = reads.input[keep], reads.output[keep]
    n_levels = len(np.unique(staircase.levels(vin, TOL)))
    if n_levels < staircase.MIN_LEVELS:
        raise FitInputError(f"{path}: {n_levels} input levels among the steady reads")
    offset, slope = staircase.line_fit(vin, out)
    inl = staircase.inl(vin, out, staircase.levels(vin, TOL), offset, slope)
    return slope, inl, n_levels, len(vin)


def write(path, text):
    with open(path, "w") as handle:
        handle.write(text)
    return path


def main():
    env = environment()
    work = env["SIGNOFF_DIR"]
    temp_k = float(env["SIGNOFF_TEMP"]) + 273.15
    vdd = float(env["SIGNOFF_VDD"])

    # capacitors from the netlists: stage 1 from signoff's netlist, stages 2 and 3 from spice/
    library = netlist.subckts(read_text(env["SIGNOFF_NETLIST"]))
    stage_text = {name: read_text(os.path.join(ROOT, "spice", f"{name}.spice")) for name in ("stage2", "stage3")}
    colamp_text = read_text(os.path.join(ROOT, "spice", "colamp.spice"))
    for name, text in stage_text.items():
        library.update({k: v for k, v in netlist.subckts(text).items() if k == name})
    library["colamp"] = netlist.subckts(colamp_text)["colamp"]
    caps = {name: netlist.stage_caps(library, name) for name in ("stage1", "stage2", "stage3")}
    interstage = [sum(netlist.node_caps(library, "colamp", node)) for node in ("o1p", "o2p", "outp")]
    sizes = netlist.sizes(caps.values())

    # the decks
    blocks = [env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]]
    top = write(os.path.join(work, "colamp_top.spice"), decks.colamp_top(colamp_text))
    chain_includes = blocks + [os.path.join(ROOT, "spice", "stage2.spice"),
                               os.path.join(ROOT, "spice", "stage3.spice"), top]
    staircase_text = read_text(os.path.join(ROOT, "benches", "staircase.sp"))
    levels, vicm = staircase_levels(staircase_text)
    runs = {
        "staircase": write(os.path.join(work, "staircase.sp"), decks.staircase_deck(chain_includes, staircase_text)),
        "opamp": write(os.path.join(work, "opamp.sp"), decks.opamp_deck(blocks)),
        "switch": write(os.path.join(work, "switch.sp"), decks.switch_deck(blocks, sizes, C_TRACK, vdd)),
    }
    running = {name: start(deck, work, name) for name, deck in runs.items()}
    logs = {}
    try:
        # the op-amp and the switch run first: the stage blocks' inputs sit at the op-amp's output level, and
        # their levels follow the stages' Cs/Cf
        logs["opamp"] = finish(running["opamp"], TIMEOUT_S["opamp"])
        amp, amp_values = fit.opamp(logs["opamp"], os.path.join(work, "opamp_up.dat"),
                                    os.path.join(work, "opamp_down.dat"))
        logs["switch"] = finish(running["switch"], TIMEOUT_S["switch"])
        switch, timing, switch_values = fit.switch_and_timing(logs["switch"])
        farads = fit.mim_values(logs["switch"], sizes)
        stages = fit.stages(caps, farads, amp, amp_values, interstage)
        for k in BLOCKS:
            deck = write(os.path.join(work, f"stage{k + 1}.sp"),
                         decks.stage_deck(f"stage{k + 1}", blocks, interstage[k], vicm if k == 0 else amp_values["vo_cm"],
                                          stages[k].nominal))
            running[f"stage{k + 1}"] = start(deck, work, f"stage{k + 1}")

        # the op-amp as it works in each stage on that stage's own load
        insitu = {}
        for k in BLOCKS:
            name = f"stage{k + 1}"
            logs[name] = finish(running[name], TIMEOUT_S["stage"])
            levels_k = decks.stage_levels(stages[k].nominal)
            insitu[k] = fit.insitu_opamp(stages[k], fit.stage_block(logs[name], levels_k, f"{name} run"), amp, timing,
                                         f"{name} run")
        for k, stage in enumerate(stages):
            stage.opamp, stage.gm_settle = insitu[k][:2]

        # the model: the staircase's levels, then the long record
        zero = np.zeros(1)

        def dc(level):
            return lambda t: np.full(np.shape(t), level)

        out = np.array([chain.chain(stages, dc(level), zero, vicm, switch, timing)[0] for level in levels])
        gain_model = chain.line_gain(levels, out)
        offset_model, _ = staircase.line_fit(levels, out)
        inl_model = staircase.inl(levels, out, np.arange(len(levels)), offset_model, gain_model)
        t = np.arange(SAMPLES) / FS
        fin = CYCLES / SAMPLES * FS
        amplitude = OUT_VPPD / 2 / gain_model

        def sine(time):
            return amplitude * np.sin(2 * math.pi * fin * time)

        # the input level for 300 mVppd at the output's fundamental (the gain compresses): a few rescalings
        for _ in range(LEVEL_STEPS):
            record = chain.chain(stages, sine, t, vicm, switch, timing)
            out_vppd = 2 * math.sqrt(chain.spectrum_power(record)[CYCLES] * 2)
            amplitude *= OUT_VPPD / out_vppd
        record = chain.chain(stages, sine, t, vicm, switch, timing)
        out_vppd = 2 * math.sqrt(chain.spectrum_power(record)[CYCLES] * 2)
        thd = chain.thd_db(record - record.mean(), CYCLES)
        rng = np.random.default_rng(int(env["SIGNOFF_SEED"]))
        noisy = chain.chain(stages, sine, t, vicm, switch, timing, rng=rng, temp_k=temp_k)
        # the two records, for the datasheet's spectrum (doc/plots.py): sample time, noiseless, with noise
        np.savetxt(os.path.join(work, "model_record.dat"), np.column_stack([t, record, noisy]),
                   header="time record noisy", comments="")
        snr = chain.snr_db(noisy - noisy.mean(), CYCLES)
        vn_in = float(np.std(noisy - record)) / gain_model

        logs["staircase"] = finish(running["staircase"], TIMEOUT_S["staircase"])
        gain_tr, inl_tr, n_levels, n_reads = transistor_gain(os.path.join(work, "staircase.dat"))
    finally:
        for process in running.values():
            if process.poll() is None:
                process.kill()
                process.wait()

    def figure(name, value):
        if not math.isfinite(value):
            raise FitInputError(f"{name} = {value}: not a finite figure")
        held.figure(name, value)

    figure("thd_dbc", thd)
    figure("gain_err_pct", 100 * abs(gain_model / gain_tr - 1))
    figure("gain_model_vv", gain_model)
    figure("gain_tr_vv", gain_tr)
    figure("inl_model_pct", 100 * inl_model / OUT_VPPD)
    figure("inl_tr_pct", 100 * inl_tr / OUT_VPPD)
    figure("snr_db", snr)
    figure("vn_in_uvrms", 1e6 * vn_in)
    figure("out_vppd", out_vppd)
    figure("fin_hz", fin)
    figure("tr_levels", n_levels)
    figure("tr_reads", n_reads)
    figure("opamp_a0_dc", amp_values["a0_dc"])
    figure("opamp_a0_ac", amp_values["a0_ac"])
    figure("opamp_a_min_300mv_dc", float(np.min(amp.gain_at(np.linspace(-0.15, 0.15, 31)))))
    for k in BLOCKS:
        amp_k, gm_k, tau_k, fraction_k, a_k, residual_k = insitu[k]
        figure(f"s{k + 1}_a0_insitu", float(amp_k.gain_at(np.zeros(1))[0]))
        figure(f"s{k + 1}_a_min_300mv_insitu", float(np.min(amp_k.gain_at(np.linspace(-0.15, 0.15, 31)))))
        figure(f"s{k + 1}_a_levels_min", float(np.min(a_k)))
        figure(f"s{k + 1}_a_levels_max", float(np.max(a_k)))
        figure(f"s{k + 1}_fit_residual_uv", 1e6 * residual_k)
        figure(f"s{k + 1}_gm_settle_us", 1e6 * gm_k)
        figure(f"s{k + 1}_block_tau_ns", 1e9 * tau_k)
        figure(f"s{k + 1}_block_settled_min", float(fraction_k.min()))
    figure("opamp_hysteresis_mv", amp_values["hysteresis_mv"])
    figure("opamp_cin_ff", 1e15 * amp_values["cin"])
    figure("opamp_cff_ff", 1e15 * amp_values["cff"])
    figure("opamp_gm_us", 1e6 * amp.gm)
    figure("opamp_noise_nv_rthz", 1e9 * math.sqrt(amp.noise_density))
    figure("t_amplify_ns", 1e9 * timing.t_amplify)
    figure("ron_min_kohm", 1e-3 * float(switch.r_on.min()))
    figure("ron_max_kohm", 1e-3 * float(switch.r_on.max()))
    for k, stage in enumerate(stages, start=1):
        tau, _ = chain.loop_time_constant(stage)
        static, az = chain.settled_output(stage, np.array([1e-3, -1e-3]))
        figure(f"s{k}_nominal_vv", stage.nominal)
        figure(f"s{k}_cs_ff", 1e15 * stage.cs)
        figure(f"s{k}_cf_ff", 1e15 * stage.cf)
        figure(f"s{k}_cp_ff", 1e15 * stage.cp)
        figure(f"s{k}_beta", stage.beta)
        figure(f"s{k}_tau_ns", 1e9 * tau)
        figure(f"s{k}_tau_ac_ns", 1e9 * chain.loop_time_constant(stage, small_signal=True)[0])
        figure(f"s{k}_load_ff", 1e15 * stage.c_load)
        figure(f"s{k}_static_vv", float(static[0] - static[1]) / 2e-3)
        ends = chain.stage_output(stage, np.array([1e-3, -1e-3]), timing)
        figure(f"s{k}_gain_vv", float(ends[0] - ends[1]) / 2e-3)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FitInputError, held.MeasureError) as error:
        sys.exit(f"error: {error}")
