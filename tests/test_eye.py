# -----------------------------------------------------------------------------
# test_eye.py    Folded eye and bit-0 start against known waveforms
# -----------------------------------------------------------------------------

import json
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import eye    # noqa: E402
from bits import prbs7, format_bits  # noqa: E402

UI     = 500e-12
SWING  = 0.34
RISE   = 100e-12
LAUNCH = 1.2345e-9
BITS   = prbs7(127)


def trapezoid(bits, launch=LAUNCH, rise=RISE, swing=SWING, end=None):
    """Corner points of an NRZ wave whose edges start at each bit boundary."""
    times, values = [0.0], [0.0]
    level = 0.0
    for index, bit in enumerate(bits):
        edge = launch + index * UI
        times += [edge, edge + rise]
        values += [level, swing * bit]
        level = swing * bit
    end = end if end is not None else launch + (len(bits) + 1) * UI
    times.append(end)
    values.append(level)
    return np.array(times), np.array(values)


def with_isi(bits, size):
    """Trapezoid plus `size` times the same wave one UI late."""
    time, first = trapezoid(bits)
    late_time, late = trapezoid(bits, launch=LAUNCH + UI, swing=size)
    grid = np.union1d(time, late_time)
    return grid, np.interp(grid, time, first) + np.interp(grid, late_time, late)


# -----------------------------------------------------------------------------
# Known eyes
# -----------------------------------------------------------------------------

def test_trapezoid_width_at_quarter_threshold():
    """Rising edges cross a quarter swing at RISE/4, falling ones at 3*RISE/4."""
    time, voltage = trapezoid(BITS)
    result = eye.fold(time, voltage, BITS, LAUNCH, UI, SWING / 4)

    assert result["eye_width_ui"] == pytest.approx((UI - 0.75 * RISE) / UI, abs=3e-3)
    assert result["eye_height_v"] == pytest.approx(SWING, abs=1e-9)
    assert RISE <= result["best_phase_s"] < UI
    assert result["bits_used"] == 127


def test_width_wraps_over_the_ui_edge():
    """Each bit returns to the threshold from 200 to 300 ps into its UI."""
    times, values = [], []
    for index, bit in enumerate(BITS):
        begin, level = LAUNCH + index * UI, SWING * bit
        times += [begin, begin + 180e-12, begin + 200e-12, begin + 300e-12, begin + 320e-12,
                  begin + UI - 1e-15]
        values += [level, level, SWING / 2, SWING / 2, level, level]
    result = eye.fold(np.array(times), np.array(values), BITS, LAUNCH, UI, SWING / 2)

    assert result["eye_width_ui"] == pytest.approx(0.8, abs=3e-3)
    assert result["eye_height_v"] == pytest.approx(SWING, abs=1e-9)
    assert not 200e-12 <= result["best_phase_s"] <= 300e-12


@pytest.mark.parametrize("size", [0.03, -0.03, 0.07])
def test_isi_lowers_height_by_its_size(size):
    time, voltage = with_isi(BITS, size)
    clean = eye.fold(*trapezoid(BITS), BITS, LAUNCH, UI, SWING / 2)
    result = eye.fold(time, voltage, BITS, LAUNCH, UI, SWING / 2, skip=np.arange(127) < 1)

    assert clean["eye_height_v"] == pytest.approx(SWING, abs=1e-9)
    assert result["eye_height_v"] == pytest.approx(SWING - abs(size), abs=1e-9)


def test_warm_up_bits_are_left_out():
    corner_time, corner_voltage = trapezoid(BITS)
    time = np.arange(0, corner_time[-1], 2e-12)
    voltage = np.interp(time, corner_time, corner_voltage)
    voltage[(time > LAUNCH + 2 * UI) & (time < LAUNCH + 3 * UI)] += 0.1

    spoiled = eye.fold(time, voltage, BITS, LAUNCH, UI, SWING / 2)
    skipped = eye.fold(time, voltage, BITS, LAUNCH, UI, SWING / 2, skip=np.arange(127) < 4)
    assert BITS[2] == 0
    assert spoiled["eye_height_v"] == pytest.approx(SWING - 0.1, abs=1e-9)
    assert skipped["eye_height_v"] == pytest.approx(SWING, abs=1e-9)
    assert skipped["bits_used"] == 123


@pytest.mark.parametrize("wrong", ["inverted", "early", "late"])
def test_wrong_bits_close_the_eye(wrong):
    time, voltage = trapezoid(BITS)
    bits = {"inverted": 1 - BITS, "early": np.roll(BITS, -1), "late": np.roll(BITS, 1)}[wrong]
    result = eye.fold(time, voltage, bits, LAUNCH + RISE / 2, UI, SWING / 2)

    assert result["eye_height_v"] <= 1e-9
    assert result["eye_width_ui"] == 0.0
    if wrong == "inverted":
        assert result["eye_height_v"] == pytest.approx(-SWING, abs=1e-9)


# -----------------------------------------------------------------------------
# Start of bit 0
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("launch", [LAUNCH, 0.3e-9, 3.71e-9])
def test_start_is_found(launch):
    """Mid-level crossings lie half a rise time after each edge starts."""
    time, voltage = trapezoid(BITS, launch=launch)
    start = eye.find_start(time, voltage, BITS, UI, SWING / 2)
    assert start == pytest.approx(launch + RISE / 2, abs=0.5e-12)

    result = eye.fold(time, voltage, BITS, start, UI, SWING / 2)
    assert result["eye_width_ui"] == pytest.approx(1.0, abs=3e-3)


def test_start_of_a_later_bit_is_found():
    time, voltage = trapezoid(BITS)
    start = eye.find_start(time, voltage, BITS[10:], UI, SWING / 2)
    assert start == pytest.approx(LAUNCH + 10 * UI + RISE / 2, abs=0.5e-12)


def test_start_fails_on_inverted_bits():
    time, voltage = trapezoid(BITS)
    with pytest.raises(ValueError, match="no start time"):
        eye.find_start(time, voltage, 1 - BITS, UI, SWING / 2)


def test_start_fails_without_edges():
    time = np.linspace(0, 50e-9, 1000)
    with pytest.raises(ValueError, match="crosses the threshold"):
        eye.find_start(time, np.full_like(time, 0.3), BITS, UI, SWING / 2)


# -----------------------------------------------------------------------------
# Bad inputs
# -----------------------------------------------------------------------------

def test_bad_inputs_fail():
    time, voltage = trapezoid(BITS)
    with pytest.raises(ValueError, match="points but voltage"):
        eye.fold(time, voltage[:-1], BITS, LAUNCH, UI, SWING / 2)
    with pytest.raises(ValueError, match="no bits"):
        eye.fold(time, voltage, [], LAUNCH, UI, SWING / 2)
    with pytest.raises(ValueError, match="only 0 and 1"):
        eye.fold(time, voltage, BITS * 2, LAUNCH, UI, SWING / 2)
    with pytest.raises(ValueError, match="skip flags"):
        eye.fold(time, voltage, BITS, LAUNCH, UI, SWING / 2, skip=np.zeros(5, bool))
    with pytest.raises(ValueError, match="strictly increasing"):
        eye.fold(time[::-1], voltage, BITS, LAUNCH, UI, SWING / 2)
    with pytest.raises(ValueError, match="NaN"):
        eye.fold(time, np.where(time > 2e-9, np.nan, voltage), BITS, LAUNCH, UI, SWING / 2)
    with pytest.raises(ValueError, match="threshold"):
        eye.fold(time, voltage, BITS, LAUNCH, UI, None)
    with pytest.raises(ValueError, match="both values"):
        eye.fold(time, voltage, BITS, LAUNCH + 500 * UI, UI, SWING / 2)


def test_command_line(tmp_path):
    time, voltage = trapezoid(BITS)
    wave = tmp_path / "inp.txt"
    np.savetxt(wave, np.column_stack((time, voltage)), header="time v(inp)", comments="")
    bit_file = tmp_path / "sent.txt"
    bit_file.write_text(format_bits(BITS))
    out = tmp_path / "eye.json"

    command = [sys.executable, str(ROOT / "scripts" / "eye.py"), str(wave), str(bit_file),
               "--threshold", str(SWING / 2), "--warmup", "2", "--out", str(out)]
    run = subprocess.run(command, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    result = json.loads(out.read_text())
    assert result["start_s"] == pytest.approx(LAUNCH + RISE / 2, abs=0.5e-12)
    assert result["eye_height_v"] == pytest.approx(SWING, abs=1e-6)
    assert result["bits_used"] == 125

    wave.write_text(wave.read_text() + "1.0 oops\n")
    run = subprocess.run(command, capture_output=True, text=True)
    assert run.returncode != 0
    assert "not numeric" in run.stderr
