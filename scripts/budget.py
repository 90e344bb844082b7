#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# budget.py    Step-response worst-case eye and FIR tap choice
# -----------------------------------------------------------------------------

import argparse
import json
import math
import sys

import numpy as np

# -----------------------------------------------------------------------------
# Link constants
# -----------------------------------------------------------------------------

UI          = 500e-12
GRID_STEP   = 1e-12
SLICES      = 32
PRE_CODES   = range(0, 5)
POST_CODES  = range(0, 10)
SETTLING    = 0.005       # settling band, fraction of the victim's step
SETTLED_UI  = 2           # settled record required at the end of the file
NEGLIGIBLE  = 1e-5        # lighter bits stay 0 in a pattern, fraction of the step
FLAT_TOP    = 1e-5        # heights within this fraction of the step tie
COLUMNS     = ("time", "victim", "aggressor_a", "aggressor_b")
RESPONSES   = COLUMNS[1:]


# -----------------------------------------------------------------------------
# Step file
# -----------------------------------------------------------------------------

def read_steps(path):
    """Read a step file into a dict of numpy arrays keyed by column name."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ValueError(f"{path}: cannot read step file ({error.strerror})")

    numbered = [(number, line) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise ValueError(f"{path}: step file is empty")

    expected = "# " + " ".join(COLUMNS)
    number, header = numbered[0]
    if header.lstrip("#").split() != list(COLUMNS) or not header.startswith("#"):
        raise ValueError(f"{path}:{number}: header must be '{expected}', found '{header.strip()}'")

    rows = []
    for number, line in numbered[1:]:
        fields = line.split()
        if len(fields) != len(COLUMNS):
            raise ValueError(f"{path}:{number}: expected {len(COLUMNS)} columns, found {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in '{line.strip()}'")
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: NaN or infinite value in '{line.strip()}'")
        rows.append(values)

    if len(rows) < 2:
        raise ValueError(f"{path}: step file holds {len(rows)} data rows, at least 2 are needed")

    table = np.array(rows)
    steps = {name: table[:, index] for index, name in enumerate(COLUMNS)}
    check_steps(steps, path)
    return steps


def check_steps(steps, source="steps"):
    """Raise ValueError unless the columns are usable step responses."""
    missing = [name for name in COLUMNS if name not in steps]
    if missing:
        raise ValueError(f"{source}: missing column {', '.join(missing)}")

    arrays = {name: np.asarray(steps[name], dtype=float) for name in COLUMNS}
    lengths = {array.shape for array in arrays.values()}
    if len(lengths) != 1 or arrays["time"].ndim != 1:
        raise ValueError(f"{source}: columns must be 1-D arrays of one length")
    for name, array in arrays.items():
        if not np.all(np.isfinite(array)):
            raise ValueError(f"{source}: NaN or infinite value in {name}")

    time = arrays["time"]
    if time.size < 2:
        raise ValueError(f"{source}: at least 2 time points are needed")
    backward = np.flatnonzero(np.diff(time) <= 0)
    if backward.size:
        row = backward[0] + 1
        raise ValueError(f"{source}: time is not strictly increasing at data row {row + 1} "
                         f"({time[row]:.6g} s after {time[row - 1]:.6g} s)")
    if time[0] > 0:
        raise ValueError(f"{source}: time must start at or before 0, starts at {time[0]:.6g} s")
    if time[-1] <= 0:
        raise ValueError(f"{source}: time ends at {time[-1]:.6g} s, before the launch")


# -----------------------------------------------------------------------------
# Channel on the fine grid
# -----------------------------------------------------------------------------

def prepare_channel(steps, ui=UI, grid_step=GRID_STEP, settling=SETTLING):
    """Resample the step responses onto the grid and find settling and span.

    Each response is taken relative to its value at launch (t = 0) and held at
    its last value beyond the end of the record.
    """
    check_steps(steps)
    samples_per_ui = round(ui / grid_step)
    if samples_per_ui < 2 or abs(samples_per_ui * grid_step - ui) > 1e-6 * ui:
        raise ValueError(f"UI {ui:.6g} s is not a whole number of {grid_step:.6g} s grid steps")

    time = np.asarray(steps["time"], dtype=float)
    count = int(math.floor(time[-1] / grid_step)) + 1
    grid = np.arange(count) * grid_step
    responses = {}
    for name in RESPONSES:
        column = np.asarray(steps[name], dtype=float)
        values = np.interp(grid, time, column)
        responses[name] = values - values[0]

    # Settling
    final = responses["victim"][-1]
    if final <= 0:
        raise ValueError(f"victim step settles at {final:.6g} V, a positive step is needed")
    tolerance = settling * final
    last_unsettled = 0
    for name in RESPONSES:
        outside = np.flatnonzero(np.abs(responses[name] - responses[name][-1]) > tolerance)
        if outside.size:
            last_unsettled = max(last_unsettled, outside[-1])
    settle_time = last_unsettled * grid_step
    if grid[-1] - settle_time < SETTLED_UI * ui:
        raise ValueError(f"step record ends at {grid[-1]:.6g} s but the responses settle within "
                         f"{settling:.1%} only at {settle_time:.6g} s; "
                         f"{SETTLED_UI} UI of settled record are needed")

    # Scan window and span
    mid_level = final / 2
    mid_index = int(np.argmax(responses["victim"] >= mid_level))
    scan_count = mid_index + 2 * samples_per_ui + 1
    before = int(math.ceil(settle_time / ui)) + 2
    after = (scan_count - 1) // samples_per_ui + 1

    return {
        "ui":              ui,
        "grid_step":       grid_step,
        "samples_per_ui":  samples_per_ui,
        "responses":       responses,
        "settled":         {name: responses[name][-1] for name in RESPONSES},
        "settle_time":     settle_time,
        "mid_level":       mid_level,
        "phases":          np.arange(scan_count) * grid_step,
        "offsets":         np.arange(-before, after + 1),
        "before":          before,
        "after":           after,
    }


def _step_at(response, index):
    """Step response at grid indices: zero before launch, held after the record."""
    clipped = np.clip(index, 0, response.size - 1)
    return np.where(index < 0, 0.0, response[clipped])


def _pulse_at(response, index, samples_per_ui):
    return _step_at(response, index) - _step_at(response, index - samples_per_ui)


def tap_coefficients(channel, name, pre, post):
    """Volts added at each scan phase by a 1 on each bit of the span.

    Returns an array of shape (phases, bits) for the column `name`; column j
    belongs to bit offset channel["offsets"][j] from the cursor.
    """
    main = SLICES - pre - post
    per_ui = channel["samples_per_ui"]
    response = channel["responses"][name]
    index = (np.arange(channel["phases"].size)[:, None]
             - channel["offsets"][None, :] * per_ui)
    return (main * _pulse_at(response, index, per_ui)
            - pre * _pulse_at(response, index + per_ui, per_ui)
            - post * _pulse_at(response, index - per_ui, per_ui)) / SLICES


# -----------------------------------------------------------------------------
# Worst-case levels
# -----------------------------------------------------------------------------

# The far-end voltage is linear in every bit, so each bound takes every bit at
# the sign of its weight ("Optimization of FIR Filter to Improve Eye Diagram
# for General Transmission Line Systems", section II).

def worst_levels(channel, pre, post):
    """Worst-case high and low levels at every scan phase for one tap code."""
    check_code(pre, post)
    cursor = channel["before"]

    # The pre and post slices drive inverted neighbour bits, so an all-zero
    # pattern still leaves (pre + post)/32 of every settled step on the line.
    offset = (pre + post) / SLICES * sum(channel["settled"].values())

    coefficients = {name: tap_coefficients(channel, name, pre, post) for name in RESPONSES}

    cursor_gain = coefficients["victim"][:, cursor].copy()
    others = coefficients["victim"].copy()
    others[:, cursor] = 0.0
    pull_down = others.clip(max=0).sum(axis=1)
    pull_up = others.clip(min=0).sum(axis=1)
    for name in ("aggressor_a", "aggressor_b"):
        pull_down += coefficients[name].clip(max=0).sum(axis=1)
        pull_up += coefficients[name].clip(min=0).sum(axis=1)

    return {
        "phases":        channel["phases"],
        "high_lower":    offset + cursor_gain + pull_down,
        "high_upper":    offset + cursor_gain + pull_up,
        "low_upper":     offset + pull_up,
        "low_lower":     offset + pull_down,
        "coefficients":  coefficients,
    }


def eye_width(phases, high_lower, low_upper, threshold, best, ui):
    """Width in UI of the open span around index `best`, edges interpolated."""
    margin = np.minimum(high_lower - threshold, threshold - low_upper)
    if margin[best] <= 0:
        return 0.0

    closed = np.flatnonzero(margin <= 0)
    left = closed[closed < best]
    right = closed[closed > best]
    if left.size == 0 or right.size == 0:
        raise ValueError("eye stays open to the edge of the scan window")
    left, right = left[-1], right[0]

    step = phases[1] - phases[0]
    start = phases[left] + step * margin[left] / (margin[left] - margin[left + 1])
    end = phases[right - 1] + step * margin[right - 1] / (margin[right - 1] - margin[right])
    return (end - start) / ui


def _best_phase(height, tolerance):
    """Index of the largest height, centred on its plateau.

    Strong post taps make the height flat over much of the UI, where rounding
    alone would pick the phase, so the middle of the flat top is taken.
    """
    peak = int(np.argmax(height))
    flat = height >= height[peak] - tolerance
    left = peak
    while left > 0 and flat[left - 1]:
        left -= 1
    right = peak
    while right < height.size - 1 and flat[right + 1]:
        right += 1
    return (left + right) // 2


def check_code(pre, post):
    if pre not in PRE_CODES or post not in POST_CODES:
        raise ValueError(f"tap code pre {pre}, post {post} is outside pre "
                         f"{PRE_CODES[0]}..{PRE_CODES[-1]}, post {POST_CODES[0]}..{POST_CODES[-1]}")


def evaluate_code(channel, pre, post):
    """Eye, ratio and worst patterns of one tap code at its best phase."""
    levels = worst_levels(channel, pre, post)
    height = levels["high_lower"] - levels["low_upper"]
    best = _best_phase(height, FLAT_TOP * channel["settled"]["victim"])
    width = eye_width(levels["phases"], levels["high_lower"], levels["low_upper"],
                      channel["mid_level"], best, channel["ui"])

    high_upper = levels["high_upper"][best]
    ratio = levels["high_lower"][best] / high_upper if high_upper > 0 else None

    # Worst patterns, with bits of negligible weight left at 0
    cursor = channel["before"]
    floor = NEGLIGIBLE * channel["settled"]["victim"]
    at_best = {name: values[best] for name, values in levels["coefficients"].items()}
    high_pattern = {name: (values < -floor).astype(int) for name, values in at_best.items()}
    low_pattern = {name: (values > floor).astype(int) for name, values in at_best.items()}
    high_pattern["victim"][cursor] = 1
    low_pattern["victim"][cursor] = 0

    return {
        "pre":           pre,
        "post":          post,
        "main":          SLICES - pre - post,
        "ratio":         ratio,
        "eye_height_v":  float(height[best]),
        "eye_width_ui":  float(width),
        "best_phase_s":  float(levels["phases"][best]),
        "open":          bool(height[best] > 0 and width > 0 and ratio is not None),
        "levels_v": {
            "high_lower":  float(levels["high_lower"][best]),
            "high_upper":  float(high_upper),
            "low_upper":   float(levels["low_upper"][best]),
            "low_lower":   float(levels["low_lower"][best]),
        },
        "worst_patterns": {
            "high_lower":  _pattern_record(high_pattern, cursor),
            "low_upper":   _pattern_record(low_pattern, cursor),
        },
        "coefficients_v": {name: values.tolist() for name, values in at_best.items()},
    }


def _pattern_record(pattern, cursor):
    record = {name: [int(bit) for bit in bits] for name, bits in pattern.items()}
    record["cursor"] = int(cursor)
    return record


# -----------------------------------------------------------------------------
# Tap choice
# -----------------------------------------------------------------------------

def choose_taps(channel):
    """Best legal code by V_H^LB / V_H^UB among open eyes, ties to the taller eye.

    The ratio is the objective of section II of the same paper. It rewards a
    flat step response rather than the tallest eye.
    """
    table = [evaluate_code(channel, pre, post) for pre in PRE_CODES for post in POST_CODES]
    candidates = [entry for entry in table if entry["open"]]
    if not candidates:
        raise ValueError("no legal tap code opens the eye")

    best = max(candidates, key=lambda entry: (round(entry["ratio"], 9), entry["eye_height_v"]))
    return best, table


def budget(steps, ui=UI, grid_step=GRID_STEP):
    """Whole budget as a JSON-ready dict."""
    channel = prepare_channel(steps, ui, grid_step)
    best, table = choose_taps(channel)

    return {
        "pre":             best["pre"],
        "post":            best["post"],
        "main":            best["main"],
        "ratio":           best["ratio"],
        "eye_height_v":    best["eye_height_v"],
        "eye_width_ui":    best["eye_width_ui"],
        "best_phase_s":    best["best_phase_s"],
        "mid_level_v":     float(channel["mid_level"]),
        "isi_span":        {"before": channel["before"], "after": channel["after"]},
        "settle_time_s":   float(channel["settle_time"]),
        "ui_s":            ui,
        "levels_v":        best["levels_v"],
        "worst_patterns":  best["worst_patterns"],
        "codes": [
            {key: entry[key] for key in ("pre", "post", "main", "ratio", "eye_height_v",
                                         "eye_width_ui", "best_phase_s", "open")}
            for entry in table
        ],
    }


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Worst-case eye and tap choice from step responses.")
    parser.add_argument("stepfile", help="step file: '# time victim aggressor_a aggressor_b' and rows in s and V")
    parser.add_argument("--out", required=True, help="JSON result")
    parser.add_argument("--ui", type=float, default=UI, help="unit interval in s")
    args = parser.parse_args(argv)

    try:
        result = budget(read_steps(args.stepfile), ui=args.ui)
    except ValueError as error:
        print(f"budget.py: error: {error}", file=sys.stderr)
        return 1

    with open(args.out, "w") as handle:
        json.dump(result, handle, indent=2)
        handle.write("\n")
    print(f"budget.py: pre {result['pre']} post {result['post']} main {result['main']}, "
          f"height {result['eye_height_v'] * 1e3:.1f} mV, width {result['eye_width_ui']:.3f} UI")
    return 0


if __name__ == "__main__":
    sys.exit(main())
