#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# model_bench.py    Model bench: block runs, budget, training, model eye
# -----------------------------------------------------------------------------

import json
import math
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import block_runs         # noqa: E402
import budget             # noqa: E402
import eye                # noqa: E402
import model_eye          # noqa: E402
import model_params       # noqa: E402
import spicerun           # noqa: E402
import training           # noqa: E402
from corner import UI, Corner, figure, log  # noqa: E402
from spicerun import SpiceError             # noqa: E402
from stimulus import counted_bits, stimulus  # noqa: E402

BIT_UNDER_TEST = 7
NOISE_RMS = 1e-3
JITTER_RMS = 2e-12


# -----------------------------------------------------------------------------
# Error-rate estimate
# -----------------------------------------------------------------------------

def log_tail(x):
    """Natural log of the Gaussian tail Q(x), without underflow for large x.

    Beyond x = 8 the tail is the normal density over the continued fraction
    of the Mills ratio, which converges fast there.
    """
    if x < 8.0:
        return math.log(0.5 * math.erfc(x / math.sqrt(2.0)))
    fraction = 0.0
    for k in range(60, 0, -1):
        fraction = k / (x + fraction)
    return -0.5 * x * x - 0.5 * math.log(2.0 * math.pi) - math.log(x + fraction)


def error_rate_log10(time_axis, voltage, bits, start, samples, used, ui=UI,
                     noise=NOISE_RMS, jitter=JITTER_RMS):
    """log10 of the mean error probability of the USED bits.

    SAMPLES holds each slicer's sampling instants with its threshold. An
    instant decides the bit whose UI at the slicer input (bit 0 from START)
    holds it, and every used bit from the first decided one on must have one. Its margin is the input's distance from the threshold on the
    side of the bit, and the jitter turns into voltage through the input's
    slope at the instant.
    """
    time_axis = np.asarray(time_axis, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    bits = np.asarray(bits)
    used = np.asarray(used, dtype=bool)
    if bits.size != used.size:
        raise ValueError("bits and flags differ in length")
    if time_axis.size < 2 or time_axis.size != voltage.size:
        raise ValueError("the waveform needs matching time and voltage of 2 points or more")
    slope = np.gradient(voltage, time_axis)

    margins, sigmas, decided = [], [], set()
    for instants, threshold in samples:
        instants = np.asarray(instants, dtype=float)
        index = np.floor((instants - start) / ui).astype(int)
        keep = (index >= 0) & (index < bits.size)
        keep[keep] = used[index[keep]]
        if np.any((instants[keep] < time_axis[0]) | (instants[keep] > time_axis[-1])):
            raise ValueError("a sampling instant lies outside the waveform")
        level = np.interp(instants[keep], time_axis, voltage)
        sign = np.where(bits[index[keep]] == 1, 1.0, -1.0)
        margins.append(sign * (level - threshold))
        sigmas.append(np.sqrt(noise ** 2
                              + (np.interp(instants[keep], time_axis, slope) * jitter) ** 2))
        decided.update(index[keep].tolist())
    # The first bits leave before the first sampling instant comes round.
    if not decided:
        raise ValueError("no counted bit has a sampling instant")
    expected = np.flatnonzero(used)
    missing = set(expected[expected >= min(decided)].tolist()) - decided
    if missing:
        raise ValueError(f"{len(missing)} counted bits have no sampling instant")
    ratio = np.concatenate(margins) / np.concatenate(sigmas)
    logs = np.array([log_tail(value) for value in ratio])
    peak = logs.max()
    total = peak + math.log(np.exp(logs - peak).sum()) - math.log(logs.size)
    return total / math.log(10.0)


# -----------------------------------------------------------------------------
# Model stage, shared with the lane bench
# -----------------------------------------------------------------------------

def model_stage(corner, bench, need_ready=True, need_clock=True):
    """Block runs, budget, training and the model's eye of one corner.

    When the clock lane carries no clock and NEED_CLOCK is false, the stage
    goes on with the driver and channel alone: the model's eye on a
    data-path file, with no training, codes or error rate.
    """
    data = block_runs.measure_data(corner)
    try:
        runs = block_runs.measure_clock(corner, data)
    except block_runs.ClockPathFailure as error:
        if need_clock:
            raise
        log(f"{error}; the clock path does not work at this corner, so nothing is trained, "
            "and the eye below comes from the driver and channel alone")
        runs = None
    params_file = corner.folder / "params.txt"
    model_params.write_params(params_file, (runs or data)["params"],
                              f"block runs of the {bench} bench at {corner.name}",
                              data_only=runs is None)

    log("budget: worst-case eye and taps")
    result = budget.budget(budget.read_steps(data["step_file"]))
    (corner.folder / "budget.json").write_text(json.dumps(result, indent=1, default=float))
    pre, post = result["pre"], result["post"]
    stim = stimulus(result)
    used = counted_bits(stim)
    mid_level = result["mid_level_v"]
    stage = {"runs": runs or data, "params_file": params_file, "budget": result,
             "stimulus": stim, "clock_path": runs is not None}

    before = spicerun.child_cpu_seconds()
    if runs is None:
        trained = {"trained": False, "training_us": None}
        codes = None
        wave = model_eye.eye_waveform(params_file, corner.folder / "model_eye", stim["victim"],
                                      stim["a"], stim["b"], pre, post, 0, instants=False)
    else:
        log("training all 16 bits on the model")
        trained = training.train(params_file, corner.folder / "training",
                                 bit_under_test=BIT_UNDER_TEST, taps=(pre, post))
        trained["trained"] = bool(trained["ready"] and not trained["failed"])
        if not trained["trained"]:
            message = (f"training ended without ready (failed {int(trained['failed'])}, "
                       f"status {trained['status']})")
            if need_ready:
                raise training.TrainingError(message)
            log(f"{message}; the eye below is taken at the codes the logic held at the end")
        codes = trained["codes"][BIT_UNDER_TEST]
        log(f"model eye at bit {BIT_UNDER_TEST}'s deskew code {codes['deskew']}")
        wave = model_eye.eye_waveform(params_file, corner.folder / "model_eye", stim["victim"],
                                      stim["a"], stim["b"], pre, post, codes["deskew"])
    stage["model_cpu_s"] = spicerun.child_cpu_seconds() - before

    start = eye.find_start(wave["time"], wave["voltage"], stim["victim"], ui=UI,
                           threshold=mid_level)
    opening = eye.fold(wave["time"], wave["voltage"], stim["victim"], start, ui=UI,
                       threshold=mid_level, skip=~used)
    stage.update({"training": trained, "codes": codes, "wave": wave, "start": start,
                  "eye": opening, "ber_log10": None})
    if runs is None:
        return stage

    params = runs["params"]
    samples = [(wave["samples_even"],
                params["tap"][codes["vref_even"]] + 1e-3 * params["offset_mv"][0]),
               (wave["samples_odd"],
                params["tap"][codes["vref_odd"]] + 1e-3 * params["offset_mv"][1])]
    stage["ber_log10"] = error_rate_log10(wave["time"], wave["voltage"], stim["victim"], start,
                                          samples, used)
    return stage


def print_model(stage):
    codes = stage["codes"]
    figure("eye_height_mv", 1e3 * stage["eye"]["eye_height_v"])
    figure("eye_width_ui", stage["eye"]["eye_width_ui"])
    # An untrained lane has no training time and no sampling instants to
    # judge, so both figures stay out and their rows fail.
    if stage["training"]["trained"]:
        figure("training_us", stage["training"]["training_us"])
        figure("ber_log10", stage["ber_log10"])
    if codes is not None:
        figure("deskew_code", codes["deskew"])
        figure("vref_code_even", codes["vref_even"])
        figure("vref_code_odd", codes["vref_odd"])
    figure("tap_pre", stage["budget"]["pre"])
    figure("tap_post", stage["budget"]["post"])


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def data_path(corner):
    """The model's eye on the driver and channel alone, with no clock path.

    This bench makes only the slice edge and step runs, so the planted slice
    resistor fault reruns it in about a tenth of the whole model bench's time.
    """
    data = block_runs.measure_data(corner)
    params_file = corner.folder / "params.txt"
    model_params.write_params(params_file, data["params"],
                              f"data block runs of the model_data bench at {corner.name}",
                              data_only=True)
    result = budget.budget(budget.read_steps(data["step_file"]))
    stim = stimulus(result)
    wave = model_eye.eye_waveform(params_file, corner.folder / "model_eye", stim["victim"],
                                  stim["a"], stim["b"], result["pre"], result["post"], 0,
                                  instants=False)
    start = eye.find_start(wave["time"], wave["voltage"], stim["victim"], ui=UI,
                           threshold=result["mid_level_v"])
    opening = eye.fold(wave["time"], wave["voltage"], stim["victim"], start, ui=UI,
                       threshold=result["mid_level_v"], skip=~counted_bits(stim))
    return data, result, opening


def main_data_path():
    corner = Corner()
    started = time.time()
    data, result, opening = data_path(corner)
    log("the eye below comes from the real-number model on the driver and channel of "
        f"the {corner.name} block runs, not from transistors")
    figure("eye_height_mv", 1e3 * opening["eye_height_v"])
    figure("eye_width_ui", opening["eye_width_ui"])
    figure("tap_pre", result["pre"])
    figure("tap_post", result["post"])
    figure("block_cpu_s", sum(data["cpu_s"].values()))
    figure("cpu_s", spicerun.total_cpu_seconds())
    figure("wall_s", time.time() - started)


def main():
    corner = Corner()
    started = time.time()
    stage = model_stage(corner, "model", need_ready=False, need_clock=False)
    report = {"corner": corner.name, "source": "real-number model",
              "clock_path": stage["clock_path"], "codes": stage["codes"], "training_us": stage["training"]["training_us"],
              "eye": {key: stage["eye"][key] for key in ("eye_height_v", "eye_width_ui",
                                                          "best_phase_s", "bits_used")},
              "ber_log10": stage["ber_log10"], "block_cpu_s": stage["runs"]["cpu_s"],
              "model_cpu_s": stage["model_cpu_s"]}
    (corner.folder / "model.json").write_text(json.dumps(report, indent=1, default=float))
    log("the eye, training time and error rate below come from the real-number model "
        f"on the {corner.name} parameter file, not from transistors")
    print_model(stage)
    figure("block_cpu_s", sum(stage["runs"]["cpu_s"].values()))
    figure("model_cpu_s", stage["model_cpu_s"])
    figure("cpu_s", spicerun.total_cpu_seconds())
    figure("wall_s", time.time() - started)


if __name__ == "__main__":
    try:
        if sys.argv[1:] == ["--data-path"]:
            main_data_path()
        elif sys.argv[1:]:
            raise ValueError(f"model_bench.py: unknown arguments {' '.join(sys.argv[1:])}")
        else:
            main()
    except (SpiceError, ValueError, training.TrainingError, model_eye.ModelError) as error:
        log(str(error))
        sys.exit(1)
