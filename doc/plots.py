"""The datasheet's plots from a function, a staircase, a settling and a model run (make plots)."""
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import function, held, staircase  # noqa: E402
from model import chain  # noqa: E402

DOC_DIR = os.path.dirname(os.path.abspath(__file__))


def plot_function(folder):
    reads = held.read_held(held.read_wrdata(os.path.join(folder, "function.dat"))).after(4)
    gain = function.gain_at(1000.0, reads.input_time, reads.input, reads.output)
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=80)
    ax.plot(reads.input_time * 1e3, reads.input * 1e3 * 100, color="0.6", label="input x 100 (ideal source, sp - sn)")
    ax.plot(reads.input_time * 1e3, reads.output * 1e3, ".", ms=2.5, label="held output, read at ck rise + 50 ns")
    ax.set_xlabel("sampling instant (ms)")
    ax.set_ylabel("mV")
    ax.set_title(f"function bench, typ, extracted stage 1: 1 kHz 3 mVppd in, gain {gain:.2f} V/V", fontsize=10)
    ax.legend(fontsize=8, loc="lower left")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(DOC_DIR, "function_typ.png"))


def plot_staircase(folder):
    waves = held.read_wrdata(os.path.join(folder, "staircase.dat"))
    reads = held.read_held(waves).after(4)
    keep = staircase.steady(waves, reads, 1e-6)
    vin, out = reads.input[keep], reads.output[keep]
    slope, offset = np.polyfit(vin, out, 1)
    levels = np.unique(np.round(vin, 7))
    means = np.array([[vin[np.isclose(vin, v, atol=1e-7)].mean(), out[np.isclose(vin, v, atol=1e-7)].mean()] for v in levels])
    fig, (ax, ax2) = plt.subplots(1, 2, figsize=(6.4, 3.0), dpi=80)
    ax.plot(vin * 1e3, out * 1e3, ".", ms=3)
    ax.plot(means[:, 0] * 1e3, (slope * means[:, 0] + offset) * 1e3, "-", lw=0.8)
    ax.set_xlabel("input (mV)")
    ax.set_ylabel("held output (mV)")
    ax.set_title(f"gain {slope:.2f} V/V", fontsize=9)
    ax.grid(alpha=0.3)
    residual = (means[:, 1] - (slope * means[:, 0] + offset)) / 0.3 * 100
    ax2.plot(means[:, 0] * 1e3, residual, "o-", ms=3)
    ax2.set_xlabel("input (mV)")
    ax2.set_ylabel("level residual (% of 300 mV)")
    ax2.set_title("static nonlinearity", fontsize=9)
    ax2.grid(alpha=0.3)
    fig.suptitle("staircase bench, typ, vicm 0.4 V, extracted stage 1", fontsize=10)
    fig.tight_layout()
    fig.savefig(os.path.join(DOC_DIR, "staircase_typ.png"))


def settling_figures(log_text):
    """The settling bench's phase-end values (s1_prev, s1_end, s1_long, ...) from its ngspice log."""
    found = {}
    for name, value in re.findall(r"^(s[123]_(?:prev|end|long))\s*=\s*([-+0-9.eE]+)", log_text, re.M):
        found[name] = float(value)
    missing = [f"s{k}_{p}" for k in (1, 2, 3) for p in ("prev", "end", "long") if f"s{k}_{p}" not in found]
    if missing:
        raise ValueError(f"the settling log lacks {', '.join(missing)}")
    return found


def plot_settling(folder, corner="typ"):
    waves = held.read_wrdata(os.path.join(folder, "settling.dat"), names=("d1", "d2", "d3"))
    with open(os.path.join(folder, "run.log")) as log:
        fig_values = settling_figures(log.read())
    fig, axes = plt.subplots(1, 3, figsize=(6.4, 2.8), dpi=80, sharey=True)
    # each stage amplifies the step in [21 + k, 22 + k] us
    for k, ax in zip((1, 2, 3), axes):
        t, d = waves["time"], waves[f"d{k}"]
        t0, t1 = (21 + k) * 1e-6, (22 + k) * 1e-6
        inside = (t >= t0 - 0.05e-6) & (t <= t1)
        prev, final = fig_values[f"s{k}_prev"], fig_values[f"s{k}_long"]
        error = (d[inside] - final) / (final - prev) * 100
        ax.plot((t[inside] - t0) * 1e9, error, lw=0.8)
        ax.axhspan(-0.2, 0.2, color="0.85")
        ax.set_ylim(-2, 2)
        ax.set_xlabel("ns into its amplify phase")
        ax.set_title(f"stage {k}: {100 * abs(fig_values[f's{k}_end'] - final) / abs(final - prev):.2f} % at the end", fontsize=9)
        ax.grid(alpha=0.3)
    axes[0].set_ylabel("error (% of its step)")
    fig.suptitle(f"settling bench, {corner}: each stage against its tenfold-stretched phase (band: 0.2 %), extracted stage 1", fontsize=9)
    fig.tight_layout()
    fig.savefig(os.path.join(DOC_DIR, f"settling_{corner}.png"))


def plot_spectrum(folder, corner="typ", cycles=33, fs=500e3):
    data = np.loadtxt(os.path.join(folder, "model_record.dat"), skiprows=1)
    if data.ndim != 2 or data.shape[1] != 3 or len(data) < 2 ** 14:
        raise ValueError(f"{folder}/model_record.dat: expected 2^14 rows of time, record, noisy")
    fig, ax = plt.subplots(figsize=(6.4, 3.2), dpi=80)
    for column, label, colour in ((2, "noise on", "0.7"), (1, "noise off", "C0")):
        record = data[:, column] - data[:, column].mean()
        power = chain.spectrum_power(record)
        freq = np.arange(len(power)) * fs / len(record)
        ax.plot(freq[1:] / 1e3, 10 * np.log10(power[1:] / power[cycles] + 1e-30), lw=0.6, color=colour,
                label=f"{label}: THD {chain.thd_db(record, cycles):.1f} dBc" if column == 1 else label)
    ax.set_xscale("log")
    ax.set_ylim(-160, 5)
    ax.set_xlabel("frequency (kHz)")
    ax.set_ylabel("dBc")
    ax.set_title(f"model bench, {corner}: 300 mVppd out at {cycles / 2 ** 14 * fs:.0f} Hz, 2^14 samples", fontsize=10)
    ax.legend(fontsize=8, loc="upper right")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(DOC_DIR, f"model_spectrum_{corner}.png"))


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit("usage: python3 doc/plots.py FUNCTION_DIR STAIRCASE_DIR SETTLING_DIR MODEL_DIR")
    plot_function(sys.argv[1])
    plot_staircase(sys.argv[2])
    plot_settling(sys.argv[3])
    plot_spectrum(sys.argv[4])
