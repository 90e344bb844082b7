#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# eye.py    Eye height and width of a simulated waveform
# -----------------------------------------------------------------------------

import argparse
import json
import math
import sys

import numpy as np

from bits import as_bits, read_bits

UI          = 500e-12
PHASE_STEP  = 1e-12
MIN_MATCH   = 0.75      # bit agreement needed to accept a start time
MIN_ALIGNED = 16        # bits compared to accept a start time


# -----------------------------------------------------------------------------
# Input checks
# -----------------------------------------------------------------------------

def check_waveform(time, voltage):
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or voltage.ndim != 1:
        raise ValueError("time and voltage must be 1-D arrays")
    if time.size != voltage.size:
        raise ValueError(f"time has {time.size} points but voltage has {voltage.size}")
    if time.size < 2:
        raise ValueError("waveform needs at least 2 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise ValueError("waveform holds NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        raise ValueError("waveform time is not strictly increasing")
    return time, voltage


def _check_ui(ui, step):
    per_ui = round(ui / step)
    if ui <= 0 or per_ui < 2 or abs(per_ui * step - ui) > 1e-6 * ui:
        raise ValueError(f"UI {ui:.6g} s is not a whole number of {step:.6g} s phase steps")
    return per_ui


# -----------------------------------------------------------------------------
# Folded eye
# -----------------------------------------------------------------------------

def fold(time, voltage, bits, start, ui=UI, threshold=None, skip=None, step=PHASE_STEP):
    """Fold a waveform bit by bit and measure its eye against `threshold`.

    Bit k owns the UI from start + k*ui. Bits flagged in `skip` and bits whose
    UI is not wholly inside the waveform are left out. The height may be
    negative, which means the eye is closed.
    """
    time, voltage = check_waveform(time, voltage)
    bits = as_bits(bits)
    if bits.size == 0:
        raise ValueError("no bits given")
    if threshold is None or not math.isfinite(threshold):
        raise ValueError("a finite threshold is needed")
    if skip is None:
        skip = np.zeros(bits.size, dtype=bool)
    skip = np.asarray(skip, dtype=bool)
    if skip.shape != bits.shape:
        raise ValueError(f"skip flags ({skip.size}) and bits ({bits.size}) differ in length")
    per_ui = _check_ui(ui, step)

    # Bits with a whole UI of waveform
    phases = np.arange(per_ui) * step
    index = np.arange(bits.size)
    begin = start + index * ui
    inside = (begin >= time[0] - 1e-3 * step) & (begin + phases[-1] <= time[-1] + 1e-3 * step)
    used = inside & ~skip
    ones = index[used & (bits == 1)]
    zeros = index[used & (bits == 0)]
    if ones.size == 0 or zeros.size == 0:
        raise ValueError(f"eye needs both values among the bits used "
                         f"({ones.size} ones, {zeros.size} zeros)")

    # Envelopes
    def samples(which):
        return np.interp(begin[which, None] + phases[None, :], time, voltage)

    high = samples(ones).min(axis=0)
    low = samples(zeros).max(axis=0)
    opening = high - low
    best = int(np.argmax(opening))

    return {
        "eye_height_v":  float(opening[best]),
        "eye_width_ui":  float(_wrapped_width(high, low, threshold, best)),
        "best_phase_s":  float(phases[best]),
        "bits_used":     int(ones.size + zeros.size),
        "phases":        phases,
        "high":          high,
        "low":           low,
    }


def _wrapped_width(high, low, threshold, best):
    """Open span around `best` in UI, wrapping over the UI edge."""
    margin = np.minimum(high - threshold, threshold - low)
    count = margin.size
    if margin[best] <= 0:
        return 0.0
    if np.all(margin > 0):
        return 1.0

    # Walk out from the best phase to the first closed phase on each side
    right = best
    while margin[(right + 1) % count] > 0:
        right += 1
    left = best
    while margin[(left - 1) % count] > 0:
        left -= 1

    def crossing(open_value, closed_value):
        return open_value / (open_value - closed_value)

    tail = crossing(margin[right % count], margin[(right + 1) % count])
    head = crossing(margin[left % count], margin[(left - 1) % count])
    return (right - left + tail + head) / count


# -----------------------------------------------------------------------------
# Bit 0 start
# -----------------------------------------------------------------------------

def crossings(time, voltage, threshold):
    """Times at which the waveform crosses `threshold`, linearly interpolated."""
    time, voltage = check_waveform(time, voltage)
    above = voltage >= threshold
    edge = np.flatnonzero(above[1:] != above[:-1])
    fraction = (threshold - voltage[edge]) / (voltage[edge + 1] - voltage[edge])
    return time[edge] + fraction * (time[edge + 1] - time[edge])


def find_start(time, voltage, bits, ui=UI, threshold=None):
    """Time at which bit 0's UI starts at the waveform's node.

    The edge phase is the circular mean of the threshold crossings modulo the
    UI. The whole number of UIs is the one whose mid-UI samples best agree
    with the bits.
    """
    time, voltage = check_waveform(time, voltage)
    bits = as_bits(bits)
    if threshold is None or not math.isfinite(threshold):
        raise ValueError("a finite threshold is needed")
    needed = min(MIN_ALIGNED, bits.size)
    if needed < 2:
        raise ValueError("at least 2 bits are needed to find the start")

    edges = crossings(time, voltage, threshold)
    if edges.size < 2:
        raise ValueError(f"waveform crosses the threshold {edges.size} times, "
                         f"edges cannot be found")
    angle = np.angle(np.exp(2j * np.pi * edges / ui).mean())
    phase = (angle / (2 * np.pi)) % 1.0 * ui

    # Decide every whole UI of the record at its centre
    base = phase + math.floor((time[0] - phase) / ui) * ui
    centres = base + (np.arange(math.ceil((time[-1] - base) / ui)) + 0.5) * ui
    centres = centres[(centres >= time[0]) & (centres <= time[-1])]
    first_slot = round((centres[0] - base) / ui - 0.5) if centres.size else 0
    if centres.size < needed:
        raise ValueError(f"waveform holds {centres.size} whole UIs, {needed} are needed")
    decided = np.where(np.interp(centres, time, voltage) >= threshold, 1, -1)
    sent = np.where(bits == 1, 1, -1)

    # Slide the bits along the decisions; bit 0 in slot j scores index j + size - 1
    score = np.correlate(decided, sent, mode="full")
    slot = np.arange(score.size) - (bits.size - 1)
    compared = np.minimum(centres.size, slot + bits.size) - np.maximum(0, slot)
    score = np.where(compared >= needed, score, -bits.size - 1)

    best = int(np.argmax(score))
    agree = (compared[best] + score[best]) // 2
    if compared[best] < needed or agree < MIN_MATCH * compared[best]:
        raise ValueError(f"no start time matches the bits: best agreement "
                         f"{max(int(agree), 0)} of {int(compared[best])} bits")
    return float(base + (first_slot + slot[best]) * ui)


# -----------------------------------------------------------------------------
# Waveform files
# -----------------------------------------------------------------------------

def read_waveform(path, column=1):
    """Read time (column 0) and voltage (`column`) from a text table.

    The first line may be a header of names, as ngspice's wrdata writes with
    wr_vecnames set. Every other line must be numbers.
    """
    try:
        with open(path) as handle:
            lines = [line for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise ValueError(f"{path}: cannot read waveform ({error.strerror})")
    if lines and not _is_number(lines[0].split()[0]):
        lines = lines[1:]
    if not lines:
        raise ValueError(f"{path}: waveform file holds no data")

    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if len(fields) <= column:
            raise ValueError(f"{path}: data line {number} has no column {column}")
        try:
            rows.append((float(fields[0]), float(fields[column])))
        except ValueError:
            raise ValueError(f"{path}: data line {number} is not numeric: '{line.strip()}'")
    table = np.array(rows)
    try:
        return check_waveform(table[:, 0], table[:, 1])
    except ValueError as error:
        raise ValueError(f"{path}: {error}")


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Eye of a simulated waveform at the slicer input.")
    parser.add_argument("waveform", help="text table: time and voltage columns")
    parser.add_argument("bits", help="bit file of 0 and 1, bit 0 first")
    parser.add_argument("--threshold", type=float, required=True, help="decision level in V")
    parser.add_argument("--ui", type=float, default=UI, help="unit interval in s")
    parser.add_argument("--start", type=float, help="start of bit 0's UI in s (found when omitted)")
    parser.add_argument("--warmup", type=int, default=0, help="leading bits left out of the eye")
    parser.add_argument("--column", type=int, default=1, help="voltage column of the table")
    parser.add_argument("--out", help="JSON result (default: standard output)")
    args = parser.parse_args(argv)

    try:
        time, voltage = read_waveform(args.waveform, args.column)
        bits = read_bits(args.bits)
        if not 0 <= args.warmup < bits.size:
            raise ValueError(f"warm-up of {args.warmup} bits leaves none of {bits.size}")
        start = args.start
        if start is None:
            start = find_start(time, voltage, bits, args.ui, args.threshold)
        skip = np.arange(bits.size) < args.warmup
        eye = fold(time, voltage, bits, start, args.ui, args.threshold, skip)
    except ValueError as error:
        print(f"eye.py: error: {error}", file=sys.stderr)
        return 1

    result = {key: eye[key] for key in ("eye_height_v", "eye_width_ui", "best_phase_s", "bits_used")}
    result.update({"start_s": start, "threshold_v": args.threshold, "ui_s": args.ui})
    text = json.dumps(result, indent=2) + "\n"
    if args.out:
        with open(args.out, "w") as handle:
            handle.write(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
