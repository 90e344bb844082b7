#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# plot_channel.py    Channel insertion loss and crosstalk plot
# -----------------------------------------------------------------------------

import argparse
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

DEFAULT_RUN = "build/signoff/lane.sim.channel/spec/channel/tt"
DEFAULT_OUT = "doc/img/channel_loss.png"
AC_FILE     = "channel_ac.data"
AC_HEADER   = ["frequency", "s21", "s21", "next", "next", "fext", "fext"]
MAX_FREQ    = 20e9


def read_sweep(path):
    with open(path) as handle:
        header = handle.readline().split()
        if header != AC_HEADER:
            raise ValueError(f"{path}: header {header}, expected {AC_HEADER}")
        table = np.loadtxt(handle)
    if table.ndim != 2 or table.shape[1] != len(AC_HEADER) or len(table) < 16:
        raise ValueError(f"{path}: table has the wrong shape")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: value not finite")
    frequency = table[:, 0]
    s21  = table[:, 1] + 1j * table[:, 2]
    near = table[:, 3] + 1j * table[:, 4]
    far  = table[:, 5] + 1j * table[:, 6]
    return frequency, s21, near, far


def main(argv):
    parser = argparse.ArgumentParser(description="Plot the channel deck's S21 and crosstalk.")
    parser.add_argument("run", nargs="?", default=DEFAULT_RUN, help="run folder of the channel deck")
    parser.add_argument("-o", "--output", default=DEFAULT_OUT)
    parser.add_argument("--label", dest="run_label", default="", help="the run that made the folder")
    parser.add_argument("--name", help="the folder's name in the footer")
    options = parser.parse_args(argv[1:])

    try:
        frequency, s21, near, far = read_sweep(os.path.join(options.run, AC_FILE))
    except (OSError, ValueError) as problem:
        print(f"plot_channel: {problem}", file=sys.stderr)
        return 1

    band = frequency <= MAX_FREQ
    frequency = frequency[band] / 1e9
    loss = -20 * np.log10(np.abs(s21[band]))
    next_db = 20 * np.log10(np.abs(near[band]))
    fext_db = 20 * np.log10(np.abs(far[band]))
    corner = os.path.basename(os.path.normpath(options.run))

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)

    top.plot(frequency, loss, color="tab:blue")
    top.axvline(1.0, color="grey", linewidth=0.6, linestyle=":")
    top.set_ylabel("insertion loss (dB)")
    top.invert_yaxis()
    top.grid(True, linewidth=0.3)

    bottom.plot(frequency, next_db, color="tab:red", label="near-end crosstalk")
    bottom.plot(frequency, fext_db, color="tab:green", label="far-end crosstalk")
    bottom.set_xlabel("frequency (GHz)")
    bottom.set_ylabel("coupling to line 1 (dB)")
    bottom.legend(loc="lower right", fontsize=8)
    bottom.grid(True, linewidth=0.3)
    bottom.set_xlim(0, MAX_FREQ / 1e9)

    figure.suptitle("10 mm interposer channel, line 2 between matched 50 ohm ends", fontsize=10)
    figure.text(0.5, 0.005,
                f"ngspice run of benches/channel.sp at {corner}, schematic model, pads excluded\n"
                f"data from {os.path.join(options.name or options.run, AC_FILE)}"
                + (f", {options.run_label}" if options.run_label else ""),
                ha="center", va="bottom", fontsize=7)
    figure.tight_layout(rect=(0, 0.05, 1, 1))

    os.makedirs(os.path.dirname(options.output) or ".", exist_ok=True)
    figure.savefig(options.output, dpi=90)
    print(f"plot_channel: wrote {options.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
