"""The datasheet's plots from a function and a staircase run (make plots)."""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import function, held, staircase  # noqa: E402

DOC_DIR = os.path.dirname(os.path.abspath(__file__))


def plot_function(folder):
    reads = held.read_held(held.read_wrdata(os.path.join(folder, "function.dat"))).after(4)
    gain = function.gain_at(1000.0, reads.input_time, reads.input, reads.output)
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=80)
    ax.plot(reads.input_time * 1e3, reads.input * 1e3 * 100, color="0.6", label="input x 100 (ideal source, sp - sn)")
    ax.plot(reads.input_time * 1e3, reads.output * 1e3, ".", ms=2.5, label="held output, read at ck rise + 50 ns")
    ax.set_xlabel("sampling instant (ms)")
    ax.set_ylabel("mV")
    ax.set_title(f"function bench, typ, schematic: 1 kHz 3 mVppd in, gain {gain:.2f} V/V", fontsize=10)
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
    fig.suptitle("staircase bench, typ, vicm 0.4 V, schematic", fontsize=10)
    fig.tight_layout()
    fig.savefig(os.path.join(DOC_DIR, "staircase_typ.png"))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 doc/plots.py FUNCTION_DIR STAIRCASE_DIR")
    plot_function(sys.argv[1])
    plot_staircase(sys.argv[2])
