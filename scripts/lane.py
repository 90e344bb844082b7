#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# lane.py    Lane bench: the model stage, then the transistor lane
# -----------------------------------------------------------------------------

import json
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bits as bitlib     # noqa: E402
import comparison         # noqa: E402
import eye                # noqa: E402
import lane_deck          # noqa: E402
import model_bench        # noqa: E402
import model_eye          # noqa: E402
import spicerun           # noqa: E402
import training           # noqa: E402
import transmit           # noqa: E402
from corner import UI, Corner, figure, log  # noqa: E402
from spicerun import SpiceError             # noqa: E402
from stimulus import TAIL_WORDS, counted_bits  # noqa: E402

CODES_FROM = ("deskew and Vref codes of bit 7 from the RTL training all 16 bits on the "
              "real-number model with this corner's block runs")


# -----------------------------------------------------------------------------
# Sampling places
# -----------------------------------------------------------------------------

def transistor_places(table, vdd, mid_level, aperture, window):
    """Places of the lane's sampling instants in its own eye at the slicer input.

    The instants are the mid crossings of sclk and sclkb at the slicers plus
    the aperture, within WINDOW. The model's instants carry the same aperture
    from the same block run, so the sampling-phase comparison holds the
    model's clock path against the lane's and says nothing of the slicer's
    own aperture, which the aperture block run alone measures.
    """
    start, stop = window
    crossing = comparison.crossing_phase(table["time"], table["farv"], mid_level, start, stop)
    places = {}
    for name, clock in (("even", "sclk"), ("odd", "sclkb")):
        edges = spicerun.crossings(table["time"], table[clock], vdd / 2, True, after=start)
        edges = edges[edges < stop]
        if len(edges) < 8:
            raise SpiceError(f"lane: {len(edges)} edges of {clock} in the counted bits")
        places[name] = comparison.place_in_eye(edges + aperture, crossing)
    return places, crossing


def model_places(wave, start, used, mid_level):
    """Places of the model's sampling instants in the model's own eye."""
    first, last = np.flatnonzero(used)[[0, -1]]
    crossing = comparison.crossing_phase(wave["time"], wave["voltage"], mid_level,
                                         start + first * UI, start + (last + 1) * UI)
    bit_index = {"even": np.arange(0, used.size, 2), "odd": np.arange(1, used.size, 2)}
    places = {}
    for name in ("even", "odd"):
        instants = wave[f"samples_{name}"][used[bit_index[name]]]
        places[name] = comparison.place_in_eye(instants, crossing)
    return places, crossing


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def main():
    corner = Corner()
    started = time.time()
    stage = model_bench.model_stage(corner, "lane")
    runs, result, codes, stim = stage["runs"], stage["budget"], stage["codes"], stage["stimulus"]
    pre, post = result["pre"], result["post"]
    mid_level = result["mid_level_v"]
    aperture = 1e-12 * runs["params"]["aperture_ps"]
    log(f"codes: {CODES_FROM}: deskew {codes['deskew']}, Vref {codes['vref_even']} (even) "
        f"and {codes['vref_odd']} (odd)")

    log("transmit timing")
    words = len(stim["victim"]) // 8
    launches = transmit.logic_launches(corner, words + 1)
    bit_start = transmit.victim_grid(corner, stim["victim"], launches, pre, post)

    plan = {"stimulus": stim, "pre": pre, "post": post, "slice_ramp": runs["slice_ramp"],
            "driver_delay": runs["driver_delay"], "bit_start": bit_start,
            "launches": launches, "code_even": codes["vref_even"],
            "code_odd": codes["vref_odd"], "deskew": codes["deskew"]}

    log(f"whole lane, {len(stim['victim'])} bits")
    stop = bit_start + (len(stim["victim"]) + lane_deck.FLUSH_BITS) * UI
    table, cpu = lane_deck.run_lane(corner, plan, stop, "lane_full")
    lane_deck.check_operating_point(table, runs["params"]["tap"], codes["vref_even"],
                                    codes["vref_odd"], corner.vdd)
    cost_per_bit = cpu / (stop / UI)

    # bits
    sent = stim["victim"]
    received = lane_deck.received_bits(table, corner.vdd,
                                       after=lane_deck.count_start(table, corner.vdd))
    compared = bitlib.compare(sent, received, min_bits=127)

    # eye at the slicer input, over the counted bits
    used = counted_bits(stim)
    start = eye.find_start(table["time"], table["farv"], sent, ui=UI, threshold=mid_level)
    opening = eye.fold(table["time"], table["farv"], sent, start, ui=UI,
                       threshold=mid_level, skip=~used)

    # energy over the counted words, taken at the driver
    energy_start = bit_start + runs["driver_delay"] + stim["counted_start"] * UI
    energy_stop = bit_start + runs["driver_delay"] + (len(sent) - 8 * TAIL_WORDS) * UI
    energy = lane_deck.energy_per_bit(table, corner.vdd, energy_start, energy_stop)

    # model against transistors
    first, last = np.flatnonzero(used)[[0, -1]]
    window = (max(start + first * UI, lane_deck.PHASE_SETTLED), start + (last + 1) * UI)
    lane_places, lane_crossing = transistor_places(table, corner.vdd, mid_level, aperture,
                                                   window)
    places, model_crossing = model_places(stage["wave"], stage["start"], used, mid_level)
    model_eye_fold = stage["eye"]
    height_error = comparison.percent_error(model_eye_fold["eye_height_v"],
                                            opening["eye_height_v"])
    width_error = comparison.percent_error(model_eye_fold["eye_width_ui"],
                                           opening["eye_width_ui"])
    phase_error = comparison.phase_error(places, lane_places)

    report = {"corner": corner.name, "taps": {"pre": pre, "post": post},
              "codes": codes, "codes_from": CODES_FROM, "aperture_s": aperture,
              "comparison": compared,
              "eye": {key: opening[key] for key in ("eye_height_v", "eye_width_ui",
                                                    "best_phase_s", "bits_used")},
              "model_eye": {key: model_eye_fold[key] for key in ("eye_height_v", "eye_width_ui",
                                                                 "best_phase_s", "bits_used")},
              "places_s": {"lane": lane_places, "model": places},
              "crossing_s": {"lane": lane_crossing, "model": model_crossing},
              "energy_j_per_bit": energy, "cpu_s_per_bit": cost_per_bit,
              "lane_cpu_s": cpu, "block_cpu_s": runs["cpu_s"],
              "model_cpu_s": stage["model_cpu_s"], "training": stage["training"],
              "model_ber_log10": stage["ber_log10"]}
    (corner.folder / "lane.json").write_text(json.dumps(report, indent=1, default=float))

    log(f"codes: {CODES_FROM}")
    figure("errors", compared["errors"])
    figure("bits", compared["compared"])
    figure("eye_height_mv", 1e3 * opening["eye_height_v"])
    figure("eye_width_ui", opening["eye_width_ui"])
    figure("energy_pj_per_bit", 1e12 * energy)
    figure("model_height_error_pct", height_error)
    figure("model_width_error_pct", width_error)
    figure("model_phase_error_ps", 1e12 * phase_error)
    figure("cpu_s_per_bit", cost_per_bit)
    figure("deskew_code", codes["deskew"])
    figure("vref_code_even", codes["vref_even"])
    figure("vref_code_odd", codes["vref_odd"])
    figure("tap_pre", pre)
    figure("tap_post", post)
    figure("budget_eye_height_mv", 1e3 * result["eye_height_v"])
    figure("budget_eye_width_ui", result["eye_width_ui"])
    figure("model_eye_height_mv", 1e3 * model_eye_fold["eye_height_v"])
    figure("model_eye_width_ui", model_eye_fold["eye_width_ui"])
    figure("lane_cpu_s", cpu)
    figure("cpu_s", spicerun.total_cpu_seconds())
    figure("wall_s", time.time() - started)


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, ValueError, training.TrainingError, model_eye.ModelError) as error:
        log(str(error))
        sys.exit(1)
