"""Post of the function bench: the whole IP's gain at 1 kHz from sine fits of its held samples."""
import argparse
import os
import sys

import numpy as np

if __package__ in (None, ""):  # run as a script: python3 measure/function.py
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import held  # noqa: E402

MIN_SAMPLES = 8
# Over less than half a period the offset and the sine can't be told apart.
MIN_SPAN_PERIODS = 0.5


def fit_sine(time, x, freq):
    """(offset, amplitude, phase) of the least-squares fit x = a + b sin(w t) + c cos(w t),
    written as a + amplitude * sin(w t + phase)."""
    w = 2 * np.pi * freq
    basis = np.column_stack([np.ones_like(time), np.sin(w * time), np.cos(w * time)])
    (a, b, c), _, rank, _ = np.linalg.lstsq(basis, x, rcond=None)
    if rank < 3:
        raise held.MeasureError(f"the sine fit at {freq:g} Hz is singular on these {len(time)} samples")
    return a, np.hypot(b, c), np.arctan2(c, b)


def gain_at(freq, sample_time, vin, out):
    """Output amplitude over input amplitude at freq, signed by cos(output phase - input phase)."""
    if len(sample_time) < MIN_SAMPLES:
        raise held.MeasureError(f"{len(sample_time)} samples, fewer than the {MIN_SAMPLES} a sine fit needs")
    if (sample_time[-1] - sample_time[0]) * freq < MIN_SPAN_PERIODS:
        raise held.MeasureError(f"the samples span {(sample_time[-1] - sample_time[0]) * 1e3:.4g} ms, "
                                f"less than half a period of {freq:g} Hz")
    _, amp_in, phase_in = fit_sine(sample_time, vin, freq)
    _, amp_out, phase_out = fit_sine(sample_time, out, freq)
    if not amp_in > 0:
        raise held.MeasureError(f"the input has no component at {freq:g} Hz")
    return np.sign(np.cos(phase_out - phase_in)) * amp_out / amp_in


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("file", nargs="?", default="function.dat", help="wrdata file (default function.dat)")
    parser.add_argument("--freq", type=float, default=1000.0, help="input frequency in Hz (default 1000)")
    parser.add_argument("--skip", type=int, default=4, help="first reads left out for start-up (default 4)")
    args = parser.parse_args(argv)

    reads = held.read_held(held.read_wrdata(args.file)).after(args.skip)
    held.figure("gain_vv", gain_at(args.freq, reads.input_time, reads.input, reads.output))
    held.figure("n_samples", len(reads.output))


if __name__ == "__main__":
    held.run(main)
