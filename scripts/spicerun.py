# -----------------------------------------------------------------------------
# spicerun.py    ngspice batch runs and wrdata tables
# -----------------------------------------------------------------------------
"""Run an ngspice deck in its own folder and read the tables it writes."""

import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np


class SpiceError(RuntimeError):
    """A simulation that failed, or wrote nothing usable."""


# Lines of an ngspice log that void a run
# A singular matrix during the operating point is only a warning when gmin
# stepping then succeeds, so it is left to the markers of a real failure.
FATAL_MARKERS = ("timestep too small", "error:", "simulation interrupted",
                 "no such vector", "aborted")


def child_cpu_seconds():
    """CPU time used so far by finished child processes."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def total_cpu_seconds():
    """CPU time of this process and of its finished children."""
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime + child_cpu_seconds()


def control(table, vectors, lets=(), save=None):
    """Control block that runs the transient and writes VECTORS to TABLE.

    LETS are (name, expression) pairs defined after the run, such as a
    supply current with its sign turned. SAVE, when given, lists the only
    vectors that ngspice keeps in memory during the run.
    """
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    if save:
        lines.append(f"save {save}")
    lines.append("run")
    lines += [f"let {name} = {expression}" for name, expression in lets]
    lines += [f"wrdata {table} {vectors}", ".endc"]
    return "\n".join(lines)


def run(deck_text, folder, name, timeout_s=3600, outputs=()):
    """Write NAME.sp in FOLDER, run it in batch, return the log's text.

    Raises SpiceError when ngspice exits non-zero, when the log holds an
    error, or when one of the expected output files is missing or empty.
    A Gear run that stops on a time step too small is run once more with
    the trapezoidal rule, and the retry is reported on stderr.
    """
    try:
        return run_once(deck_text, folder, name, timeout_s, outputs)
    except SpiceError as error:
        if "method=gear" not in deck_text or "timestep too small" not in str(error).lower():
            raise
        print(f"spicerun: {name}: {error}; running again with the trapezoidal rule",
              file=sys.stderr, flush=True)
        return run_once(deck_text.replace("method=gear", "method=trap"), folder, name,
                        timeout_s, outputs)


def run_once(deck_text, folder, name, timeout_s, outputs):
    """One batch run of run()."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)

    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "-o", log.name, deck.name],
                                cwd=folder, env=env, timeout=timeout_s,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True)
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"{name}: ngspice ran past {timeout_s} s") from error

    text = log.read_text(errors="replace") if log.exists() else ""
    text += result.stdout or ""
    lowered = text.lower()
    for marker in FATAL_MARKERS:
        if marker in lowered:
            line = next(l for l in text.splitlines() if marker in l.lower())
            raise SpiceError(f"{name}: {line.strip()} (see {log})")
    if result.returncode != 0:
        raise SpiceError(f"{name}: ngspice exited with {result.returncode} (see {log})")
    for output in outputs:
        path = folder / output
        if not path.exists() or path.stat().st_size == 0:
            raise SpiceError(f"{name}: {output} was not written (see {log})")
    return text


def read_table(path, names):
    """Read a wrdata table written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays keyed by NAMES, with 'time' (or the
    scale's own name) first. A header that does not name exactly the
    expected vectors, or a row that is not all numbers, raises SpiceError.
    """
    path = Path(path)
    if not path.exists():
        raise SpiceError(f"{path} is missing")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if len(header) != len(names) + 1:
        raise SpiceError(f"{path}: header {header} does not name {names}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            row = [float(field) for field in line.split()]
        except ValueError as error:
            raise SpiceError(f"{path}:{number}: not a number row") from error
        if len(row) != len(header):
            raise SpiceError(f"{path}:{number}: {len(row)} fields, {len(header)} expected")
        rows.append(row)
    if len(rows) < 2:
        raise SpiceError(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SpiceError(f"{path}: a value is not finite")
    table = {"time": data[:, 0]}
    for column, name in enumerate(names, start=1):
        table[name] = data[:, column]
    return table


def crossings(time, value, level, rising=True, after=0.0):
    """Times at which VALUE crosses LEVEL in one direction, interpolated."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    times = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return times[times > after]
