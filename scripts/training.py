#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# training.py    Verilator runs of the slice testbench
# -----------------------------------------------------------------------------

import argparse
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_params  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BITS = 16
TAPS = 64
TOP = "slice_tb"
TESTBENCH = ("tb/slicer_monitor.sv", "tb/slice_tb.sv")
SETTLING = 0.005          # the model's settling band, a fraction of the victim's step

# A model assertion goes through $error, and the raised limit lets the run
# go on so that the testbench counts every one.
RUN_OPTIONS = ("+verilator+seed+1", "+verilator+rand+reset+0", "+verilator+error+limit+100000")

BIT_FIELDS = ("deskew", "vref_even", "vref_odd")
SCALARS = ("ready", "failed", "training_us", "restarts", "status", "checks", "failures")


class TrainingError(RuntimeError):
    pass


def log(message):
    print(f"training: {message}", file=sys.stderr, flush=True)


# -----------------------------------------------------------------------------
# Build
# -----------------------------------------------------------------------------

def sources(root=ROOT):
    """RTL in the order of rtl/files.f, then the model, then the testbench."""
    root = Path(root)
    order = root / "rtl" / "files.f"
    if not order.exists():
        raise TrainingError(f"{order} is missing")
    rtl = [root / "rtl" / line.strip() for line in order.read_text().splitlines()
           if line.strip() and not line.strip().startswith(("#", "//"))]
    model = sorted((root / "model").glob("*_pkg.sv")) + sorted(
        path for path in (root / "model").glob("*.sv") if not path.name.endswith("_pkg.sv"))
    if not rtl:
        raise TrainingError(f"{order} lists no file")
    if not model:
        raise TrainingError(f"no model under {root / 'model'}")
    files = rtl + model + [root / name for name in TESTBENCH]
    for path in files:
        if not path.exists():
            raise TrainingError(f"{path} is missing")
    return files


def build(folder, root=ROOT):
    """Compile the RTL, the model and the testbench into folder; return the binary."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    verilator = shutil.which("verilator")
    if verilator is None:
        raise TrainingError("verilator is not on the path")

    objects = folder / "obj"
    if objects.exists():
        shutil.rmtree(objects)
    # Warnings of the parts stay in the log. One C++ file at -O1 takes the
    # least CPU to build (under a minute), and a run then takes a second or two.
    command = [verilator, "--binary", "--timing", "--top-module", TOP,
               "--timescale", "1ps/1ps", "-Wno-fatal", "-Mdir", str(objects), "-o", TOP,
               "--output-split", "0", "-CFLAGS", "-O1",
               *[str(path) for path in sources(root)]]
    build_log = folder / "build.log"
    with open(build_log, "w") as handle:
        result = subprocess.run(command, cwd=root, stdout=handle, stderr=subprocess.STDOUT)
    binary = objects / TOP
    if result.returncode != 0 or not binary.exists():
        tail = build_log.read_text().strip().splitlines()[-12:]
        raise TrainingError(f"verilator failed with {result.returncode} (see {build_log}):\n"
                            + "\n".join(tail))
    return binary


# -----------------------------------------------------------------------------
# Parameter file
# -----------------------------------------------------------------------------

def _records(path):
    """Lines of a file as (line number, fields), comments and blank lines dropped."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TrainingError(f"{path}:0: cannot read the file ({error.strerror})") from None
    for number, raw in enumerate(text.splitlines(), start=1):
        fields = raw.split("#", 1)[0].split()
        if fields:
            yield number, fields


def _number(text, path, number):
    try:
        value = float(text)
    except ValueError:
        raise TrainingError(f"{path}:{number}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise TrainingError(f"{path}:{number}: '{text}' is not finite")
    return value


def _integer(text, path, number):
    value = _number(text, path, number)
    if value != int(value):
        raise TrainingError(f"{path}:{number}: '{text}' is not a whole number")
    return int(value)


def read_params(path):
    """A whole model parameter file, in the layout that the expectations use."""
    try:
        raw = model_params.read_params(path)
    except model_params.ParamError as error:
        raise TrainingError(str(error)) from None
    if "delay" not in raw:
        raise TrainingError(f"{path}:1: a data-path file holds no clock path or slicers to train")
    if raw["step_dt_ps"] <= 0:
        raise TrainingError(f"{path}: step_dt_ps must be positive")
    if any(upper <= lower for lower, upper in zip(raw["tap"], raw["tap"][1:])):
        raise TrainingError(f"{path}: the taps do not rise from tap 0 to tap {TAPS - 1}")

    params = {"path": str(Path(path).resolve())}
    params.update({key: raw[key] for key in ("corner",) + model_params.SCALARS
                   + ("clock_far_ps", "aperture_ps", "resolution_mv")})
    params["step"] = [list(row[1:]) for row in raw["step"]]
    params["delay_even_ps"] = [even for even, _ in raw["delay"]]
    params["delay_odd_ps"] = [odd for _, odd in raw["delay"]]
    params["tap_v"] = list(raw["tap"])
    params["offset_even_mv"], params["offset_odd_mv"] = raw["offset_mv"]
    return params


# -----------------------------------------------------------------------------
# Expected levels
# -----------------------------------------------------------------------------

def _step_at(column, age_ps, dt_ps):
    """Step response at an age, as the model interpolates and holds it."""
    if age_ps <= 0.0:
        return 0.0
    position = age_ps / dt_ps
    if position >= len(column) - 1:
        return column[-1]
    index = int(position)
    return column[index] + (position - index) * (column[index + 1] - column[index])


def calibration_shares(params):
    """Victim, aggressor a and aggressor b shares of a line held at full level, in volts.

    Every bit holds half level at the calibration preset, and the model's sum
    over its span of bits then telescopes to the step response at an age
    between the span and the span plus one UI. The mean over that UI is
    returned; the span follows the model's settling rule.
    """
    dt = params["step_dt_ps"]
    ui = params["ui_ps"]
    columns = [[row[column] - params["step"][0][column] for row in params["step"]]
               for column in range(3)]
    victim = columns[0][-1]
    if victim <= 0.0:
        raise TrainingError(f"{params['path']}: the victim's step does not settle positive")
    tolerance = SETTLING * victim
    grid = int(math.floor((len(columns[0]) - 1) * dt + 1e-9)) + 1
    unsettled = 0
    for column in columns:
        final = _step_at(column, grid - 1.0, dt)
        for index in range(grid - 1, unsettled, -1):
            if abs(_step_at(column, float(index), dt) - final) > tolerance:
                unsettled = index
                break
    window = (math.ceil(unsettled / ui) + 2) * ui
    ages = [window + offset for offset in range(int(ui))]
    return [sum(_step_at(column, age, dt) for age in ages) / len(ages) for column in columns]


def divider(params, r_term_ohm):
    return r_term_ohm / (params["r_source_ohm"] + params["r_line_ohm"] + r_term_ohm)


def mid_levels_mv(params_tx, params_rx, level_scale=1.0, mid_shift_mv=0.0):
    """Every bit's line level at the calibration preset, in mV, as the model makes it."""
    gain = level_scale * divider(params_tx, params_rx["r_term_ohm"]) \
        / divider(params_tx, params_tx["r_term_ohm"])
    victim, aggressor_a, aggressor_b = calibration_shares(params_tx)
    levels = []
    for bit in range(BITS):
        total = victim + (aggressor_a if bit > 0 else 0.0) \
            + (aggressor_b if bit < BITS - 1 else 0.0)
        levels.append(1e3 * gain * 0.5 * total + mid_shift_mv)
    return levels


def case_knobs(lines, params_rx):
    """The knobs of a case file that move the levels and the offsets."""
    knobs = {"level_scale": 1.0, "mid_shift_mv": 0.0,
             "offset_mv": [(params_rx["offset_even_mv"], params_rx["offset_odd_mv"])] * BITS}
    for line in lines:
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        try:
            if fields[0] in ("level_scale", "mid_shift_mv"):
                knobs[fields[0]] = float(fields[1])
            elif fields[0] == "offset_mv":
                knobs["offset_mv"][int(fields[1])] = (float(fields[2]), float(fields[3]))
        except (IndexError, ValueError):
            raise TrainingError(f"case line '{line}' is not understood") from None
    return knobs


def nearest_code(taps_mv, target_mv):
    return min(range(len(taps_mv)), key=lambda code: abs(taps_mv[code] - target_mv))


def expectation(params_tx, params_rx, case_lines=()):
    """The testbench's expectation file: ladder, delay table and every bit's levels."""
    knobs = case_knobs(case_lines, params_rx)
    mids = mid_levels_mv(params_tx, params_rx, knobs["level_scale"], knobs["mid_shift_mv"])
    taps_mv = [1e3 * volts for volts in params_rx["tap_v"]]
    lines = [f"resolution_mv {params_rx['resolution_mv']:.6g}"]
    lines += [f"tap {tap} {value:.6f}" for tap, value in enumerate(taps_mv)]
    lines += [f"delay {code} {even:.4f} {odd:.4f}" for code, (even, odd)
              in enumerate(zip(params_rx["delay_even_ps"], params_rx["delay_odd_ps"]))]
    for bit in range(BITS):
        even, odd = knobs["offset_mv"][bit]
        lines.append(f"bit {bit} {mids[bit]:.6f} {even:.6f} {odd:.6f} "
                     f"{nearest_code(taps_mv, mids[bit] - even)} "
                     f"{nearest_code(taps_mv, mids[bit] - odd)}")
    lines.append("end")
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Results file
# -----------------------------------------------------------------------------

def read_results(path):
    """Parse the results file of one run.

    The file must hold its case, each scalar once, every bit's codes once and
    end in 'end'; anything else raises.
    """
    path = Path(path)
    if not path.exists():
        raise TrainingError(f"{path}: results file is missing")
    results = {"case": None, "codes": [None] * BITS, "figures": {}}
    scalars = {}
    ended = False
    for number, fields in _records(path):
        if ended:
            raise TrainingError(f"{path}:{number}: text after 'end'")
        key = fields[0]
        if key == "end" and len(fields) == 1:
            ended = True
        elif key == "case" and len(fields) == 2 and results["case"] is None:
            results["case"] = fields[1]
        elif key in SCALARS:
            if len(fields) != 2 or key in scalars:
                raise TrainingError(f"{path}:{number}: '{key}' must be given once, with one value")
            scalars[key] = (_number(fields[1], path, number) if key == "training_us"
                            else _integer(fields[1], path, number))
        elif key == "bit":
            if len(fields) != 8 or tuple(fields[2::2]) != BIT_FIELDS:
                raise TrainingError(f"{path}:{number}: 'bit B deskew K vref_even E vref_odd O' "
                                    f"expected")
            bit = _integer(fields[1], path, number)
            if not 0 <= bit < BITS or results["codes"][bit] is not None:
                raise TrainingError(f"{path}:{number}: bit {bit} is out of range or repeated")
            results["codes"][bit] = {name: _integer(text, path, number)
                                     for name, text in zip(BIT_FIELDS, fields[3::2])}
        elif key == "figure":
            if len(fields) != 3 or not re.fullmatch(r"[a-z][a-z0-9_]*", fields[1]) \
                    or fields[1] in results["figures"]:
                raise TrainingError(f"{path}:{number}: 'figure NAME VALUE' expected, "
                                    f"each name once")
            results["figures"][fields[1]] = _number(fields[2], path, number)
        else:
            raise TrainingError(f"{path}:{number}: '{' '.join(fields)}' is not understood")

    if not ended:
        raise TrainingError(f"{path}: no 'end' line, so the run did not finish")
    missing = [key for key in ("case",) if results["case"] is None] \
        + [key for key in SCALARS if key not in scalars] \
        + [f"bit {bit}" for bit in range(BITS) if results["codes"][bit] is None]
    if missing:
        raise TrainingError(f"{path}: {', '.join(missing)} missing")
    for key in ("ready", "failed"):
        if scalars[key] not in (0, 1):
            raise TrainingError(f"{path}: {key} must be 0 or 1")
    if scalars["checks"] < 1 or not 0 <= scalars["failures"]:
        raise TrainingError(f"{path}: no check was made")

    results.update(scalars)
    results["ready"] = bool(scalars["ready"])
    results["failed"] = bool(scalars["failed"])
    return results


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def run_case(binary, folder, name, case_name, params_tx, params_rx, case_lines=(),
             plusargs=None):
    """Run the testbench once and return its parsed results.

    params_tx and params_rx are parsed parameter files (read_params).
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    case_file = folder / f"{name}.case"
    case_file.write_text("".join(f"{line}\n" for line in case_lines))
    expect_file = folder / f"{name}.expect"
    expect_file.write_text(expectation(params_tx, params_rx, case_lines))
    results_file = folder / f"{name}.results"
    if results_file.exists():
        results_file.unlink()

    arguments = [str(binary), f"+case_name={case_name}", f"+params_tx={params_tx['path']}",
                 f"+params_rx={params_rx['path']}", f"+case={case_file}",
                 f"+expect={expect_file}", f"+results={results_file}", *RUN_OPTIONS]
    arguments += [f"+{key}={value}" for key, value in (plusargs or {}).items()]

    log_file = folder / f"{name}.log"
    with open(log_file, "w") as handle:
        result = subprocess.run(arguments, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = "\n".join(log_file.read_text().strip().splitlines()[-8:])
        raise TrainingError(f"{name}: simulation exited with {result.returncode} "
                            f"(see {log_file}):\n{tail}")
    results = read_results(results_file)
    if results["case"] != case_name:
        raise TrainingError(f"{results_file}: case {results['case']}, {case_name} expected")
    results["log"] = log_file
    return results


def train(params_file, folder, case_lines=(), bit_under_test=7, taps=None):
    """Train all 16 bits on the model with one corner's parameter file.

    Compiles into folder and runs the nominal case, at the transmit half's
    reset preset (pre 1, post 1) or at taps = (pre, post) written into
    preset 0. training_us runs from the receive logic's reset release to
    ready on the local clock. The extra keys checks and failures count the
    testbench's own checks of that run. A missing tool, a failed compile or
    run, or a missing or garbled parameter or results file raises
    TrainingError.
    """
    if not 0 <= bit_under_test < BITS:
        raise TrainingError(f"bit {bit_under_test} is not one of the {BITS} bits")
    plusargs = {"bit_under_test": bit_under_test, "prbs_words": 100}
    if taps is not None:
        pre, post = taps
        if not (0 <= pre <= 4 and 0 <= post <= 9):
            raise TrainingError(f"taps pre {pre}, post {post} are not a legal preset")
        plusargs.update(tap_pre=pre, tap_post=post)
    params = read_params(params_file)
    folder = Path(folder).resolve()
    binary = build(folder)
    results = run_case(binary, folder, "train", "nominal", params, params, case_lines, plusargs)
    codes = results["codes"][bit_under_test]
    log(f"bit {bit_under_test}: deskew {codes['deskew']}, Vref {codes['vref_even']} (even) "
        f"{codes['vref_odd']} (odd); ready {int(results['ready'])} after "
        f"{results['training_us']:.2f} us with {results['restarts']} restarts; "
        f"{results['failures']} of {results['checks']} checks failed")
    return {key: results[key] for key in ("ready", "failed", "training_us", "restarts",
                                          "status", "codes", "checks", "failures")}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Train the slice on the model.")
    parser.add_argument("params", help="model parameter file")
    parser.add_argument("folder", help="build and run folder")
    parser.add_argument("--bit", type=int, default=7, help="bit whose codes are printed")
    parser.add_argument("--taps", type=int, nargs=2, metavar=("PRE", "POST"),
                        help="transmit taps in half-slices (default: the reset preset)")
    args = parser.parse_args(argv)
    try:
        outcome = train(args.params, args.folder, bit_under_test=args.bit, taps=args.taps)
    except TrainingError as error:
        log(str(error))
        return 1
    for key in ("ready", "failed", "training_us", "restarts", "checks", "failures"):
        print(f"{key} = {float(outcome[key]):.6g}")
    for name, value in outcome["codes"][args.bit].items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
