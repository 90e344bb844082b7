#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# model_eye.py    Slicer-input waveform of the real-number model
# -----------------------------------------------------------------------------

import argparse
import json
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from bits import as_bits  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SOURCES = (ROOT / "model" / "model_pkg.sv", ROOT / "tb" / "model_eye.sv")
TOP = "model_eye"
DELAY_CODES = 128
FORMAT = "format mamori-model-eye 1"

# The eye runs for well under a second, so nothing is optimised, and the
# generated code goes into one file to parse Verilator's headers once.
MAKE_FLAGS = "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0"


class ModelError(RuntimeError):
    """The model could not be built or run, or wrote no usable result."""


# -----------------------------------------------------------------------------
# Build and run
# -----------------------------------------------------------------------------

def _tail(text, lines=20):
    return "\n".join(text.strip().splitlines()[-lines:])


def compile_eye(folder):
    """Build the model eye top in FOLDER/obj and return the executable."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    objects = folder / "obj"
    command = ["verilator", "--binary", "--timing", "-j", "1", "--output-split", "0",
               "--top-module", TOP, "-Mdir", str(objects), "-MAKEFLAGS", MAKE_FLAGS]
    command += [str(path) for path in SOURCES]
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise ModelError(f"model eye: cannot run verilator ({error.strerror})")
    (folder / "compile.log").write_text(done.stdout + done.stderr)
    binary = objects / f"V{TOP}"
    if done.returncode != 0 or not binary.exists():
        raise ModelError(f"model eye: verilator failed (exit {done.returncode}):\n"
                         f"{_tail(done.stdout + done.stderr)}")
    return binary


def run_eye(binary, params_file, folder, victim, aggressor_a, aggressor_b, pre, post,
            deskew_code, instants=True):
    """Run a built model eye top on one set of bits and read its result.

    Without INSTANTS the parameter file is a data-path file, and the result
    must hold no sampling instant.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = [as_bits(victim, "victim bits"), as_bits(aggressor_a, "aggressor a bits"),
             as_bits(aggressor_b, "aggressor b bits")]
    if len({line.size for line in lines}) != 1:
        raise ValueError(f"victim and aggressors differ in length "
                         f"({', '.join(str(line.size) for line in lines)} bits)")
    if lines[0].size < 2:
        raise ValueError("at least 2 bits are needed")
    if not 0 <= int(deskew_code) < DELAY_CODES:
        raise ValueError(f"deskew code {deskew_code} is outside 0 to {DELAY_CODES - 1}")

    bits_file = folder / "eye_bits.txt"
    bits_file.write_text("".join("".join(str(int(bit)) for bit in line) + "\n" for line in lines))
    out_file = folder / "eye_wave.txt"
    if out_file.exists():
        out_file.unlink()

    command = [str(binary), f"+params={Path(params_file).resolve()}",
               f"+bits={bits_file.resolve()}", f"+pre={int(pre)}", f"+post={int(post)}",
               f"+deskew={int(deskew_code)}", f"+out={out_file.resolve()}"]
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise ModelError(f"model eye: cannot run {binary} ({error.strerror})")
    (folder / "eye_run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ModelError(f"model eye: run failed (exit {done.returncode}):\n"
                         f"{_tail(done.stdout + done.stderr)}")
    return read_eye(out_file, lines[0].size, instants)


def eye_waveform(params_file, folder, victim, aggressor_a, aggressor_b, pre, post, deskew_code,
                 binary=None, instants=True):
    """Victim's slicer input on a 1 ps grid and both slicers' sampling instants.

    Returns arrays in seconds and volts: time, voltage, samples_even and
    samples_odd. Bit 0 leaves the transmitter at time 0. The model is built
    in FOLDER unless a built executable is given.
    """
    if binary is None:
        binary = compile_eye(folder)
    return run_eye(binary, params_file, folder, victim, aggressor_a, aggressor_b, pre, post,
                   deskew_code, instants)


# -----------------------------------------------------------------------------
# Result file
# -----------------------------------------------------------------------------

def read_eye(path, bits, instants=True):
    """Read the model eye's output, raising ModelError on anything unexpected."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ModelError(f"{path}: cannot read the model eye output ({error.strerror})")
    position = 0

    def header(keyword):
        nonlocal position
        if position >= len(lines):
            raise ModelError(f"{path}:{position + 1}: file ends where '{keyword}' is expected")
        fields = lines[position].split()
        if len(fields) != 2 or fields[0] != keyword or not fields[1].isdigit():
            raise ModelError(f"{path}:{position + 1}: '{keyword} COUNT' expected, "
                             f"found '{lines[position]}'")
        position += 1
        return int(fields[1])

    def rows(count, columns):
        nonlocal position
        if position + count > len(lines):
            raise ModelError(f"{path}: {count} rows expected from line {position + 1}, "
                             f"the file ends at line {len(lines)}")
        if count == 0:
            return np.zeros((0, columns))
        block = lines[position:position + count]
        try:
            table = np.array([[float(field) for field in line.split()] for line in block])
        except ValueError:
            raise ModelError(f"{path}: not a number in lines {position + 1} to {position + count}")
        if table.shape != (count, columns) or not np.all(np.isfinite(table)):
            raise ModelError(f"{path}: lines {position + 1} to {position + count} must hold "
                             f"{columns} finite numbers each")
        position += count
        return table

    if not lines or lines[0] != FORMAT:
        raise ModelError(f"{path}:1: '{FORMAT}' expected")
    position = 1
    if header("bits") != bits:
        raise ModelError(f"{path}:2: the model eye ran on another number of bits than {bits}")
    even = rows(header("samples_even"), 1)[:, 0]
    odd = rows(header("samples_odd"), 1)[:, 0]
    wave = rows(header("wave"), 2)
    if position >= len(lines) or lines[position] != "end" or position + 1 != len(lines):
        raise ModelError(f"{path}:{position + 1}: 'end' expected as the last line")
    expected = ((bits + 1) // 2, bits // 2) if instants else (0, 0)
    if (even.size, odd.size) != expected:
        raise ModelError(f"{path}: {even.size} even and {odd.size} odd instants for {bits} bits, "
                         f"{expected[0]} and {expected[1]} expected")
    if wave.shape[0] < 2 or np.any(np.diff(wave[:, 0]) != 1):
        raise ModelError(f"{path}: the waveform is not on a 1 ps grid")

    return {"time": wave[:, 0] * 1e-12,
            "voltage": wave[:, 1],
            "samples_even": even * 1e-12,
            "samples_odd": odd * 1e-12}


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Slicer-input waveform of the model.")
    parser.add_argument("params", help="model parameter file")
    parser.add_argument("bits", help="three lines of 0 and 1: victim, aggressor a, aggressor b")
    parser.add_argument("--pre", type=int, required=True)
    parser.add_argument("--post", type=int, required=True)
    parser.add_argument("--deskew", type=int, required=True)
    parser.add_argument("--folder", required=True, help="build and run folder")
    parser.add_argument("--out", help="JSON summary (default: standard output)")
    args = parser.parse_args(argv)

    try:
        text = Path(args.bits).read_text().split()
        if len(text) != 3:
            raise ValueError(f"{args.bits}: three lines of bits expected, found {len(text)}")
        lines = [[int(character) for character in line] for line in text]
        result = eye_waveform(args.params, args.folder, *lines, args.pre, args.post, args.deskew)
    except (OSError, ValueError, ModelError) as error:
        print(f"model_eye.py: error: {error}", file=sys.stderr)
        return 1

    summary = {"points": int(result["time"].size),
               "time_s": [float(result["time"][0]), float(result["time"][-1])],
               "voltage_v": [float(result["voltage"].min()), float(result["voltage"].max())],
               "samples_even_s": result["samples_even"][:4].tolist(),
               "samples_odd_s": result["samples_odd"][:4].tolist()}
    output = json.dumps(summary, indent=2) + "\n"
    if args.out:
        Path(args.out).write_text(output)
    else:
        sys.stdout.write(output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
