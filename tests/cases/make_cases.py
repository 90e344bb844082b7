#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# make_cases.py    Writes the step files of the budget tests
# -----------------------------------------------------------------------------

import math
import pathlib

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent

# -----------------------------------------------------------------------------
# Channel parameters
# -----------------------------------------------------------------------------

UI           = 500e-12
SWING        = 0.34
TAU_RC       = 200e-12
TAU_FLAT     = UI / math.log(7)    # post 4 of 32 flattens this step after 1 UI
STRONG       = (0.08, 60e-12)      # peak as a fraction of the swing, peak time
WEAK         = (-0.03, 120e-12)
RECORD_END   = 2.6e-9
HEADER       = "# time victim aggressor_a aggressor_b"


def rc_step(time, tau):
    return np.where(time > 0, SWING * (1 - np.exp(-np.clip(time, 0, None) / tau)), 0.0)


def bump(time, coupling):
    """Far-end crosstalk of a neighbour's step, peaking at `peak`."""
    fraction, peak = coupling
    shape = np.clip(time, 0, None) / peak
    return fraction * SWING * shape * np.exp(1 - shape)


def uneven_time(end, seed):
    """Time points from -50 ps with uneven steps of 1 to 8 ps, as a simulator gives."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(1e-12, 8e-12, size=int(end / 1e-12))
    time = -50e-12 + np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= end]
    time[np.argmin(np.abs(time))] = 0.0
    return time


def write(name, columns, lines_after=None):
    rows = [" ".join(f"{value:.9e}" for value in row) for row in np.column_stack(columns)]
    if lines_after:
        rows = lines_after(rows)
    (HERE / name).write_text(HEADER + "\n" + "\n".join(rows) + "\n")


# -----------------------------------------------------------------------------
# Good cases
# -----------------------------------------------------------------------------

def main():
    time = uneven_time(RECORD_END, 1)
    zero = np.zeros_like(time)
    victim = rc_step(time, TAU_RC)
    strong = bump(time, STRONG)
    weak = bump(time, WEAK)

    write("rc_step.txt", (time, victim, zero, zero))
    write("rc_flat.txt", (time, rc_step(time, TAU_FLAT), zero, zero))
    write("rc_strong_weak.txt", (time, victim, strong, weak))
    write("rc_weak_strong.txt", (time, victim, weak, strong))
    write("rc_positive.txt", (time, victim, strong, zero))
    write("rc_negative.txt", (time, victim, -strong, zero))

    # Garbled cases, each with one fault in an otherwise good record
    good = (time, victim, strong, weak)

    def replace(index, text):
        def edit(rows):
            rows[index] = text
            return rows
        return edit

    write("garbled_missing_column.txt", good, replace(40, "1.0e-10 0.1 0.0"))
    write("garbled_extra_column.txt", good, replace(40, "1.0e-10 0.1 0.0 0.0 0.0"))
    write("garbled_text.txt", good, replace(40, "1.0e-10 0.1 abc 0.0"))
    write("garbled_nan.txt", good, replace(40, "1.0e-10 nan 0.0 0.0"))
    write("garbled_time_order.txt", good, lambda rows: rows[:40] + [rows[41], rows[40]] + rows[42:])
    write("garbled_late_start.txt", good, lambda rows: rows[30:])

    short = time <= 1e-9
    write("garbled_short.txt", tuple(column[short] for column in good))

    (HERE / "garbled_header.txt").write_text(
        (HERE / "rc_step.txt").read_text().replace(HEADER, "# time v(pad) v(inp) v(vref)", 1))
    (HERE / "garbled_empty.txt").write_text("")


if __name__ == "__main__":
    main()
