#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# plot_bathtub.py    Estimated error rate across the UI on the model
# -----------------------------------------------------------------------------

import argparse
import math
import resource
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import budget                          # noqa: E402
import eye                             # noqa: E402
import model_eye                       # noqa: E402
import training                        # noqa: E402
from bits import as_bits               # noqa: E402
from model_bench import JITTER_RMS, NOISE_RMS, log_tail  # noqa: E402
from stimulus import counted_bits, stimulus  # noqa: E402
from training import TrainingError     # noqa: E402

ROOT           = Path(__file__).resolve().parent.parent
DEFAULT_PARAMS = ROOT / "tb" / "params" / "ss.txt"
DEFAULT_FOLDER = ROOT / "build" / "run_plots" / "bathtub_ss"
DEFAULT_OUT    = ROOT / "doc" / "img" / "bathtub_ss.png"
BIT_UNDER_TEST = 7
UI             = 500e-12
PHASE_STEP     = 1e-12
TARGET_LOG10   = -12.0
FLOOR_LOG10    = -50.0     # lowest value drawn


# -----------------------------------------------------------------------------
# Margin scan
# -----------------------------------------------------------------------------

def margin_scan(time_axis, voltage, bits, used, start, thresholds, ui=UI, step=PHASE_STEP,
                noise=NOISE_RMS, jitter=JITTER_RMS):
    """log10 of the estimated error rate at every phase of the UI.

    At each phase every used bit is sampled at start + bit*ui + phase and
    its margin is taken against every threshold, on the side of the bit.
    The jitter turns into voltage through the input's slope there. The
    estimate is the Gaussian tail of the smallest margin over its sigma.
    """
    time_axis, voltage = eye.check_waveform(time_axis, voltage)
    bits = as_bits(bits)
    used = np.asarray(used, dtype=bool)
    if used.shape != bits.shape:
        raise ValueError(f"flags ({used.size}) and bits ({bits.size}) differ in length")
    if not np.any(used):
        raise ValueError("no bit is used")
    thresholds = np.asarray(thresholds, dtype=float).ravel()
    if thresholds.size == 0 or not np.all(np.isfinite(thresholds)):
        raise ValueError("finite thresholds are needed")
    if not (noise > 0 and jitter >= 0):
        raise ValueError("the noise must be positive and the jitter not negative")
    per_ui = round(ui / step)
    if per_ui < 2 or abs(per_ui * step - ui) > 1e-6 * ui:
        raise ValueError(f"UI {ui:.6g} s is not a whole number of {step:.6g} s phase steps")

    phases = np.arange(per_ui) * step
    index = np.flatnonzero(used)
    instants = start + index[:, None] * ui + phases[None, :]
    if instants.min() < time_axis[0] or instants.max() > time_axis[-1]:
        raise ValueError("the used bits' UIs are not all inside the waveform")

    level = np.interp(instants, time_axis, voltage)
    slope = np.interp(instants, time_axis, np.gradient(voltage, time_axis))
    sigma = np.sqrt(noise ** 2 + (slope * jitter) ** 2)
    sign = np.where(bits[index] == 1, 1.0, -1.0)[:, None, None]
    margin = sign * (level[:, :, None] - thresholds[None, None, :])
    ratio = (margin / sigma[:, :, None]).min(axis=2)

    worst = ratio.argmin(axis=0)
    columns = np.arange(per_ui)
    worst_ratio = ratio[worst, columns]
    return {
        "phases":       phases,
        "ratio":        worst_ratio,
        "margin_v":     margin.min(axis=2)[worst, columns],
        "worst_bit":    index[worst],
        "log10":        np.array([log_tail(value) for value in worst_ratio]) / math.log(10.0),
        "bits_used":    int(index.size),
    }


def sampling_phase(instants, first_bit, start, ui=UI):
    """Phase within the UI of instants that sample every second bit from first_bit.

    The instants must agree within a picosecond.
    """
    instants = np.asarray(instants, dtype=float)
    if instants.size == 0 or not np.all(np.isfinite(instants)):
        raise ValueError("no finite sampling instants")
    offsets = instants - start - (first_bit + 2 * np.arange(instants.size)) * ui
    if np.ptp(offsets) > 1e-12:
        raise ValueError(f"sampling instants spread over {np.ptp(offsets) * 1e12:.1f} ps")
    return float(np.mean(offsets) % ui)


def open_width(phases, log10, level, around):
    """Width in seconds of the span around phase index `around` that stays below `level`.

    The span wraps over the UI edge and its ends are interpolated. A phase
    above the level gives 0.
    """
    log10 = np.asarray(log10, dtype=float)
    count = log10.size
    step = phases[1] - phases[0]
    opening = level - log10
    if opening[around] <= 0:
        return 0.0
    if np.all(opening > 0):
        return count * step

    right = around
    while opening[(right + 1) % count] > 0:
        right += 1
    left = around
    while opening[(left - 1) % count] > 0:
        left -= 1

    def fraction(inside, outside):
        return inside / (inside - outside)

    tail = fraction(opening[right % count], opening[(right + 1) % count])
    head = fraction(opening[left % count], opening[(left - 1) % count])
    return (right - left + tail + head) * step


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def corner_budget(params):
    """The budget of the parameter file's own step responses."""
    rows = np.asarray(params["step"], dtype=float)
    time_axis = np.arange(rows.shape[0]) * params["step_dt_ps"] * 1e-12
    steps = {"time": time_axis, "victim": rows[:, 0], "aggressor_a": rows[:, 1],
             "aggressor_b": rows[:, 2]}
    return budget.budget(steps, ui=params["ui_ps"] * 1e-12)


def run_scan(params_file, folder, bit=BIT_UNDER_TEST):
    """Training at the corner, the model eye at the trained code, and the scan."""
    params = training.read_params(params_file)
    folder = Path(folder).resolve()
    result = corner_budget(params)
    pre, post = result["pre"], result["post"]

    trained = training.train(params_file, folder / "training", bit_under_test=bit,
                             taps=(pre, post))
    if not trained["ready"] or trained["failed"]:
        raise TrainingError(f"training at {params['corner']} did not reach ready")
    codes = trained["codes"][bit]

    stim = stimulus(result)
    wave = model_eye.eye_waveform(params_file, folder / "model_eye", stim["victim"], stim["a"],
                                  stim["b"], pre, post, codes["deskew"])
    used = counted_bits(stim)
    start = eye.find_start(wave["time"], wave["voltage"], stim["victim"], ui=UI,
                           threshold=result["mid_level_v"])
    thresholds = {"even": params["tap_v"][codes["vref_even"]] + 1e-3 * params["offset_even_mv"],
                  "odd": params["tap_v"][codes["vref_odd"]] + 1e-3 * params["offset_odd_mv"]}
    scan = margin_scan(wave["time"], wave["voltage"], stim["victim"], used, start,
                       list(thresholds.values()))

    instants = {"even": sampling_phase(wave["samples_even"], 0, start),
                "odd": sampling_phase(wave["samples_odd"], 1, start)}
    marks = {}
    for name, phase in instants.items():
        nearest = int(round(phase / PHASE_STEP)) % scan["phases"].size
        marks[name] = {"phase_s": phase, "log10": float(scan["log10"][nearest]),
                       "width_s": open_width(scan["phases"], scan["log10"], TARGET_LOG10,
                                             nearest)}
    return {"params": params, "budget": result, "training": trained, "codes": codes,
            "thresholds": thresholds, "scan": scan, "marks": marks}


# -----------------------------------------------------------------------------
# Plot
# -----------------------------------------------------------------------------

def plot(outcome, params_name, output, run=""):
    scan = outcome["scan"]
    codes = outcome["codes"]
    corner = outcome["params"]["corner"]
    figure, axes = plt.subplots(figsize=(6.4, 5.0))

    phases_ps = 1e12 * scan["phases"]
    axes.plot(phases_ps, np.maximum(scan["log10"], FLOOR_LOG10), color="tab:blue")
    axes.axhline(TARGET_LOG10, color="tab:red", linewidth=0.8, linestyle="--")
    axes.annotate("1e-12", (phases_ps[phases_ps.size // 4], TARGET_LOG10), xytext=(0, 3),
                  textcoords="offset points", ha="center", fontsize=8, color="tab:red")
    for row, (name, color) in enumerate((("even", "tab:green"), ("odd", "tab:purple"))):
        mark = outcome["marks"][name]
        phase_ps = 1e12 * mark["phase_s"]
        axes.axvline(phase_ps, color=color, linewidth=0.9, linestyle=":")
        axes.annotate(f"{name} slicer, trained: {phase_ps:.0f} ps, log10 {mark['log10']:.0f}\n"
                      f"open below 1e-12: {1e12 * mark['width_s']:.0f} ps",
                      (phase_ps, -20.0 - 8.0 * row), xytext=(5, 0), textcoords="offset points",
                      fontsize=8, color=color, va="top")
    axes.set_xlim(0, phases_ps[-1] + 1)
    axes.set_ylim(FLOOR_LOG10, 0.5)
    axes.set_xlabel("sampling phase from the mean data crossing (ps)", fontsize=9)
    axes.set_ylabel("log10 estimated error rate", fontsize=9)
    axes.tick_params(labelsize=8)
    axes.grid(True, linewidth=0.3)

    budget_result = outcome["budget"]
    figure.suptitle(f"Margin across the UI, bit {BIT_UNDER_TEST}, real-number model at {corner}",
                    fontsize=10)
    figure.text(0.5, 0.005,
                f"Model estimate, not transistors: the model's eye on the lane's bit patterns "
                f"(PRBS7 and the budget's worst cases,\n"
                f"pre {budget_result['pre']} post {budget_result['post']}), "
                f"{scan['bits_used']} bits. At each phase the worst bit against either slicer's "
                f"threshold, with {1e3 * NOISE_RMS:g} mV rms noise\n"
                f"at the slicer input and {1e12 * JITTER_RMS:g} ps rms random jitter through the "
                f"local slope. Values below 1e{FLOOR_LOG10:.0f} are drawn at the axis.\n"
                f"Trained by the nominal run at {corner} (deskew {codes['deskew']}, "
                f"Vref {codes['vref_even']} and {codes['vref_odd']}).\n"
                f"Run: python3 scripts/plot_bathtub.py --params {params_name}"
                + (f"\nParameter file from {run}" if run else ""),
                ha="center", va="bottom", fontsize=7)
    figure.tight_layout(rect=(0, 0.17 if run else 0.15, 1, 1))

    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=90)
    plt.close(figure)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the estimated error rate across the UI.")
    parser.add_argument("--params", type=Path, default=DEFAULT_PARAMS, help="model parameter file")
    parser.add_argument("--folder", type=Path, default=DEFAULT_FOLDER, help="build and run folder")
    parser.add_argument("-o", "--output", type=Path, default=DEFAULT_OUT)
    parser.add_argument("--run", default="", help="the run that wrote the parameter file")
    parser.add_argument("--name", help="the parameter file's name in the footer")
    args = parser.parse_args(argv)

    try:
        outcome = run_scan(args.params, args.folder)
        name = args.params.resolve()
        name = name.relative_to(ROOT) if name.is_relative_to(ROOT) else name
        plot(outcome, args.name or name, args.output, args.run)
    except (TrainingError, model_eye.ModelError, ValueError) as error:
        print(f"plot_bathtub: {error}", file=sys.stderr)
        return 1

    scan = outcome["scan"]
    best = int(np.argmin(scan["log10"]))
    print(f"plot_bathtub: wrote {args.output}")
    print(f"best_phase_ps = {1e12 * scan['phases'][best]:.0f}")
    print(f"best_margin_mv = {1e3 * scan['margin_v'][best]:.1f}")
    for name, mark in outcome["marks"].items():
        print(f"{name}_phase_ps = {1e12 * mark['phase_s']:.1f}")
        print(f"{name}_log10 = {mark['log10']:.1f}")
        print(f"{name}_width_ps = {1e12 * mark['width_s']:.1f}")
    usage = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime + children.ru_utime + children.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
