"""ngspice runs of the model's block decks, and the figures and tables they write."""
import math
import os
import re
import subprocess

import numpy as np

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
# lines of an ngspice log that void the run
FATAL = re.compile(r"\berror\b|timestep too small|simulation\(s\) aborted|no such vector|"
                   r"is not available|singular matrix|can't find", re.I)


class FitInputError(Exception):
    """A block simulation that failed, or a fit input that is missing or garbled."""


def start(deck, workdir, name):
    """Start `ngspice -b deck` in workdir (one thread: the deck sets num_threads); the log is NAME.log."""
    log = open(os.path.join(workdir, name + ".log"), "w")
    process = subprocess.Popen(["ngspice", "-b", deck], cwd=workdir, stdout=log, stderr=subprocess.STDOUT)
    process.log_handle = log
    process.log_path = log.name
    process.run_name = name
    return process


def finish(process, timeout_s):
    """Wait for a run; its log's text. A time-out, a non-zero exit or a fatal log line raises."""
    try:
        status = process.wait(timeout=timeout_s)
    except subprocess.TimeoutExpired:
        process.kill()
        process.wait()
        raise FitInputError(f"{process.run_name}: ngspice did not end within {timeout_s} s") from None
    finally:
        process.log_handle.close()
    text = read_text(process.log_path)
    check_log(text, process.log_path)
    if status != 0:
        raise FitInputError(f"{process.log_path}: ngspice exited with status {status}")
    return text


def read_text(path):
    """A file's text; a missing or unreadable file raises."""
    try:
        with open(path) as handle:
            return handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise FitInputError(f"{path}: can't read ({error})") from None


def check_log(text, where):
    """Raise on the first line of an ngspice log that voids the run."""
    for number, line in enumerate(text.splitlines(), start=1):
        if FATAL.search(line):
            raise FitInputError(f"{where}, line {number}: {line.strip()[:120]}")


def figures(text, names, where):
    """{name: value} of the `name = number` lines of a log for each of `names`; each must be there, once,
    and finite."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            name, word = match.groups()
            if name in found:
                raise FitInputError(f"{where}: {name} printed twice")
            try:
                value = float(word)
            except ValueError:
                raise FitInputError(f"{where}: {name} = {word!r} is not a number") from None
            if not math.isfinite(value):
                raise FitInputError(f"{where}: {name} = {word} is not finite")
            found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise FitInputError(f"{where}: no line for {', '.join(missing)}")
    return found


def table(path, columns, min_rows=2):
    """{column: array} from an ngspice wrdata file written with wr_singlescale and wr_vecnames;
    every named column must be there and every value finite."""
    text = read_text(path)
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise FitInputError(f"{path}: empty")
    header = [word.lower() for word in lines[0].split()]
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise FitInputError(f"{path}, line {number}: {len(words)} fields where the header names "
                                f"{len(header)} (a truncated or garbled row)")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise FitInputError(f"{path}, line {number}: not a row of numbers") from None
    data = np.array(rows, dtype=float).reshape(-1, len(header))
    if len(data) < min_rows:
        raise FitInputError(f"{path}: {len(data)} rows, fewer than the {min_rows} needed")
    if not np.all(np.isfinite(data)):
        raise FitInputError(f"{path}: a value that isn't finite")
    out = {}
    for name in columns:
        if name.lower() not in header:
            raise FitInputError(f"{path}: no column {name}; the header names {' '.join(header)}")
        out[name] = data[:, header.index(name.lower())]
    return out
