#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# channel_check.py    Channel pulse response against inverse FFT of S21
# -----------------------------------------------------------------------------

import os
import sys

import numpy as np

# Both responses come from one linear netlist, so they differ only by the
# transient's integration error and the end of the S21 sweep. That stays near
# 0.4% of the peak, while a wrong gain or a 100 ps shift gives tens of percent.
TOLERANCE_PCT = 1.0

AC_FILE   = "channel_ac.data"
TRAN_FILE = "channel_tran.data"

AC_HEADER   = ["frequency", "s21", "s21"]
TRAN_HEADER = ["time", "v(sp)", "v(pf2)"]

TIME_STEP    = 1e-12
RECORD_SCALE = 4


class CheckError(Exception):
    pass


# -----------------------------------------------------------------------------
# Reading wrdata files
# -----------------------------------------------------------------------------

def read_table(path, header):
    if not os.path.isfile(path):
        raise CheckError(f"{path}: missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise CheckError(f"{path}: empty")
    names = lines[0]
    if names[:len(header)] != header:
        raise CheckError(f"{path}: header {names[:len(header)]}, expected {header}")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise CheckError(f"{path}:{number}: {len(fields)} columns, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields[:len(header)]])
        except ValueError:
            raise CheckError(f"{path}:{number}: not a number") from None
    table = np.array(rows)
    if len(table) < 16:
        raise CheckError(f"{path}: only {len(table)} rows")
    if not np.all(np.isfinite(table)):
        raise CheckError(f"{path}: value not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise CheckError(f"{path}: first column not increasing")
    return table


def read_s21(path):
    table = read_table(path, AC_HEADER)
    frequency = table[:, 0]
    if frequency[0] <= 0:
        raise CheckError(f"{path}: frequency must start above zero")
    return frequency, table[:, 1] + 1j * table[:, 2]


def read_pulse(path):
    table = read_table(path, TRAN_HEADER)
    if table[0, 0] != 0:
        raise CheckError(f"{path}: record must start at zero")
    return table[:, 0], table[:, 1], table[:, 2]


# -----------------------------------------------------------------------------
# Pulse from S21
# -----------------------------------------------------------------------------

def predicted_pulse(frequency, s21, time, source):
    """Far-end voltage of the matched line for a source behind 50 ohm."""
    samples = int(np.ceil(time[-1] / TIME_STEP)) + 1
    length = 1 << int(np.ceil(np.log2(RECORD_SCALE * samples)))
    grid = np.arange(samples) * TIME_STEP

    peak = np.max(np.abs(source))
    if peak == 0:
        raise CheckError("source pulse is zero")
    if abs(source[-1]) > 1e-3 * peak:
        raise CheckError("source pulse does not return to zero inside the record")

    bins = np.fft.rfftfreq(length, TIME_STEP)
    if frequency[0] > bins[1]:
        raise CheckError(f"S21 starts at {frequency[0]:.3g} Hz, above the FFT step {bins[1]:.3g} Hz")

    # Hold the lowest point down to DC, and cut above the sweep's end.
    real = np.interp(bins, frequency, s21.real, right=0.0)
    imag = np.interp(bins, np.concatenate(([0.0], frequency)),
                     np.concatenate(([0.0], s21.imag)), right=0.0)
    transfer = 0.5 * (real + 1j * imag)

    padded = np.zeros(length)
    padded[:samples] = np.interp(grid, time, source)
    response = np.fft.irfft(transfer * np.fft.rfft(padded), length)
    return grid, response[:samples]


def pulse_error_pct(frequency, s21, time, source, far):
    grid, predicted = predicted_pulse(frequency, s21, time, source)
    simulated = np.interp(grid, time, far)
    peak = np.max(np.abs(simulated))
    if peak == 0:
        raise CheckError("far-end pulse is zero")
    return 100.0 * np.max(np.abs(predicted - simulated)) / peak


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def main(argv):
    run_dir = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print("channel_check: no run folder (SIGNOFF_DIR unset)", file=sys.stderr)
        return 2

    try:
        frequency, s21 = read_s21(os.path.join(run_dir, AC_FILE))
        time, source, far = read_pulse(os.path.join(run_dir, TRAN_FILE))
        error = pulse_error_pct(frequency, s21, time, source, far)
    except CheckError as problem:
        print(f"channel_check: {problem}", file=sys.stderr)
        return 1

    print(f"pulse_error_pct = {error:.4f}")
    if error > TOLERANCE_PCT:
        print(f"channel_check: pulse differs from the S21 prediction by {error:.2f}% "
              f"of its peak, over the {TOLERANCE_PCT}% tolerance", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
