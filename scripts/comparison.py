# -----------------------------------------------------------------------------
# comparison.py    Model eye against the transistor lane's
# -----------------------------------------------------------------------------

import math

import numpy as np

from corner import UI


class ComparisonError(ValueError):
    """Figures that cannot be compared."""


# -----------------------------------------------------------------------------
# Eye size
# -----------------------------------------------------------------------------

def percent_error(model, transistor):
    """Magnitude of the model's error, in percent of the transistor figure."""
    if not (math.isfinite(model) and math.isfinite(transistor)):
        raise ComparisonError(f"figures {model} and {transistor} are not finite")
    if transistor <= 0:
        raise ComparisonError(f"the transistor figure {transistor} is not positive")
    return 100.0 * abs(model - transistor) / transistor


# -----------------------------------------------------------------------------
# Sampling phase
# -----------------------------------------------------------------------------

def circular_phase(times, ui=UI):
    """Mean position of TIMES within the UI, taken on the circle."""
    times = np.asarray(times, dtype=float)
    if times.size == 0 or not np.all(np.isfinite(times)):
        raise ComparisonError("no finite instants to take a phase from")
    mean = np.exp(2j * np.pi * times / ui).mean()
    if abs(mean) < 0.5:
        raise ComparisonError("the instants spread over the whole UI")
    return (np.angle(mean) / (2 * np.pi)) % 1.0 * ui


def crossing_phase(time_axis, voltage, threshold, start, stop, ui=UI):
    """Phase of the eye's crossing point: the data crossings within [start, stop)."""
    time_axis = np.asarray(time_axis, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    above = voltage >= threshold
    index = np.flatnonzero(above[1:] != above[:-1])
    fraction = (threshold - voltage[index]) / (voltage[index + 1] - voltage[index])
    crossings = time_axis[index] + fraction * (time_axis[index + 1] - time_axis[index])
    crossings = crossings[(crossings >= start) & (crossings < stop)]
    if crossings.size < 4:
        raise ComparisonError(f"{crossings.size} data crossings inside the counted bits")
    return circular_phase(crossings, ui)


def place_in_eye(instants, crossing, ui=UI):
    """Where sampling instants lie after the eye's crossing point, 0 to one UI."""
    return circular_phase(np.asarray(instants, dtype=float) - crossing, ui)


def phase_error(model_places, transistor_places, ui=UI):
    """Worst of the even and odd slicer: model place against transistor place.

    Each argument maps 'even' and 'odd' to a place in the eye; the difference
    is wrapped into half a UI either way.
    """
    worst = 0.0
    for name in ("even", "odd"):
        if name not in model_places or name not in transistor_places:
            raise ComparisonError(f"no {name} sampling place to compare")
        difference = (model_places[name] - transistor_places[name] + 0.5 * ui) % ui - 0.5 * ui
        worst = max(worst, abs(difference))
    return worst
