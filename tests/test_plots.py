# -----------------------------------------------------------------------------
# test_plots.py    Training trace and margin scan of the datasheet plots
# -----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import plot_bathtub    # noqa: E402
import plot_training   # noqa: E402
from training import TrainingError  # noqa: E402

UI = 500e-12
STEP = 1e-12


def log10_tail(x):
    return math.log10(0.5 * math.erfc(x / math.sqrt(2.0)))


# -----------------------------------------------------------------------------
# Synthetic waveforms
# -----------------------------------------------------------------------------

def level_wave(bits, high, low, lead=4):
    """Each bit held flat for its whole UI, with `lead` idle UIs either side."""
    per_ui = round(UI / STEP)
    levels = np.where(np.asarray(bits) == 1, high, low).astype(float)
    voltage = np.concatenate([np.zeros(lead * per_ui), np.repeat(levels, per_ui),
                              np.zeros(lead * per_ui)])
    time_axis = np.arange(voltage.size) * STEP
    return time_axis, voltage, lead * UI


def sine_wave(bit_count, amplitude, lead=4):
    """Alternating bits 1010... as a sine that peaks at the middle of every UI."""
    per_ui = round(UI / STEP)
    time_axis = np.arange((bit_count + 2 * lead) * per_ui) * STEP
    start = lead * UI
    voltage = amplitude * np.sin(np.pi * (time_axis - start) / UI)
    bits = np.arange(bit_count) % 2 == 0
    return time_axis, voltage, start, bits.astype(int)


# -----------------------------------------------------------------------------
# Margin scan
# -----------------------------------------------------------------------------

def test_flat_eye_gives_the_gaussian_tail_of_its_margin():
    bits = [1, 0, 1, 1, 0, 0, 1, 0]
    time_axis, voltage, start = level_wave(bits, 7.03e-3, -7.03e-3)
    used = np.ones(len(bits), dtype=bool)
    scan = plot_bathtub.margin_scan(time_axis, voltage, bits, used, start, [0.0],
                                    noise=1e-3, jitter=2e-12)
    inside = slice(10, 490)
    assert scan["log10"][250] == pytest.approx(-11.986, abs=0.002)
    assert np.allclose(scan["log10"][inside], log10_tail(7.03), atol=1e-9)
    assert np.allclose(scan["margin_v"][inside], 7.03e-3)

    doubled = plot_bathtub.margin_scan(time_axis, voltage, bits, used, start, [0.0],
                                       noise=2e-3, jitter=2e-12)
    assert doubled["log10"][250] == pytest.approx(log10_tail(3.515), abs=1e-9)


def test_tail_does_not_underflow_on_a_wide_eye():
    bits = [1, 0, 1, 0]
    time_axis, voltage, start = level_wave(bits, 0.1, -0.1)
    scan = plot_bathtub.margin_scan(time_axis, voltage, bits, np.ones(4, dtype=bool), start,
                                    [0.0])
    assert np.all(np.isfinite(scan["log10"]))
    # ln Q(100) is close to -x^2/2 - ln(x sqrt(2 pi))
    expected = (-5000.0 - math.log(100.0 * math.sqrt(2.0 * math.pi))) / math.log(10.0)
    assert scan["log10"][250] == pytest.approx(expected, abs=1e-3)


def test_sine_eye_turns_jitter_into_voltage_through_its_slope():
    amplitude, noise, jitter = 0.2, 1e-3, 2e-12
    time_axis, voltage, start, bits = sine_wave(8, amplitude)
    scan = plot_bathtub.margin_scan(time_axis, voltage, bits, np.ones(8, dtype=bool), start,
                                    [0.0], noise=noise, jitter=jitter)
    phase = scan["phases"]
    margin = amplitude * np.sin(np.pi * phase / UI)
    slope = amplitude * np.pi / UI * np.cos(np.pi * phase / UI)
    expected = margin / np.sqrt(noise ** 2 + (slope * jitter) ** 2)
    assert np.allclose(scan["ratio"][5:-5], expected[5:-5], rtol=1e-4)
    # at 50 ps the jitter term is over twice the noise, so a lost factor of 2 would show
    assert scan["ratio"][50] == pytest.approx(expected[50], rel=1e-4)
    assert expected[50] < 0.5 * margin[50] / noise


@pytest.mark.parametrize("order", [1, -1])
def test_worst_bit_and_threshold_in_both_orders(order):
    bits = [1, 0][::order]
    highs = np.array([20e-3, 20e-3])
    time_axis, voltage, start = level_wave(bits, highs, -10e-3)
    thresholds = [2e-3, -3e-3][::order]
    scan = plot_bathtub.margin_scan(time_axis, voltage, bits, np.ones(2, dtype=bool), start,
                                    thresholds, noise=1e-3)
    # the zero at -10 mV against the threshold at -3 mV
    assert scan["margin_v"][250] == pytest.approx(7e-3)
    assert scan["worst_bit"][250] == bits.index(0)


def test_unused_bits_are_left_out():
    bits = [1, 0, 1, 0]
    time_axis, voltage, start = level_wave(bits, 30e-3, -30e-3)
    voltage[int(round((start + 2 * UI) / STEP)):int(round((start + 3 * UI) / STEP))] = 1e-3
    used = np.array([True, True, False, True])
    scan = plot_bathtub.margin_scan(time_axis, voltage, bits, used, start, [0.0])
    assert scan["margin_v"][250] == pytest.approx(30e-3)
    assert scan["bits_used"] == 3
    used[2] = True
    scan = plot_bathtub.margin_scan(time_axis, voltage, bits, used, start, [0.0])
    assert scan["margin_v"][250] == pytest.approx(1e-3)


def test_garbled_waveform_or_flags_fail():
    bits = [1, 0, 1, 0]
    time_axis, voltage, start = level_wave(bits, 30e-3, -30e-3, lead=1)
    used = np.ones(4, dtype=bool)
    broken = voltage.copy()
    broken[1000] = np.nan
    with pytest.raises(ValueError):
        plot_bathtub.margin_scan(time_axis, broken, bits, used, start, [0.0])
    with pytest.raises(ValueError):
        plot_bathtub.margin_scan(time_axis[:-1], voltage, bits, used, start, [0.0])
    with pytest.raises(ValueError):
        plot_bathtub.margin_scan(time_axis, voltage, bits, used[:3], start, [0.0])
    with pytest.raises(ValueError):
        plot_bathtub.margin_scan(time_axis, voltage, bits, used, start + 2 * UI, [0.0])
    with pytest.raises(ValueError):
        plot_bathtub.margin_scan(time_axis, voltage, bits, used, start, [])


# -----------------------------------------------------------------------------
# Trained instant and width
# -----------------------------------------------------------------------------

def test_sampling_phase_of_each_slicer():
    start = 3e-9
    even = start + 2 * np.arange(6) * UI + 247e-12
    odd = start + (1 + 2 * np.arange(6)) * UI + 262e-12
    assert plot_bathtub.sampling_phase(even, 0, start) == pytest.approx(247e-12)
    assert plot_bathtub.sampling_phase(odd, 1, start) == pytest.approx(262e-12)
    late = start + 2 * np.arange(6) * UI + 530e-12
    assert plot_bathtub.sampling_phase(late, 0, start) == pytest.approx(30e-12)
    with pytest.raises(ValueError):
        plot_bathtub.sampling_phase(even + np.arange(6) * 1e-12, 0, start)
    with pytest.raises(ValueError):
        plot_bathtub.sampling_phase([], 0, start)


@pytest.mark.parametrize("centre", [250, 10, 490])
def test_open_width_wraps_and_interpolates(centre):
    phases = np.arange(500) * STEP
    distance = np.abs((np.arange(500) - centre + 250) % 500 - 250)
    log10 = -30.0 + 0.2 * distance
    width = plot_bathtub.open_width(phases, log10, -12.0, centre)
    assert width == pytest.approx(180e-12)
    assert plot_bathtub.open_width(phases, log10, -12.0, (centre + 250) % 500) == 0.0


# -----------------------------------------------------------------------------
# Training trace
# -----------------------------------------------------------------------------

def even_errors(code):
    return 30 if code in (1, 48, 91) else 0


def odd_errors(code):
    return 12 if code in (0, 47, 90) else 0


def attempt_lines(time_ps, kept=25, chosen=(34, 37), windows=(17, 19), last_code=127):
    """One bring-up from step 1 to the start of step 7, and the time after it."""
    lines = []

    def step(state, deskew, even, odd):
        lines.append(f"step {time_ps} {state} {deskew} {even} {odd}")

    step(1, 0, 32, 32)
    time_ps += 400_000
    step(2, 0, 32, 32)
    time_ps += 1_200_000
    step(3, 0, 33, 33)
    for code in range(last_code + 1):
        time_ps += 112_000
        lines.append(f"apply {time_ps} 3 {code} {code} 33 33")
        lines.append(f"result {time_ps + 16_000} 3 {code} {even_errors(code)} "
                     f"{odd_errors(code)} 35 29")
    time_ps += 200_000
    step(4, kept, 33, 33)
    for slot in range(32):
        time_ps += 112_000
        even, odd = windows[0] + slot, windows[1] + slot
        lines.append(f"apply {time_ps} 4 {slot} {kept} {even} {odd}")
        lines.append(f"result {time_ps + 16_000} 4 {slot} 37 37 "
                     f"{64 if even < chosen[0] else 0} {64 if odd < chosen[1] else 0}")
    time_ps += 200_000
    step(5, kept, *chosen)
    time_ps += 700_000
    step(6, kept, *chosen)
    time_ps += 376_000
    step(7, kept, *chosen)
    return lines, time_ps


def trace_text(body=None, ready=True, end=True):
    lines = ["format mamori-slice-trace 1", "case nominal", "bit 7", "start 200000"]
    if body is None:
        body, time_ps = attempt_lines(200_000)
    else:
        time_ps = 30_000_000
    lines += body
    if ready:
        lines.append(f"ready {time_ps + 60_000}")
        lines.append(f"result {time_ps + 500_000} 7 0 0 0 30 34")
    if end:
        lines.append("end")
    return "\n".join(lines) + "\n"


def sweeps_of(tmp_path, text):
    path = tmp_path / "trace.txt"
    path.write_text(text)
    return plot_training.training_sweeps(plot_training.read_trace(path))


def test_trace_gives_sweeps_kept_codes_and_steps(tmp_path):
    sweeps = sweeps_of(tmp_path, trace_text())
    assert sweeps["bit"] == 7
    assert sweeps["deskew_codes"] == list(range(128))
    assert sweeps["errors_even"][1] == 30 and sweeps["errors_odd"][1] == 0
    assert sweeps["errors_odd"][90] == 12 and sweeps["errors_even"][90] == 0
    assert sweeps["vref_even"][0] == 17 and sweeps["vref_odd"][0] == 19
    assert sweeps["ones_even"][16] == 64 and sweeps["ones_even"][17] == 0
    assert sweeps["ones_odd"][17] == 64 and sweeps["ones_odd"][18] == 0
    assert (sweeps["kept_deskew"], sweeps["chosen_even"], sweeps["chosen_odd"]) == (25, 34, 37)
    assert [entry["step"] for entry in sweeps["steps"]] == [1, 2, 3, 4, 5, 6, 7]
    assert sweeps["steps"][0]["start_us"] == 0.0
    assert sweeps["steps"][1]["start_us"] == pytest.approx(0.4)
    assert sweeps["steps"][-1]["stop_us"] == sweeps["ready_us"]
    assert sweeps["restarts"] == 0


def test_trace_after_a_restart_uses_the_last_attempt(tmp_path):
    first, _ = attempt_lines(200_000, kept=60, last_code=40)
    first = first[:3 + 2 * 41] + ["step 7000000 8 40 33 33"]
    second, _ = attempt_lines(8_000_000, kept=25)
    sweeps = sweeps_of(tmp_path, trace_text(first + second))
    assert sweeps["kept_deskew"] == 25
    assert sweeps["restarts"] == 1
    assert [entry["step"] for entry in sweeps["steps"]][:4] == [1, 2, 3, 8]


def test_trace_missing_or_cut_short_fails(tmp_path):
    with pytest.raises(TrainingError, match=":0:"):
        plot_training.read_trace(tmp_path / "absent.txt")
    with pytest.raises(TrainingError, match="end"):
        sweeps_of(tmp_path, trace_text(end=False))
    with pytest.raises(TrainingError, match="ready"):
        sweeps_of(tmp_path, trace_text(ready=False))


@pytest.mark.parametrize("old, new", [
    ("format mamori-slice-trace 1", "format mamori-slice-trace 2"),
    ("result 2152000 3 2 0 0 35 29", "result 2152000 3 2 0 x 35 29"),
    ("result 2152000 3 2 0 0 35 29", "result 2152000 3 2 0 0 35"),
    ("result 2152000 3 2 0 0 35 29", "result 2152000 3 2 0 65 35 29"),
    ("result 2152000 3 2 0 0 35 29", "resolt 2152000 3 2 0 0 35 29"),
    ("result 2152000 3 2 0 0 35 29", ""),
    ("result 2152000 3 2 0 0 35 29", "result 2152000 3 3 0 0 35 29"),
    ("apply 2136000 3 2 2 33 33", ""),
    ("start 200000", ""),
])
def test_garbled_trace_fails(tmp_path, old, new):
    text = trace_text()
    assert old in text
    with pytest.raises(TrainingError):
        sweeps_of(tmp_path, text.replace(old + "\n", new + "\n" if new else ""))
