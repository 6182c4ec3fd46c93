"""Tests of measure/: the held-sample reader and the function and staircase posts.

The waveforms are synthesised here as the bench writes them: ck rises from 0 to 1.2 V over the
first 5 ns of each 2 us period (mid-rail at 2.5 ns) and falls at 1000 ns; the held output steps to
its sample only at ck rise and is reset to mid-rail (zero differential) from rise + 100 ns, so a
read at any other time than rise + 50 ns sees zero. The sample read at rise t_r is
G * vin(t_r - 1.5 T). tests/cases/wrdata_format.dat is the head of a file that ngspice 45 wrote
on this machine with `set wr_singlescale`, `set wr_vecnames`, `wrdata out.dat v(ck) v(heldp)
v(heldn) v(sp) v(sn)`.
"""
import os
import subprocess
import sys

import numpy as np
import pytest

from measure import function, held, staircase

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
T = 2e-6                    # ck period
VDD = 1.2
CM = VDD / 2
RISE = 2.5e-9               # ck crosses vdd/2 2.5 ns into each period
FALL = 1002.5e-9            # and on the way down
G = 100.0
# time points of each period: ck edges, the held window [5, 100) ns, reset, the input's sampling instant
GRID = np.array([0, 2.5, 5, 20, 99, 101, 500, 1000, 1002.5, 1005, 1020, 1500]) * 1e-9
COLUMNS = ["time", "v(ck)", "v(heldp)", "v(heldn)", "v(sp)", "v(sn)"]


def write_wrdata(path, columns):
    """A file in ngspice's wrdata layout: a header of names, then rows of %.8e numbers."""
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as out:
        out.write(" " + "".join(f"{name:<16}" for name in names) + "\n")
        for row in data:
            out.write(" " + " ".join(f"{value:.8e} " for value in row) + "\n")
    return path


def bench(path, vin, sample, periods, breakpoints=(), end=None, swap=False, invert_ck=False):
    """Write a bench's waveforms: vin(t) the differential input, sample(k) the value held from ck rise k."""
    t = (np.arange(periods)[:, None] * T + GRID).ravel()
    t = np.union1d(t, [b for b in breakpoints if b < t[-1]])
    if end is not None:
        t = t[t <= end]
    k = np.floor(t / T + 1e-9).astype(int)
    phase = t - k * T
    ck = np.interp(phase, [0, 5e-9, 1000e-9, 1005e-9, T], [0, VDD, VDD, 0, 0])
    holding = (phase > 4e-9) & (phase < 100e-9)
    out = np.where(holding, np.array([sample(i) for i in range(periods)])[k], 0.0)
    x = vin(t)
    sign = -1 if swap else 1
    return write_wrdata(path, {"time": t, "v(ck)": VDD - ck if invert_ck else ck,
                               "v(heldp)": CM + sign * out / 2, "v(heldn)": CM - sign * out / 2,
                               "v(sp)": CM + x / 2, "v(sn)": CM - x / 2})


def figures(text):
    """{name: value} of the `name = number` lines a post prints."""
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in text.splitlines() if "=" in line)}


def post(script, *args, cwd=ROOT, env=None):
    """Run a post as signoff does, as a script; (exit status, stdout, stderr)."""
    done = subprocess.run([sys.executable, os.path.join(ROOT, "measure", script), *args], cwd=cwd,
                          env={**os.environ, **(env or {})}, capture_output=True, text=True)
    return done.returncode, done.stdout, done.stderr


# --- the reader -----------------------------------------------------------------------------------

def test_reads_ngspice_wrdata_by_name():
    waves = held.read_wrdata(os.path.join(CASES, "wrdata_format.dat"), names=("v(sp)", "ck"))
    assert waves["time"][:3] == pytest.approx([0, 5e-11, 1e-10])
    assert waves["ck"][:3] == pytest.approx([0, 0.012, 0.024])
    assert waves["v(sp)"][2] == pytest.approx(0.600000001, abs=1e-12)


def test_rising_edges_are_the_rising_ones(tmp_path):
    waves = held.read_wrdata(bench(tmp_path / "b.dat", lambda t: 0 * t, lambda k: 0.0, 5))
    edges = held.rising_edges(waves["time"], waves["v(ck)"])
    assert edges == pytest.approx(np.arange(5) * T + RISE, abs=1e-12)
    assert held.clock_period(edges) == pytest.approx(T, rel=1e-9)
    inverted = held.rising_edges(waves["time"], VDD - waves["v(ck)"])
    assert inverted == pytest.approx(np.arange(5) * T + FALL, abs=1e-12)


def ramp(t):
    return 1e-3 + 1e3 * t     # 1 mV/us: each instant has its own input


def ramp_bench(path, periods=8, end=None):
    return bench(path, ramp, lambda k: G * ramp(k * T + RISE - 1.5 * T), periods, end=end)


def test_read_held_known_level_and_latency(tmp_path):
    reads = held.read_held(held.read_wrdata(ramp_bench(tmp_path / "r.dat")))
    rises = np.arange(2, 8) * T + RISE      # rises 0 and 1 have their input before t = 0
    assert reads.read_time == pytest.approx(rises + 50e-9, abs=1e-12)
    assert reads.input_time == pytest.approx(rises - 3e-6, abs=1e-12)
    assert reads.input == pytest.approx(ramp(rises - 3e-6), rel=1e-6)
    assert reads.output == pytest.approx(G * reads.input, rel=5e-4)     # within 0.05 %


@pytest.mark.parametrize("delay", [0.0, 150e-9])
def test_read_at_the_wrong_time_is_wrong(tmp_path, delay):
    """Without its 50 ns delay (or after the reset) the reader must not see the held level."""
    reads = held.read_held(held.read_wrdata(ramp_bench(tmp_path / "r.dat")), delay=delay)
    assert not np.allclose(reads.output, G * reads.input, rtol=0.1)


def test_read_past_the_data_is_skipped(tmp_path):
    whole = held.read_held(held.read_wrdata(ramp_bench(tmp_path / "a.dat")))
    cut = held.read_held(held.read_wrdata(ramp_bench(tmp_path / "b.dat", end=7 * T + 20e-9)))
    assert len(cut.output) == len(whole.output) - 1
    assert cut.output == pytest.approx(whole.output[:-1])


# --- function: gain from sine fits ----------------------------------------------------------------

def sine(t):
    return 0.2e-3 + 1.5e-3 * np.sin(2 * np.pi * 1e3 * t + 0.3)     # 3 mVppd at 1 kHz, an offset


def function_bench(path, **options):
    return bench(path, sine, lambda k: 5e-3 + G * sine(k * T + RISE - 1.5 * T), 560, **options)


def test_fit_sine_known_answer():
    t = np.linspace(0, 1e-3, 200)
    a, amplitude, phase = function.fit_sine(t, 0.1 + 0.3 * np.sin(2 * np.pi * 1e3 * t - 2.0), 1e3)
    assert (a, amplitude, phase) == pytest.approx((0.1, 0.3, -2.0))


def test_function_gain(tmp_path):
    status, out, err = post("function.py", str(function_bench(tmp_path / "function.dat")))
    assert status == 0, err
    assert figures(out)["gain_vv"] == pytest.approx(G, rel=5e-4)
    assert figures(out)["n_samples"] == 558 - 4    # rises 2..559, less 4 for start-up


def test_function_swapped_output_is_negative(tmp_path):
    status, out, _ = post("function.py", str(function_bench(tmp_path / "f.dat", swap=True)))
    assert status == 0 and figures(out)["gain_vv"] == pytest.approx(-G, rel=5e-4)


def test_function_read_at_falling_edge_is_wrong(tmp_path):
    status, out, _ = post("function.py", str(function_bench(tmp_path / "f.dat", invert_ck=True)))
    assert status == 0 and abs(figures(out)["gain_vv"] - G) > 0.5 * G


def test_function_reads_the_run_folder(tmp_path):
    function_bench(tmp_path / "function.dat")
    status, out, err = post("function.py", env={"SIGNOFF_DIR": str(tmp_path)})
    assert status == 0, err
    assert figures(out)["gain_vv"] == pytest.approx(G, rel=5e-4)


# --- staircase: least-squares gain and INL --------------------------------------------------------

X = np.array([-1.5, -0.75, 0, 0.75, 1.5]) * 1e-3            # the levels, in input order


def staircase_bench(path, order, residual=np.zeros(5), step_in_window=None, swap=False):
    """Lead-in of 4 periods at the first level (the default --skip), then 6 input periods a level.

    Level j's input holds over periods [4 + 6 j, 10 + 6 j); it steps (in 10 ns) at 1500 ns of the
    period before, between two sampling phases, unless step_in_window names the level whose step
    comes at 500 ns instead, inside a sampling phase: that read gets a wrong output (0.25 V).
    The output is G * level + residual[level's place in X]."""
    steps, values = [0.0], [order[0]]
    for j in range(1, len(order)):
        at = (3 + 6 * j) * T + (500e-9 if j == step_in_window else 1500e-9)
        steps += [at, at + 10e-9]
        values += [order[j - 1], order[j]]

    def vin(t):
        return np.interp(t, steps, values)

    def sample(k):
        start, stop = (k - 2) * T + RISE, (k - 2) * T + RISE + T / 2     # this read's sampling phase
        if k < 2:
            return 0.0
        if any(start <= s <= stop for s in steps[1:]):
            return 0.25
        x = vin(k * T + RISE - 1.5 * T)
        return G * x + residual[np.argmin(abs(X - x))]

    return bench(path, vin, sample, 4 + 6 * len(order) + 2, breakpoints=steps, swap=swap)


def run_staircase(capsys, path, *args):
    staircase.main([str(path), *args])
    return figures(capsys.readouterr().out)


ORDERS = [X[[2, 3, 4, 1, 0]], X[[0, 4, 2, 1, 3]]]
QUADRATIC = np.array([2, -1, -2, -1, 2]) * 1e-3             # orthogonal to 1 and x over X:
CUBIC = np.array([-1, 2, 0, -2, 1]) * 1e-3                   # the line stays G x exactly


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("alpha, beta", [(1, 0.5), (1, -0.5), (-1, 0.5)])
def test_staircase_gain_and_inl(tmp_path, capsys, order, alpha, beta):
    """Residuals (1.5, 0, -2, -2, 2.5), (2.5, -2, -2, 0, 1.5), (-2.5, 2, 2, 0, -1.5) mV: worst 2.5 mV
    at the top, the bottom, and negative; of 0.3 V that is 0.8333 %."""
    found = run_staircase(capsys, staircase_bench(tmp_path / "s.dat", order, alpha * QUADRATIC + beta * CUBIC))
    assert found["gain_vv"] == pytest.approx(G, rel=5e-4)
    assert found["inl_pct"] == pytest.approx(100 * 2.5e-3 / 0.3, rel=1e-3)
    assert (found["n_levels"], found["n_samples"]) == (5, 30)


def test_staircase_drops_a_read_whose_sampling_saw_a_step(tmp_path, capsys):
    found = run_staircase(capsys, staircase_bench(tmp_path / "s.dat", ORDERS[0], step_in_window=2))
    assert found["n_samples"] == 29
    assert found["gain_vv"] == pytest.approx(G, rel=5e-4)
    assert found["inl_pct"] == pytest.approx(0, abs=1e-3)


def test_staircase_swapped_output_is_negative(tmp_path, capsys):
    found = run_staircase(capsys, staircase_bench(tmp_path / "s.dat", ORDERS[1], swap=True))
    assert found["gain_vv"] == pytest.approx(-G, rel=5e-4)


def test_staircase_needs_three_levels(tmp_path):
    status, out, err = post("staircase.py", str(staircase_bench(tmp_path / "s.dat", X[[1, 3, 1, 3]])))
    assert status != 0 and "level" in err and "gain_vv" not in out


# --- what must fail -------------------------------------------------------------------------------

def garble(path, line, text):
    lines = open(path).read().splitlines()
    lines[line] = text
    open(path, "w").write("\n".join(lines) + "\n")


def drop_column(path):
    rows = [line.split()[:-1] for line in open(path)]
    open(path, "w").write("\n".join(" ".join(row) for row in rows) + "\n")


def header_only(path):
    header = open(path).readline()
    open(path, "w").write(header)


def time_back(path):
    lines = open(path).read().splitlines()
    lines[50], lines[51] = lines[51], lines[50]
    open(path, "w").write("\n".join(lines) + "\n")


@pytest.mark.parametrize("spoil, message", [
    (os.remove, "can't read"),
    (drop_column, "no column v(sn)"),
    (lambda p: garble(p, 40, " 1.0e-6 0.0 abc 0.6 0.6 0.6"), "not a row of numbers"),
    (lambda p: garble(p, 40, " 1.0e-6 0.0 0.6"), "truncated"),
    (lambda p: garble(p, 40, " 1.0e-6 0.0 nan 0.6 0.6 0.6"), "finite"),
    (time_back, "time goes back"),
    (header_only, "rows of data"),
])
@pytest.mark.parametrize("script", ["function.py", "staircase.py"])
def test_bad_file_fails(tmp_path, script, spoil, message):
    path = function_bench(tmp_path / "w.dat") if script == "function.py" \
        else staircase_bench(tmp_path / "w.dat", ORDERS[0])
    spoil(path)
    status, out, err = post(script, str(path))
    assert status != 0 and err.startswith("error:") and message in err and "gain_vv" not in out
