#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# plot_eye.py    Eye at the slicer input from a lane run
# -----------------------------------------------------------------------------
"""Plot the eye of a lane run folder (build/signoff/.../lane/CORNER).

The sent bits are rebuilt from the run's budget.json with the lane bench's
own stimulus, and the waveform is folded on the start that eye.py finds.
"""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import eye        # noqa: E402
import lane       # noqa: E402
import spicerun   # noqa: E402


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
    sent = lane.stimulus(result)["victim"]
    table = spicerun.read_table(args.run / "lane_full" / "lane.txt", lane.LANE_VECTORS)
    mid = result["mid_level_v"]
    start = eye.find_start(table["time"], table["farv"], sent, ui=lane.UI, threshold=mid)

    figure, axes = plt.subplots(figsize=(5.5, 3.6))
    first = lane.WARMUP_WORDS * 8
    for bit in range(first, len(sent) - 8 * lane.TAIL_WORDS - 1):
        begin = start + (bit - 0.5) * lane.UI
        inside = (table["time"] >= begin) & (table["time"] <= begin + 2 * lane.UI)
        axes.plot(1e12 * (table["time"][inside] - begin), 1e3 * table["farv"][inside],
                  color="tab:blue", linewidth=0.4, alpha=0.5)
    axes.axhline(1e3 * mid, color="gray", linewidth=0.6)
    axes.set_xlabel("time (ps)")
    axes.set_ylabel("slicer input (mV)")
    axes.set_title(args.title, fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out, dpi=90)
    print(f"plot_eye: wrote {args.out}")


if __name__ == "__main__":
    main()
