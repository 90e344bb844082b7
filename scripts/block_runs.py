#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# block_runs.py    Short block runs that parametrise the model
# -----------------------------------------------------------------------------

import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_params       # noqa: E402
import spicerun           # noqa: E402
from corner import (ASSEMBLIES, CLOCK_PERIOD, CLOCK_START, ROOT, SIMULATOR,  # noqa: E402
                    SIMULATOR_STEP, SIMULATOR_TRAP, SUPPLIES, UI, Corner, log)
from netlist import (FAR_END, clock_group, clock_loads, code_lines, slicer_front,  # noqa: E402
                     tap_ports)
from spicerun import SpiceError  # noqa: E402

CODES = 128
THERMOMETER_LINES = CODES - 1
STAGES = 32
TAPS = 64


class ClockPathFailure(SpiceError):
    """The clock lane ran but delivered no usable clock to the spine."""


def ladder_nominal(vdd, index):
    return vdd * (2 + index) / 360


def timed_run(corner, deck, name, outputs=(), timeout_s=1800):
    """One ngspice run in its own folder; returns the log text and CPU seconds."""
    before = spicerun.child_cpu_seconds()
    text = spicerun.run(deck, corner.folder / name, name, timeout_s=timeout_s, outputs=outputs)
    return text, spicerun.child_cpu_seconds() - before


def first_after(times, moment, limit):
    """The first of the sorted TIMES after MOMENT, if it lies within LIMIT."""
    index = np.searchsorted(times, moment, side="right")
    if index == len(times) or times[index] - moment > limit:
        return None
    return times[index]


def edges(time_axis, value, level, band=0.0):
    """Crossings of LEVEL both ways, in order, and whether each one rises.

    With BAND, a crossing counts only if the waveform goes on past LEVEL by
    BAND before it crosses back, and of several crossings the same way the
    last one before that is kept, so that chatter about the level at rest is
    no edge.
    """
    rises = spicerun.crossings(time_axis, value, level, True)
    falls = spicerun.crossings(time_axis, value, level, False)
    times = np.concatenate((rises, falls))
    order = np.argsort(times, kind="stable")
    rising = np.concatenate((np.ones(rises.size, bool), np.zeros(falls.size, bool)))
    times, rising = times[order], rising[order]
    if band <= 0 or times.size == 0:
        return times, rising

    kept_times, kept_rising = [], []
    bounds = np.append(times[1:], time_axis[-1])
    for moment, up, until in zip(times, rising, bounds):
        segment = value[(time_axis >= moment) & (time_axis <= until)]
        reached = segment.size > 0 and (segment.max() >= level + band if up
                                        else segment.min() <= level - band)
        if reached and (not kept_rising or kept_rising[-1] != up):
            kept_times.append(moment)
            kept_rising.append(up)
    return np.array(kept_times), np.array(kept_rising, dtype=bool)


def count_pairs(time_axis, source, source_level, target, target_level, what,
                inverting=False, passes_over=True, after=None, period=CLOCK_PERIOD,
                source_band=0.0, target_band=0.0):
    """Pair every edge of TARGET with the SOURCE edge that made it, by count.

    Both waveforms are counted from SOURCE's first edge, so a delay of any
    length up to a period is paired correctly. A first source edge that finds
    TARGET already at the level it drives it to made no edge there, as when
    the receiver's output rests on that side before the clock starts, and is
    passed over, unless PASSES_OVER is false. AFTER starts the count at a
    later source edge, which is sound only where TARGET follows within half a
    period. SOURCE_BAND and TARGET_BAND pass over chatter about each level.
    Returns the source edges, their directions and the delays.
    """
    inputs, rising = edges(time_axis, source, source_level, source_band)
    if after is not None:
        keep = inputs >= after
        inputs, rising = inputs[keep], rising[keep]
    if inputs.size == 0:
        raise ClockPathFailure(f"{what}: no edge at the input")
    outputs, output_rising = edges(time_axis, target, target_level, target_band)
    output_rising = output_rising[outputs > inputs[0]]
    outputs = outputs[outputs > inputs[0]]
    already = np.interp(inputs[0], time_axis, target) > target_level
    skip = int(already == (rising[0] != inverting))
    if skip and not passes_over:
        raise ClockPathFailure(f"{what}: the first edge at the input made none at the output")
    inputs, rising = inputs[skip:], rising[skip:]
    if outputs.size > inputs.size or outputs.size < inputs.size - 2:
        raise ClockPathFailure(f"{what}: {outputs.size} edges at the output for {inputs.size} "
                               "at the input; an edge is missing or extra")
    inputs, rising = inputs[:outputs.size], rising[:outputs.size]
    if np.any(output_rising != (rising != inverting)):
        index = int(np.argmax(output_rising != (rising != inverting)))
        raise ClockPathFailure(f"{what}: edge {index + skip} goes the wrong way at the output; "
                               "an edge is missing or extra")
    delays = outputs - inputs
    if np.any(delays <= 0) or np.any(delays > period):
        index = int(np.argmax((delays <= 0) | (delays > period)))
        raise ClockPathFailure(f"{what}: edge {index + skip} takes {1e12 * delays[index]:.1f} ps, "
                               "outside one period; the delay is above a period or an edge "
                               "is missing or extra")
    return inputs, rising, delays


# -----------------------------------------------------------------------------
# Slice edge
# -----------------------------------------------------------------------------

def slice_edge(corner):
    """20-80 % edge of a slice's leg node, driving the terminated line."""
    vdd = corner.vdd
    body = f"""
vsupply   vdd_tx 0 {vdd}
vmain_in  main_in 0 pwl(0 0 1n 0 1.05n {vdd})
xmainbuf  main_in main vdd_tx 0 bench_buffer
xslice    main 0 0 vdd_tx 0 0 pad vdd_tx 0 tx_slice
rline     pad 0 80
{SIMULATOR}
.tran 2p 3n
{spicerun.control('edge.txt', 'v(xslice.leg)')}
"""
    _, cpu = timed_run(corner, corner.deck(f"slice edge, {corner.name}", body, ASSEMBLIES),
                       "edge", outputs=("edge.txt",))
    table = spicerun.read_table(corner.folder / "edge" / "edge.txt", ["leg"])
    leg = table["leg"]
    low, high = leg[0], leg[-1]
    t20 = spicerun.crossings(table["time"], leg, low + 0.2 * (high - low))
    t80 = spicerun.crossings(table["time"], leg, low + 0.8 * (high - low))
    if not (len(t20) and len(t80)) or high - low < 0.8 * vdd:
        raise SpiceError("edge: the slice's leg node did not switch")
    return t80[0] - t20[0], cpu


# -----------------------------------------------------------------------------
# Step responses of the data group
# -----------------------------------------------------------------------------

# Each response is recorded for 4.8 ns, and the next one takes the half
# nanosecond before its own step as its base, so the steps lie 5.5 ns apart.
# The far end settles to within 0.01 mV 3 ns after a step at every corner.
STEP_LAUNCH = {"victim": 1.0e-9, "a": 6.5e-9, "b": 12e-9, "fall": 17.5e-9}
STEP_LENGTH = 5.5e-9
STEP_EDGE = 50e-12
STEP_DT = 5e-12
STEP_RECORD = 4.8e-9
STEP_OUTPUTS = "v(farv) v(main) v(xdriver.xseg8.leg) v(padv) v(vdd_tx) supply_tx"


def step_deck(corner, edge):
    """Victim driver and the two neighbours' drivers into the data group.

    The victim steps up first, then neighbour a, then b, and then the victim
    steps down, each 5.5 ns after the last, which is long enough for the line
    to settle. The line is linear, so each response is read as the change
    after its own step.
    """
    vdd = corner.vdd
    launch, fall = STEP_LAUNCH["victim"], STEP_LAUNCH["fall"]

    def step(name, start):
        ramp = STEP_EDGE if name == "victim" else edge
        return f"pwl(0 0 {start:.4e} 0 {start + ramp:.4e} {vdd})"

    body = f"""
{SUPPLIES}
* victim transmitter, every slice on main
* The final mux launches the step on its clock edge, with the edge that the
* driver sees in the transmitter.
vdata_in  data_in  0  {step('victim', launch - 0.5e-9)}
xdatabuf  data_in  data vdd_b 0 bench_buffer
vmux_in   mux_in   0  pwl(0 0 {launch:.4e} 0 {launch + STEP_EDGE:.4e} {vdd}
+ {fall:.4e} {vdd} {fall + STEP_EDGE:.4e} 0)
vmuxb_in  muxb_in  0  pwl(0 {vdd} {launch:.4e} {vdd} {launch + STEP_EDGE:.4e} 0
+ {fall:.4e} 0 {fall + STEP_EDGE:.4e} {vdd})
xmuxbuf   mux_in   select  vdd_b 0 bench_buffer
xmuxbbuf  muxb_in  selectb vdd_b 0 bench_buffer
xmainmux  data vss_tx select selectb main vdd_tx vss_tx mux2_final
xdriver   main vss_tx vss_tx {tap_ports(0, 0, 'vdd_tx', 'vss_tx')}
+ padv vdd_tx vss_tx tx_driver
xpadtv    padv vdd_tx vss_tx pad_esd

* neighbours
vsource_a source_a 0 {step('a', STEP_LAUNCH['a'])}
vsource_b source_b 0 {step('b', STEP_LAUNCH['b'])}
xaggr_a   source_a pada vdd_tx vss_tx bench_aggressor
xaggr_b   source_b padb vdd_tx vss_tx bench_aggressor

* data group
xchannel  pada padv padb fara farv farb channel3
{FAR_END}
{slicer_front('farv', 'vdd_rx', 'vss_rx').format(vref=f'{0.0944 * vdd:.4f}')}
{SIMULATOR_STEP}
.tran 5p {STEP_LAUNCH['fall'] + STEP_LENGTH:.4e}
{spicerun.control('step.txt', STEP_OUTPUTS, (('supply_tx', '-i(vboard_tx)'),))}
"""
    return corner.deck(f"step responses of the data group, {corner.name}", body, ASSEMBLIES)


def resistances(table):
    """Driver, line and termination resistance from the victim's settled high.

    The victim's supply current rises by the line current when it steps, so
    the drops across the driver, the line and the termination give each
    resistance in the DC state that the line has settled to.
    """
    time_axis = table["time"]
    before = (time_axis > STEP_LAUNCH["victim"] - 0.5e-9) & (time_axis < STEP_LAUNCH["victim"])
    settled = (time_axis > STEP_LAUNCH["a"] - 0.5e-9) & (time_axis < STEP_LAUNCH["a"])
    current = table["supply_tx"][settled].mean() - table["supply_tx"][before].mean()
    if current <= 0:
        raise SpiceError("step: the victim's supply current did not rise with its step")
    supply, pad, far = (table[name][settled].mean() for name in ("vdd_tx", "padv", "farv"))
    if not supply > pad > far > 0:
        raise SpiceError(f"step: settled levels {supply:.4g}, {pad:.4g}, {far:.4g} V "
                         "do not fall from the supply to the far end")
    return {"r_source_ohm": (supply - pad) / current,
            "r_line_ohm": (pad - far) / current,
            "r_term_ohm": far / current}


def step_rows(grid, columns, dt=STEP_DT, stop=STEP_RECORD):
    """The step table on its own grid from 0, every column 0 at T = 0."""
    times = np.arange(0.0, stop + 0.5 * dt, dt)
    rows = [times * 1e12]
    for column in columns:
        values = np.interp(times, grid, column)
        rows.append(values - values[0])
    return list(zip(*rows))


def data_fall_lead(grid, rising, falling):
    """How much earlier the mirrored falling step crosses half its level."""
    crossings = []
    for response in (rising, falling):
        found = spicerun.crossings(grid, response, 0.5 * response[-1], True)
        if not len(found):
            raise SpiceError("step: a victim step never reaches half its level")
        crossings.append(found[0])
    return crossings[0] - crossings[1]


def step_responses(corner, edge):
    """Far-end step responses, with time 0 at the victim driver input's crossing.

    EDGE is the 0-100 % ramp of the neighbours' PWL sources. The step file
    for the budget is written on a 1 ps grid; the model's rows come on
    STEP_DT.
    """
    _, cpu = timed_run(corner, step_deck(corner, edge), "step", outputs=("step.txt",))
    table = spicerun.read_table(corner.folder / "step" / "step.txt",
                                ["farv", "main", "leg", "padv", "vdd_tx", "supply_tx"])
    time_axis = table["time"]

    launch = spicerun.crossings(time_axis, table["main"], corner.vdd / 2, True)
    fall = spicerun.crossings(time_axis, table["main"], corner.vdd / 2, False)
    if len(launch) != 1 or len(fall) != 1:
        raise SpiceError(f"step: {len(launch)} rising and {len(fall)} falling crossings of "
                         "the victim's input, one each expected")
    launch, fall = launch[0], fall[0]
    leg = table["leg"]
    before = time_axis < STEP_LAUNCH["victim"]
    settled = (time_axis > STEP_LAUNCH["a"] - 1e-9) & (time_axis < STEP_LAUNCH["a"])
    low, high = leg[before].mean(), leg[settled].mean()
    middle = spicerun.crossings(time_axis, leg, 0.5 * (low + high))
    if not len(middle):
        raise SpiceError("step: the slice leg node never switched")
    driver_delay = middle[0] - launch

    # A neighbour's PWL stands for its leg node, so its launch lies one
    # driver delay before the middle of its ramp.
    grid = np.arange(-200e-12, STEP_RECORD, 1e-12)
    far = table["farv"]
    origins = {"victim": launch, "fall": fall}
    responses = {}
    for name in ("victim", "a", "b", "fall"):
        origin = origins.get(name, STEP_LAUNCH[name] + 0.5 * edge - driver_delay)
        window = (time_axis > STEP_LAUNCH[name] - 0.5e-9) & (time_axis < STEP_LAUNCH[name])
        base = far[window].mean()
        responses[name] = np.interp(grid + origin, time_axis, far) - base

    # The driver falls faster than it rises, which a model built on one step
    # response cannot hold. The victim's column is the mean of its rising
    # step and its mirrored falling one, so that the model's data crossings
    # lie where the mean of the real ones does.
    columns = [0.5 * (responses["victim"] - responses["fall"]), responses["a"], responses["b"]]
    fall_lead = data_fall_lead(grid, responses["victim"], -responses["fall"])
    step_file = corner.folder / "step_responses.txt"
    with open(step_file, "w") as handle:
        handle.write("# time victim aggressor_a aggressor_b\n")
        for row in zip(grid, *columns):
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")

    result = {"step_file": step_file, "driver_delay": driver_delay,
              "step": step_rows(grid, columns), "fall_lead": fall_lead, "cpu_s": cpu}
    result.update(resistances(table))
    return result


# -----------------------------------------------------------------------------
# Clock lane and receiver
# -----------------------------------------------------------------------------

# The receiver's delays settle to within 0.6 ps of their value at 36 ns by
# 26 ns at ss, where they settle slowest, and to within 0.4 ps at ss, 1.71 V,
# -40 C, so the run stops there.
CLOCK_LANE_STOP = 26e-9
PRESET_RELEASE = CLOCK_START - 0.2e-9


def spine_load(rx_clock_text):
    """What the receiver drives in rx_clock: the spine's wire, the other bits'
    first stages and this bit's first two chain stages at code 0."""
    keep = []
    for line in rx_clock_text.splitlines():
        if re.match(r"^(cw_spine|xneighbours_|xtie_)", line):
            keep.append(line)
        elif re.match(r"^xstage[01]\s", line):
            fields = line.split()
            fields[3:7] = ["tie_low"] * 4
            keep.append(" ".join(fields))
    names = [line.split()[0] for line in keep]
    expected = ["cw_spine", "xneighbours_p", "xneighbours_n", "xtie_high", "xtie_low",
                "xstage0", "xstage1"]
    if names != expected:
        raise SpiceError(f"clock: rx_clock's spine holds {names}, {expected} expected")
    return ".subckt spine_load clk vdd vss\n" + "\n".join(keep) + "\n.ends spine_load\n"


def clock_lane_deck(corner):
    """The clock lane's driver, line and far pad into the receiver and its spine.

    The far pad's edge has a fast front and a long tail from the line's
    loss, and the receiver's delay and duty cycle depend on that shape and
    on the mux's edges, so the lane itself drives it.
    """
    vdd = corner.vdd
    body = f"""
{spine_load((ROOT / 'spice/top/rx_clock.spice').read_text())}
* transmit supplies through bump and package, receive supply at the die
vboard_tx  board_tx  0  {{vdd}}
vboard_b   vdd_b     0  {{vdd}}
xpkg_txp   board_tx  vdd_tx  package_supply
xpkg_txn   0         vss_tx  package_supply
vsupply_rx vdd_rx    0  {{vdd}}
vground_rx vss_rx    0  0

* The clock mux is the transmitter's own, tied high and low. The driver
* holds the calibration preset (post 16 with clkline high) for the operating
* point, so the far pad rests at its mid level and the receiver's coupling
* starts near its running charge. Every slice goes to main just before the
* clock's first fall.
vclock_in  clock_in  0 {released_clock(vdd, CLOCK_START, True)}
vclockb_in clockb_in 0 {released_clock(vdd, CLOCK_START, False)}
xclockbuf  clock_in  select  vdd_b 0 bench_buffer
xclockbbuf clockb_in selectb vdd_b 0 bench_buffer
xclockmux  vdd_tx vss_tx select selectb clkline vdd_tx vss_tx mux2_final
vpreset   preset 0 pwl(0 {vdd} {PRESET_RELEASE:.4e} {vdd} {PRESET_RELEASE + 50e-12:.4e} 0)
{clock_group('clkline', 'vss_tx vss_tx vss_tx vss_tx vss_tx vss_tx vss_tx preset')}
* far clock pad, receiver and spine as rx_bit carries them
xpadfc    farc vdd_rx vss_rx pad_esd
xtermc    farc vss_rx rx_term
xreceiver farc spine vdd_rx vss_rx clock_rx
xspine    spine vdd_rx vss_rx spine_load
{SIMULATOR_TRAP}
.tran 10p {CLOCK_LANE_STOP:.4e}
{spicerun.control('lane.txt', 'v(clkline) v(farc) v(spine)')}
"""
    return corner.deck(f"clock lane and receiver, {corner.name}", body, ASSEMBLIES)


def released_clock(vdd, start, high_first):
    """1 GHz with 50 ps edges from START, resting high or low before it."""
    first, second = (vdd, 0) if high_first else (0, vdd)
    return (f"pwl(0 {first} {start:.4e} {first} {start + 50e-12:.4e} {second} "
            f"{start + 500e-12:.4e} {second} {start + 550e-12:.4e} {first} "
            f"{start + 1000e-12:.4e} {first} {start + 1050e-12:.4e} {second}) "
            f"r={start + 50e-12:.4e}")


def clock_lane(corner):
    """Driver input to far pad, and far pad to spine, each edge both ways."""
    _, cpu = timed_run(corner, clock_lane_deck(corner), "clocklane", outputs=("lane.txt",))
    table = spicerun.read_table(corner.folder / "clocklane" / "lane.txt",
                                ["clkline", "farc", "spine"])
    far = far_delays(table["time"], table["clkline"], table["farc"], corner.vdd)
    receiver = receiver_delays(table["time"], table["farc"], 0.5 * (far["high"] + far["low"]),
                               table["spine"], corner.vdd)
    return {"far": far, "receiver": receiver, "cpu_s": cpu}


# The far pad rests at its mid level under the preset and wanders about it as
# the clock starts, so its edges are counted past a band of a tenth of its swing.
PAD_BAND = 0.1


def far_delays(time_axis, driver_input, pad, vdd, cycles=4):
    """Delays from driver input to far pad over the last CYCLES periods."""
    last = time_axis[-1]
    recent = time_axis > last - cycles * CLOCK_PERIOD
    high, low = pad[recent].max(), pad[recent].min()
    if high - low < 0.05:
        raise ClockPathFailure(f"clock: the far pad swings {1e3 * (high - low):.1f} mV")
    middle = 0.5 * (high + low)
    _, rising, delays = count_pairs(time_axis, driver_input, vdd / 2, pad, middle,
                                    "clock: driver input to far pad",
                                    target_band=PAD_BAND * (high - low))
    result = {}
    for name, direction in (("rise", True), ("fall", False)):
        found = delays[rising == direction]
        if len(found) < cycles:
            raise ClockPathFailure(f"clock: {len(found)} {name} edges reached the far pad")
        result[name] = float(np.mean(found[-cycles:]))
    return {"rise": result["rise"], "fall": result["fall"], "high": high, "low": low}


def receiver_delays(time_axis, pad, pad_middle, spine, vdd, cycles=4):
    """Far pad to spine through the receiver, over the last CYCLES periods.

    A rising pad edge gives a rising spine edge, which reaches sclk (even),
    and a falling one reaches sclkb (odd). The receiver's coupling settles
    slowly, so the last cycles must agree with the cycles before them.
    """
    recent = time_axis > time_axis[-1] - cycles * CLOCK_PERIOD
    swing = pad[recent].max() - pad[recent].min()
    _, rising, paired = count_pairs(time_axis, pad, pad_middle, spine, vdd / 2,
                                    "clock: far pad to spine", source_band=PAD_BAND * swing)
    result = {}
    for name, direction in (("even", True), ("odd", False)):
        delays = paired[rising == direction]
        if len(delays) < 2 * cycles:
            raise ClockPathFailure(f"clock: {len(delays)} {name} edges reached the spine")
        recent = np.array(delays[-cycles:])
        drift = recent.mean() - np.mean(delays[-2 * cycles:-cycles])
        if np.ptp(recent) > 2e-12 or abs(drift) > 1e-12:
            raise ClockPathFailure(f"clock: the receiver's {name} delay spreads by "
                                   f"{1e12 * np.ptp(recent):.1f} ps and drifts by "
                                   f"{1e12 * drift:.1f} ps over the last cycles; it has not "
                                   "settled")
        result[name] = float(recent.mean())
    return result


# -----------------------------------------------------------------------------
# Deskew chain at every code
# -----------------------------------------------------------------------------

CHAIN_FIRST = 4e-9        # first code switch; code 0 holds before
CHAIN_WINDOW = 1.3e-9     # one code a window
CHAIN_RAMP = 30e-12       # code line edge
CHAIN_GUARD = 60e-12      # switch settling, and half an output edge
CHAIN_LEAD = 2e-9         # start-up pulses left out of the count


def spine_driver(netlist_text):
    """The receiver's last buffer and spine driver, lifted from clock_rx."""
    match = re.search(r"^\.subckt\s+clock_rx\s.*?$(.*?)^\.ends", netlist_text, re.S | re.M)
    if not match:
        raise SpiceError("chain: no clock_rx subcircuit in the leaf netlist")
    devices = [line for line in match.group(1).splitlines()
               if line.startswith(("xbuf_", "xdrv_"))]
    if len(devices) != 4:
        raise SpiceError(f"chain: clock_rx has {len(devices)} buffer and driver devices, 4 expected")
    return ".subckt spine_driver gain clk vdd vss\n" + "\n".join(devices) + "\n.ends spine_driver\n"


def deskew_path(rx_clock_text):
    """rx_clock with its receiver replaced by the spine driver alone."""
    text, count = re.subn(r"^\.subckt\s+rx_clock\s+pad\b", ".subckt deskew_path gain",
                          rx_clock_text, flags=re.M)
    text, swaps = re.subn(r"^xreceiver\s+pad\s+clk\s+vdd\s+vss\s+clock_rx\s*$",
                          "xspine gain clk vdd vss spine_driver", text, flags=re.M)
    text, ends = re.subn(r"^\.ends\s+rx_clock\b", ".ends deskew_path", text, flags=re.M)
    if (count, swaps, ends) != (1, 1, 1):
        raise SpiceError("chain: rx_clock no longer has the receiver line this run replaces")
    return text


def switch_times(codes=CODES, first=CHAIN_FIRST, window=CHAIN_WINDOW):
    """Start of each thermometer line's rise: line j turns on code j + 1."""
    return first + window * np.arange(codes - 1)


def chain_deck(corner, mid_level):
    vdd = corner.vdd
    starts = switch_times()
    lines = [f"vt{line} t{line} 0 pwl(0 0 {start:.5e} 0 {start + CHAIN_RAMP:.5e} {vdd})"
             for line, start in enumerate(starts)]
    ports = " ".join(f"t{line}" for line in range(THERMOMETER_LINES))
    # The pattern divider on sclk makes alternate rising edges differ by up to
    # 0.9 ps, so the tail is cut by whole periods to keep the parity of the
    # last code's kept edge.
    stop = starts[-1] + CHAIN_WINDOW + 1e-9
    nodes = " ".join(f"v(xpath.chain{node})" for node in range(1, STAGES + 1))
    body = f"""
{spine_driver(corner.netlist.read_text())}
{deskew_path((ROOT / 'spice/top/rx_clock.spice').read_text())}
vsupply   vdd_rx 0 {vdd}
vclock_in clock_in 0 pulse(0 {vdd} {CLOCK_START:.4e} 50p 50p 450p 1n)
xclockbuf clock_in gain vdd_rx 0 bench_buffer
xpath     gain {ports}
+ sclk sclkb vdd_rx 0 deskew_path
{chr(10).join(lines)}
{clock_loads('vdd_rx', '0').format(mid=f'{mid_level:.4f}')}
{SIMULATOR_TRAP}
.tran 10p {stop:.5e}
{spicerun.control('chain.txt', f'v(gain) v(xpath.clk) {nodes} v(sclk) v(sclkb)')}
"""
    return corner.deck(f"deskew chain at every code, {corner.name}", body,
                       ("benches/lib/bench_sources.spice",))


def edge_code(path, starts):
    """The code an edge met, or None when a load switched as it passed.

    PATH holds the edge's crossings at the spine and at chain nodes 1 to 32,
    and node k + 1 is stage k's output, which line j loads when j mod 32 is k.
    """
    loaded = []
    for line, start in enumerate(starts):
        passed = path[line % STAGES + 1]
        if passed > start + CHAIN_RAMP + CHAIN_GUARD:
            loaded.append(line)
        elif passed > start - CHAIN_GUARD:
            return None
    code = len(loaded)
    if loaded != list(range(code)):
        return None
    return code


def chain_delays(table, starts, vdd, codes=CODES):
    """Spine to slicer clock at every code, from one stepped run.

    Every edge of the bench's clock is traced to sclk (rising input) or
    sclkb (falling input) and labelled with the code it met; the last clean
    edge of each code and direction is kept.
    """
    time_axis = table["time"]
    level = vdd / 2
    nodes = ["clk"] + [f"chain{node}" for node in range(1, STAGES + 1)]

    # Every node passes each edge on, so edge k of the input is edge k of each
    # node along the chain, and sclk and sclkb are counted from the last stage.
    # The count starts two periods after the clock, because the first pulse
    # leaves the chain's loads uncharged and can shrink to a runt that dies
    # before sclk. Each stage follows within half a period, so the count is
    # then taken up at the edge that the first counted input edge became.
    inputs, rising, delays = count_pairs(time_axis, table["gain"], level, table["clk"], level,
                                         "chain: input to spine", passes_over=False,
                                         after=CLOCK_START + CHAIN_LEAD)
    path = [inputs, inputs + delays]
    for number, (before, after) in enumerate(zip(nodes[:-1], nodes[1:]), start=1):
        _, _, hop = count_pairs(time_axis, table[before], level, table[after], level,
                                f"chain: stage {number - 1}", inverting=True,
                                passes_over=False, after=path[-1][0] - 1e-15)
        count = min(path[-1].size, hop.size)
        path = [times[:count] for times in path] + [path[-1][:count] + hop[:count]]
        rising = rising[:count]
    ends = {}
    for clock, inverting in (("sclk", STAGES % 2 == 1), ("sclkb", STAGES % 2 == 0)):
        _, _, hop = count_pairs(time_axis, table[nodes[-1]], level, table[clock], level,
                                f"chain: last stage to {clock}", inverting=inverting,
                                passes_over=False, after=path[-1][0] - 1e-15)
        ends[clock] = hop
    count = min(path[-1].size, ends["sclk"].size, ends["sclkb"].size)
    found = {"even": {}, "odd": {}}
    for index in range(count):
        name, clock = ("even", "sclk") if rising[index] else ("odd", "sclkb")
        crossings = [times[index] for times in path[1:]]
        code = edge_code(crossings + [crossings[-1] + ends[clock][index]], starts)
        if code is not None:
            found[name][code] = ends[clock][index] + crossings[-1] - crossings[0]
    missing = [code for code in range(codes)
               if code not in found["even"] or code not in found["odd"]]
    if missing:
        raise SpiceError(f"chain: no clean edge at codes {missing[:8]}; the code window "
                         "is too short for this corner")
    return [(found["even"][code], found["odd"][code]) for code in range(codes)]


def chain(corner, mid_level):
    _, cpu = timed_run(corner, chain_deck(corner, mid_level), "chain", outputs=("chain.txt",))
    names = ["gain", "clk"] + [f"chain{node}" for node in range(1, STAGES + 1)] + ["sclk", "sclkb"]
    table = spicerun.read_table(corner.folder / "chain" / "chain.txt", names)
    return {"delays": chain_delays(table, switch_times(), corner.vdd), "cpu_s": cpu}


def delay_table(receiver, chain_rows, pad_duty=0.0):
    """Far pad to slicer clock at every code: through the receiver to the
    spine, then along the chain.

    The model's pad falls clock_far after the transmitter's falling edge, as
    it rises, while the real pad falls PAD_DUTY earlier (the rise delay less
    the fall delay). That duty-cycle error goes into the odd column.
    """
    table = [(receiver["even"] + even, receiver["odd"] + odd - pad_duty)
             for even, odd in chain_rows]
    for column, name in ((0, "even"), (1, "odd")):
        steps = np.diff([row[column] for row in table])
        if np.any(steps <= 0):
            code = int(np.argmax(steps <= 0)) + 1
            raise SpiceError(f"chain: the {name} delay does not grow at code {code}")
    return table


# -----------------------------------------------------------------------------
# Slicer aperture
# -----------------------------------------------------------------------------

# The drawn slicer samples 126 ps after the source edge at ff and 210 ps
# after it at ss, 1.71 V, -40 C (buffer and aperture together), so the steps
# run from 60 to 330 ps after the source edge.
APERTURE_OFFSETS = np.arange(60e-12, 331e-12, 3e-12)
APERTURE_FIRST = 2e-9
APERTURE_STEP = 40e-3
APERTURE_RAMP = 20e-12


def aperture_deck(corner, vref, offsets):
    """A 40 mV input step through VREF, a little later in each clock cycle."""
    vdd = corner.vdd
    low, high = vref - APERTURE_STEP / 2, vref + APERTURE_STEP / 2
    points = [(0.0, low)]
    for cycle, offset in enumerate(offsets):
        edge = APERTURE_FIRST + cycle * CLOCK_PERIOD
        start = edge + offset - APERTURE_RAMP / 2
        points += [(start, low), (start + APERTURE_RAMP, high),
                   (edge + 0.6e-9, high), (edge + 0.6e-9 + APERTURE_RAMP, low)]
    stop = APERTURE_FIRST + len(offsets) * CLOCK_PERIOD
    source = " ".join(f"{t:.6e} {v:.5f}" for t, v in points)
    body = f"""
vsupply   vdd_rx 0 {vdd}
vclock_in clock_in 0 pulse(0 {vdd} {APERTURE_FIRST - 25e-12:.5e} 50p 50p 450p 1n)
xclockbuf clock_in sclk vdd_rx 0 bench_buffer
vinput    input 0 pwl({source})
rinput    input inp 80
cw_slicer inp 0 15f
vref      vref 0 {vref:.5f}
* The odd slicer is held in reset, so the even one alone kicks the input.
xpair     inp vref vref sclk 0 q odd vdd_rx 0 slicer_pair
{SIMULATOR}
.tran 5p {stop:.5e}
{spicerun.control('aperture.txt', 'v(sclk) v(input) v(q)')}
"""
    return corner.deck(f"slicer aperture, {corner.name}", body,
                       ("benches/lib/bench_sources.spice",))


def aperture_from_decisions(offsets, decisions):
    """Sampling instant from decisions on a step that moves later each cycle.

    A step before the sampling instant reads one and a step after it zero;
    the instant lies midway between the last one and the first zero.
    """
    offsets = np.asarray(offsets, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if offsets.size != decisions.size or offsets.size < 2:
        raise SpiceError("aperture: offsets and decisions do not pair up")
    if np.any(np.diff(offsets) <= 0):
        raise SpiceError("aperture: the step offsets do not grow")
    changes = np.flatnonzero(decisions[1:] != decisions[:-1])
    if len(changes) != 1 or not decisions[0] or decisions[-1]:
        raise SpiceError(f"aperture: the decisions turn {len(changes)} times, "
                         "once from one to zero expected")
    index = changes[0]
    return 0.5 * (offsets[index] + offsets[index + 1])


def aperture(corner, vref):
    _, cpu = timed_run(corner, aperture_deck(corner, vref, APERTURE_OFFSETS), "aperture",
                       outputs=("aperture.txt",))
    table = spicerun.read_table(corner.folder / "aperture" / "aperture.txt",
                                ["sclk", "input", "q"])
    time_axis = table["time"]
    vdd = corner.vdd
    clocks = spicerun.crossings(time_axis, table["sclk"], vdd / 2, True)
    clocks = clocks[clocks > APERTURE_FIRST - 0.4e-9]
    steps = spicerun.crossings(time_axis, table["input"], vref, True)
    if len(clocks) < len(APERTURE_OFFSETS) or len(steps) != len(APERTURE_OFFSETS):
        raise SpiceError("aperture: the clock or the input steps are missing")
    clocks = clocks[:len(APERTURE_OFFSETS)]
    decisions = np.interp(clocks + 0.9e-9, time_axis, table["q"]) > vdd / 2
    return {"aperture": aperture_from_decisions(steps - clocks, decisions), "cpu_s": cpu}


# -----------------------------------------------------------------------------
# Ladder taps, slicer offset and resolution
# -----------------------------------------------------------------------------

# The ramp climbs 1.25 mV a cycle, from 35 mV below the tap to 15 mV above
# it. The StrongARM's threshold lies 2 to 23 mV below its tap at tt, ss and
# ff and at the crossings, so the fit range starts at least eight cycles in.
# The clocks start two cycles ahead of the ramp and those decisions are not
# read, because dp and dn are only equalised in reset and the first
# evaluation from the operating point can fire both slicer outputs.
RAMP_FIRST = 3e-9
RAMP_CYCLES = 40
RAMP_WARM_UP = 2
RAMP_BELOW = 35e-3
RAMP_ABOVE = 15e-3
# An input that the slicer cannot decide within half a clock period is taken
# as one that decides at random.
DECISION_BUDGET = 0.5 * CLOCK_PERIOD
RESOLUTION_FIT = (0.3e-3, 8e-3)


def ramp_deck(corner, code, centre):
    """Both slicers on their ladder and tap selects, a slow input ramp."""
    vdd = corner.vdd
    taps = " ".join(f"tap{index}" for index in range(TAPS))
    select = " ".join(code_lines(code, 6, "vdd_rx", "0"))
    stop = RAMP_FIRST + RAMP_CYCLES * CLOCK_PERIOD
    first_clock = RAMP_FIRST - RAMP_WARM_UP * CLOCK_PERIOD
    low, high = centre - RAMP_BELOW, centre + RAMP_ABOVE
    body = f"""
vsupply   vdd_rx 0 {vdd}
vlevel    level  0 pwl(0 {low:.5f} {RAMP_FIRST:.5e} {low:.5f} {stop:.5e} {high:.5f})
rline     level  inp 81
cw_slicer inp 0 15f
xladder   {taps} vdd_rx 0 vref_ladder
xmuxeven  {taps} {select} vrefeven vdd_rx 0 vref_tapmux
xmuxodd   {taps} {select} vrefodd vdd_rx 0 vref_tapmux
vclock_in clock_in 0 pulse(0 {vdd} {first_clock:.5e} 50p 50p 450p 1n)
vclockbin clockb_in 0 pulse({vdd} 0 {first_clock:.5e} 50p 50p 450p 1n)
xclockbuf clock_in sclk vdd_rx 0 bench_buffer
xclockbbf clockb_in sclkb vdd_rx 0 bench_buffer
xpair     inp vrefeven vrefodd sclk sclkb even odd vdd_rx 0 slicer_pair
{SIMULATOR_TRAP}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
print {' '.join(f'v(tap{index})' for index in range(TAPS))}
tran 10p {stop:.5e}
wrdata ramp.txt v(level) v(sclk) v(sclkb) v(xpair.even_set) v(xpair.even_clear)
+ v(xpair.odd_set) v(xpair.odd_clear) v(even) v(odd)
.endc
"""
    return corner.deck(f"ladder taps and slicer offsets, {corner.name}", body, ASSEMBLIES)


def read_taps(text):
    taps = {}
    for match in re.finditer(r"^v\(tap(\d+)\)\s*=\s*(\S+)", text, re.M):
        taps[int(match.group(1))] = float(match.group(2))
    if sorted(taps) != list(range(TAPS)):
        raise SpiceError(f"ramp: {len(taps)} of {TAPS} ladder taps printed")
    values = [taps[index] for index in range(TAPS)]
    if not all(math.isfinite(value) for value in values) or np.any(np.diff(values) <= 0):
        raise SpiceError("ramp: the ladder taps do not rise with the index")
    return values


def threshold_from_ramp(inputs, decisions):
    """Input at which a slicer's decisions turn from zero to one on a rising ramp."""
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if inputs.size != decisions.size or inputs.size < 2 or np.any(np.diff(inputs) <= 0):
        raise SpiceError("ramp: the inputs do not rise with the decisions paired")
    changes = np.flatnonzero(decisions[1:] != decisions[:-1])
    if len(changes) != 1 or decisions[0] or not decisions[-1]:
        raise SpiceError(f"ramp: the decisions turn {len(changes)} times, "
                         "once from zero to one expected")
    index = changes[0]
    return 0.5 * (inputs[index] + inputs[index + 1])


def resolution_from_latency(distances, latencies, budget=DECISION_BUDGET, fit=RESOLUTION_FIT):
    """Input distance from the threshold at which a decision takes BUDGET.

    The regeneration time grows with the log of the input, so the latencies
    of the inputs inside FIT are fitted as a + tau ln(1 V / |distance|) and
    solved for the budget.
    """
    distances = np.abs(np.asarray(distances, dtype=float))
    latencies = np.asarray(latencies, dtype=float)
    if distances.size != latencies.size:
        raise SpiceError("resolution: distances and latencies do not pair up")
    inside = (distances >= fit[0]) & (distances <= fit[1]) & np.isfinite(latencies)
    if np.count_nonzero(inside) < 4:
        raise SpiceError(f"resolution: {np.count_nonzero(inside)} decisions inside the fit range")
    slope, intercept = np.polyfit(-np.log(distances[inside]), latencies[inside], 1)
    if slope <= 0:
        raise SpiceError("resolution: the decisions do not slow down near the threshold")
    return math.exp(-(budget - intercept) / slope)


def latencies(time_axis, clocks, set_node, clear_node, vdd):
    """Clock mid crossing to the first slicer output that rises, each cycle."""
    rises = np.sort(np.concatenate((spicerun.crossings(time_axis, set_node, vdd / 2, True),
                                    spicerun.crossings(time_axis, clear_node, vdd / 2, True))))
    result = []
    for clock in clocks:
        moment = first_after(rises, clock, 0.9 * CLOCK_PERIOD)
        result.append(np.nan if moment is None else moment - clock)
    return np.array(result)


def ramp(corner, mid_level):
    """Ladder taps from the operating point, and each slicer's offset and
    resolution from a slow ramp through the tap nearest the mid level."""
    vdd = corner.vdd
    code = int(np.argmin([abs(ladder_nominal(vdd, index) - mid_level) for index in range(TAPS)]))
    text, cpu = timed_run(corner, ramp_deck(corner, code, ladder_nominal(vdd, code)), "ramp",
                          outputs=("ramp.txt",))
    taps = read_taps(text)
    table = spicerun.read_table(corner.folder / "ramp" / "ramp.txt",
                                ["level", "sclk", "sclkb", "se", "re", "so", "ro", "even", "odd"])
    time_axis = table["time"]
    offsets, resolutions = [], []
    for clock, (set_node, clear_node), output in (("sclk", ("se", "re"), "even"),
                                                  ("sclkb", ("so", "ro"), "odd")):
        clocks = spicerun.crossings(time_axis, table[clock], vdd / 2, True, after=RAMP_FIRST)
        clocks = clocks[clocks < time_axis[-1] - CLOCK_PERIOD]
        if len(clocks) < RAMP_CYCLES - 3:
            raise SpiceError(f"ramp: {len(clocks)} cycles of {clock}")
        inputs = np.interp(clocks, time_axis, table["level"])
        decisions = np.interp(clocks + 0.9 * CLOCK_PERIOD, time_axis, table[output]) > vdd / 2
        threshold = threshold_from_ramp(inputs, decisions)
        offsets.append(threshold - taps[code])
        delays = latencies(time_axis, clocks, table[set_node], table[clear_node], vdd)
        resolutions.append(resolution_from_latency(inputs - threshold, delays))
    return {"taps": taps, "code": code, "offsets": offsets, "resolution": max(resolutions),
            "cpu_s": cpu}


# -----------------------------------------------------------------------------
# All runs of a corner
# -----------------------------------------------------------------------------

def measure_data(corner):
    """The driver and channel runs: slice edge and step responses."""
    cpu = {}
    log(f"{corner.name}: slice edge and step responses")
    ramp_width, cpu["edge"] = slice_edge(corner)
    slice_ramp = ramp_width / 0.6
    steps = step_responses(corner, slice_ramp)
    cpu["step"] = steps["cpu_s"]
    params = {
        "corner":        corner.name,
        "vdd_v":         corner.vdd,
        "temp_c":        corner.temp,
        "ui_ps":         UI * 1e12,
        "r_source_ohm":  steps["r_source_ohm"],
        "r_term_ohm":    steps["r_term_ohm"],
        "r_line_ohm":    steps["r_line_ohm"],
        "step_dt_ps":    STEP_DT * 1e12,
        "step":          steps["step"],
    }
    return {"params": params, "step_file": steps["step_file"],
            "driver_delay": steps["driver_delay"], "slice_ramp": slice_ramp,
            "mid_level": 0.5 * steps["step"][-1][1], "fall_lead": steps["fall_lead"],
            "cpu_s": cpu}


def measure_clock(corner, data):
    """The clock path and slicer runs, completing DATA's parameters."""
    cpu = data["cpu_s"]
    mid_level = data["mid_level"]

    log("clock lane and receiver")
    lane = clock_lane(corner)
    cpu["clocklane"] = lane["cpu_s"]
    far = lane["far"]

    log("deskew chain at every code")
    chain_rows = chain(corner, mid_level)
    cpu["chain"] = chain_rows["cpu_s"]
    delays = delay_table(lane["receiver"], chain_rows["delays"], far["rise"] - far["fall"])

    log("slicer aperture")
    sampling = aperture(corner, mid_level)
    cpu["aperture"] = sampling["cpu_s"]

    log("ladder taps and slicer offsets")
    slicers = ramp(corner, mid_level)
    cpu["ramp"] = slicers["cpu_s"]

    params = dict(data["params"])
    params.update({
        "clock_far_ps":  1e12 * far["rise"],
        "delay":         [(1e12 * even, 1e12 * odd) for even, odd in delays],
        "aperture_ps":   1e12 * sampling["aperture"],
        "resolution_mv": 1e3 * slicers["resolution"],
        "tap":           slicers["taps"],
        "offset_mv":     tuple(1e3 * offset for offset in slicers["offsets"]),
    })
    record = {"cpu_s": cpu, "clock_far_s": {"rise": far["rise"], "fall": far["fall"]},
              "data_fall_lead_s": data["fall_lead"],
              "receiver_s": lane["receiver"],
              "ramp_code": slicers["code"], "mid_level_v": mid_level}
    (corner.folder / "block_runs.json").write_text(json.dumps(record, indent=1))
    for name, seconds in cpu.items():
        log(f"block run {name}: {seconds:.1f} CPU s")
    return dict(data, params=params)


def measure(corner):
    """Every block run of the corner, and the model's parameters from them."""
    return measure_clock(corner, measure_data(corner))


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Block runs of the signoff corner.")
    parser.add_argument("--write", type=Path, required=True,
                        help="folder for the parameter file CORNER.txt")
    parser.add_argument("--command", default="signoff sim scripts/params.toml params "
                        "--corner tt,ss,ff", help="command named in the file's first line")
    args = parser.parse_args(argv)
    corner = Corner()
    try:
        runs = measure(corner)
        path = model_params.write_params(ROOT / args.write / f"{corner.name}.txt",
                                         runs["params"], args.command)
    except (SpiceError, model_params.ParamError) as error:
        log(str(error))
        return 1
    log(f"wrote {path}")
    print(f"block_cpu_s = {sum(runs['cpu_s'].values()):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
