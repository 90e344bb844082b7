# -----------------------------------------------------------------------------
# test_comparison.py    Tests of the model-against-transistor comparison
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import comparison      # noqa: E402
import lane            # noqa: E402

UI = 500e-12
VDD = 1.8


# -----------------------------------------------------------------------------
# Eye size
# -----------------------------------------------------------------------------

def test_percent_error_is_a_magnitude_of_the_transistor_figure():
    assert comparison.percent_error(0.9, 1.0) == pytest.approx(10.0)
    assert comparison.percent_error(1.1, 1.0) == pytest.approx(10.0)
    assert comparison.percent_error(0.228, 0.240) == pytest.approx(5.0)


@pytest.mark.parametrize("model, transistor", [(0.2, 0.0), (0.2, -0.1), (float("nan"), 0.2),
                                               (0.2, float("inf"))])
def test_percent_error_refuses_unusable_figures(model, transistor):
    with pytest.raises(comparison.ComparisonError):
        comparison.percent_error(model, transistor)


# -----------------------------------------------------------------------------
# Sampling phase
# -----------------------------------------------------------------------------

def data_wave(first_crossing=100e-12, bits=40, seed=3):
    """A random data wave at the slicer input, crossing 170 mV on its bit edges."""
    bits_sent = np.random.default_rng(seed).integers(0, 2, bits)
    time_axis = np.arange(0, bits * UI, 1e-12)
    edges = first_crossing + UI * np.arange(bits)
    levels = np.interp(time_axis, np.repeat(edges, 2) + np.tile([-30e-12, 30e-12], bits),
                       np.repeat(np.stack([np.roll(bits_sent, 1), bits_sent], axis=1).ravel(), 1))
    return time_axis, 0.17 + 0.15 * (2 * levels - 1)


def test_crossing_phase_of_a_known_wave():
    time_axis, voltage = data_wave()
    phase = comparison.crossing_phase(time_axis, voltage, 0.17, 2e-9, 18e-9)
    assert phase == pytest.approx(100e-12, abs=0.5e-12)


def test_place_in_eye_wraps_on_the_ui():
    instants = 1e-9 + 350e-12 + UI * np.arange(10)
    assert comparison.place_in_eye(instants, 100e-12) == pytest.approx(250e-12)
    assert comparison.place_in_eye(instants, 450e-12) == pytest.approx(400e-12)


@pytest.mark.parametrize("model, transistor, worst", [
    ({"even": 250e-12, "odd": 260e-12}, {"even": 245e-12, "odd": 250e-12}, 10e-12),
    ({"even": 245e-12, "odd": 250e-12}, {"even": 257e-12, "odd": 252e-12}, 12e-12),
    ({"even": 490e-12, "odd": 250e-12}, {"even": 10e-12, "odd": 250e-12}, 20e-12),
])
def test_phase_error_takes_the_worse_slicer(model, transistor, worst):
    assert comparison.phase_error(model, transistor) == pytest.approx(worst)
    assert comparison.phase_error(transistor, model) == pytest.approx(worst)


def test_phase_error_needs_both_slicers():
    with pytest.raises(comparison.ComparisonError):
        comparison.phase_error({"even": 250e-12}, {"even": 250e-12, "odd": 250e-12})


def test_instants_spread_over_the_ui_fail():
    with pytest.raises(comparison.ComparisonError):
        comparison.place_in_eye(np.arange(0, 20) * UI / 4, 0.0)


# -----------------------------------------------------------------------------
# Places of the lane and the model
# -----------------------------------------------------------------------------

def clock_wave(time_axis, rises, falls):
    points = sorted([(t - 15e-12, 0.0) for t in rises] + [(t + 15e-12, VDD) for t in rises]
                    + [(t - 15e-12, VDD) for t in falls] + [(t + 15e-12, 0.0) for t in falls])
    return np.interp(time_axis, [p[0] for p in points], [p[1] for p in points])


def test_transistor_places_use_the_rising_edges_and_the_aperture():
    # sclk rises 250 ps after a data crossing and falls 200 ps later in the
    # next UI: a reading on the falling edge would land 50 ps early
    time_axis, voltage = data_wave()
    periods = 2e-9 + 1e-9 * np.arange(16)
    table = {"time": time_axis, "farv": voltage,
             "sclk": clock_wave(time_axis, periods + 350e-12, periods + 800e-12),
             "sclkb": clock_wave(time_axis, periods + 850e-12, periods + 1300e-12)}
    places, crossing = lane.transistor_places(table, VDD, 0.17, 54e-12, (2e-9, 18e-9))
    assert crossing == pytest.approx(100e-12, abs=0.5e-12)
    assert places["even"] == pytest.approx(304e-12, abs=0.5e-12)
    assert places["odd"] == pytest.approx(304e-12, abs=0.5e-12)


def test_model_places_use_the_counted_bits():
    time_axis, voltage = data_wave(first_crossing=300e-12)
    count = 40
    wave = {"time": time_axis, "voltage": voltage,
            "samples_even": 300e-12 + 240e-12 + UI * np.arange(0, count, 2),
            "samples_odd": 300e-12 + 260e-12 + UI * np.arange(1, count, 2)}
    used = np.zeros(count, dtype=bool)
    used[4:36] = True
    # instants outside the counted bits would pull the odd place away
    wave["samples_odd"][:2] += 100e-12
    places, crossing = lane.model_places(wave, 300e-12, used, 0.17)
    assert crossing == pytest.approx(300e-12, abs=0.5e-12)
    assert places["even"] == pytest.approx(240e-12, abs=0.5e-12)
    assert places["odd"] == pytest.approx(260e-12, abs=0.5e-12)
