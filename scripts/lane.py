#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# lane.py    Lane bench: block runs, budget, transistor lane
# -----------------------------------------------------------------------------
"""Signoff command bench of the lane at one corner.

Runs in $SIGNOFF_DIR with the corner's model header ($SIGNOFF_HEADER) and the
leaf cells ($SIGNOFF_NETLIST). Prints its figures as 'name = number'.
"""

import json
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bits as bitlib     # noqa: E402
import budget             # noqa: E402
import eye                # noqa: E402
import spicerun           # noqa: E402
from spicerun import SpiceError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
UI = 500e-12
WORD = 8 * UI
SLICES = 32

# -----------------------------------------------------------------------------
# Stimulus sizes
# -----------------------------------------------------------------------------

WARMUP_WORDS = 5          # 40 bits before anything is counted
PRBS_WORDS = 17           # 136 bits of PRBS7 after the warm-up
TAIL_WORDS = 3            # pipeline flush at the end
COST_WORDS = 3            # 24-bit run that measures CPU seconds a bit
CLOCK_PERIOD = 1e-9


def log(message):
    """Progress goes to stderr so that stdout holds the figures alone."""
    print(f"lane: {message}", file=sys.stderr, flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


# -----------------------------------------------------------------------------
# Corner
# -----------------------------------------------------------------------------

class Corner:
    """The corner that signoff gives in the environment."""

    def __init__(self):
        missing = [key for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                   "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
                   if not os.environ.get(key)]
        if missing:
            raise SystemExit(f"lane: {', '.join(missing)} not set; run through signoff")
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.name = os.environ["SIGNOFF_CORNER"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.temp = float(os.environ["SIGNOFF_TEMP"])
        for path in (self.header, self.netlist):
            if not path.exists():
                raise SystemExit(f"lane: {path} is missing")

    def deck(self, title, body, includes=()):
        """A deck with the corner's models, the leaf cells and the assemblies."""
        lines = [f"* {title}",
                 f".include {self.header}",
                 f".include {self.netlist}"]
        lines += [f".include {ROOT / include}" for include in includes]
        lines += [body, ".end", ""]
        return "\n".join(lines)


# -----------------------------------------------------------------------------
# Netlist pieces
# -----------------------------------------------------------------------------

def code_lines(value, width, high, low):
    """Static code inputs tied to the rails, least significant bit first."""
    return [(high if (value >> bit) & 1 else low) for bit in range(width)]


def tap_ports(pre, post, high, low):
    return " ".join(code_lines(pre, 3, high, low) + code_lines(post, 5, high, low))


def thermometer_ports(code, high, low):
    return " ".join(high if index < code else low for index in range(127))


def pwl_levels(times, levels, edge):
    """PWL text from level changes: LEVELS[i] holds from TIMES[i]."""
    points = [(0.0, levels[0])]
    for start, old, new in zip(times[1:], levels[:-1], levels[1:]):
        if new == old:
            continue
        points.append((start, old))
        points.append((start + edge, new))
    body = " ".join(f"{t:.6e} {v:.6g}" for t, v in points)
    return f"pwl({body})"


def pwl_bits(bit_times, values, vdd, edge):
    return pwl_levels(bit_times, [vdd * value for value in values], edge)


def driver_levels(victim, pre, post):
    """Open-circuit level of the 32 slices for each bit, as a share of vdd."""
    main = SLICES - pre - post
    padded = np.concatenate(([victim[0]], victim, [victim[-1]]))
    current, following, previous = padded[1:-1], padded[2:], padded[:-2]
    return (main * current + pre * (1 - following) + post * (1 - previous)) / SLICES


FAR_END = """
* neighbours' far ends
xpadfa   fara   vdd_rx vss_rx pad_esd
xterma   fara   vss_rx rx_term
xpadfb   farb   vdd_rx vss_rx pad_esd
xtermb   farb   vss_rx rx_term
"""

def receiver(datapad, clockpad, code_even, code_odd, deskew_code):
    """The receive bit with static Vref and deskew codes."""
    codes = " ".join(code_lines(code_even, 6, "vdd_rx", "vss_rx")
                     + code_lines(code_odd, 6, "vdd_rx", "vss_rx"))
    return (f"xrx {datapad} {clockpad} {codes}\n"
            f"+ {thermometer_ports(deskew_code, 'vdd_rx', 'vss_rx')}\n"
            f"+ q0 q1 q2 q3 q4 q5 q6 q7 clkword vdd_rx vss_rx rx_bit\n"
            f"cword clkword vss_rx 10f\n")


ASSEMBLIES = ("spice/top/tx_serializer.spice", "spice/top/tx_driver.spice",
              "spice/top/tx_bit.spice", "spice/top/rx_clock.spice",
              "spice/top/rx_data.spice", "spice/top/rx_bit.spice",
              "benches/lib/channel.spice", "benches/lib/bench_sources.spice",
              "benches/lib/package.spice")


SUPPLIES = """
* supplies through bump and package
vboard_tx  board_tx  0  {vdd}
vboard_rx  board_rx  0  {vdd}
vboard_b   vdd_b     0  {vdd}
xpkg_txp   board_tx  vdd_tx  package_supply
xpkg_txn   0         vss_tx  package_supply
xpkg_rxp   board_rx  vdd_rx  package_supply
xpkg_rxn   0         vss_rx  package_supply
"""


# -----------------------------------------------------------------------------
# Step responses of the data group
# -----------------------------------------------------------------------------

STEP_LAUNCH = 1e-9
STEP_STOP = 9e-9


def step_deck(corner, driven):
    """Victim driver and two neighbour drivers into the data group.

    DRIVEN names the one that steps from low to high at STEP_LAUNCH: the
    victim ('victim'), or a neighbour ('a', 'b') with the victim held low.
    """
    vdd = corner.vdd
    victim = f"pwl(0 0 {STEP_LAUNCH:.4e} 0 {STEP_LAUNCH + 50e-12:.4e} {vdd})" \
        if driven == "victim" else "dc 0"
    edge = 60e-12
    neighbour = {name: (f"pwl(0 0 {STEP_LAUNCH:.4e} 0 {STEP_LAUNCH + edge:.4e} {vdd})"
                        if driven == name else "dc 0") for name in ("a", "b")}
    body = f"""
{SUPPLIES}
* victim transmitter, every slice on main
vmain_in  main_in  0  {victim}
xmainbuf  main_in  main  vdd_b 0 bench_buffer
xdriver   main vss_tx vss_tx {tap_ports(0, 0, 'vdd_tx', 'vss_tx')}
+ padv vdd_tx vss_tx tx_driver
xpadtv    padv vdd_tx vss_tx pad_esd

* neighbours
vsource_a source_a 0 {neighbour['a']}
vsource_b source_b 0 {neighbour['b']}
xaggr_a   source_a pada vdd_tx vss_tx bench_aggressor
xaggr_b   source_b padb vdd_tx vss_tx bench_aggressor

* data group
xchannel  pada padv padb fara farv farb channel3
{FAR_END}
{receiver('farv', 'farc', 32, 32, 64)}
.tran 1p {STEP_STOP:.4e}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata step.txt v(farv) v(main) v(xdriver.xslice20.leg)
.endc
"""
    return corner.deck(f"step response, {driven} driven, {corner.name}", body, ASSEMBLIES)


def step_responses(corner):
    """Far-end step responses, with time 0 at the victim driver input's crossing.

    Returns (step table for the budget, slice edge 20-80 % in s, driver delay
    from the main input's mid crossing to the leg node's in s).
    """
    responses = {}
    names = ["farv", "main", "leg"]
    for driven in ("victim", "a", "b"):
        folder = corner.folder / f"step_{driven}"
        spicerun.run(step_deck(corner, driven), folder, "step", outputs=("step.txt",))
        responses[driven] = spicerun.read_table(folder / "step.txt", names)

    victim = responses["victim"]
    launch = spicerun.crossings(victim["time"], victim["main"], corner.vdd / 2)
    if len(launch) != 1:
        raise SpiceError(f"step: {len(launch)} crossings of the victim's input, 1 expected")
    launch = launch[0]
    leg = victim["leg"]
    low, high = leg[0], leg[-1]
    t20 = spicerun.crossings(victim["time"], leg, low + 0.2 * (high - low))
    t80 = spicerun.crossings(victim["time"], leg, low + 0.8 * (high - low))
    t50 = spicerun.crossings(victim["time"], leg, low + 0.5 * (high - low))
    if not (len(t20) and len(t80) and len(t50)):
        raise SpiceError("step: the slice leg node never switched")
    slice_edge = t80[0] - t20[0]
    driver_delay = t50[0] - launch

    # Neighbour sources switch at STEP_LAUNCH; shift them onto the victim's
    # leg timing so that all three steps start at the same driver instant.
    neighbour_shift = (launch + driver_delay) - (STEP_LAUNCH + 0.5 * 60e-12)
    grid = np.arange(-200e-12, STEP_STOP - STEP_LAUNCH - 1.2e-9, 1e-12)
    columns = [np.interp(grid + launch, victim["time"], victim["farv"]) - victim["farv"][0]]
    for name in ("a", "b"):
        table = responses[name]
        shifted = np.interp(grid + launch - neighbour_shift, table["time"], table["farv"],
                            left=table["farv"][0])
        columns.append(shifted - table["farv"][0])
    step_file = corner.folder / "step_responses.txt"
    with open(step_file, "w") as handle:
        handle.write("# time victim aggressor_a aggressor_b\n")
        for row in zip(grid, *columns):
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")
    return step_file, slice_edge, driver_delay


# -----------------------------------------------------------------------------
# Clock path delay
# -----------------------------------------------------------------------------

CLOCK_START = 0.5e-9
CLOCK_STOP = 8.5e-9


def clock_group(driver_input, supply_tx="vdd_tx", ground_tx="vss_tx"):
    """Clock driver, its pads and the shielded clock group."""
    return f"""
* clock lane transmitter, every slice on main
xclockdrv  {driver_input} {ground_tx} {ground_tx} {tap_ports(0, 0, supply_tx, ground_tx)}
+ padc {supply_tx} {ground_tx} tx_driver
xpadtc     padc {supply_tx} {ground_tx} pad_esd

* clock group, shields grounded at both ends
xclockch   0 padc 0 0 farc 0 channel3
"""


def clock_deck(corner, code, bias_ic):
    vdd = corner.vdd
    body = f"""
{SUPPLIES}
vclock_in clock_in 0 pulse(0 {vdd} {CLOCK_START:.4e} 50p 50p 450p 1n)
xclockbuf clock_in clkline vdd_b 0 bench_buffer
{clock_group('clkline')}
* receiver with this bit's data path as the clock load; the data pad
* rests at the mid level from a bench driver
vdata_in  data_in 0 {vdd / 2:.4f}
xdatadrv  data_in farv vdd_tx vss_tx bench_aggressor
{receiver('farv', 'farc', 32, 32, code)}
{bias_ic}
.tran 1p {CLOCK_STOP:.4e}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata clock.txt v(clkline) v(xrx.sclk) v(xrx.sclkb)
.endc
"""
    return corner.deck(f"clock path, code {code}, {corner.name}", body, ASSEMBLIES)


def clock_delay(corner, code, bias_ic):
    """Delay from the clock driver's input to the slicer clocks, at CODE.

    Returns (rising delay to sclk, falling delay to sclkb) in s, taken on
    the last full period, where the receiver's bias has settled.
    """
    folder = corner.folder / f"clock_{code:03d}"
    spicerun.run(clock_deck(corner, code, bias_ic), folder, "clock", outputs=("clock.txt",))
    table = spicerun.read_table(folder / "clock.txt", ["clkline", "sclk", "sclkb"])
    half = corner.vdd / 2
    launch_rise = spicerun.crossings(table["time"], table["clkline"], half, True)
    launch_fall = spicerun.crossings(table["time"], table["clkline"], half, False)
    sclk = spicerun.crossings(table["time"], table["sclk"], half, True)
    sclkb = spicerun.crossings(table["time"], table["sclkb"], half, True)
    if min(len(launch_rise), len(launch_fall), len(sclk), len(sclkb)) < 4:
        raise SpiceError(f"clock code {code}: the slicer clocks did not toggle")

    # Pair the last slicer edges with the launches that caused them: the
    # delay is below four periods, and edges of one kind repeat each period.
    def delay(launches, edges):
        edge = edges[-1]
        earlier = launches[launches < edge]
        candidates = edge - earlier
        candidates = candidates[candidates < 4 * CLOCK_PERIOD]
        return candidates.min(), candidates

    rise, _ = delay(launch_rise, sclk)
    fall, _ = delay(launch_fall, sclkb)
    return rise, fall


# -----------------------------------------------------------------------------
# Slicer sampling instant
# -----------------------------------------------------------------------------

def aperture_deck(corner, step_time, vref):
    vdd = corner.vdd
    body = f"""
vsupply  vdd_rx 0 {vdd}
vclock_in clock_in 0 pulse(0 {vdd} 1n 50p 50p 450p 1n)
xclockbuf clock_in sclk vdd_rx 0 bench_buffer
vinput   input 0 pwl(0 {vref - 0.02:.4f} {step_time:.5e} {vref - 0.02:.4f} {step_time + 20e-12:.5e} {vref + 0.02:.4f})
rinput   input inp 80
vref     vref 0 {vref:.4f}
xslicer  inp vref sclk outp outn vdd_rx 0 slicer
xlatch   outp outn q vdd_rx 0 sr_latch
.tran 1p 1.9n
.control
set num_threads=1
run
meas tran clock_mid when v(sclk)={vdd / 2} rise=1
meas tran decided find v(q) at=1.8n
let clock_mid_value = clock_mid
let decided_value = decided
echo "aperture_result $&clock_mid_value $&decided_value"
.endc
"""
    return corner.deck(f"slicer sampling instant, {corner.name}", body,
                       ("benches/lib/bench_sources.spice",))


def slicer_aperture(corner, vref):
    """Time from the slicer clock's mid crossing to its sampling instant.

    An input step of 40 mV through vref is moved against the clock edge; the
    sampling instant is where the decision turns from one to zero.
    """
    def decision(step_time):
        folder = corner.folder / "aperture"
        text = spicerun.run(aperture_deck(corner, step_time, vref), folder, "aperture")
        for line in text.splitlines():
            if line.startswith("aperture_result"):
                clock_mid, decided = (float(field) for field in line.split()[1:3])
                return clock_mid, decided > corner.vdd / 2
        raise SpiceError("aperture: no result line")

    early, late = 0.80e-9, 1.25e-9
    clock_mid, first = decision(early)
    _, last = decision(late)
    if not first or last:
        raise SpiceError("aperture: the decision does not turn from one to zero")
    for _ in range(9):
        middle = 0.5 * (early + late)
        _, one = decision(middle)
        if one:
            early = middle
        else:
            late = middle
    return 0.5 * (early + late) + 10e-12 - clock_mid


# -----------------------------------------------------------------------------
# Vref trim on the calibration preset
# -----------------------------------------------------------------------------

CALIBRATION_POST = 16
TRIM_STOP = 12e-9


def trim_deck(corner, code_even, code_odd, bias_ic):
    """The line held at its mid level by the calibration preset.

    Data is held at one with 16 slices on main and 16 on post, so the line
    sits at half its swing whatever the resistors do, and each slicer's
    decisions show on which side of its vref the mid level lies.
    """
    body = f"""
{SUPPLIES}
* calibration preset: data at one, postb at zero
xdriver   vdd_tx vdd_tx vss_tx {tap_ports(0, CALIBRATION_POST, 'vdd_tx', 'vss_tx')}
+ padv vdd_tx vss_tx tx_driver
xpadtv    padv vdd_tx vss_tx pad_esd
xaggr_a   vss_tx pada vdd_tx vss_tx bench_aggressor
xaggr_b   vss_tx padb vdd_tx vss_tx bench_aggressor
xchannel  pada padv padb fara farv farb channel3
{FAR_END}
* receiver, clocked from a bench clock on its clock pad
vclock_in clock_in 0 pulse(0 {corner.vdd} {CLOCK_START:.4e} 50p 50p 450p 1n)
xclockbuf clock_in clkline vdd_b 0 bench_buffer
{clock_group('clkline')}
{receiver('farv', 'farc', code_even, code_odd, 64)}
{bias_ic}
.tran 2p {TRIM_STOP:.4e}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata trim.txt v(xrx.sclk) v(xrx.sclkb) v(xrx.xdata.even_raw) v(xrx.xdata.odd) v(farv)
.endc
"""
    return corner.deck(f"vref trim, codes {code_even} and {code_odd}, {corner.name}",
                       body, ASSEMBLIES)


def trim_codes(corner, bias_ic):
    """Each slicer's Vref code on the calibration preset.

    The code kept is the lowest at which the slicer returns zeros on the
    mid level: its vref has just passed the line, within one 5 mV step.
    Both slicers are searched at once by bisection over the 64 taps.
    """
    def decisions(code_even, code_odd):
        folder = corner.folder / f"trim_{code_even:02d}_{code_odd:02d}"
        spicerun.run(trim_deck(corner, code_even, code_odd, bias_ic), folder, "trim",
                     outputs=("trim.txt",))
        table = spicerun.read_table(folder / "trim.txt",
                                    ["sclk", "sclkb", "even", "odd", "farv"])
        half = corner.vdd / 2
        result = []
        for clock, name in (("sclk", "even"), ("sclkb", "odd")):
            edges = spicerun.crossings(table["time"], table[clock], half, False)
            edges = edges[edges > TRIM_STOP / 2]
            if len(edges) < 3:
                raise SpiceError("trim: the slicer clocks did not run")
            values = np.interp(edges, table["time"], table[name]) > half
            if values.min() != values.max():
                raise SpiceError(f"trim: the {name} slicer's decisions on a static "
                                 "level are not all equal")
            result.append(bool(values[0]))
        return result

    low = [0, 0]
    high = [63, 63]
    ones_low = decisions(0, 0)
    zeros_high = decisions(63, 63)
    for index in range(2):
        if not ones_low[index] or zeros_high[index]:
            raise SpiceError("trim: no Vref window, the mid level is off the ladder")
    while any(high[i] - low[i] > 1 for i in range(2)):
        middle = [(low[i] + high[i]) // 2 for i in range(2)]
        ones = decisions(*middle)
        for i in range(2):
            if high[i] - low[i] <= 1:
                continue
            if ones[i]:
                low[i] = middle[i]
            else:
                high[i] = middle[i]
    return high[0], high[1]


# -----------------------------------------------------------------------------
# Bit streams
# -----------------------------------------------------------------------------

def stimulus(budget_result):
    """Victim and neighbour bit streams, and the ranges that are counted.

    PRBS7 runs through the warm-up and the counted part, the budget's two
    worst-case patterns follow with the neighbours on their worst patterns,
    and PRBS7 fills the tail. The neighbours carry PRBS7 shifted by 42 and
    85 bits outside the worst-case patterns.
    """
    prbs = bitlib.prbs7(8 * 64)
    victim = list(prbs[:8 * (WARMUP_WORDS + PRBS_WORDS)])
    neighbour_a = list(np.roll(prbs, -42)[:len(victim)])
    neighbour_b = list(np.roll(prbs, -85)[:len(victim)])
    worst_start = len(victim)
    for name in ("high_lower", "low_upper"):
        pattern = budget_result["worst_patterns"][name]
        victim += list(pattern["victim"])
        neighbour_a += list(pattern["aggressor_a"])
        neighbour_b += list(pattern["aggressor_b"])
    worst_stop = len(victim)
    filler = (-len(victim)) % 8 + 8 * TAIL_WORDS
    tail = list(prbs[len(victim) % 127:][:filler])
    victim += tail
    neighbour_a += list(np.roll(prbs, -42)[:filler])
    neighbour_b += list(np.roll(prbs, -85)[:filler])
    return {"victim": np.array(victim, dtype=int),
            "a": np.array(neighbour_a, dtype=int),
            "b": np.array(neighbour_b, dtype=int),
            "counted_start": 8 * WARMUP_WORDS,
            "worst": (worst_start, worst_stop)}


# -----------------------------------------------------------------------------
# Deskew code
# -----------------------------------------------------------------------------

def choose_deskew(corner, best_phase, aperture, bias_ic):
    """The deskew code that puts the sampling instants on the eye centre.

    The clock leaves the transmitter on the data's edges, so a slicer
    samples the centre when the path from the clock driver's input to the
    sampling instant equals the budget's best phase modulo one UI. Of the
    targets inside the chain's range, the one nearest its middle is taken,
    and the code is found by bisection on the measured delay.
    """
    table = {}

    def delay(code):
        if code not in table:
            rise, fall = clock_delay(corner, code, bias_ic)
            table[code] = (0.5 * (rise + fall), rise, fall)
        return table[code][0]

    first, last = delay(0), delay(127)
    if last <= first:
        raise SpiceError("deskew: the delay does not grow with the code")
    middle = 0.5 * (first + last)
    targets = [best_phase - aperture + turn * UI for turn in range(-2, 40)]
    targets = [target for target in targets if first <= target <= last]
    if not targets:
        raise SpiceError("deskew: no eye centre inside the chain's range")
    target = min(targets, key=lambda value: abs(value - middle))

    low, high = 0, 127
    while high - low > 1:
        code = (low + high) // 2
        if delay(code) < target:
            low = code
        else:
            high = code
    code = min((low, high), key=lambda value: abs(delay(value) - target))
    return code, target, table


# -----------------------------------------------------------------------------
# Transmit timing
# -----------------------------------------------------------------------------

RESET_RELEASE = 3.2e-9
LOGIC_CLOCK_TO_Q = 150e-12
DATA_EDGE = 50e-12


def transmit_sources(corner, victim, launches):
    """Clock, reset and the logic's eight lines into the transmit bit."""
    vdd = corner.vdd
    words = np.array(victim).reshape(-1, 8)
    lines = [f"vclock_in clock_in 0 pulse(0 {vdd} {CLOCK_START:.4e} 50p 50p 450p 1n)",
             "xclockbuf clock_in txclk vdd_b 0 bench_buffer",
             f"vreset_in reset_in 0 pwl(0 {vdd} {RESET_RELEASE:.4e} {vdd} "
             f"{RESET_RELEASE + DATA_EDGE:.4e} 0)",
             "xresetbuf reset_in txrst vdd_b 0 bench_buffer"]
    for line in range(8):
        times = [0.0] + [launch + LOGIC_CLOCK_TO_Q for launch in launches[:len(words)]]
        values = [0] + list(words[:, line])
        lines.append(f"vd{line}_in d{line}_in 0 {pwl_bits(times, values, vdd, DATA_EDGE)}")
        lines.append(f"xd{line}buf d{line}_in d{line} vdd_b 0 bench_buffer")
    return "\n".join(lines)


def transmitter(pre, post):
    return f"""
xtx d0 d1 d2 d3 d4 d5 d6 d7 txclk txrst {tap_ports(pre, post, 'vdd_tx', 'vss_tx')}
+ padv padc clk250 clk125 vdd_tx vss_tx tx_bit
* logic clock tree inputs, about 20 fF each
cclk250 clk250 0 20f
cclk125 clk125 0 20f
"""


def logic_launches(corner, count):
    """Falling edges of the transmit clk250, on which the logic launches words."""
    body = f"""
{SUPPLIES}
{transmit_sources(corner, [0] * 8, [])}
{transmitter(0, 0)}
rpadv padv 0 100
rpadc padc 0 100
.tran 2p 24n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata launch.txt v(clk250)
.endc
"""
    folder = corner.folder / "launch"
    spicerun.run(corner.deck(f"transmit clock phase, {corner.name}", body, ASSEMBLIES),
                 folder, "launch", outputs=("launch.txt",))
    table = spicerun.read_table(folder / "launch.txt", ["clk250"])
    falls = spicerun.crossings(table["time"], table["clk250"], corner.vdd / 2, False,
                               after=RESET_RELEASE + 2e-9)
    if len(falls) < 3 or np.ptp(np.diff(falls)) > 20e-12:
        raise SpiceError("launch: clk250 does not run at 250 MHz after reset")
    return falls[0] + WORD * np.arange(count)


def victim_grid(corner, victim, launches, pre, post):
    """Start of bit 0 at the driver's main input, from a short transmit run."""
    count = 8 * 6
    body = f"""
{SUPPLIES}
{transmit_sources(corner, victim[:count], launches)}
{transmitter(pre, post)}
rpadv padv 0 100
rpadc padc 0 100
.tran 2p {launches[0] + (count / 8 + 3) * WORD:.4e}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata grid.txt v(xtx.main)
.endc
"""
    folder = corner.folder / "grid"
    spicerun.run(corner.deck(f"transmit bit grid, {corner.name}", body, ASSEMBLIES),
                 folder, "grid", outputs=("grid.txt",))
    table = spicerun.read_table(folder / "grid.txt", ["main"])
    return eye.find_start(table["time"], table["main"], np.array(victim[:count]),
                          ui=UI, threshold=corner.vdd / 2)


# -----------------------------------------------------------------------------
# Whole lane
# -----------------------------------------------------------------------------

LANE_VECTORS = ["farv", "q0", "q1", "q2", "q3", "q4", "q5", "q6", "q7", "clkword",
                "supply_tx", "supply_rx"]


def lane_deck(corner, plan, stop):
    """Every block on transistors, PRBS7 and the worst-case patterns."""
    vdd = corner.vdd
    stim = plan["stimulus"]
    pre, post = plan["pre"], plan["post"]
    edge = plan["slice_edge"] / 0.6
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
{plan['bias_ic']}
.tran 2p {stop:.5e}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let supply_tx = -i(vboard_tx)
let supply_rx = -i(vboard_rx)
wrdata lane.txt v(farv) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(clkword) supply_tx supply_rx
.endc
"""
    return corner.deck(f"lane, {corner.name}", body, ASSEMBLIES)


def run_lane(corner, plan, stop, name):
    folder = corner.folder / name
    before = spicerun.child_cpu_seconds()
    spicerun.run(lane_deck(corner, plan, stop), folder, "lane", outputs=("lane.txt",),
                 timeout_s=3 * 3600)
    cpu = spicerun.child_cpu_seconds() - before
    return spicerun.read_table(folder / "lane.txt", LANE_VECTORS), cpu


def received_bits(table, vdd):
    """The demux's words, read at each falling edge of the word clock.

    q0..q7 change on the word clock's rising edge, so the falling edge
    reads them in the middle of their word. q0 holds the earliest bit.
    """
    falls = spicerun.crossings(table["time"], table["clkword"], vdd / 2, False)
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


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def main():
    corner = Corner()
    started = time.time()

    log(f"{corner.name}: step responses of the data group")
    step_file, slice_edge, driver_delay = step_responses(corner)

    log("budget: worst-case eye and taps")
    result = budget.budget(budget.read_steps(step_file))
    (corner.folder / "budget.json").write_text(json.dumps(result, indent=1, default=float))
    pre, post = result["pre"], result["post"]
    mid_level = result["mid_level_v"]

    log("clock receiver bias and slicer sampling instant")
    bias_ic = clock_bias_ic(corner)
    aperture = slicer_aperture(corner, mid_level)

    log("deskew code from the clock path's delay")
    deskew, target, delays = choose_deskew(corner, result["best_phase_s"], aperture, bias_ic)

    log("Vref codes from the slicer trim on the calibration preset")
    code_even, code_odd = trim_codes(corner, bias_ic)

    log("transmit timing")
    stim = stimulus(result)
    words = len(stim["victim"]) // 8
    launches = logic_launches(corner, words + 1)
    bit_start = victim_grid(corner, stim["victim"], launches, pre, post)

    plan = {"stimulus": stim, "pre": pre, "post": post, "slice_edge": slice_edge,
            "driver_delay": driver_delay, "bit_start": bit_start, "launches": launches,
            "code_even": code_even, "code_odd": code_odd, "deskew": deskew,
            "bias_ic": bias_ic}

    log("cost on a short run")
    cost_stop = bit_start + 8 * COST_WORDS * UI
    _, cost_cpu = run_lane(corner, plan, cost_stop, "lane_cost")
    cost_per_bit = cost_cpu / (cost_stop / UI)

    log(f"whole lane, {len(stim['victim'])} bits, about {cost_per_bit:.2f} CPU s a bit")
    stop = bit_start + (len(stim["victim"]) + 8 * 4) * UI
    table, _ = run_lane(corner, plan, stop, "lane_full")

    # bits
    sent = stim["victim"]
    received = received_bits(table, corner.vdd)
    skip_words = WARMUP_WORDS
    comparison = bitlib.compare(sent, received[8 * skip_words:], min_bits=127)

    # eye at the slicer input, over the counted bits
    counted = np.zeros(len(sent), dtype=bool)
    counted[stim["counted_start"]:len(sent) - 8 * TAIL_WORDS] = True
    start = eye.find_start(table["time"], table["farv"], sent, ui=UI, threshold=mid_level)
    opening = eye.fold(table["time"], table["farv"], sent, start, ui=UI,
                       threshold=mid_level, skip=~counted)

    # energy over the counted words, taken at the driver
    energy_start = bit_start + driver_delay + stim["counted_start"] * UI
    energy_stop = bit_start + driver_delay + (len(sent) - 8 * TAIL_WORDS) * UI
    energy = energy_per_bit(table, corner.vdd, energy_start, energy_stop)

    report = {"corner": corner.name, "taps": {"pre": pre, "post": post},
              "deskew_code": deskew, "deskew_target_s": target,
              "vref_codes": [code_even, code_odd], "aperture_s": aperture,
              "comparison": comparison,
              "eye": {key: opening[key] for key in ("eye_height_v", "eye_width_ui",
                                                    "best_phase_s", "bits_used")}, "energy_j_per_bit": energy,
              "cpu_s_per_bit": cost_per_bit,
              "codes_from": "deskew from the clock path's delay table, Vref from the "
                            "slicer trim on the calibration preset; no logic or model yet"}
    (corner.folder / "lane.json").write_text(json.dumps(report, indent=1, default=str))

    log("codes: deskew from the clock path's delay table, Vref from the slicer trim "
        "on the calibration preset (the logic and model come in a later release)")
    figure("errors", comparison["errors"])
    figure("bits", comparison["compared"])
    figure("eye_height_mv", 1e3 * opening["eye_height_v"])
    figure("eye_width_ui", opening["eye_width_ui"])
    figure("energy_pj_per_bit", 1e12 * energy)
    figure("cpu_s_per_bit", cost_per_bit)
    figure("deskew_code", deskew)
    figure("vref_code_even", code_even)
    figure("vref_code_odd", code_odd)
    figure("tap_pre", pre)
    figure("tap_post", post)
    figure("budget_eye_height_mv", 1e3 * result["eye_height_v"])
    figure("budget_eye_width_ui", result["eye_width_ui"])
    figure("wall_s", time.time() - started)


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, ValueError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
