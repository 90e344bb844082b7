# -----------------------------------------------------------------------------
# test_budget.py    Worst-case eye and tap choice against known answers
# -----------------------------------------------------------------------------

import itertools
import json
import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import budget  # noqa: E402

UI     = 500e-12
SWING  = 0.34
TAU    = 200e-12
DECAY  = math.exp(-UI / TAU)
VOLT   = 5e-5
STRONG = (0.08, 60e-12)
WEAK   = (-0.03, 120e-12)


def channel_of(name):
    return budget.prepare_channel(budget.read_steps(CASES / name))


def phase_index(channel, time):
    index = int(np.argmin(np.abs(channel["phases"] - time)))
    assert abs(channel["phases"][index] - time) < 1e-15
    return index


def bump(time, coupling):
    fraction, peak = coupling
    shape = np.clip(time, 0, None) / peak
    return fraction * SWING * shape * np.exp(1 - shape)


def bump_pulse_sum(phase, coupling, bits=range(-12, 4)):
    """Sum of |pulse| of a bump aggressor over its bits, with no taps."""
    total = 0.0
    for offset in bits:
        time = phase - offset * UI
        total += abs(bump(np.array(time), coupling) - bump(np.array(time - UI), coupling))
    return float(total)


# -----------------------------------------------------------------------------
# RC step, closed form
# -----------------------------------------------------------------------------

def test_rc_eye_without_taps():
    channel = channel_of("rc_step.txt")
    result = budget.evaluate_code(channel, 0, 0)

    assert result["eye_height_v"] == pytest.approx(SWING * (1 - 2 * DECAY), abs=VOLT)
    assert result["best_phase_s"] == pytest.approx(UI, abs=1.5e-12)
    assert result["eye_width_ui"] == pytest.approx(1 + TAU / UI * math.log(1 - DECAY), abs=1e-3)
    assert result["ratio"] == pytest.approx(1 - DECAY, abs=1e-4)
    assert channel["mid_level"] == pytest.approx(SWING / 2, abs=1e-6)

    levels = result["levels_v"]
    assert levels["high_lower"] == pytest.approx(SWING * (1 - DECAY), abs=VOLT)
    assert levels["high_upper"] == pytest.approx(SWING, abs=VOLT)
    assert levels["low_upper"] == pytest.approx(SWING * DECAY, abs=VOLT)
    assert levels["low_lower"] == pytest.approx(0.0, abs=VOLT)


@pytest.mark.parametrize("pre, post", [(0, 5), (2, 5), (3, 0), (1, 9), (4, 1)])
def test_rc_levels_with_taps_at_end_of_bit(pre, post):
    """Levels at one UI after launch, summed by hand from the RC pulse."""
    channel = channel_of("rc_step.txt")
    levels = budget.worst_levels(channel, pre, post)
    index = phase_index(channel, UI)

    main = 32 - pre - post
    unit = SWING * (1 - DECAY) / 32
    offset = (pre + post) * SWING / 32
    cursor = unit * (main - pre * DECAY)
    next_bit = -pre * unit
    past_bits = SWING * (main * DECAY - pre * DECAY ** 2 - post) / 32

    pull_down = min(next_bit, 0) + min(past_bits, 0)
    pull_up = max(next_bit, 0) + max(past_bits, 0)
    assert levels["high_lower"][index] == pytest.approx(offset + cursor + pull_down, abs=VOLT)
    assert levels["high_upper"][index] == pytest.approx(offset + cursor + pull_up, abs=VOLT)
    assert levels["low_upper"][index] == pytest.approx(offset + pull_up, abs=VOLT)
    assert levels["low_lower"][index] == pytest.approx(offset + pull_down, abs=VOLT)


@pytest.mark.parametrize("post", [1, 2, 5, 9])
def test_rc_best_phase_with_post_tap(post):
    """Height over the first UI summed by hand for post taps alone."""
    main = 32 - post
    phases = np.arange(1, 501) * 1e-12
    early = np.exp(-phases / TAU)
    cursor = main * SWING * (1 - early) / 32
    first_past = (main * SWING * early * (1 - DECAY) - post * SWING * (1 - early)) / 32
    later_past = sum(np.abs(SWING * early * (1 - DECAY) * DECAY ** (k - 2) * (main * DECAY - post) / 32)
                     for k in range(2, 30))
    height = cursor - np.abs(first_past) - later_past

    # Heavy post taps leave a flat top, whose middle is the best phase
    top = np.flatnonzero(height >= height.max() - 1e-5 * SWING)
    best = phases[(top[0] + top[-1]) // 2]
    if post * (1 + DECAY) > 32 * DECAY:
        assert top.size > 100
    else:
        assert best == pytest.approx(UI, abs=1e-15)

    result = budget.evaluate_code(channel_of("rc_step.txt"), 0, post)
    assert result["best_phase_s"] == pytest.approx(best, abs=2.5e-12)
    assert result["eye_height_v"] == pytest.approx(height.max(), abs=VOLT)


def test_rc_patterns_without_taps():
    result = budget.evaluate_code(channel_of("rc_step.txt"), 0, 0)
    high = result["worst_patterns"]["high_lower"]
    low = result["worst_patterns"]["low_upper"]
    cursor = high["cursor"]

    assert high["victim"][cursor] == 1 and low["victim"][cursor] == 0
    assert not any(high["victim"][:cursor])
    assert all(low["victim"][:cursor][-3:])
    assert not any(high["aggressor_a"] + high["aggressor_b"])


# -----------------------------------------------------------------------------
# Aggressors
# -----------------------------------------------------------------------------

def test_unequal_aggressors_in_both_orders():
    first = budget.budget(budget.read_steps(CASES / "rc_strong_weak.txt"))
    second = budget.budget(budget.read_steps(CASES / "rc_weak_strong.txt"))

    for key in ("pre", "post", "eye_height_v", "eye_width_ui", "best_phase_s", "ratio"):
        assert first[key] == pytest.approx(second[key], abs=1e-9)

    for bound in ("high_lower", "low_upper"):
        one, two = first["worst_patterns"][bound], second["worst_patterns"][bound]
        assert one["victim"] == two["victim"]
        assert one["aggressor_a"] == two["aggressor_b"]
        assert one["aggressor_b"] == two["aggressor_a"]
        assert one["aggressor_a"] != one["aggressor_b"]


@pytest.mark.parametrize("name", ["rc_strong_weak.txt", "rc_weak_strong.txt"])
def test_aggressors_lower_height_by_their_pulses(name):
    channel = channel_of(name)
    levels = budget.worst_levels(channel, 0, 0)
    phase = 200e-12
    index = phase_index(channel, phase)

    height = levels["high_lower"][index] - levels["low_upper"][index]
    crosstalk = bump_pulse_sum(phase, STRONG) + bump_pulse_sum(phase, WEAK)
    assert crosstalk > 0.01
    victim = SWING * (1 - 2 * math.exp(-phase / TAU))
    assert height == pytest.approx(victim - crosstalk, abs=VOLT)


def test_opposite_coupling_sign():
    positive = budget.evaluate_code(channel_of("rc_positive.txt"), 0, 2)
    negative = budget.evaluate_code(channel_of("rc_negative.txt"), 0, 2)

    for key in ("eye_height_v", "eye_width_ui", "best_phase_s"):
        assert positive[key] == pytest.approx(negative[key], abs=1e-9)

    coefficients = np.array(positive["coefficients_v"]["aggressor_a"])
    assert np.allclose(coefficients, -np.array(negative["coefficients_v"]["aggressor_a"]), atol=1e-9)
    coupled = np.abs(coefficients) > budget.NEGLIGIBLE * SWING
    assert coupled.sum() >= 2
    for bound in ("high_lower", "low_upper"):
        one = np.array(positive["worst_patterns"][bound]["aggressor_a"])
        two = np.array(negative["worst_patterns"][bound]["aggressor_a"])
        assert np.all(one[coupled] != two[coupled])
        assert positive["worst_patterns"][bound]["victim"] == negative["worst_patterns"][bound]["victim"]

    # A positive bump raises the line, so the high bound wants the aggressor low
    # at the bit whose pulse peaks at the sampling phase.
    peak = int(np.argmax(coefficients))
    assert positive["worst_patterns"]["high_lower"]["aggressor_a"][peak] == 0
    assert positive["worst_patterns"]["low_upper"]["aggressor_a"][peak] == 1


# -----------------------------------------------------------------------------
# Exhaustive check against a bit-by-bit superposition of steps
# -----------------------------------------------------------------------------

def superposed(patterns, step, settled, pre, post, offsets, phase):
    """Far-end voltage of each pattern, summed step by step from the driver levels."""
    # Bits outside the window are 0, and the line starts at the all-zero level
    main = 32 - pre - post
    padded = np.pad(patterns, ((0, 0), (3, 3)))
    bit_index = np.concatenate((np.arange(offsets[0] - 3, offsets[0]), offsets,
                                np.arange(offsets[-1] + 1, offsets[-1] + 4)))
    now, following, previous = padded[:, 1:-1], padded[:, 2:], padded[:, :-2]
    level = (main * now + pre * (1 - following) + post * (1 - previous)) / 32
    rest = (pre + post) / 32
    change = np.diff(np.concatenate((np.full((level.shape[0], 1), rest), level), axis=1), axis=1)
    launch = bit_index[1:-1] * UI
    return rest * settled + change @ step(phase - launch)


def test_worst_case_matches_exhaustive_search():
    tau = 100e-12
    time = np.arange(-20e-12, 3e-9, 1e-12)

    def victim_step(t):
        return np.where(t > 0, SWING * (1 - np.exp(-np.clip(t, 0, None) / tau)), 0.0)

    # A small settled part, as from shared ground, keeps the aggressor's rest level in play
    def aggressor_step(t):
        return bump(t, STRONG) + 0.01 * victim_step(t)

    steps = {"time": time, "victim": victim_step(time), "aggressor_a": aggressor_step(time),
             "aggressor_b": np.zeros_like(time)}
    channel = budget.prepare_channel(steps)
    offsets = channel["offsets"]
    assert offsets.size <= 9

    pre, post = 2, 5
    levels = budget.worst_levels(channel, pre, post)
    cursor = channel["before"]
    patterns = np.array(list(itertools.product((0, 1), repeat=2 * offsets.size)))
    victim_bits, aggressor_bits = patterns[:, :offsets.size], patterns[:, offsets.size:]

    for phase in (250e-12, 420e-12, 500e-12, 640e-12):
        index = phase_index(channel, phase)
        total = (superposed(victim_bits, victim_step, SWING, pre, post, offsets, phase)
                 + superposed(aggressor_bits, aggressor_step, 0.01 * SWING, pre, post, offsets, phase))
        high = victim_bits[:, cursor] == 1
        assert total[high].min() == pytest.approx(levels["high_lower"][index], abs=2e-5)
        assert total[high].max() == pytest.approx(levels["high_upper"][index], abs=2e-5)
        assert total[~high].max() == pytest.approx(levels["low_upper"][index], abs=2e-5)
        assert total[~high].min() == pytest.approx(levels["low_lower"][index], abs=2e-5)

    # Reported patterns, played back, give the reported levels
    result = budget.evaluate_code(channel, pre, post)
    for bound in ("high_lower", "low_upper"):
        pattern = result["worst_patterns"][bound]
        victim = superposed(np.array([pattern["victim"]]), victim_step, SWING, pre, post,
                            offsets, result["best_phase_s"])
        aggressor = superposed(np.array([pattern["aggressor_a"]]), aggressor_step, 0.01 * SWING,
                               pre, post, offsets, result["best_phase_s"])
        assert victim[0] + aggressor[0] == pytest.approx(result["levels_v"][bound], abs=2e-5)


def test_slow_tail_and_launch_baseline():
    """A slow tail needs the longer span; an offset before launch is removed."""
    time = np.arange(-30e-12, 6e-9, 2e-12)

    def step(t):
        t = np.clip(t, 0, None)
        return SWING * (1 - 0.9 * np.exp(-t / 100e-12) - 0.1 * np.exp(-t / 800e-12))

    steps = {"time": time, "victim": step(time) + 0.05, "aggressor_a": np.zeros_like(time) - 0.01,
             "aggressor_b": np.zeros_like(time)}
    channel = budget.prepare_channel(steps)
    # Settling is judged against the last sample, not the true final value
    settle = -800e-12 * math.log(budget.SETTLING / 0.1 + math.exp(-time[-1] / 800e-12))
    assert channel["settle_time"] == pytest.approx(settle, abs=3e-12)
    assert channel["before"] * UI >= settle + UI
    assert channel["mid_level"] == pytest.approx(SWING / 2, abs=5e-5)

    # A monotone step's low bound is the part of the step still to come
    levels = budget.worst_levels(channel, 0, 0)
    for phase in (300e-12, 500e-12):
        index = phase_index(channel, phase)
        assert levels["low_upper"][index] == pytest.approx(SWING - step(phase), abs=5e-4)
        assert levels["high_lower"][index] == pytest.approx(step(phase), abs=VOLT)


# -----------------------------------------------------------------------------
# Tap choice
# -----------------------------------------------------------------------------

def test_choice_flattens_the_step():
    """Post 4 of 32 makes an RC step with exp(-T/tau) = 1/7 flat after one UI."""
    result = budget.budget(budget.read_steps(CASES / "rc_flat.txt"))

    assert (result["pre"], result["post"], result["main"]) == (0, 4, 28)
    assert result["ratio"] == pytest.approx(1.0, abs=1e-4)
    assert result["eye_height_v"] == pytest.approx(SWING * 28 / 32 * 6 / 7, abs=VOLT)
    assert len(result["codes"]) == 50
    others = [entry["ratio"] for entry in result["codes"] if (entry["pre"], entry["post"]) != (0, 4)]
    assert max(others) < result["ratio"] - 5e-3


def test_choice_follows_ratio_not_height():
    result = budget.budget(budget.read_steps(CASES / "rc_step.txt"))
    codes = result["codes"]
    by_ratio = max(codes, key=lambda entry: entry["ratio"])
    by_height = max(codes, key=lambda entry: entry["eye_height_v"])

    assert (by_ratio["pre"], by_ratio["post"]) != (by_height["pre"], by_height["post"])
    assert (result["pre"], result["post"]) == (by_ratio["pre"], by_ratio["post"]) == (0, 3)


def test_ratio_tie_goes_to_taller_eye(monkeypatch):
    def fake(channel, pre, post):
        ratio = 0.9 if (pre, post) in ((1, 2), (3, 4)) else 0.5
        height = 0.2 if (pre, post) == (3, 4) else 0.1
        return {"pre": pre, "post": post, "main": 32 - pre - post, "ratio": ratio,
                "eye_height_v": height, "open": True}

    monkeypatch.setattr(budget, "evaluate_code", fake)
    best, table = budget.choose_taps(None)
    assert (best["pre"], best["post"]) == (3, 4)
    assert len(table) == 50


def test_closed_codes_are_not_chosen(monkeypatch):
    def fake(channel, pre, post):
        return {"pre": pre, "post": post, "main": 32 - pre - post,
                "ratio": 0.99 if post == 9 else 0.5, "eye_height_v": 0.1, "open": post != 9}

    monkeypatch.setattr(budget, "evaluate_code", fake)
    best, _ = budget.choose_taps(None)
    assert best["post"] != 9

    monkeypatch.setattr(budget, "evaluate_code",
                        lambda channel, pre, post: {**fake(channel, pre, post), "open": False})
    with pytest.raises(ValueError, match="no legal tap code"):
        budget.choose_taps(None)


def test_command_line_writes_every_field(tmp_path):
    out = tmp_path / "budget.json"
    run = subprocess.run([sys.executable, str(ROOT / "scripts" / "budget.py"),
                          str(CASES / "rc_flat.txt"), "--out", str(out)],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    result = json.loads(out.read_text())
    for key in ("pre", "post", "main", "ratio", "eye_height_v", "eye_width_ui", "best_phase_s",
                "mid_level_v", "isi_span", "worst_patterns", "codes"):
        assert key in result
    span = result["isi_span"]
    for bound in ("high_lower", "low_upper"):
        pattern = result["worst_patterns"][bound]
        assert pattern["cursor"] == span["before"]
        for name in ("victim", "aggressor_a", "aggressor_b"):
            assert len(pattern[name]) == span["before"] + span["after"] + 1


def test_illegal_code_is_refused():
    channel = channel_of("rc_step.txt")
    with pytest.raises(ValueError, match="outside"):
        budget.evaluate_code(channel, 5, 0)
    with pytest.raises(ValueError, match="outside"):
        budget.evaluate_code(channel, 0, 16)


# -----------------------------------------------------------------------------
# Garbled step files
# -----------------------------------------------------------------------------

GARBLED = {
    "garbled_missing_column.txt": "expected 4 columns, found 3",
    "garbled_extra_column.txt":   "expected 4 columns, found 5",
    "garbled_text.txt":           "not a number",
    "garbled_nan.txt":            "NaN",
    "garbled_time_order.txt":     "not strictly increasing",
    "garbled_late_start.txt":     "start at or before 0",
    "garbled_short.txt":          "settle",
    "garbled_header.txt":         "header must be",
    "garbled_empty.txt":          "empty",
}


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_garbled_file_fails(name):
    with pytest.raises(ValueError, match=GARBLED[name]):
        budget.prepare_channel(budget.read_steps(CASES / name))


@pytest.mark.parametrize("name", ["garbled_nan.txt", "garbled_short.txt", "garbled_header.txt"])
def test_garbled_file_exits_non_zero(name, tmp_path):
    out = tmp_path / "budget.json"
    run = subprocess.run([sys.executable, str(ROOT / "scripts" / "budget.py"),
                          str(CASES / name), "--out", str(out)], capture_output=True, text=True)
    assert run.returncode != 0
    assert "error" in run.stderr
    assert not out.exists()


def test_missing_file_and_falling_step_fail(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        budget.read_steps(tmp_path / "absent.txt")

    time = np.linspace(-1e-11, 3e-9, 500)
    falling = {"time": time, "victim": -np.clip(time, 0, None) * 1e8,
               "aggressor_a": np.zeros_like(time), "aggressor_b": np.zeros_like(time)}
    with pytest.raises(ValueError, match="positive step"):
        budget.prepare_channel(falling)
