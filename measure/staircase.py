"""Post of the staircase bench: the whole IP's gain and INL from a five-level input staircase."""
import argparse
import os
import sys

import numpy as np

if __package__ in (None, ""):  # run as a script: python3 measure/staircase.py
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import held  # noqa: E402

MIN_LEVELS = 3


def steady(waves, reads, tol):
    """True for each read whose input moved by no more than tol over its sampling phase."""
    time, vin = waves["time"], waves["v(sp)"] - waves["v(sn)"]
    start = reads.input_time - held.SAMPLING * reads.period
    return np.array([t0 >= time[0] and held.span(time, vin, t0, t1) <= tol
                     for t0, t1 in zip(start, reads.input_time)], dtype=bool)


def levels(vin, tol):
    """A level number for each input value: sorted, a new level where the input steps by more than tol."""
    if len(vin) == 0:
        return np.zeros(0, dtype=int)
    order = np.argsort(vin)
    number = np.empty(len(vin), dtype=int)
    number[order] = np.concatenate([[0], np.cumsum(np.diff(vin[order]) > tol)])
    return number


def line_fit(x, y):
    """(offset, slope) of the least-squares line y = offset + slope * x."""
    slope, offset = np.polyfit(x, y, 1)
    return offset, slope


def inl(vin, out, level, offset, slope):
    """Largest |mean output - line at the mean input| over the levels, in volts."""
    worst = 0.0
    for k in np.unique(level):
        mine = level == k
        worst = max(worst, abs(out[mine].mean() - (offset + slope * vin[mine].mean())))
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("file", nargs="?", default="staircase.dat", help="wrdata file (default staircase.dat)")
    parser.add_argument("--fs", type=float, default=0.3, help="output full scale in V, differential (default 0.3)")
    parser.add_argument("--tol", type=float, default=1e-6, help="input steadiness and level tolerance in V (default 1e-6)")
    parser.add_argument("--skip", type=int, default=4, help="first reads left out for start-up (default 4)")
    args = parser.parse_args(argv)

    waves = held.read_wrdata(args.file)
    reads = held.read_held(waves).after(args.skip)
    keep = steady(waves, reads, args.tol)
    vin, out = reads.input[keep], reads.output[keep]
    level = levels(vin, args.tol)
    n_levels = len(np.unique(level))
    if n_levels < MIN_LEVELS:
        raise held.MeasureError(f"{n_levels} input level(s) among {len(vin)} steady reads: "
                                f"{MIN_LEVELS} at least are needed for a line and its nonlinearity")
    offset, slope = line_fit(vin, out)
    held.figure("gain_vv", slope)
    held.figure("inl_pct", 100 * inl(vin, out, level, offset, slope) / args.fs)
    held.figure("n_levels", n_levels)
    held.figure("n_samples", len(vin))


if __name__ == "__main__":
    held.run(main)
