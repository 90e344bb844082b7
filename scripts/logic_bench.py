#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# logic_bench.py    Logic bench: slice cases on the model, reset test
# -----------------------------------------------------------------------------

import argparse
import os
import random
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import training  # noqa: E402
from training import BITS, TAPS, TrainingError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "tb" / "params"
RESET_TEST = ROOT / "tb" / "reset_test.py"
CORNERS = ("tt", "ss", "ff")
OFFSET_MV = 40.0


def log(message):
    print(f"logic: {message}", file=sys.stderr, flush=True)


# -----------------------------------------------------------------------------
# Cases
# -----------------------------------------------------------------------------

@dataclass
class Run:
    name: str
    case: str
    params_tx: str = "tt"
    params_rx: str = "tt"
    knobs: list = field(default_factory=list)
    plusargs: dict = field(default_factory=dict)


def cases(params):
    """Every case as its runs, in the order in which the figures are printed."""
    tt = params["tt"]
    step_mv = 1e3 * (tt["tap_v"][-1] - tt["tap_v"][0]) / (TAPS - 1)
    rng = random.Random(2)
    table = {}

    table["nominal"] = [Run("nominal", "nominal", knobs=["seed 1"],
                            plusargs={"prbs_words": 300})]

    table["skew_across_ui"] = [
        Run(f"skew_across_ui_{position}", "skew_across_ui",
            knobs=["seed 2"] + [f"skew_ps {bit} {50 * position}" for bit in range(BITS)])
        for position in range(10)]

    latency = [rng.randrange(4) for _ in range(BITS)]
    tx_reset_ns = 200 + rng.uniform(0, 4000)
    rx_reset_ns = 200 + rng.uniform(0, 4000)
    table["framing_reset_apart"] = [
        Run("framing_reset_apart", "framing_reset_apart",
            knobs=["seed 3"] + [f"skew_ps {bit} {500 * latency[bit]}" for bit in range(BITS)],
            plusargs={"tx_reset_ns": f"{tx_reset_ns:.1f}", "rx_reset_ns": f"{rx_reset_ns:.1f}",
                      "mission_words": 256})]

    signs = ((1, 1), (-1, -1), (1, -1), (-1, 1))
    table["offsets_40mv"] = [
        Run("offsets_40mv", "offsets_40mv",
            knobs=["seed 4"] + [f"offset_mv {bit} {OFFSET_MV * signs[bit % 4][0]:g} "
                                f"{OFFSET_MV * signs[bit % 4][1]:g}" for bit in range(BITS)],
            plusargs={"prbs_words": 200})]

    table["window_edge"] = [
        Run("window_edge", "window_edge",
            knobs=["seed 5", "level_scale 0.5"] + [f"skew_ps {bit} 60" for bit in range(BITS)])]

    # Bit b's offsets move by b/16 of a Vref step on top of 40 mV, so every
    # run puts the crossings of both slicers at 16 positions between taps.
    table["opposite_offsets_mid_levels"] = [
        Run(f"opposite_offsets_mid_levels_{level}", "opposite_offsets_mid_levels",
            knobs=[f"seed {10 + level}", f"mid_shift_mv {(level - 8) * step_mv:.4f}"]
            + [f"offset_mv {bit} {OFFSET_MV + bit * step_mv / 16:.4f} "
               f"{-OFFSET_MV - bit * step_mv / 16:.4f}" for bit in range(BITS)],
            plusargs={"prbs_words": 50, "mission_words": 16})
        for level in range(16)]

    opposite = [f"offset_mv {bit} {OFFSET_MV * (1 if bit % 2 else -1):g} "
                f"{OFFSET_MV * (-1 if bit % 2 else 1):g}" for bit in range(BITS)]
    table["opposite_die_corners"] = [
        Run(f"opposite_die_corners_{tx}_{rx}", "opposite_die_corners", tx, rx,
            knobs=[f"seed {seed}"] + opposite, plusargs={"prbs_words": 300})
        for tx, rx, seed in (("ss", "ff", 6), ("ff", "ss", 7))]

    for late in (5, 50):
        table[f"tx_late_{late}us"] = [
            Run(f"tx_late_{late}us", f"tx_late_{late}us", knobs=["seed 8"],
                plusargs={"tx_reset_ns": 200 + 1000 * late, "rx_reset_ns": 200,
                          "wait_limit_us": 130})]

    table["no_forwarded_clock"] = [
        Run("no_forwarded_clock", "no_forwarded_clock", knobs=["clock_start_ns never"],
            plusargs={"wait_limit_us": 20})]
    table["clock_lost_mid_sweep"] = [
        Run("clock_lost_mid_sweep", "clock_lost_mid_sweep", knobs=["seed 9"],
            plusargs={"clock_gap_ns": 3000, "lost_at_code": 40})]
    table["ppm_100"] = [
        Run("ppm_100", "ppm_100", knobs=["seed 10", "tx_ppm 100"],
            plusargs={"prbs_words": 300, "mission_words": 6000})]
    table["deskew_write_in_hold"] = [
        Run("deskew_write_in_hold", "deskew_write_in_hold", knobs=["seed 11"])]

    # The even slicer of bit 5 crosses 10 mV under tap 0, past the ladder,
    # while the eye stays open at the taps near the bottom.
    offset_mv = training.mid_levels_mv(tt, tt)[5] - 1e3 * tt["tap_v"][0] + 10.0
    table["no_vref_window"] = [
        Run("no_vref_window", "no_vref_window",
            knobs=["seed 12", f"offset_mv 5 {offset_mv:.3f} 0"])]
    return table


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

CODE_FIGURES = ("deskew", "vref_even", "vref_odd", "vref_even_nearest", "vref_odd_nearest", "centre",
                "eye_first", "eye_last")


def combine(name, values):
    """One figure from the runs of a case: the least of counts and eyes, else the largest."""
    if name.endswith(("_words", "_bits")) or name in ("eye_codes", "flagged"):
        return min(values)
    return max(values)


def summarise(table, outcomes):
    """Totals and every case's own figures from the runs' results.

    A case of several runs prints its counts and worst values over the runs,
    and where it scanned the eye, each run's deskew code beside the centre.
    """
    totals = {"failures": 0, "checks": 0}
    figures = []
    for case, runs in table.items():
        results = [outcomes[run.name] for run in runs]
        failures = sum(result["failures"] for result in results)
        checks = sum(result["checks"] for result in results)
        totals["failures"] += failures
        totals["checks"] += checks
        figures += [(f"{case}_failures", failures), (f"{case}_checks", checks)]
        if len(runs) == 1:
            figures += [(f"{case}_{name}", value) for name, value in results[0]["figures"].items()]
            continue
        figures.append((f"{case}_ready_runs", sum(result["ready"] for result in results)))
        names = []
        for result in results:
            names += [name for name in result["figures"]
                      if name not in names and name not in CODE_FIGURES]
        for name in names:
            values = [result["figures"][name] for result in results if name in result["figures"]]
            figures.append((f"{case}_{name}", combine(name, values)))
        for run, result in zip(runs, results):
            if "centre" in result["figures"]:
                figures += [(f"{run.name}_{name}", result["figures"][name])
                            for name in ("deskew", "centre")]
    window = outcomes.get("no_vref_window")
    totals["no_window_flagged"] = int(window is not None
                                      and window["figures"].get("flagged") == 1.0)
    return totals, figures


def format_value(value):
    return str(int(value)) if float(value) == int(value) else f"{value:.6g}"


# -----------------------------------------------------------------------------
# Reset test
# -----------------------------------------------------------------------------

def parse_reset_test(text):
    found = re.findall(r"^\s*reset_unknowns\s*=\s*(\d+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise TrainingError("the reset test printed no single 'reset_unknowns = N'")
    return int(found[0])


def reset_unknowns(folder):
    if not RESET_TEST.exists():
        raise TrainingError(f"{RESET_TEST} is missing, so the reset test cannot run")
    log_file = folder / "reset_test.log"
    result = subprocess.run([sys.executable, str(RESET_TEST), "--out", str(folder / "reset_test")],
                            cwd=ROOT, capture_output=True, text=True)
    log_file.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise TrainingError(f"the reset test exited with {result.returncode} (see {log_file})")
    return parse_reset_test(result.stdout)


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Logic bench of the slice.")
    parser.add_argument("--params", default=str(PARAMS),
                        help="folder holding the tt, ss and ff parameter files")
    parser.add_argument("--out", help="run folder (default: $SIGNOFF_DIR, else build/run_logic)")
    parser.add_argument("--only", nargs="+", help="cases to run, for debugging")
    parser.add_argument("--jobs", type=int, default=2, help="runs at once")
    args = parser.parse_args(argv)

    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "run_logic")
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    started = time.time()

    try:
        params = {corner: training.read_params(Path(args.params) / f"{corner}.txt")
                  for corner in CORNERS}
        table = cases(params)
        if args.only:
            unknown = sorted(set(args.only) - set(table))
            if unknown:
                raise TrainingError(f"unknown cases: {', '.join(unknown)}")
            table = {name: runs for name, runs in table.items() if name in args.only}
        binary = training.build(folder / "build")
        log(f"compiled in {time.time() - started:.0f} s")
        unknowns = reset_unknowns(folder)
        runs = [run for case_runs in table.values() for run in case_runs]
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            futures = {run.name: pool.submit(training.run_case, binary, folder, run.name,
                                             run.case, params[run.params_tx],
                                             params[run.params_rx], run.knobs, run.plusargs)
                       for run in runs}
            outcomes = {name: future.result() for name, future in futures.items()}
    except TrainingError as error:
        log(str(error))
        return 1

    for name, result in outcomes.items():
        if result["failures"]:
            log(f"{name}: {result['failures']} of {result['checks']} checks failed "
                f"(see {result['log']})")

    totals, figures = summarise(table, outcomes)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = usage.ru_utime + usage.ru_stime
    print(f"failures = {totals['failures']}")
    print(f"checks = {totals['checks']}")
    print(f"no_window_flagged = {totals['no_window_flagged']}")
    print(f"reset_unknowns = {unknowns}")
    for name, value in figures:
        print(f"{name} = {format_value(value)}")
    print(f"cpu_s = {cpu_s:.1f}")
    log(f"{len(outcomes)} runs, {time.time() - started:.0f} s wall, {cpu_s:.0f} CPU s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
