"""Tests of model/: known answers, the netlist reader, and missing or garbled fit inputs."""
import math
import os

import numpy as np
import pytest

from model import bench, chain, decks, fit, netlist
from model.spice import FitInputError, check_log, figures, table

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
UNIT = 200e-15


def linear_opamp(a, span=1.0, gm=1.0, c_out=1e-15, i_max=1.0, noise=0.0):
    """An op-amp of exactly linear gain a over +-span of input."""
    vid = np.linspace(-span, span, 2001)
    return chain.OpAmp(vid=vid, vout=a * vid, gm=gm, c_out=c_out, i_max=i_max, noise_density=noise)


def stage(cs_units, cf_units, cp_units, amp, c_load=100e-15, name="stage"):
    return chain.Stage(name=name, cs=cs_units * UNIT, cf=cf_units * UNIT, cp=cp_units * UNIT, c_load=c_load, opamp=amp)


IDEAL_SWITCH = chain.Switch(level=np.array([0.0, 1.2]), r_on=np.array([1e-3, 1e-3]))
TIMING = chain.Timing(t_amplify=980e-9, t_sample=970e-9)


def dc(level):
    return lambda t: np.full(np.shape(t), level)


# ---- known answers ----

def test_ideal_opamp_gives_exactly_100():
    amp = linear_opamp(1e9, span=1e-6)
    stages = [stage(5, 1, 3, amp), stage(5, 1, 3, amp), stage(4, 1, 3, amp)]
    levels = np.array([0.0, 0.75e-3, 1.5e-3, -0.75e-3, -1.5e-3])
    out = np.array([chain.chain(stages, dc(v), np.zeros(1), 0.4, IDEAL_SWITCH, TIMING)[0] for v in levels])
    assert chain.line_gain(levels, out) == pytest.approx(100.0, rel=1e-6)


@pytest.mark.parametrize("a, cs, cf, cp", [(100.0, 5, 1, 2), (40.0, 4, 1, 6), (250.0, 5, 1, 0.5)])
def test_finite_gain_matches_the_closed_form(a, cs, cf, cp):
    beta = cf / (cs + cf + cp)
    expected = (cs / cf) / (1 + 1 / (a * beta))
    assert chain.finite_gain(cs, cf, a, beta) == pytest.approx(expected, rel=1e-12)
    out, v_az = chain.settled_output(stage(cs, cf, cp, linear_opamp(a, span=0.05)), np.array([1e-3, -1e-3]))
    assert v_az == pytest.approx(0.0, abs=1e-12)
    assert (out[0] - out[1]) / 2e-3 == pytest.approx(expected, rel=1e-6)


def test_known_gain_error_value():
    # A = 100, Cs/Cf = 5, beta = 1/8: G = 5 / 1.08 = 4.6296 (a factor of 2 in A or beta moves it by > 3 %)
    out, _ = chain.settled_output(stage(5, 1, 2, linear_opamp(100.0, span=0.05)), np.array([1e-3]))
    assert out[0] / 1e-3 == pytest.approx(4.62963, rel=1e-5)


def test_beta_and_sum():
    s = stage(5, 1, 2, linear_opamp(100.0))
    assert s.c_sum == pytest.approx(8 * UNIT)
    assert s.beta == pytest.approx(0.125)


@pytest.mark.parametrize("a, amplitude", [(0.5, 0.2), (2.0, 0.1), (-1.0, 0.15)])
def test_cubic_gives_its_third_harmonic(a, amplitude):
    n, cycles = 2 ** 14, 33
    x = amplitude * np.sin(2 * math.pi * cycles * np.arange(n) / n)
    y = x - a * x ** 3
    fundamental = amplitude - 3 * a * amplitude ** 3 / 4
    hd3 = abs(a) * amplitude ** 3 / 4 / abs(fundamental)
    assert chain.thd_db(y, cycles) == pytest.approx(20 * math.log10(hd3), abs=1e-6)


def test_output_dependent_opamp_through_a_stage():
    # op-amp input needed for an output vo: vid = vo/A + k vo^3 (its gain falls with |vo|); the stage must
    # then satisfy Cs vs = Cf vo + (Cs + Cf + Cp) vid(vo) exactly, and its gain error grow with the level
    a, k = 100.0, 0.02
    vo = np.linspace(-0.6, 0.6, 24001)
    amp = chain.OpAmp(vid=vo / a + k * vo ** 3, vout=vo, gm=1.0, c_out=1e-15, i_max=1.0, noise_density=0.0)
    s = stage(4, 1, 3, amp)
    vs = np.array([-0.04, -0.01, 0.005, 0.02, 0.0375])
    out, _ = chain.settled_output(s, vs)
    assert s.cs * vs == pytest.approx(s.cf * out + s.c_sum * (out / a + k * out ** 3), abs=1e-9 * UNIT)
    ratio = out / vs
    assert ratio[2] > ratio[3] > ratio[4]
    assert ratio[1] > ratio[0]


def test_harmonic_bins_fold():
    assert chain.harmonic_bins(16, 3, 4) == [6, 7, 4]     # 6, 9 -> 7, 12 -> 4


def test_snr_of_a_known_noise():
    n, cycles = 2 ** 14, 33
    rng = np.random.default_rng(3)
    amplitude, sigma = 1.0, 1e-3
    y = amplitude * np.sin(2 * math.pi * cycles * np.arange(n) / n) + rng.normal(0, sigma, n)
    assert chain.snr_db(y, cycles) == pytest.approx(10 * math.log10(amplitude ** 2 / 2 / sigma ** 2), abs=0.3)


def test_settle_exponential_and_slew():
    tau = 100e-9
    assert chain.settle(1.0, 0.0, tau, 1e12, 1e-6) == pytest.approx(1 - math.exp(-10), rel=1e-12)
    assert chain.settle(-1.0, 0.0, tau, 1e12, 1e-6) == pytest.approx(-(1 - math.exp(-10)), rel=1e-12)
    # slewing the whole window: 1 V/us over 0.5 us reaches 0.5 V of a 1 V step
    assert chain.settle(1.0, 0.0, 10e-9, 1e6, 0.5e-6) == pytest.approx(0.5, rel=1e-9)
    # slew, then the exponential: the linear part starts at slew x tau from the end
    v = chain.settle(1.0, 0.0, 10e-9, 2e6, 1e-6)
    t_slew = (1.0 - 2e6 * 10e-9) / 2e6
    assert v == pytest.approx(1.0 - 2e6 * 10e-9 * math.exp(-(1e-6 - t_slew) / 10e-9), rel=1e-9)


def test_time_constant_of_a_settled_fraction():
    assert chain.settled_fraction_time_constant(1 - math.exp(-4), 1e-6) == pytest.approx(250e-9, rel=1e-12)


def test_loop_time_constant():
    s = stage(5, 1, 2, linear_opamp(100.0, gm=50e-6, c_out=100e-15), c_load=500e-15)
    c_eff = 500e-15 + 100e-15 + UNIT * 7 / 8
    assert chain.loop_time_constant(s)[0] == pytest.approx(c_eff / (2 * 50e-6 * 0.125), rel=1e-12)
    s.gm_settle = 25e-6
    assert chain.loop_time_constant(s)[0] == pytest.approx(c_eff / (2 * 25e-6 * 0.125), rel=1e-12)
    assert chain.loop_time_constant(s, small_signal=True)[0] == pytest.approx(c_eff / (2 * 50e-6 * 0.125), rel=1e-12)


def test_ktc_noise():
    s = stage(5, 1, 2, linear_opamp(100.0))
    k_t = chain.BOLTZMANN * 300.0
    assert chain.sampling_noise(s, 300.0) == pytest.approx(2 * k_t * 8 * UNIT / (5 * UNIT) ** 2, rel=1e-12)


def test_switch_lag_is_level_dependent():
    switch = chain.Switch(level=np.array([0.0, 1.0]), r_on=np.array([1e3, 11e3]))
    assert switch.resistance(0.5) == pytest.approx(6e3)
    ramp = lambda t: 1e3 * np.asarray(t)      # 1 mV/us
    v = chain.sampled_input(ramp, np.array([1e-6]), 0.5, switch, 1e-12, 1e-6)
    # sides at 0.5 +- 0.5 mV: lags of ~6 ns each, so the sample is ~6 ns late on a 1 mV/us ramp
    assert v[0] == pytest.approx(1e-3 - 1e3 * 6e-9, rel=1e-3)


def exponential_reads(s, tau_tail, fraction_end, a=100.0):
    """Stage-block reads of a stage whose settled outputs follow a linear op-amp of gain a, ending the window at
    fraction_end of each and approaching it with the time constant tau_tail over the last 300 ns."""
    levels = np.array([level for level in decks.stage_levels(s.cs / s.cf) if level != 0.0])
    final = levels * (s.cs / s.cf) / (1 + 1 / (a * s.beta))
    reads = []
    for level, v in zip(levels, final):
        error_end = (1 - fraction_end) * v
        reads.append((level, v - error_end * math.exp(300e-9 / tau_tail), v - error_end * math.exp(150e-9 / tau_tail),
                      v - error_end))
    return reads, final


def test_settled_value_of_an_exponential_tail():
    v = [1.0 - 0.1 * math.exp(-t / 100e-9) for t in (0.0, 150e-9, 300e-9)]
    assert fit.settled_value(*v) == pytest.approx(1.0, rel=1e-12)
    v = [-2.0 + 0.3 * math.exp(-t / 40e-9) for t in (0.0, 150e-9, 300e-9)]
    assert fit.settled_value(*v) == pytest.approx(-2.0, rel=1e-12)


@pytest.mark.parametrize("v", [(1.0, 0.9, 0.95), (1.0, 1.1, 1.3), (1.0, 1.0, 1.0)])
def test_a_tail_that_is_not_a_decaying_exponential_is_refused(v):
    with pytest.raises(FitInputError):
        fit.settled_value(*v)


def test_insitu_fit_recovers_gain_and_time_constant():
    amp_dc = linear_opamp(125.0, span=0.5, gm=50e-6, c_out=100e-15)
    s = stage(5, 1, 2, amp_dc, c_load=500e-15)
    tau = 250e-9
    fraction = 1 - math.exp(-TIMING.t_amplify / tau)
    reads, final = exponential_reads(s, 150e-9, fraction, a=100.0)
    amp, gm, fitted_tau, fractions, gains, residual = fit.insitu_opamp(s, reads, amp_dc, TIMING)
    assert gains == pytest.approx(np.full(len(final), 100.0), rel=1e-9)
    assert amp.gain_at(np.array([0.0, 0.1]))[0] == pytest.approx(100.0, rel=1e-6)
    assert fitted_tau == pytest.approx(tau, rel=1e-9)
    assert gm == pytest.approx(chain.effective_load(s) / (2 * s.beta * tau), rel=1e-9)
    # the stage of the model then ends each level where the block did
    s.opamp, s.gm_settle = amp, gm
    levels = [level for level in decks.stage_levels(5.0) if level != 0.0]
    ends = chain.stage_output(s, np.array([levels[2], levels[7]]), TIMING)
    assert ends == pytest.approx(fraction * final[[2, 7]], rel=1e-6)


def test_insitu_fit_refuses_an_end_beyond_the_settled_value():
    amp_dc = linear_opamp(125.0, span=0.5)
    s = stage(5, 1, 2, amp_dc)
    reads, _ = exponential_reads(s, 150e-9, 0.99)
    reads = [(level, b, c, 1.5 * o) for level, b, c, o in reads]
    with pytest.raises(FitInputError):
        fit.insitu_opamp(s, reads, amp_dc, TIMING)


def test_stage_block_reads_need_every_level():
    levels = decks.stage_levels(4.0)
    lines = [f"{kind}{k} = {0.001 * k}" for k in range(len(levels)) for kind in ("vo", "vb", "vc")]
    reads = fit.stage_block("\n".join(lines), levels)
    assert len(reads) == len(levels) - 1
    assert reads[0][0] == pytest.approx(0.01)
    assert reads[0][3] == pytest.approx(0.001)
    with pytest.raises(FitInputError):
        fit.stage_block("\n".join(lines[:-1]), levels)


@pytest.mark.parametrize("stage_name", ["stage2", "stage3"])
def test_stage_block_reads_end_its_amplify_phases(stage_name):
    # ck rises at odd us and falls at even us; stage 2 amplifies while ck is high, stage 3 while it is low
    edge = {"stage2": 0, "stage3": 1}[stage_name]
    for t in decks.stage_reads(stage_name):
        us = round((t + 3e-9) * 1e6)
        assert abs((t + 3e-9) * 1e6 - us) < 1e-6 and us % 2 == edge


@pytest.mark.parametrize("p1, p2", [(985e-9, 990e-9), (990e-9, 985e-9)])
def test_amplify_window_is_the_shorter_phase_in_both_orders(p1, p2):
    lines = [f"p1_on = {p1}", f"p2_on = {p2}", "p1e_lead = 6e-9"]
    lines += [f"ron{k} = {1000 + 10 * k}" for k in range(len(decks.SWITCH_LEVELS))]
    _, timing, _ = fit.switch_and_timing("\n".join(lines))
    assert timing.t_amplify == pytest.approx(985e-9)
    assert timing.t_sample == pytest.approx(p1 - 6e-9)


def test_opamp_gain_at_levels_and_the_lowest():
    vid = np.linspace(-0.01, 0.01, 2001)
    amp = chain.OpAmp(vid=vid, vout=100 * vid - 1e5 * vid ** 3, gm=1, c_out=1e-15, i_max=1, noise_density=0)
    # A(v) = 100 - 3e5 vid^2: lower at either end than at zero, the same on both sides
    a = amp.gain_at(np.array([-0.5, 0.0, 0.5]))
    assert a[1] == pytest.approx(100.0, rel=1e-4)
    assert a[0] == pytest.approx(a[2], rel=1e-3)
    assert a[0] < a[1]


# ---- the netlist reader ----

STAGE_NETLIST = """
.subckt arr xp xn sp sn fp fn vss
XC1 xp sp sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
XC2 xp sp sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
XC3 xp sp sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
XC4 xp sp sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
XC5 xp sp sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
XCT xp sp sky130_fd_pr__cap_mim_m3_1 W=8.25
+ L=8.25 MF=1 m=1
XCF xp fp sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
XD1 vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
XN1 xn sn sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=5 m=1
XNT xn sn sky130_fd_pr__cap_mim_m3_1 W=8.25 L=8.25 MF=1 m=1
XNF xn fn sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
.ends
.subckt st inp inn outp outn vss
xa g1 g2 b1 b2 f1 f2 vss arr
cw1 g1 vss 8f
cw2 g2 vss 8f
cc g1 b1 3f
cx g1 g2 1f
cff g1 f1 2f
cb b1 vss 11f
co outp vss 15f
.ends
"""

# the same stage flattened, as an extractor names it: other node names, lower-case units in metres
FLAT_NETLIST = """
.subckt st inp inn outp outn vss
X0 a_1# a_2# sky130_fd_pr__cap_mim_m3_1 l=10u w=10u
X1 a_1# a_2# sky130_fd_pr__cap_mim_m3_1 l=10u w=10u
X2 a_1# a_2# sky130_fd_pr__cap_mim_m3_1 l=10u w=10u
X3 a_1# a_2# sky130_fd_pr__cap_mim_m3_1 l=10u w=10u
X4 a_1# a_2# sky130_fd_pr__cap_mim_m3_1 l=10u w=10u
X5 a_1# a_2# sky130_fd_pr__cap_mim_m3_1 l=8.25u w=8.25u
X6 a_1# a_3# sky130_fd_pr__cap_mim_m3_1 l=10u w=10u
X7 b_1# b_2# sky130_fd_pr__cap_mim_m3_1 l=10u w=10u
X8 b_1# b_2# sky130_fd_pr__cap_mim_m3_1 l=10u w=10u
X9 b_1# b_2# sky130_fd_pr__cap_mim_m3_1 l=10u w=10u
X10 b_1# b_2# sky130_fd_pr__cap_mim_m3_1 l=10u w=10u
X11 b_1# b_2# sky130_fd_pr__cap_mim_m3_1 l=10u w=10u
X12 b_1# b_2# sky130_fd_pr__cap_mim_m3_1 l=8.25u w=8.25u
X13 b_1# b_3# sky130_fd_pr__cap_mim_m3_1 l=10u w=10u
C0 a_1# vss 8f
C1 a_1# a_2# 3f
C2 a_1# b_1# 1f
C3 a_3# a_1# 2f
C4 b_1# vss 8f
C5 b_1# b_2# 3f
C6 b_3# b_1# 2f
.ends
"""


def check_stage(caps, sizes):
    assert sum(m.mult for m in caps.cs) == 6
    assert sorted(sizes) == [(8.25, 8.25), (10.0, 10.0)]
    assert sum(m.mult for m in caps.cf) == 1
    assert sum(caps.plain_cs) == pytest.approx(3e-15)
    assert sum(caps.plain_cf) == pytest.approx(2e-15)
    # 8 fF to ground and 1 fF across the summing nodes (twice in differential)
    assert sum(caps.plain_cp) == pytest.approx(10e-15)


def test_stage_capacitors_from_a_hierarchical_netlist():
    library = netlist.subckts(STAGE_NETLIST)
    caps = netlist.stage_caps(library, "st")
    check_stage(caps, netlist.sizes([caps]))
    assert sum(caps.plain_out) == pytest.approx(15e-15)


def test_stage_capacitors_from_a_flat_netlist_with_other_names():
    library = netlist.subckts(FLAT_NETLIST)
    caps = netlist.stage_caps(library, "st")
    check_stage(caps, netlist.sizes([caps]))


def test_capacitor_sum_and_multiplier():
    library = netlist.subckts(STAGE_NETLIST)
    caps = netlist.stage_caps(library, "st")
    farads = {(10.0, 10.0): 206e-15, (8.25, 8.25): 141e-15}
    assert fit.mim_sum(caps.cs, farads) == pytest.approx(5 * 206e-15 + 141e-15)


def test_spice_numbers():
    assert netlist.number("8f") == pytest.approx(8e-15)
    assert netlist.number("2meg") == pytest.approx(2e6)
    assert netlist.number("10u") == pytest.approx(1e-5)
    assert netlist.number("1.5") == 1.5
    with pytest.raises(FitInputError):
        netlist.number("abc")


def test_a_stage_without_its_subckt_is_refused():
    with pytest.raises(FitInputError):
        netlist.stage_caps(netlist.subckts(STAGE_NETLIST), "stage9")


def test_a_cf_on_two_plates_is_refused():
    text = STAGE_NETLIST.replace("XD1 vss", "XCG xp gq sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1\nXD1 vss")
    with pytest.raises(FitInputError):
        netlist.stage_caps(netlist.subckts(text), "st")


def test_colamp_top_loses_its_includes():
    top = decks.colamp_top(".include stage1.spice\n.include stage2.spice\n.subckt colamp a b\n.ends colamp\n")
    assert ".include" not in top and ".subckt colamp" in top


# ---- missing or garbled fit inputs ----

def test_a_missing_figure_is_refused():
    with pytest.raises(FitInputError, match="no line for gm"):
        figures("cin = 6e-13\n", ("cin", "gm"), "log")


def test_a_nan_figure_is_refused():
    with pytest.raises(FitInputError):
        figures("cin = nan\ngm = 5e-5\n", ("cin", "gm"), "log")


def test_an_empty_figure_is_refused():
    # ngspice echoes an empty value when the vector is missing
    with pytest.raises(FitInputError):
        figures("cin = \ngm = 5e-5\n", ("cin", "gm"), "log")


def test_a_figure_printed_twice_is_refused():
    with pytest.raises(FitInputError):
        figures("gm = 1\ngm = 2\n", ("gm",), "log")


def test_an_ngspice_error_line_voids_the_run():
    with pytest.raises(FitInputError):
        check_log("Doing analysis\nError: no such vector as v(outp,outn).\n", "log")
    check_log("Warning: Dynamic gmin stepping failed\nNote: True gmin stepping completed\n", "log")


def test_a_missing_table_is_refused(tmp_path):
    with pytest.raises(FitInputError):
        table(str(tmp_path / "none.dat"), ("vout",))


def test_a_truncated_table_is_refused():
    with pytest.raises(FitInputError, match="truncated"):
        table(os.path.join(CASES, "model_opamp_truncated.dat"), ("v-sweep", "vout"))


def test_a_table_with_nan_is_refused(tmp_path):
    path = tmp_path / "nan.dat"
    path.write_text(" v-sweep vout\n 0.0 1.0\n 1.0 nan\n 2.0 3.0\n")
    with pytest.raises(FitInputError):
        table(str(path), ("v-sweep", "vout"))


def test_a_table_without_its_column_is_refused(tmp_path):
    path = tmp_path / "cols.dat"
    path.write_text(" v-sweep vocm\n 0.0 1.0\n 1.0 2.0\n")
    with pytest.raises(FitInputError, match="no column vout"):
        table(str(path), ("v-sweep", "vout"))


def opamp_log(**change):
    values = dict(vx_op=0.59, vo_cm=0.59, vo_dm_az=0.0, cmc_op=0.47, cin=6.6e-13, gm=5.8e-5, cff=4.6e-16,
                  a0_ac=125.0, co=4.7e-13, go=8e-7, noise_white=1.9e-8, noise_white_f=1e6, noise_1k=3.8e-8,
                  noise_1k_f=1e3, imax=7.7e-6)
    values.update(change)
    return "\n".join(f"{name} = {value}" for name, value in values.items())


def write_sweeps(tmp_path, gain=125.0):
    vid = np.linspace(-0.02, 0.02, 201)
    for name, order in (("up", vid), ("down", vid[::-1])):
        rows = "".join(f" {v:.10e} {np.tanh(gain * v / 0.6) * 0.6:.10e}\n" for v in order)
        (tmp_path / f"opamp_{name}.dat").write_text(" v-sweep vout\n" + rows)
    return str(tmp_path / "opamp_up.dat"), str(tmp_path / "opamp_down.dat")


def test_opamp_fit_reads_its_run(tmp_path):
    up, down = write_sweeps(tmp_path)
    amp, values = fit.opamp(opamp_log(), up, down)
    assert values["a0_dc"] == pytest.approx(125.0, rel=1e-3)
    assert values["hysteresis_mv"] == pytest.approx(0.0, abs=1e-6)
    assert amp.noise_density == pytest.approx(1.9e-8 ** 2)


def test_opamp_fit_refuses_a_missing_sweep(tmp_path):
    up, _ = write_sweeps(tmp_path)
    with pytest.raises(FitInputError):
        fit.opamp(opamp_log(), up, str(tmp_path / "missing.dat"))


def test_opamp_fit_refuses_a_dead_opamp(tmp_path):
    up, down = write_sweeps(tmp_path)
    with pytest.raises(FitInputError, match="gm"):
        fit.opamp(opamp_log(gm=0.0), up, down)


def test_opamp_fit_refuses_a_truncated_log(tmp_path):
    up, down = write_sweeps(tmp_path)
    text = opamp_log()
    with pytest.raises(FitInputError):
        fit.opamp(text[: len(text) // 2], up, down)


def test_bench_refuses_a_missing_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(FitInputError, match="SIGNOFF_NETLIST"):
        bench.environment()


def test_staircase_levels_follow_the_bench():
    levels, vicm = bench.staircase_levels(".param vicm=0.4 lv=0.75m\n")
    assert vicm == 0.4
    assert list(levels) == pytest.approx([0, 0.75e-3, 1.5e-3, -0.75e-3, -1.5e-3])
    with pytest.raises(FitInputError):
        bench.staircase_levels(".param vicm=0.4\n")
