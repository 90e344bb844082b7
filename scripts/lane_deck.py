# -----------------------------------------------------------------------------
# lane_deck.py    Whole-lane deck and its reading
# -----------------------------------------------------------------------------

import numpy as np

import spicerun
from corner import ASSEMBLIES, SUPPLIES, UI
from netlist import FAR_END, driver_levels, pwl_levels, receiver, transmitter
from transmit import transmit_sources

# The clock receiver starts from the operating point, not its running bias,
# and its duty cycle settles over some 20 ns. The eye is wide enough that the
# words counted from early on are error-free, which every run's count proves,
# but the sampling phase is compared only on the edges after 30 ns. At tt the
# word holding the last sent bit is read 11 bit times after that bit ends, so
# 12 bits of flush end the run there. At slower corners the last word, which
# holds the tail outside the eye, can miss the end, and the comparison is then
# 8 bits shorter.
PHASE_SETTLED = 30e-9
FLUSH_BITS = 12

# The demux's dividers and the replica pair's capture clocks start with the
# forwarded clock, which reaches the slicers 12.8 ns into the run at ss,
# 1.71 V, -40 C against about 5 ns at tt. Words are counted only from eight
# clock periods after its first edge, because the logic itself counts nothing
# until the clock receiver's 200 ns valid time has passed.
CAPTURE_START_PERIODS = 8

LANE_VECTORS = ["farv", "q0", "q1", "q2", "q3", "q4", "q5", "q6", "q7", "clkword",
                "supply_tx", "supply_rx", "sclk", "sclkb", "vrefeven", "vrefodd", "vdd_rx",
                "vss_rx"]
LANE_OUTPUTS = ["v(farv)"] + [f"v(q{index})" for index in range(8)] + [
    "v(clkword)", "supply_tx", "supply_rx", "v(xrx.sclk)", "v(xrx.sclkb)",
    "v(xrx.vrefeven)", "v(xrx.vrefodd)", "v(vdd_rx)", "v(vss_rx)"]
SUPPLY_CURRENTS = (("supply_tx", "-i(vboard_tx)"), ("supply_rx", "-i(vboard_rx)"))

# Only what the bench reads is kept, which holds a run to about a third of the
# memory that saving every node takes
LANE_SAVED = " ".join([output for output in LANE_OUTPUTS if output.startswith("v(")] +
                      ["i(vboard_tx)", "i(vboard_rx)"])

# The trapezoidal rule at 10 ps keeps the slicer clocks within 2 ps of Gear at
# 5 ps over the first 30 ns of the lane in 60 % of the CPU time. Device bypass
# saved a further 30 % at tt but let the operating point at ff settle on a
# false solution, so it stays off. Each run still checks its Vref nodes at
# time zero against the ladder taps of the block runs, scaled to the receive
# die's own supply behind its package. With the replica pair in rx_data the
# operating point at ff failed gmin and source stepping and the transient
# operating point ran for 47 minutes; with 1 Tohm from every node to ground
# (about 2 pA a node) source stepping settles it (doc/failures/lane.md, 9).
# A truncation error factor of 30 for the default 7 takes about a third fewer
# time points and moves the slicer clock edges by about 4 ps at most at tt; a
# 20 ps step limit, device bypass or Gear moved them by up to 16 ps
# (doc/failures/lane.md, section 10).
LANE_SIMULATOR = ".option klu method=trap rshunt=1e12 trtol=30"
LANE_STEP = "10p"
VREF_TOLERANCE = 3e-3


def lane_deck(corner, plan, stop):
    """Every block on transistors, PRBS7 and the worst-case patterns."""
    vdd = corner.vdd
    stim = plan["stimulus"]
    pre, post = plan["pre"], plan["post"]
    edge = plan["slice_ramp"]
    sources = []
    for name in ("a", "b"):
        levels = driver_levels(stim[name], pre, post)
        times = plan["bit_start"] + plan["driver_delay"] - 0.5 * edge \
            + UI * np.arange(len(levels))
        times = np.concatenate(([0.0], times))
        levels = np.concatenate(([levels[0]], levels))
        sources.append(f"vsource_{name} source_{name} 0 "
                       f"{pwl_levels(list(times), [vdd * level for level in levels], edge)}")
    body = f"""
{SUPPLIES}
{transmit_sources(corner, stim['victim'], plan['launches'])}
{transmitter(pre, post)}

* neighbours on the bench drivers
{sources[0]}
{sources[1]}
xaggr_a   source_a pada vdd_tx vss_tx bench_aggressor
xaggr_b   source_b padb vdd_tx vss_tx bench_aggressor

* data and clock groups
xchannel  pada padv padb fara farv farb channel3
xclockch  0 padc 0 0 farc 0 channel3
{FAR_END}
{receiver('farv', 'farc', plan['code_even'], plan['code_odd'], plan['deskew'])}
* the elastic FIFO's inputs, about 5 fF each with their wire
cq0 q0 0 5f
cq1 q1 0 5f
cq2 q2 0 5f
cq3 q3 0 5f
cq4 q4 0 5f
cq5 q5 0 5f
cq6 q6 0 5f
cq7 q7 0 5f
{LANE_SIMULATOR}
.tran {LANE_STEP} {stop:.5e}
{spicerun.control('lane.txt', ' '.join(LANE_OUTPUTS), SUPPLY_CURRENTS, LANE_SAVED)}
"""
    return corner.deck(f"lane, {corner.name}", body, ASSEMBLIES)


def run_lane(corner, plan, stop, name):
    folder = corner.folder / name
    before = spicerun.child_cpu_seconds()
    spicerun.run(lane_deck(corner, plan, stop), folder, "lane", outputs=("lane.txt",),
                 timeout_s=3 * 3600)
    cpu = spicerun.child_cpu_seconds() - before
    return spicerun.read_table(folder / "lane.txt", LANE_VECTORS), cpu


def count_start(table, vdd, period=2 * UI):
    """Time from which the demux's words are counted: CAPTURE_START_PERIODS
    clock periods after the first rising edge of sclk. A run in which sclk
    never rises has no start and fails."""
    edges = spicerun.crossings(table["time"], table["sclk"], vdd / 2, True)
    if edges.size == 0:
        raise spicerun.SpiceError("lane: sclk never rises, so no word can be counted")
    return float(edges[0]) + CAPTURE_START_PERIODS * period


def received_bits(table, vdd, after=0.0):
    """The demux's words, read at each rising edge of the word clock.

    q0..q7 change just after the word clock's falling edge, so the rising
    edge reads them in the middle of their word. q0 holds the earliest bit.
    """
    falls = spicerun.crossings(table["time"], table["clkword"], vdd / 2, True, after)
    stream = []
    for edge in falls:
        for index in RECEIVED_ORDER:
            stream.append(int(np.interp(edge, table["time"], table[f"q{index}"]) > vdd / 2))
    return np.array(stream, dtype=int)


RECEIVED_ORDER = (0, 1, 2, 3, 4, 5, 6, 7)


def energy_per_bit(table, vdd, start, stop):
    """Supply energy of both dies over [start, stop), per bit sent."""
    inside = (table["time"] >= start) & (table["time"] <= stop)
    time_axis = table["time"][inside]
    power = vdd * (table["supply_tx"][inside] + table["supply_rx"][inside])
    energy = np.trapezoid(power, time_axis)
    return energy / ((stop - start) / UI)


def check_operating_point(table, taps, code_even, code_odd, vdd):
    """The run's Vref nodes at time zero against the ladder's own taps."""
    ground = table["vss_rx"][0]
    scale = (table["vdd_rx"][0] - ground) / vdd
    for name, code in (("vrefeven", code_even), ("vrefodd", code_odd)):
        start = table[name][0]
        expected = ground + scale * taps[code]
        if abs(start - expected) > VREF_TOLERANCE:
            raise spicerun.SpiceError(f"lane: {name} starts at {1e3 * start:.1f} mV where tap "
                                      f"{code} gives {1e3 * expected:.1f} mV; the operating "
                                      "point is false")
