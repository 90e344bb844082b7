#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# reset_test.py    Reset test of the slice logic in Icarus
# -----------------------------------------------------------------------------

import argparse
import pathlib
import re
import shutil
import subprocess
import sys

ROOT  = pathlib.Path(__file__).resolve().parents[1]
RTL   = ROOT / "rtl"
BENCH = ROOT / "tb" / "reset_test.sv"
TOP   = "reset_test"

RESULT = re.compile(r"^reset_unknowns = (\d+)\s*$", re.MULTILINE)


class ResetTestError(Exception):
    pass


# -----------------------------------------------------------------------------
# Sources and result
# -----------------------------------------------------------------------------

def sources(rtl=RTL):
    """RTL files in the compile order of files.f, then the bench."""
    listing = pathlib.Path(rtl) / "files.f"
    if not listing.is_file():
        raise ResetTestError(f"{listing}: missing")
    names = [line.strip() for line in listing.read_text().splitlines()
             if line.strip() and not line.strip().startswith("#")]
    if not names:
        raise ResetTestError(f"{listing}: lists no files")
    files = [pathlib.Path(rtl) / name for name in names] + [BENCH]
    for path in files:
        if not path.is_file():
            raise ResetTestError(f"{path}: missing")
    return files


def parse_count(text):
    """The unknown-bit count from the bench's output, which must hold it once."""
    found = RESULT.findall(text)
    if len(found) != 1:
        raise ResetTestError(f"expected one 'reset_unknowns = N' line, found {len(found)}")
    return int(found[0])


# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------

def run(folder, rtl=RTL):
    """Compile and run the reset test in Icarus and return the unknown bits."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ResetTestError(f"{tool} is not installed")
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset_test.vvp"

    command = ["iverilog", "-g2012", "-o", str(image), "-s", TOP] + [str(path) for path in sources(rtl)]
    compiled = subprocess.run(command, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise ResetTestError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")

    simulated = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / "reset_test.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise ResetTestError(f"vvp failed:\n{simulated.stdout}{simulated.stderr}")
    return parse_count(simulated.stdout)


def main():
    parser = argparse.ArgumentParser(description="Reset test of mamori_tx and mamori_rx in Icarus")
    parser.add_argument("--out", default=str(ROOT / "build" / "reset_test"),
                        help="run folder (default build/reset_test)")
    arguments = parser.parse_args()
    try:
        count = run(arguments.out)
    except ResetTestError as error:
        print(f"reset_test: {error}", file=sys.stderr)
        return 1
    print(f"reset_unknowns = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
