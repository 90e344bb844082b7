# -----------------------------------------------------------------------------
# test_model_bench.py    Tests of the model bench's error-rate estimate
# -----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import model_bench     # noqa: E402

UI = 500e-12


# -----------------------------------------------------------------------------
# Gaussian tail
# -----------------------------------------------------------------------------

def continued_fraction_log_tail(x, depth=200):
    """ln Q(x) from the continued fraction of the Mills ratio, for large x."""
    tail = 0.0
    for k in range(depth, 0, -1):
        tail = k / (x + tail)
    return -0.5 * x * x - 0.5 * math.log(2 * math.pi) - math.log(x + tail)


def test_log_tail_of_known_values():
    assert model_bench.log_tail(7.0) / math.log(10) == pytest.approx(-11.892853637, abs=1e-8)
    assert model_bench.log_tail(0.0) == pytest.approx(math.log(0.5))
    assert model_bench.log_tail(-3.0) == pytest.approx(math.log(0.5 * math.erfc(-3 / math.sqrt(2))))


@pytest.mark.parametrize("x", [8.0, 10.0, 20.0, 30.0])
def test_log_tail_asymptote_meets_erfc(x):
    exact = math.log(0.5 * math.erfc(x / math.sqrt(2)))
    assert model_bench.log_tail(x) == pytest.approx(exact, rel=1e-7)


def test_log_tail_does_not_underflow():
    # Q(40) is about 3.7e-350, below the smallest double
    value = model_bench.log_tail(40.0)
    assert math.isfinite(value)
    assert value == pytest.approx(continued_fraction_log_tail(40.0), rel=1e-9)
    assert value / math.log(10) == pytest.approx(-349.437, abs=1e-3)


# -----------------------------------------------------------------------------
# Error rate of a waveform
# -----------------------------------------------------------------------------

def flat_case(offset, bits):
    time_axis = np.arange(0, 5e-9, 1e-12)
    voltage = np.full(time_axis.size, 0.19 + offset)
    instants = 0.25e-9 + UI * np.arange(len(bits))
    return time_axis, voltage, np.array(bits), instants


def test_error_rate_of_a_flat_margin():
    # 5 mV above a 190 mV threshold with 1 mV of noise and no slope: Q(5)
    time_axis, voltage, bits, instants = flat_case(5e-3, [1] * 8)
    used = np.ones(8, dtype=bool)
    samples = [(instants[0::2], 0.19), (instants[1::2], 0.19)]
    value = model_bench.error_rate_log10(time_axis, voltage, bits, 0.0, samples, used)
    assert value == pytest.approx(-6.542645672, abs=1e-6)


def test_error_rate_counts_the_jitter_through_the_slope():
    # 1 mV/ps through the instant: 2 ps of jitter adds 2 mV, so the margin of
    # 10 mV meets sqrt(5) mV of noise in all
    time_axis = np.arange(0, 5e-9, 1e-12)
    voltage = 0.2 + 1e9 * (time_axis - 2.25e-9)
    bits = np.array([0, 0, 0, 0, 1, 0, 0, 0])
    used = np.zeros(8, dtype=bool)
    used[4] = True
    samples = [(np.array([2.25e-9]), 0.19), (np.array([]), 0.19)]
    value = model_bench.error_rate_log10(time_axis, voltage, bits, 0.0, samples, used)
    assert value == pytest.approx(-5.412052514, abs=1e-6)


def test_error_rate_takes_the_side_of_each_bit():
    # the same level above the threshold is an error for a zero
    time_axis, voltage, bits, instants = flat_case(5e-3, [0] * 8)
    used = np.ones(8, dtype=bool)
    samples = [(instants[0::2], 0.19), (instants[1::2], 0.19)]
    value = model_bench.error_rate_log10(time_axis, voltage, bits, 0.0, samples, used)
    assert value == pytest.approx(math.log10(1 - 2.866515719e-7), abs=1e-6)


def test_error_rate_averages_over_the_bits():
    time_axis, voltage, bits, instants = flat_case(5e-3, [1, 0, 1, 1])
    used = np.ones(4, dtype=bool)
    samples = [(instants[0::2], 0.19), (instants[1::2], 0.19)]
    value = model_bench.error_rate_log10(time_axis, voltage, bits, 0.0, samples, used)
    expected = math.log10((3 * 2.866515719e-7 + (1 - 2.866515719e-7)) / 4)
    assert value == pytest.approx(expected, abs=1e-6)


def test_error_rate_places_instants_by_time_not_by_slicer():
    # both instants of the even slicer fall in odd bits' UIs here
    time_axis, voltage, bits, instants = flat_case(5e-3, [0, 1, 0, 1])
    used = np.array([False, True, False, True])
    samples = [(instants[0::2] + UI, 0.19), (np.array([]), 0.19)]
    value = model_bench.error_rate_log10(time_axis, voltage, bits, 0.0, samples, used)
    assert value == pytest.approx(-6.542645672, abs=1e-6)


def test_error_rate_skips_only_the_bits_before_the_first_instant():
    time_axis, voltage, bits, instants = flat_case(5e-3, [1, 1, 0, 0, 1, 1, 1, 1])
    used = np.ones(8, dtype=bool)
    samples = [(instants[4::2], 0.19), (instants[5::2], 0.19)]
    value = model_bench.error_rate_log10(time_axis, voltage, bits, 0.0, samples, used)
    assert value == pytest.approx(-6.542645672, abs=1e-6)


def test_error_rate_fails_on_missing_or_stray_instants():
    time_axis, voltage, bits, instants = flat_case(5e-3, [1] * 8)
    used = np.ones(8, dtype=bool)
    with pytest.raises(ValueError, match="no sampling instant"):
        model_bench.error_rate_log10(time_axis, voltage, bits, 0.0,
                                     [(instants[0::2], 0.19)], used)
    with pytest.raises(ValueError, match="no counted bit"):
        model_bench.error_rate_log10(time_axis, voltage, bits, 0.0,
                                     [(instants[:0], 0.19)], used)
    late = instants.copy()
    late[-1] = 6e-9
    with pytest.raises(ValueError):
        model_bench.error_rate_log10(time_axis, voltage, bits, 0.0,
                                     [(late, 0.19)], used | True)
    with pytest.raises(ValueError):
        model_bench.error_rate_log10(time_axis, voltage, bits, 0.0,
                                     [(instants, 0.19)], used[:4])


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def test_unknown_argument_fails():
    import subprocess
    script = Path(__file__).resolve().parent.parent / "scripts" / "model_bench.py"
    result = subprocess.run([sys.executable, str(script), "--data-paths"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "unknown arguments --data-paths" in result.stdout + result.stderr
