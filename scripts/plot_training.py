#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# plot_training.py    Deskew and Vref sweeps of one bit's training
# -----------------------------------------------------------------------------

import argparse
import resource
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import training                     # noqa: E402
from training import TrainingError  # noqa: E402

ROOT           = Path(__file__).resolve().parent.parent
DEFAULT_PARAMS = ROOT / "tb" / "params" / "tt.txt"
DEFAULT_FOLDER = ROOT / "build" / "run_plots" / "training_tt"
DEFAULT_OUT    = ROOT / "doc" / "img" / "training_tt.png"
FORMAT         = "format mamori-slice-trace 1"
BIT_UNDER_TEST = 7
PRBS_WORDS     = 100

DESKEW_CODES = 128
VREF_SLOTS   = 32
TAPS         = 64
WORD_COUNT   = 64       # bits of one slicer in a count window

STEP_CLOCK   = 1
STEP_DESKEW  = 3
STEP_VREF    = 4
STEP_CHECK   = 5
STEP_RESTART = 8
STEP_NAMES   = {1: "clock", 2: "pre-trim", 3: "deskew", 4: "Vref", 5: "check", 6: "align",
                7: "ready", 8: "restart", 9: "failed"}
STEP_COLORS  = {1: "0.75", 2: "tab:purple", 3: "tab:blue", 4: "tab:green", 5: "tab:olive",
                6: "tab:cyan", 7: "tab:grey", 8: "tab:red", 9: "black"}

# Fields after the keyword of each trace line
FIELDS = {"case": 1, "bit": 1, "start": 1, "step": 5, "apply": 6, "result": 7, "ready": 1}


# -----------------------------------------------------------------------------
# Trace file
# -----------------------------------------------------------------------------

def read_trace(path):
    """Read the testbench's training trace into its header and events.

    Each event is (keyword, time in ps, integer fields). A missing file, an
    unknown or short line, a value that is not a whole number, and a trace
    without its header or its last line 'end' raise TrainingError.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise TrainingError(f"{path}:0: cannot read the trace ({error.strerror})") from None
    if not lines or lines[0].strip() != FORMAT:
        raise TrainingError(f"{path}:1: '{FORMAT}' expected")

    trace = {"path": str(path), "case": None, "bit": None, "start": None, "events": []}
    ended = False
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if ended:
            raise TrainingError(f"{path}:{number}: text after 'end'")
        keyword = fields[0]
        if keyword == "end" and len(fields) == 1:
            ended = True
            continue
        if keyword not in FIELDS or len(fields) != FIELDS[keyword] + 1:
            raise TrainingError(f"{path}:{number}: '{line.strip()}' is not understood")
        if keyword == "case":
            trace["case"] = fields[1]
            continue
        try:
            values = [int(field) for field in fields[1:]]
        except ValueError:
            raise TrainingError(f"{path}:{number}: '{line.strip()}' holds a value that is "
                                f"not a whole number") from None
        if keyword == "bit":
            trace["bit"] = values[0]
        elif keyword == "start":
            trace["start"] = values[0]
        else:
            trace["events"].append((keyword, values[0], values[1:]))

    if not ended:
        raise TrainingError(f"{path}: no 'end' line, so the run did not finish")
    missing = [name for name in ("case", "bit", "start") if trace[name] is None]
    if missing:
        raise TrainingError(f"{path}: {', '.join(missing)} missing")
    return trace


def training_sweeps(trace):
    """Sweeps, kept codes and step times of the last bring-up before ready.

    Times are in microseconds from the receive reset release. Every deskew
    code and every Vref slot must have exactly one result, with counts
    within 0 to 64.
    """
    path = trace["path"]
    events = trace["events"]
    readies = [index for index, event in enumerate(events) if event[0] == "ready"]
    if not readies:
        raise TrainingError(f"{path}: the trace never reaches ready")
    ready_index = readies[0]
    attempts = [index for index, event in enumerate(events[:ready_index])
                if event[0] == "step" and event[2][0] == STEP_CLOCK]
    if not attempts:
        raise TrainingError(f"{path}: no step 1 before ready")
    attempt = events[attempts[-1]:ready_index]

    def microseconds(time_ps):
        return (time_ps - trace["start"]) * 1e-6

    # Step strip over the whole run up to ready
    steps = []
    for keyword, time_ps, values in events[:ready_index]:
        if keyword == "step":
            if steps:
                steps[-1]["stop_us"] = microseconds(time_ps)
            steps.append({"step": values[0], "start_us": microseconds(time_ps)})
    ready_us = microseconds(events[ready_index][1])
    if not steps:
        raise TrainingError(f"{path}: no step line before ready")
    steps[-1]["stop_us"] = ready_us

    # Codes of each slot and the counts that came back for it
    codes = {STEP_DESKEW: {}, STEP_VREF: {}}
    counts = {STEP_DESKEW: {}, STEP_VREF: {}}
    kept = {}
    for keyword, _, values in attempt:
        if keyword == "apply" and values[0] in codes:
            codes[values[0]][values[1]] = values[2:]
        elif keyword == "result" and values[0] in counts:
            if values[1] in counts[values[0]]:
                raise TrainingError(f"{path}: step {values[0]} slot {values[1]} has two results")
            if any(not 0 <= count <= WORD_COUNT for count in values[2:]):
                raise TrainingError(f"{path}: step {values[0]} slot {values[1]} has a count "
                                    f"outside 0 to {WORD_COUNT}")
            counts[values[0]][values[1]] = values[2:]
        elif keyword == "step" and values[0] not in kept:
            kept[values[0]] = values[1:]

    for step, slots in ((STEP_DESKEW, DESKEW_CODES), (STEP_VREF, VREF_SLOTS)):
        for table, name in ((codes[step], "codes"), (counts[step], "results")):
            absent = sorted(set(range(slots)) - set(table))
            if absent or len(table) != slots:
                raise TrainingError(f"{path}: {STEP_NAMES[step]} sweep {name} incomplete "
                                    f"({len(absent)} of {slots} slots missing)")
    for step in (STEP_VREF, STEP_CHECK):
        if step not in kept:
            raise TrainingError(f"{path}: step {step} never started before ready")

    deskew = [codes[STEP_DESKEW][slot][0] for slot in range(DESKEW_CODES)]
    vref_even = [codes[STEP_VREF][slot][1] for slot in range(VREF_SLOTS)]
    vref_odd = [codes[STEP_VREF][slot][2] for slot in range(VREF_SLOTS)]
    for name, values, limit in (("deskew", deskew, DESKEW_CODES), ("Vref", vref_even, TAPS),
                                ("Vref", vref_odd, TAPS)):
        if any(not 0 <= value < limit for value in values):
            raise TrainingError(f"{path}: a {name} code is outside 0 to {limit - 1}")

    return {
        "bit":            trace["bit"],
        "deskew_codes":   deskew,
        "errors_even":    [counts[STEP_DESKEW][slot][0] for slot in range(DESKEW_CODES)],
        "errors_odd":     [counts[STEP_DESKEW][slot][1] for slot in range(DESKEW_CODES)],
        "vref_even":      vref_even,
        "vref_odd":       vref_odd,
        "ones_even":      [counts[STEP_VREF][slot][2] for slot in range(VREF_SLOTS)],
        "ones_odd":       [counts[STEP_VREF][slot][3] for slot in range(VREF_SLOTS)],
        "kept_deskew":    kept[STEP_VREF][0],
        "chosen_even":    kept[STEP_CHECK][1],
        "chosen_odd":     kept[STEP_CHECK][2],
        "steps":          steps,
        "ready_us":       ready_us,
        "restarts":       sum(1 for entry in steps if entry["step"] == STEP_RESTART),
    }


# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------

def run_training(params_file, folder, bit=BIT_UNDER_TEST):
    """Build the testbench and run the nominal case with the trace on."""
    params = training.read_params(params_file)
    folder = Path(folder).resolve()
    binary = training.build(folder)
    trace_file = folder / "trace.txt"
    if trace_file.exists():
        trace_file.unlink()
    plusargs = {"bit_under_test": bit, "prbs_words": PRBS_WORDS, "trace": trace_file}
    results = training.run_case(binary, folder, "train", "nominal", params, params, (), plusargs)
    if not results["ready"] or results["failed"]:
        raise TrainingError(f"the nominal run at {params['corner']} did not reach ready")

    sweeps = training_sweeps(read_trace(trace_file))
    trained = results["codes"][bit]
    if (sweeps["kept_deskew"], sweeps["chosen_even"], sweeps["chosen_odd"]) != \
            (trained["deskew"], trained["vref_even"], trained["vref_odd"]):
        raise TrainingError(f"{trace_file}: kept codes differ from the results file's "
                            f"{trained}")
    return params, results, sweeps


# -----------------------------------------------------------------------------
# Plot
# -----------------------------------------------------------------------------

def plot(sweeps, results, corner, params_name, output, run=""):
    bit = sweeps["bit"]
    figure, (deskew_axes, vref_axes, strip) = plt.subplots(
        3, 1, figsize=(6.4, 7.2), gridspec_kw={"height_ratios": [3, 3, 1.2]})

    # Deskew sweep
    deskew_axes.step(sweeps["deskew_codes"], sweeps["errors_even"], where="mid",
                     color="tab:blue", label="even slicer")
    deskew_axes.step(sweeps["deskew_codes"], sweeps["errors_odd"], where="mid",
                     color="tab:orange", linestyle="--", label="odd slicer")
    kept = sweeps["kept_deskew"]
    deskew_axes.axvline(kept, color="black", linewidth=0.8, linestyle=":")
    deskew_axes.annotate(f"kept code {kept}", (kept, 0.8 * WORD_COUNT), xytext=(6, 0),
                         textcoords="offset points", fontsize=8)
    deskew_axes.set_xlim(-1, DESKEW_CODES)
    deskew_axes.set_ylim(-2, WORD_COUNT + 2)
    deskew_axes.set_xlabel("deskew code", fontsize=9)
    deskew_axes.set_ylabel("errors in 64 bits", fontsize=9)
    deskew_axes.set_title("deskew sweep (PRBS7, Vref at the pre-trim codes)", fontsize=9)
    deskew_axes.legend(loc="upper right", fontsize=8)
    deskew_axes.grid(True, linewidth=0.3)

    # Vref sweep
    vref_axes.step(sweeps["vref_even"], sweeps["ones_even"], where="mid", color="tab:blue",
                   label="even slicer")
    vref_axes.step(sweeps["vref_odd"], sweeps["ones_odd"], where="mid", color="tab:orange",
                   linestyle="--", label="odd slicer")
    vref_axes.axhline(WORD_COUNT / 2, color="grey", linewidth=0.6, linestyle=":")
    for code, color in ((sweeps["chosen_even"], "tab:blue"), (sweeps["chosen_odd"], "tab:orange")):
        vref_axes.axvline(code, color=color, linewidth=0.8, linestyle=":")
    vref_axes.annotate(f"chosen {sweeps['chosen_even']} (even), {sweeps['chosen_odd']} (odd)",
                       (max(sweeps["chosen_even"], sweeps["chosen_odd"]), 0.6 * WORD_COUNT),
                       xytext=(6, 0), textcoords="offset points", fontsize=8)
    codes = sweeps["vref_even"] + sweeps["vref_odd"]
    vref_axes.set_xlim(min(codes) - 1, max(codes) + 1)
    vref_axes.set_ylim(-2, WORD_COUNT + 2)
    vref_axes.set_xlabel("Vref code", fontsize=9)
    vref_axes.set_ylabel("ones in 64 bits", fontsize=9)
    vref_axes.set_title("Vref sweep (calibration preset, line at mid level)", fontsize=9)
    vref_axes.legend(loc="upper right", fontsize=8)
    vref_axes.grid(True, linewidth=0.3)

    # Step strip
    for entry in sweeps["steps"]:
        width = entry["stop_us"] - entry["start_us"]
        strip.broken_barh([(entry["start_us"], width)], (0, 1),
                          facecolors=STEP_COLORS.get(entry["step"], "white"), edgecolor="white")
        label = f"{entry['step']} {STEP_NAMES.get(entry['step'], '')}" if width > 2.5 \
            else str(entry["step"]) if width > 0.25 else ""
        strip.text(entry["start_us"] + width / 2, 0.5, label, ha="center", va="center",
                   fontsize=7, color="white")
    strip.axvline(sweeps["ready_us"], color="black", linewidth=0.8)
    strip.annotate(f"ready {sweeps['ready_us']:.2f} µs", (sweeps["ready_us"], 1.0),
                   xytext=(-4, 3), textcoords="offset points", ha="right", fontsize=8)
    strip.set_xlim(0, 1.02 * sweeps["ready_us"])
    strip.set_ylim(0, 1.35)
    strip.set_yticks([])
    strip.set_title("steps: 1 clock, 2 pre-trim, 3 deskew, 4 Vref, 5 check, 6 alignment, "
                    "7 ready", fontsize=9)
    strip.set_xlabel("time from the receive reset release (µs)", fontsize=9)

    for axes in (deskew_axes, vref_axes, strip):
        axes.tick_params(labelsize=8)
    figure.suptitle(f"Training of bit {bit} on the real-number model at {corner}", fontsize=10)
    figure.text(0.5, 0.005,
                f"Model, not transistors: the RTL of both dies on slice_model (Verilator), "
                f"nominal case, one parameter file for both dies,\n"
                f"transmit reset preset (pre 1, post 1). Counts are the receive logic's own. "
                f"{sweeps['restarts']} restarts, {results['failures']} of {results['checks']} "
                f"testbench checks failed.\n"
                f"Run: python3 scripts/plot_training.py --params {params_name}"
                + (f"\nParameter file from {run}" if run else ""),
                ha="center", va="bottom", fontsize=7)
    figure.tight_layout(rect=(0, 0.09 if run else 0.07, 1, 1))

    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=90)
    plt.close(figure)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot one bit's deskew and Vref sweeps.")
    parser.add_argument("--params", type=Path, default=DEFAULT_PARAMS, help="model parameter file")
    parser.add_argument("--folder", type=Path, default=DEFAULT_FOLDER, help="build and run folder")
    parser.add_argument("--bit", type=int, default=BIT_UNDER_TEST)
    parser.add_argument("-o", "--output", type=Path, default=DEFAULT_OUT)
    parser.add_argument("--run", default="", help="the run that wrote the parameter file")
    parser.add_argument("--name", help="the parameter file's name in the footer")
    args = parser.parse_args(argv)

    try:
        params, results, sweeps = run_training(args.params, args.folder, args.bit)
        name = args.params.resolve()
        name = name.relative_to(ROOT) if name.is_relative_to(ROOT) else name
        plot(sweeps, results, params["corner"], args.name or name, args.output, args.run)
    except TrainingError as error:
        print(f"plot_training: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"plot_training: wrote {args.output}")
    print(f"training_us = {sweeps['ready_us']:.2f}")
    print(f"kept_deskew = {sweeps['kept_deskew']}")
    print(f"chosen_vref = {sweeps['chosen_even']} {sweeps['chosen_odd']}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime + children.ru_utime + children.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
