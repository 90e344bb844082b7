# -----------------------------------------------------------------------------
# test_model.py    Real-number model against closed-form RC channels
# -----------------------------------------------------------------------------

import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(CASES))

import budget                           # noqa: E402
import make_model_cases as rc           # noqa: E402
import model_eye                        # noqa: E402
from bits import compare, prbs7         # noqa: E402

SLICE_TOP = "model_slice_top"
SLICE_SOURCES = (ROOT / "model" / "model_pkg.sv", ROOT / "model" / "slice_model.sv",
                 CASES / "model_slice_top.sv")
STRONG_WEAK = CASES / "params_rc_strong_weak.txt"
WEAK_STRONG = CASES / "params_rc_weak_strong.txt"
BITS = 16
VOLT = 5e-4        # interpolation of the 5 ps record and the span's cut-off
EYE_BITS = 120


# -----------------------------------------------------------------------------
# Closed form
# -----------------------------------------------------------------------------

def rc_step(time_ps):
    late = np.clip(time_ps - rc.LINE_DELAY_PS, 0, None)
    return rc.SWING_V * (1 - np.exp(-late / rc.TAU_PS))


def bump(time_ps, coupling):
    fraction, peak = coupling
    shape = np.clip(time_ps - rc.LINE_DELAY_PS, 0, None) / peak
    return fraction * rc.SWING_V * shape * np.exp(1 - shape)


def tap_levels(bits, pre, post):
    """Driver level of each bit as a fraction of the all-main step."""
    bits = np.asarray(bits, dtype=float)
    previous = np.concatenate(([0.0], bits[:-1]))
    following = np.concatenate((bits[1:], [0.0]))
    pre = np.broadcast_to(pre, bits.shape)
    post = np.broadcast_to(post, bits.shape)
    return ((32 - pre - post) * bits + pre * (1 - following) + post * (1 - previous)) / 32


def line_voltage(step, levels, launches, idle, times):
    """Sum of each level times its pulse, with `idle` held before the first launch."""
    ends = np.append(launches[1:], np.inf)
    late = times[:, None] - launches[None, :]
    after = np.where(np.isfinite(ends)[None, :], times[:, None] - ends[None, :], -1.0)
    pulses = step(late) - np.where(after > 0, step(after), 0.0)
    held = idle * (step(np.full(1, 1e6))[0] - step(times - launches[0]))
    return pulses @ levels + held


def slicer_input(lines, couplings, pre, post, launches, times, idle_taps=None):
    """Victim's far end from the victim's and both neighbours' bits."""
    steps = (rc_step,
             lambda time: bump(time, couplings[0]),
             lambda time: bump(time, couplings[1]))
    total = np.zeros(times.size)
    for bits, step in zip(lines, steps):
        if bits is None:
            continue
        idle_pre, idle_post = (pre, post) if idle_taps is None else idle_taps
        idle = (np.atleast_1d(idle_pre)[0] + np.atleast_1d(idle_post)[0]) / 32
        total += line_voltage(step, tap_levels(bits, pre, post), launches, idle, times)
    return total


# -----------------------------------------------------------------------------
# Builds, shared by the tests of this file
# -----------------------------------------------------------------------------

MAKE_FLAGS = model_eye.MAKE_FLAGS


@pytest.fixture(scope="module")
def eye_binary(tmp_path_factory):
    return model_eye.compile_eye(tmp_path_factory.mktemp("model_eye"))


@pytest.fixture(scope="module")
def slice_binary(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model_slice")
    command = ["verilator", "--binary", "--timing", "-j", "1", "--output-split", "0",
               "--top-module", SLICE_TOP, "-Mdir", str(folder / "obj"), "-MAKEFLAGS", MAKE_FLAGS]
    done = subprocess.run(command + [str(path) for path in SLICE_SOURCES], cwd=folder,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / "obj" / f"V{SLICE_TOP}"


def run_slice(binary, folder, params, *arguments):
    command = [str(binary), f"+params={params}", "+verilator+error+limit+100000"]
    command += list(arguments)
    return subprocess.run(command, cwd=folder, capture_output=True, text=True)


def figure(output, name):
    for line in output.splitlines():
        fields = line.split()
        if fields[:1] == [name]:
            return [int(field) for field in fields[1:] if field.isdigit()]
    raise AssertionError(f"no '{name}' line in:\n{output}")


def eye_patterns(count=EYE_BITS):
    pattern = prbs7(count + 85)
    return pattern[:count], pattern[42:count + 42], pattern[85:count + 85]


# -----------------------------------------------------------------------------
# Model eye against the closed form
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("params, couplings", [(STRONG_WEAK, (rc.STRONG, rc.WEAK)),
                                                (WEAK_STRONG, (rc.WEAK, rc.STRONG))])
def test_eye_waveform_matches_closed_form(eye_binary, tmp_path, params, couplings):
    victim, first, second = eye_patterns()
    result = model_eye.run_eye(eye_binary, params, tmp_path, victim, first, second, 1, 4, 0)

    times = result["time"][::7] * 1e12
    launches = np.arange(EYE_BITS) * rc.UI_PS
    expected = slicer_input((victim, first, second), couplings, 1, 4, launches, times)
    got = result["voltage"][::7]
    assert np.max(np.abs(got - expected)) < VOLT

    # Each slip below must be far outside the tolerance
    swapped = slicer_input((victim, second, first), couplings, 1, 4, launches, times)
    inverted = slicer_input((victim, 1 - first, 1 - second), couplings, 1, 4, launches, times)
    assert np.max(np.abs(got - swapped)) > 10 * VOLT
    assert np.max(np.abs(got - inverted)) > 10 * VOLT
    assert np.max(np.abs(got - 2 * expected)) > 10 * VOLT


def test_eye_sampling_instants(eye_binary, tmp_path):
    victim, first, second = eye_patterns()
    code = 37
    result = model_eye.run_eye(eye_binary, STRONG_WEAK, tmp_path, victim, first, second, 0, 4,
                               code)
    even = (np.arange(0, EYE_BITS, 2) * rc.UI_PS + rc.CLOCK_FAR_PS + rc.delay_even(code)
            + rc.APERTURE_PS)
    odd = (np.arange(1, EYE_BITS, 2) * rc.UI_PS + rc.CLOCK_FAR_PS + rc.delay_odd(code)
           + rc.APERTURE_PS)
    assert result["samples_even"] * 1e12 == pytest.approx(even, abs=1e-3)
    assert result["samples_odd"] * 1e12 == pytest.approx(odd, abs=1e-3)
    assert result["time"][0] == 0.0
    assert result["time"][-1] == pytest.approx((EYE_BITS * rc.UI_PS - 1) * 1e-12, abs=1e-18)


@pytest.mark.parametrize("pre, post", [(0, 1), (2, 6)])
def test_eye_agrees_with_budget_worst_case(eye_binary, tmp_path, pre, post):
    grid = np.arange(0.0, rc.RECORD_PS + 1.0)
    steps = {"time": grid * 1e-12, "victim": rc_step(grid),
             "aggressor_a": bump(grid, rc.STRONG), "aggressor_b": bump(grid, rc.WEAK)}
    worst = budget.evaluate_code(budget.prepare_channel(steps), pre, post)
    for name in ("high_lower", "low_upper"):
        pattern = worst["worst_patterns"][name]
        result = model_eye.run_eye(eye_binary, STRONG_WEAK, tmp_path, pattern["victim"],
                                   pattern["aggressor_a"], pattern["aggressor_b"], pre, post, 0)
        instant = pattern["cursor"] * rc.UI_PS * 1e-12 + worst["best_phase_s"]
        level = np.interp(instant, result["time"], result["voltage"])
        assert level == pytest.approx(worst["levels_v"][name], abs=2e-4)


def test_calibration_preset_sits_at_mid_level(eye_binary, tmp_path):
    ones = np.ones(40, dtype=int)
    result = model_eye.run_eye(eye_binary, STRONG_WEAK, tmp_path, ones, ones, ones, 0, 16, 0)
    settled = result["voltage"][result["time"] > 15e-9]
    assert settled == pytest.approx(rc.SWING_V / 2, abs=1e-4)


def data_path_file(folder, source=STRONG_WEAK):
    """The driver and channel records of SOURCE, as a data-path file."""
    lines = source.read_text().splitlines()
    last_step = max(index for index, line in enumerate(lines) if line.startswith("step "))
    text = [line.replace("mamori-model-params", "mamori-model-data") for line in
            lines[:last_step + 1]] + ["end"]
    path = folder / "data_path.txt"
    path.write_text("\n".join(text) + "\n")
    return path


def test_data_path_file_gives_the_wave_without_instants(eye_binary, tmp_path):
    victim, first, second = eye_patterns()
    whole = model_eye.run_eye(eye_binary, STRONG_WEAK, tmp_path / "whole", victim, first,
                              second, 1, 4, 0)
    data = data_path_file(tmp_path)
    alone = model_eye.run_eye(eye_binary, data, tmp_path / "alone", victim, first, second,
                              1, 4, 0, instants=False)
    assert alone["samples_even"].size == 0 and alone["samples_odd"].size == 0
    assert np.array_equal(alone["voltage"], whole["voltage"])

    # Instants are expected from a whole file and refused from a data-path file
    with pytest.raises(model_eye.ModelError, match="0 even and 0 odd instants"):
        model_eye.run_eye(eye_binary, data, tmp_path / "alone", victim, first, second,
                          1, 4, 0)
    with pytest.raises(model_eye.ModelError, match="0 and 0 expected"):
        model_eye.run_eye(eye_binary, STRONG_WEAK, tmp_path / "whole", victim, first, second,
                          1, 4, 0, instants=False)


def test_slice_model_refuses_a_data_path_file(slice_binary, tmp_path):
    data = data_path_file(tmp_path)
    for tx, rx in ((data, STRONG_WEAK), (STRONG_WEAK, data)):
        done = subprocess.run([str(slice_binary), f"+params_tx={tx}", f"+params_rx={rx}",
                               "+stop_ns=20"], cwd=tmp_path, capture_output=True, text=True)
        assert done.returncode != 0
        assert f"{data} holds the driver and channel alone" in done.stdout + done.stderr


# -----------------------------------------------------------------------------
# Parameter and bit files that must stop the model
# -----------------------------------------------------------------------------

def short_line():
    return 1 + 10 + int(round(rc.RECORD_PS / rc.STEP_DT_PS)) + 1 + 1


@pytest.mark.parametrize("name, message", [
    ("params_missing.txt", "params_missing.txt:0: cannot open the parameter file"),
    ("params_short.txt", f"params_short.txt:{short_line()}: expected 'step', found 'clock_far_ps'"),
    ("params_garbled.txt", "params_garbled.txt:41: 'x7' is not a finite number"),
    ("params_no_end.txt", f"params_no_end.txt:{short_line() + 198}: file ends where 'end'"),
])
def test_bad_parameter_file_stops_eye(eye_binary, tmp_path, name, message):
    victim, first, second = eye_patterns(20)
    with pytest.raises(model_eye.ModelError, match=message):
        model_eye.run_eye(eye_binary, CASES / name, tmp_path, victim, first, second, 0, 4, 0)


def test_garbled_eye_output_raises(tmp_path):
    good = "format mamori-model-eye 1\nbits 2\nsamples_even 1\n1.0\nsamples_odd 1\n2.0\n" \
           "wave 3\n0 0.1\n1 0.2\n2 0.3\nend\n"
    (tmp_path / "good.txt").write_text(good)
    assert model_eye.read_eye(tmp_path / "good.txt", 2)["voltage"].tolist() == [0.1, 0.2, 0.3]
    for name, text in [("cut.txt", good.replace("2 0.3\nend\n", "2 0.3\n")),
                       ("nan.txt", good.replace("1 0.2", "1 nan")),
                       ("text.txt", good.replace("1 0.2", "1 x")),
                       ("grid.txt", good.replace("2 0.3", "3 0.3"))]:
        (tmp_path / name).write_text(text)
        with pytest.raises(model_eye.ModelError):
            model_eye.read_eye(tmp_path / name, 2)
    with pytest.raises(model_eye.ModelError):
        model_eye.read_eye(tmp_path / "absent.txt", 2)


# -----------------------------------------------------------------------------
# slice_model
# -----------------------------------------------------------------------------

def prbs_words(bit_index, count):
    """The test top's words of one bit, each 8 bits sent bit 0 first."""
    state = (bit_index * 9 + 1) & 0x7F
    bits = []
    for _ in range(8 * count):
        fresh = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | fresh) & 0x7F
        bits.append(fresh)
    return np.array(bits)


def sent_streams(words, pre, post):
    """Bits and taps of every line: one idle word at taps 0, then the words."""
    streams = [np.concatenate((np.zeros(8, dtype=int), prbs_words(index, words)))
               for index in range(BITS)]
    pres = np.concatenate((np.zeros(8), np.full(8 * words, pre)))
    posts = np.concatenate((np.zeros(8), np.full(8 * words, post)))
    return streams, pres, posts


def read_trace(path):
    rows = [line.split() for line in path.read_text().splitlines() if not line.startswith("#")]
    return [(int(row[0]), row[1], float(row[2]), float(row[3]), float(row[4]), int(row[5]))
            for row in rows]


def expected_inputs(trace, bit_index, streams, pres, posts, mid_shift_v=0.0):
    rows = [row for row in trace if row[0] == bit_index]
    times = np.array([row[2] for row in rows])
    launches = np.arange(streams[0].size) * rc.UI_PS
    lines = (streams[bit_index],
             streams[bit_index - 1] if bit_index > 0 else None,
             streams[bit_index + 1] if bit_index < BITS - 1 else None)
    expected = slicer_input(lines, (rc.STRONG, rc.WEAK), pres, posts, launches, times,
                            idle_taps=(0, 0))
    return rows, expected + mid_shift_v


def test_slice_model_levels_words_and_instants(slice_binary, tmp_path):
    code, pre, post = 5, 1, 4
    done = run_slice(slice_binary, tmp_path, STRONG_WEAK, f"+code={code}", f"+pre={pre}",
                     f"+post={post}", "+stop_ns=400", "+words=words.txt",
                     "+model_trace=trace.txt")
    assert done.returncode == 0, done.stdout + done.stderr
    assert figure(done.stdout, "failures") == [0]
    trace = read_trace(tmp_path / "trace.txt")
    streams, pres, posts = sent_streams(120, pre, post)

    # levels at the instants, with both neighbours, one, or the other
    for bit_index in (0, 7, 15):
        rows, expected = expected_inputs(trace, bit_index, streams, pres, posts)
        got = np.array([row[3] for row in rows])
        assert np.max(np.abs(got - expected)) < VOLT

    # instants and thresholds of bit 7
    rows = [row for row in trace if row[0] == 7]
    assert np.all(np.diff([row[2] for row in rows]) > 0)
    for row in rows:
        parity = row[1]
        edge = round((row[2] - rc.CLOCK_FAR_PS - rc.APERTURE_PS - rc.delay_even(code)) / 500)
        delay = rc.delay_even(code) if parity == "even" else rc.delay_odd(code)
        assert row[2] == pytest.approx(edge * 500 + rc.CLOCK_FAR_PS + delay + rc.APERTURE_PS,
                                       abs=1e-3)
        assert (edge % 2 == 0) == (parity == "even")
        offset = rc.OFFSET_MV[0] if parity == "even" else rc.OFFSET_MV[1]
        assert row[4] == pytest.approx(rc.tap_v(32) + 1e-3 * offset, abs=1e-6)
        if abs(row[3] - row[4]) >= 1e-3 * rc.RESOLUTION_MV:
            assert row[5] == int(row[3] > row[4])

    # words: q0 the earliest and from the even slicer, no errors on the open eye
    words = [int(line.split()[2], 16) for line in (tmp_path / "words.txt").read_text().splitlines()]
    received = np.array([(word >> position) & 1 for word in words[2:] for position in range(8)])
    decisions = [row[5] for row in rows]
    parities = [row[1] for row in rows]
    text = "".join(map(str, decisions))
    first = text.find("".join(map(str, received)))
    assert first >= 0 and parities[first] == "even"
    result = compare(streams[7], received, min_bits=len(received))
    assert result["errors"] == 0 and result["shift"] % 2 == 0


def test_slice_model_case_knobs(slice_binary, tmp_path):
    code = 5
    done = run_slice(slice_binary, tmp_path, STRONG_WEAK, f"+code={code}", "+pre=0",
                     "+post=4", "+stop_ns=200", f"+case={CASES / 'model_skew.txt'}",
                     "+model_trace=trace.txt")
    assert done.returncode == 0, done.stdout + done.stderr
    trace = read_trace(tmp_path / "trace.txt")
    streams, pres, posts = sent_streams(60, 0, 4)

    rows, expected = expected_inputs(trace, 7, streams, pres, posts, mid_shift_v=5e-3)
    assert np.max(np.abs(np.array([row[3] for row in rows]) - expected)) < VOLT
    for row in rows:
        delay = rc.delay_even(code) if row[1] == "even" else rc.delay_odd(code)
        phase = (row[2] - rc.CLOCK_FAR_PS - delay - rc.APERTURE_PS + 250.0) % 500.0
        assert phase == pytest.approx(0.0, abs=1e-3)
        offset = 40.0 if row[1] == "even" else -40.0
        assert row[4] == pytest.approx(rc.tap_v(32) + 1e-3 * offset, abs=1e-6)

    # the other bits keep the file's offsets and no skew
    rows = [row for row in trace if row[0] == 8]
    assert {round(row[4], 6) for row in rows} == {round(rc.tap_v(32) + 1e-3 * offset, 6)
                                                  for offset in rc.OFFSET_MV}


def test_coin_decides_within_resolution(slice_binary, tmp_path):
    """Runs of equal bits on the calibration taps settle on the threshold."""
    def drawn(case):
        done = run_slice(slice_binary, tmp_path, STRONG_WEAK, "+pre=0", "+post=16",
                         "+stop_ns=500", f"+case={CASES / case}", "+model_trace=trace.txt")
        assert done.returncode == 0, done.stdout + done.stderr
        rows = [line.split() for line in (tmp_path / "trace.txt").read_text().splitlines()
                if line.startswith("7 ")]
        for row in rows:
            within = abs(float(row[3]) - float(row[4])) < 1e-3 * rc.RESOLUTION_MV
            assert within == (row[6] == "1")
            if not within:
                assert row[5] == str(int(float(row[3]) > float(row[4])))
        return [int(row[5]) for row in rows if row[6] == "1"]

    first = drawn("model_coin.txt")
    assert len(first) > 50 and 0.25 < np.mean(first) < 0.75
    assert drawn("model_coin.txt") == first
    assert drawn("model_coin_seed.txt") != first


def test_slice_model_clock_knobs(slice_binary, tmp_path):
    done = run_slice(slice_binary, tmp_path, STRONG_WEAK, "+stop_ns=1000",
                     f"+case={CASES / 'model_clock_window.txt'}")
    assert done.returncode == 0, done.stdout + done.stderr
    tx_edges, fwd_edges, bit_edges = figure(done.stdout, "edges")
    # 1% fast from 100 to 500 ns: 404 rising edges of 1 GHz, so 101 of 250 MHz
    assert tx_edges == 101
    assert fwd_edges == 101
    assert bit_edges == 16 * 101

    done = run_slice(slice_binary, tmp_path, STRONG_WEAK, "+stop_ns=300",
                     f"+case={CASES / 'model_no_clock.txt'}")
    assert done.returncode == 0, done.stdout + done.stderr
    assert figure(done.stdout, "edges") == [0, 0, 0]
    assert figure(done.stdout, "failures") == [0]


def test_deskew_jump_is_counted(slice_binary, tmp_path):
    done = run_slice(slice_binary, tmp_path, STRONG_WEAK, "+stop_ns=200", "+code=10",
                     "+jump_ns=100")
    assert done.returncode == 0, done.stdout + done.stderr
    assert figure(done.stdout, "failures") == [1]
    assert "bit 3 deskew code jumps from 10 to 12" in done.stdout + done.stderr
    assert "slice_model: 1 assertion failures" in done.stdout


def test_flat_taps_are_counted(slice_binary, tmp_path):
    done = run_slice(slice_binary, tmp_path, CASES / "params_taps_flat.txt", "+stop_ns=20")
    assert done.returncode == 0, done.stdout + done.stderr
    assert figure(done.stdout, "failures") == [1]
    line = 1 + (CASES / "params_taps_flat.txt").read_text().splitlines()[1:].index(
        f"tap 10 {rc.tap_v(9):.6f}") + 1
    assert f"params_taps_flat.txt:{line}: tap 10 does not rise above tap 9" in \
        done.stdout + done.stderr


@pytest.mark.parametrize("arguments, message", [
    ((f"+case={CASES / 'model_unknown_knob.txt'}",),
     "model_unknown_knob.txt:4: unknown knob 'clock_rate_ghz'"),
    ((f"+params_rx={CASES / 'params_garbled.txt'}",),
     "params_garbled.txt:41: 'x7' is not a finite number"),
])
def test_bad_case_or_parameter_file_stops_slice_model(slice_binary, tmp_path, arguments, message):
    command = [str(slice_binary), f"+params_tx={STRONG_WEAK}", "+stop_ns=20"]
    if not any(argument.startswith("+params_rx") for argument in arguments):
        command.append(f"+params_rx={STRONG_WEAK}")
    done = subprocess.run(command + list(arguments), cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode != 0
    assert message in done.stdout + done.stderr
