"""Held samples of the modulator load, read from a bench's ngspice wrdata file."""
import os
import sys
import warnings
from collections import namedtuple

import numpy as np

READ_DELAY = 50e-9        # the held sample is read at ck rise + 50 ns (reset starts at + 100 ns)
LATENCY = 1.5             # periods from the input's sampling instant to the read of its sample
SAMPLING = 0.5            # periods: the input stage samples over [t_r - 2 T, t_r - 1.5 T]
COLUMNS = ("v(ck)", "v(heldp)", "v(heldn)", "v(sp)", "v(sn)")


class MeasureError(Exception):
    """A waveform file, or a measurement on it, that can't give a figure."""


def locate(path):
    """The file a post should read: a relative name lives in $SIGNOFF_DIR when that is set."""
    run_dir = os.environ.get("SIGNOFF_DIR")
    if run_dir and not os.path.isabs(path):
        return os.path.join(run_dir, path)
    return path


def _node(name):
    """A column name as a node: lower case, without a v( ) around it."""
    name = name.strip().lower()
    return name[2:-1] if name.startswith("v(") and name.endswith(")") else name


def _first_bad_row(path, width):
    """The error for the first data line that isn't `width` finite numbers."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != width:
            return MeasureError(f"{path}, line {number}: {len(fields)} fields where the header names "
                                f"{width} (a truncated or garbled row)")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            return MeasureError(f"{path}, line {number}: not a row of numbers: {line.strip()[:80]!r}")
        if not all(np.isfinite(values)):
            return MeasureError(f"{path}, line {number}: a value that isn't finite: {line.strip()[:80]!r}")
    return MeasureError(f"{path}: unreadable rows")


def read_wrdata(path, names=COLUMNS, min_rows=2):
    """{'time': t, name: column, ...} for each of `names`, from an ngspice wrdata file."""
    path = locate(path)
    try:
        with open(path) as handle:
            header = handle.readline().split()
    except (OSError, ValueError) as error:     # ValueError: not text
        raise MeasureError(f"{path}: can't read the waveform file ({getattr(error, 'strerror', None) or error})") from None
    if not header:
        raise MeasureError(f"{path}: no header line of names (the deck must `set wr_vecnames`)")
    nodes = [_node(name) for name in header]
    if nodes[0] != "time":
        raise MeasureError(f"{path}: the first column is {header[0]!r}, not time "
                           f"(the deck must `set wr_singlescale` and `set wr_vecnames`)")
    index = {}
    for name in ("time", *names):
        if _node(name) not in nodes:
            raise MeasureError(f"{path}: no column {name}; the header names {' '.join(header)}")
        index[name] = nodes.index(_node(name))

    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")    # an empty body: counted below
            data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError:
        raise _first_bad_row(path, len(header)) from None
    if data.size and data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise _first_bad_row(path, len(header))
    if len(data) < min_rows:
        raise MeasureError(f"{path}: {len(data)} rows of data, fewer than the {min_rows} needed")

    time = data[:, 0]
    back = np.flatnonzero(np.diff(time) < 0)
    if back.size:
        row = back[0]
        raise MeasureError(f"{path}: time goes back after data row {row + 1} "
                           f"({time[row]:.9g} s, then {time[row + 1]:.9g} s)")
    return {name: data[:, column] for name, column in index.items()}


def rising_edges(time, ck):
    """Instants where ck rises through vdd/2, vdd being the maximum of ck."""
    vdd = np.max(ck)
    if not vdd > 0:
        raise MeasureError("v(ck) never rises above 0 V: no clock")
    mid = vdd / 2
    i = np.flatnonzero((ck[:-1] < mid) & (ck[1:] >= mid))
    fraction = (mid - ck[i]) / (ck[i + 1] - ck[i])
    return time[i] + fraction * (time[i + 1] - time[i])


def clock_period(edges):
    """T: the mean spacing of ck's rising edges."""
    if len(edges) < 2:
        raise MeasureError(f"{len(edges)} rising edge(s) of ck: two at least are needed for its period")
    return (edges[-1] - edges[0]) / (len(edges) - 1)


def value_at(time, x, instants):
    """x at each of `instants`, interpolated linearly; an instant outside the data is an error."""
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError(f"an instant outside the data ({time[0]:.9g} s to {time[-1]:.9g} s)")
    return np.interp(instants, time, x)


def span(time, x, start, stop):
    """max - min of x over [start, stop], the interpolated end values included."""
    inside = x[np.searchsorted(time, start, "right"):np.searchsorted(time, stop, "left")]
    ends = value_at(time, x, [start, stop])
    return max(ends.max(), inside.max(initial=-np.inf)) - min(ends.min(), inside.min(initial=np.inf))


class Reads(namedtuple("Reads", "rise read_time output input_time input period")):
    """One entry a ck rise: its instant, the read instant and held output there, the input's
    sampling instant and the input there; and T."""

    def after(self, count):
        """The reads without the first `count` (start-up)."""
        if count < 0:
            raise MeasureError(f"a negative count of reads to skip ({count})")
        if count >= len(self.rise):
            raise MeasureError(f"{len(self.rise)} reads, none left after skipping {count} for start-up")
        return self._replace(**{field: getattr(self, field)[count:] for field in self._fields if field != "period"})


def read_held(waves, delay=READ_DELAY, latency=LATENCY):
    """The held samples: out = heldp - heldn at each ck rise + delay, and vin = sp - sn at the
    rise - latency * T. Rises whose read or input instant is outside the data are skipped."""
    time = waves["time"]
    rise = rising_edges(time, waves["v(ck)"])
    period = clock_period(rise)
    read_time = rise + delay
    input_time = rise - latency * period
    inside = (read_time <= time[-1]) & (input_time >= time[0])
    if not inside.any():
        raise MeasureError(f"none of ck's {len(rise)} rising edges has its read (rise + {delay * 1e9:g} ns) "
                           f"and its input (rise - {latency:g} T) inside the data")
    rise, read_time, input_time = rise[inside], read_time[inside], input_time[inside]
    output = value_at(time, waves["v(heldp)"] - waves["v(heldn)"], read_time)
    vin = value_at(time, waves["v(sp)"] - waves["v(sn)"], input_time)
    return Reads(rise, read_time, output, input_time, vin, period)


def figure(name, value):
    """Print a figure as signoff reads it: `name = number`."""
    print(f"{name} = {value:.7g}" if isinstance(value, float) else f"{name} = {value}")


def run(main, argv=None):
    """Run a post's main(argv); a MeasureError ends it with `error: ...` on stderr and status 1."""
    try:
        main(argv)
    except MeasureError as error:
        sys.exit(f"error: {error}")
