#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# plot_eye.py    Eye at the slicer input from a lane run
# -----------------------------------------------------------------------------
"""Plot the eye of a lane run folder (build/.../spec/lane/CORNER).

The transistor waveform is folded over the counted bits on the start that
eye.py finds, with the model's waveform on the same bits behind it, and the
sampling places of both in their own eyes are marked.
"""

import argparse
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import eye        # noqa: E402
import lane_deck  # noqa: E402
import model_eye  # noqa: E402
import spicerun   # noqa: E402
import stimulus   # noqa: E402
from corner import UI  # noqa: E402


def traces(axes, time_axis, voltage, start, bits, color, width):
    for bit in bits:
        begin = start + (bit - 0.5) * UI
        inside = (time_axis >= begin) & (time_axis <= begin + 2 * UI)
        axes.plot(1e12 * (time_axis[inside] - begin), 1e3 * voltage[inside],
                  color=color, linewidth=width, alpha=0.5)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="the lane bench's run folder")
    parser.add_argument("--out", type=Path, default=Path("doc/img/eye_tt.png"))
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    result = json.loads((args.run / "budget.json").read_text())
    report = json.loads((args.run / "lane.json").read_text())
    stim = stimulus.stimulus(result)
    sent = stim["victim"]
    counted = [bit for bit, used in enumerate(stimulus.counted_bits(stim)) if used]
    mid = result["mid_level_v"]

    figure, axes = plt.subplots(figsize=(5.5, 3.6))
    wave = model_eye.read_eye(args.run / "model_eye" / "eye_wave.txt", len(sent))
    table = spicerun.read_table(args.run / "lane_full" / "lane.txt", lane_deck.LANE_VECTORS)
    sources = {"model": (wave["time"], wave["voltage"], "tab:orange", 0.3),
               "lane": (table["time"], table["farv"], "tab:blue", 0.4)}
    for source, (time_axis, voltage, color, width) in sources.items():
        start = eye.find_start(time_axis, voltage, sent, ui=UI, threshold=mid)
        traces(axes, time_axis, voltage, start, counted[:-1], color, width)

        # sampling places, drawn where they fall in this eye's own window
        crossing = report["crossing_s"][source]
        for name, style in (("even", "--"), ("odd", ":")):
            place = report["places_s"][source][name]
            axes.axvline(1e12 * ((crossing + place - start) % UI + 0.5 * UI), color=color,
                         linestyle=style, linewidth=0.8)
    axes.axhline(1e3 * mid, color="gray", linewidth=0.6)
    axes.set_xlabel("time (ps)")
    axes.set_ylabel("slicer input (mV)")
    axes.set_title(args.title, fontsize=8)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out, dpi=90)
    print(f"plot_eye: wrote {args.out}")


if __name__ == "__main__":
    main()
