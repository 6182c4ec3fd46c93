"""The error-and-noise model of colamp: three switched-capacitor stages in their phases, sample by sample."""
import math
from dataclasses import dataclass, field

import numpy as np

# Every voltage is differential (p minus n) unless it says a side; capacitances and currents are one side's.

BOLTZMANN = 1.380649e-23
BISECTIONS = 80


@dataclass
class OpAmp:
    """The op-amp as the block runs saw it: its transfer vout(vid) (the DC sweep's, or the one fitted where
    it works in stage 2), Gm and output load a side, its largest output current a side, and its white input
    noise density (V^2/Hz, differential)."""
    vid: np.ndarray
    vout: np.ndarray
    gm: float
    c_out: float
    i_max: float
    noise_density: float

    def output(self, vid):
        """vout = f(vid): the transfer, interpolated (held at its ends beyond the table)."""
        return np.interp(vid, self.vid, self.vout)

    def gain_at(self, vout):
        """A(vout) = dvout/dvid of the transfer at each output level."""
        slope = np.gradient(self.vout, self.vid)
        order = np.argsort(self.vout)
        return np.interp(vout, self.vout[order], slope[order])


@dataclass
class Stage:
    """One stage: Cs, Cf, Cp (the summing node's load to ground, op-amp input included), the load on its
    output while it amplifies, and its op-amp."""
    name: str
    cs: float
    cf: float
    cp: float
    c_load: float
    opamp: OpAmp
    nominal: float = field(default=0.0)
    gm_settle: float = field(default=0.0)     # the loop's effective Gm over the window (fitted); 0: the AC Gm

    @property
    def c_sum(self):
        """Everything on the summing node: Cs + Cf + Cp."""
        return self.cs + self.cf + self.cp

    @property
    def beta(self):
        """Feedback factor beta = Cf / (Cs + Cf + Cp)."""
        return self.cf / self.c_sum


@dataclass
class Timing:
    """The phases: the amplify window and the sampling window (bottom plate: until p1e falls)."""
    t_amplify: float
    t_sample: float


@dataclass
class Switch:
    """The sampling switch's on-resistance against its input level (a side)."""
    level: np.ndarray
    r_on: np.ndarray

    def resistance(self, v):
        """R_on(v), interpolated over the levels of the bootsw run."""
        return np.interp(v, self.level, self.r_on)


def ideal_gain(cs, cf):
    """The nominal gain Cs/Cf of an ideal op-amp."""
    return cs / cf


def finite_gain(cs, cf, a, beta):
    """Closed-loop gain with a linear op-amp of gain A: G = (Cs/Cf) / (1 + 1/(A beta))."""
    return (cs / cf) / (1.0 + 1.0 / (a * beta))


def auto_zero_input(opamp):
    """The op-amp's input while auto-zeroed (gp tied to outp, gn to outn): f(vid) = -vid, found by bisection."""
    lo, hi = opamp.vid[0], opamp.vid[-1]
    for _ in range(BISECTIONS):
        mid = 0.5 * (lo + hi)
        if opamp.output(mid) + mid > 0:
            hi = mid
        else:
            lo = mid
    return 0.5 * (lo + hi)


def settled_output(stage, v_sampled):
    """The final value of the amplify phase, from charge on the summing node: what Cs took while sampling
    reaches Cf and the op-amp's input, Cs vs = Cf (vo - vo_az) + (Cs + Cf + Cp)(vid - vid_az) with
    vo = f(vid); solved for vid by bisection (f may be non-monotonic: a crossing is found all the same)."""
    v_sampled = np.asarray(v_sampled, dtype=float)
    opamp = stage.opamp
    vid_az = auto_zero_input(opamp)
    vo_az = opamp.output(vid_az)

    def excess(vid):
        return stage.cf * (opamp.output(vid) - vo_az) + stage.c_sum * (vid - vid_az) - stage.cs * v_sampled

    lo = np.full(v_sampled.shape, opamp.vid[0])
    hi = np.full(v_sampled.shape, opamp.vid[-1])
    for _ in range(BISECTIONS):
        mid = 0.5 * (lo + hi)
        above = excess(mid) > 0
        hi = np.where(above, mid, hi)
        lo = np.where(above, lo, mid)
    return opamp.output(0.5 * (lo + hi)), vo_az


def effective_load(stage):
    """C_L,eff = C_load + C_out + Cf (Cs + Cp) / (Cs + Cf + Cp), a side."""
    return stage.c_load + stage.opamp.c_out + stage.cf * (stage.cs + stage.cp) / stage.c_sum


def loop_time_constant(stage, small_signal=False):
    """tau = C_L,eff / (2 Gm beta); Gm is a side's output current per volt of differential input, hence
    the 2. Settling uses the Gm fitted over the amplify window; small_signal uses the AC Gm."""
    c_eff = effective_load(stage)
    gm = stage.opamp.gm if small_signal or not stage.gm_settle else stage.gm_settle
    return c_eff / (2.0 * gm * stage.beta), c_eff


def slew_rate(stage):
    """Differential slew rate: 2 I_max / C_L,eff."""
    return 2.0 * stage.opamp.i_max / effective_load(stage)


def settled_fraction_time_constant(fraction, window):
    """The single-pole time constant that leaves 1 - fraction of a step at the end of the window:
    tau = T / ln(1 / (1 - fraction))."""
    return window / math.log(1.0 / (1.0 - fraction))


def settle(v_final, v_start, tau, slew, window):
    """The output at the end of the amplify window: slewing while the linear response would outrun the
    slew rate (|error| > slew tau), then exponential: error(T) = e exp(-(T - t_slew)/tau)."""
    step = v_final - v_start
    size = np.abs(step)
    t_slew = np.clip((size - slew * tau) / slew, 0.0, None)
    remaining = np.where(t_slew > 0, slew * tau, size)
    error = remaining * np.exp(-np.clip(window - t_slew, 0.0, None) / tau)
    error = np.where(t_slew >= window, size - slew * window, error)
    return v_final - np.sign(step) * error


def sampled_input(vin_of_t, t_sample_end, vicm, switch, c_track, t_window):
    """Stage 1's bottom-plate sampling of vicm +- vin/2, a side at a time: each side tracks through its
    switch, lagging by tau(v) = R_on(v) C_track, and settles from the shorted level vicm over the window:
    v_side = v(t - tau) - (v(t - tau) - vicm) exp(-T_s / tau)."""
    out = []
    for sign in (+1, -1):
        level = vicm + sign * vin_of_t(t_sample_end) / 2
        tau = switch.resistance(level) * c_track
        tracked = vicm + sign * vin_of_t(t_sample_end - tau) / 2
        out.append(tracked - (tracked - vicm) * np.exp(-t_window / tau))
    return out[0] - out[1]


def sampling_noise(stage, temp_k):
    """kT/C of one sampling, referred to the stage's input: 2 kT (Cs + Cf + Cp) / Cs^2 (both sides)."""
    return 2.0 * BOLTZMANN * temp_k * stage.c_sum / stage.cs ** 2


def amplify_noise(stage):
    """The op-amp's white noise over the amplify phase at the output, as the next stage samples it:
    S_in (1/beta)^2 / (4 tau), single-pole noise bandwidth 1/(4 tau)."""
    tau, _ = loop_time_constant(stage, small_signal=True)
    return stage.opamp.noise_density / stage.beta ** 2 / (4.0 * tau)


def stage_output(stage, v_sampled, timing, rng=None, temp_k=300.0):
    """One stage over one sample: its sampled input (plus its kT/C), the settled output of the amplify
    phase, the settling over the window, plus the amplify phase's noise."""
    v_sampled = np.asarray(v_sampled, dtype=float)
    if rng is not None:
        v_sampled = v_sampled + rng.normal(0.0, math.sqrt(sampling_noise(stage, temp_k)), v_sampled.shape)
    v_final, v_start = settled_output(stage, v_sampled)
    tau, _ = loop_time_constant(stage)
    v_out = settle(v_final, v_start, tau, slew_rate(stage), timing.t_amplify)
    if rng is not None:
        v_out = v_out + rng.normal(0.0, math.sqrt(amplify_noise(stage)), v_out.shape)
    return v_out


def chain(stages, vin_of_t, t_samples, vicm, switch, timing, rng=None, temp_k=300.0):
    """The three stages in their phases: stage 1 samples the input at each instant, each later stage
    samples the one before at the end of its amplify phase."""
    c_track = stages[0].cs
    v = sampled_input(vin_of_t, np.asarray(t_samples, dtype=float), vicm, switch, c_track, timing.t_sample)
    for stage in stages:
        v = stage_output(stage, v, timing, rng, temp_k)
    return v


def line_gain(vin, vout):
    """Slope of the least-squares line through (vin, vout)."""
    slope, _ = np.polyfit(vin, vout, 1)
    return slope


def harmonic_bins(n, cycles, count):
    """The FFT bins (0..n/2) of harmonics 2..count of a tone at bin `cycles`, folded by aliasing."""
    bins = []
    for h in range(2, count + 1):
        k = (h * cycles) % n
        bins.append(min(k, n - k))
    return bins


def spectrum_power(record):
    """One-sided power of each FFT bin of a coherent record (no window)."""
    n = len(record)
    spectrum = np.abs(np.fft.rfft(record)) ** 2 / n ** 2
    spectrum[1:(n + 1) // 2] *= 2
    return spectrum


def thd_db(record, cycles, harmonics=9):
    """THD = 10 log10(sum of the harmonics' powers / the fundamental's power), coherent record."""
    power = spectrum_power(record)
    bins = [k for k in harmonic_bins(len(record), cycles, harmonics) if k not in (0, cycles)]
    return 10.0 * math.log10(sum(power[k] for k in bins) / power[cycles])


def snr_db(record, cycles, harmonics=9):
    """SNR = 10 log10(fundamental power / power of every other bin but DC and the harmonics)."""
    power = spectrum_power(record)
    skip = {0, cycles, *harmonic_bins(len(record), cycles, harmonics)}
    noise = sum(p for k, p in enumerate(power) if k not in skip)
    return 10.0 * math.log10(power[cycles] / noise)
