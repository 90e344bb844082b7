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
# The clock receiver starts from the operating point, not its running
# bias, and takes some 30 ns to settle; words read before are not compared.
RECEIVER_READY = 45e-9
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

STEP_LAUNCH = {"victim": 1e-9, "a": 7e-9, "b": 13e-9}
STEP_LENGTH = 6e-9
STEP_EDGE = 50e-12
# Gear integration takes a third of the Newton iterations that the
# trapezoidal rule needs on the TSPC dividers and latches. Its order is held
# at 2 because third order stalled on the pad diodes at the first step.
SIMULATOR = ".option klu method=gear maxord=2"
# The pad diodes' series resistance of under a nanoohm stalls Gear on the
# quiet line of the step deck, which keeps the trapezoidal rule.
SIMULATOR_STEP = ".option klu"


def slicer_front(pad, supply, ground):
    """What the data pad carries on the receive die: pad, termination, slicers."""
    return f"""
xpadfv    {pad} {supply} {ground} pad_esd
xtermv    {pad} {ground} rx_term
cw_slicer {pad} {ground} 15f
vref_b    vref_b 0 {{vref}}
vclk_b    clk_b  0 0
xslicer_e {pad} vref_b clk_b outpe outne {supply} {ground} slicer
xslicer_o {pad} vref_b clk_b outpo outno {supply} {ground} slicer
"""


def step_deck(corner, edge):
    """Victim driver and the two neighbours' drivers into the data group.

    The victim steps first, then neighbour a, then b, each 6 ns after the
    last, which is long enough for the line to settle. The network is linear,
    so each response is read as the change after its own step.
    """
    vdd = corner.vdd

    def step(name):
        launch = STEP_LAUNCH[name]
        ramp = STEP_EDGE if name == "victim" else edge
        return f"pwl(0 0 {launch:.4e} 0 {launch + ramp:.4e} {vdd})"

    body = f"""
{SUPPLIES}
* victim transmitter, every slice on main
vmain_in  main_in  0  {step('victim')}
xmainbuf  main_in  main  vdd_b 0 bench_buffer
xdriver   main vss_tx vss_tx {tap_ports(0, 0, 'vdd_tx', 'vss_tx')}
+ padv vdd_tx vss_tx tx_driver
xpadtv    padv vdd_tx vss_tx pad_esd

* neighbours
vsource_a source_a 0 {step('a')}
vsource_b source_b 0 {step('b')}
xaggr_a   source_a pada vdd_tx vss_tx bench_aggressor
xaggr_b   source_b padb vdd_tx vss_tx bench_aggressor

* data group
xchannel  pada padv padb fara farv farb channel3
{FAR_END}
{slicer_front('farv', 'vdd_rx', 'vss_rx').format(vref=f'{0.0944 * vdd:.4f}')}
{SIMULATOR_STEP}
.tran 5p {STEP_LAUNCH['b'] + STEP_LENGTH:.4e}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata step.txt v(farv) v(main) v(xdriver.xseg8.leg)
.endc
"""
    return corner.deck(f"step responses of the data group, {corner.name}", body, ASSEMBLIES)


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
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata edge.txt v(xslice.leg)
.endc
"""
    folder = corner.folder / "edge"
    spicerun.run(corner.deck(f"slice edge, {corner.name}", body, ASSEMBLIES), folder,
                 "edge", outputs=("edge.txt",))
    table = spicerun.read_table(folder / "edge.txt", ["leg"])
    leg = table["leg"]
    low, high = leg[0], leg[-1]
    t20 = spicerun.crossings(table["time"], leg, low + 0.2 * (high - low))
    t80 = spicerun.crossings(table["time"], leg, low + 0.8 * (high - low))
    if not (len(t20) and len(t80)) or high - low < 0.8 * vdd:
        raise SpiceError("edge: the slice's leg node did not switch")
    return t80[0] - t20[0]


def step_responses(corner, edge):
    """Far-end step responses, with time 0 at the victim driver input's crossing.

    EDGE is the 0-100 % ramp of the neighbours' PWL sources. Returns the step
    table for the budget and the driver delay from the main input's mid
    crossing to the leg node's.
    """
    folder = corner.folder / "step"
    spicerun.run(step_deck(corner, edge), folder, "step", outputs=("step.txt",))
    table = spicerun.read_table(folder / "step.txt", ["farv", "main", "leg"])
    time_axis = table["time"]

    launch = spicerun.crossings(time_axis, table["main"], corner.vdd / 2)
    if len(launch) != 1:
        raise SpiceError(f"step: {len(launch)} crossings of the victim's input, 1 expected")
    launch = launch[0]
    leg = table["leg"]
    before = time_axis < STEP_LAUNCH["victim"]
    settled = (time_axis > STEP_LAUNCH["a"] - 1e-9) & (time_axis < STEP_LAUNCH["a"])
    low, high = leg[before].mean(), leg[settled].mean()
    levels = [spicerun.crossings(time_axis, leg, low + share * (high - low))
              for share in (0.5,)]
    if not all(len(level) for level in levels):
        raise SpiceError("step: the slice leg node never switched")
    driver_delay = levels[0][0] - launch

    # Budget time 0 is the launch at the driver input. A neighbour's PWL
    # stands for its leg node, so its launch lies one driver delay before
    # the middle of its ramp.
    grid = np.arange(-200e-12, STEP_LENGTH - 1.2e-9, 1e-12)
    far = table["farv"]
    columns = []
    for name in ("victim", "a", "b"):
        origin = launch if name == "victim" else \
            STEP_LAUNCH[name] + 0.5 * edge - driver_delay
        window = (time_axis > STEP_LAUNCH[name] - 0.5e-9) & (time_axis < STEP_LAUNCH[name])
        base = far[window].mean()
        columns.append(np.interp(grid + origin, time_axis, far) - base)
    step_file = corner.folder / "step_responses.txt"
    with open(step_file, "w") as handle:
        handle.write("# time victim aggressor_a aggressor_b\n")
        for row in zip(grid, *columns):
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")
    return step_file, driver_delay


# -----------------------------------------------------------------------------
# Clock path delay
# -----------------------------------------------------------------------------

CLOCK_START = 0.5e-9
TABLE_CODES = (0, 32, 64, 96, 127)
TABLE_WINDOW = 5e-9
TABLE_SETTLE = 30e-9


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


def clock_loads(supply, ground):
    """What sclk and sclkb drive inside rx_data."""
    return f"""
vinp_b    inp_src 0 {{mid}}
rinp_b    inp_src inp_b 80
vref_b    vref_b  0 {{mid}}
xslicer_e inp_b vref_b sclk  se re {supply} {ground} slicer
xslicer_o inp_b vref_b sclkb so ro {supply} {ground} slicer
xretime   se sclkb sclk retimed {supply} {ground} latch
xdivider  sclk {ground} c500 c500b {supply} {ground} div2
"""


def code_windows(codes, first, window):
    """Thermometer lines that step through CODES, one window each."""
    lines = []
    for line in range(127):
        switch = next((index for index, code in enumerate(codes) if code > line), None)
        if switch is None:
            lines.append(f"vt{line} t{line} 0 0")
        elif switch == 0:
            lines.append(f"vt{line} t{line} 0 {{vdd}}")
        else:
            start = first + switch * window
            lines.append(f"vt{line} t{line} 0 pwl(0 0 {start:.4e} 0 {start + 30e-12:.4e} {{vdd}})")
    return "\n".join(lines)


def clock_table(corner, mid_level, pad_edge):
    """Delay from the clock pad's mid crossing to the slicer clocks.

    The pad is driven as the line drives it: a source behind the driver's
    and line's 432 ohm, with the far end's edge (PAD_EDGE, 0 to 100 %),
    resting at the mid level for the operating point so that the clock
    receiver starts at its settled bias. One run steps the deskew code
    through TABLE_CODES; the delay of each code is read on the last edges
    of its window. Returns {code: (rise, fall)} in s, known modulo one
    clock period and unwrapped along the codes so that it grows with them.
    """
    vdd = corner.vdd
    high = 2 * mid_level * 532 / 100
    points = [(0.0, high / 2), (CLOCK_START, high / 2), (CLOCK_START + pad_edge / 2, 0.0)]
    edge_time = CLOCK_START + 0.5e-9
    stop = TABLE_SETTLE + len(TABLE_CODES) * TABLE_WINDOW
    level = 0.0
    while edge_time < stop:
        points.append((edge_time, level))
        level = high - level
        points.append((edge_time + pad_edge, level))
        edge_time += 0.5e-9
    source = " ".join(f"{t:.5e} {v:.5f}" for t, v in points)
    ports = " ".join(f"t{line}" for line in range(127))
    body = f"""
vsupply   vdd_rx 0 {vdd}
vclock    source 0 pwl({source})
xdriver   source line 0 sky130_fd_pr__res_high_po w=0.35 l=11.7 m=32
rline     line farc 32
xpadfc    farc vdd_rx 0 pad_esd
xtermc    farc 0 rx_term
xrxclock  farc {ports}
+ sclk sclkb vdd_rx 0 rx_clock
{code_windows(TABLE_CODES, TABLE_SETTLE - TABLE_WINDOW, TABLE_WINDOW)}
{clock_loads('vdd_rx', '0').format(mid=f'{mid_level:.4f}')}
{SIMULATOR}
.tran 5p {stop:.4e}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata clock.txt v(farc) v(sclk) v(sclkb)
.endc
"""
    folder = corner.folder / "clock"
    spicerun.run(corner.deck(f"clock path delay table, {corner.name}", body, ASSEMBLIES),
                 folder, "clock", outputs=("clock.txt",))
    table = spicerun.read_table(folder / "clock.txt", ["farc", "sclk", "sclkb"])
    half = vdd / 2
    after = CLOCK_START + 0.1e-9
    launch_rise = spicerun.crossings(table["time"], table["farc"], mid_level, True, after)
    launch_fall = spicerun.crossings(table["time"], table["farc"], mid_level, False, after)
    sclk = spicerun.crossings(table["time"], table["sclk"], half, True)
    sclkb = spicerun.crossings(table["time"], table["sclkb"], half, True)

    def delay(launches, edges, stop_time):
        edges = edges[edges < stop_time - 20e-12]
        if not len(edges):
            raise SpiceError("clock: no slicer clock edge in a code window")
        edge = edges[-1]
        earlier = launches[launches < edge]
        if not len(earlier):
            raise SpiceError("clock: no pad edge before a slicer clock edge")
        return (edge - earlier[-1]) % CLOCK_PERIOD

    result = {}
    previous = None
    for index, code in enumerate(TABLE_CODES):
        window_end = TABLE_SETTLE + index * TABLE_WINDOW
        rise = delay(launch_rise, sclk, window_end)
        fall = delay(launch_fall, sclkb, window_end)
        if previous is not None:
            while rise < previous[0] - 0.5 * CLOCK_PERIOD:
                rise += CLOCK_PERIOD
            while fall < previous[1] - 0.5 * CLOCK_PERIOD:
                fall += CLOCK_PERIOD
        result[code] = (rise, fall)
        previous = (rise, fall)
    return result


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
{SIMULATOR}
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

TRIM_STOP = 6e-9


def trim_deck(corner, mid_level, code_even, code_odd):
    """Both slicers with the ladder and tap selects on the calibration level.

    The calibration preset holds the line at half its settled step, which
    the budget reads from the victim's step response. Here that level comes
    from a source behind the line's own impedance at the pad (81 ohm: the
    driver and line in parallel with the termination).
    """
    vdd = corner.vdd
    taps = " ".join(f"tap{index}" for index in range(64))
    even = " ".join(code_lines(code_even, 6, "vdd_rx", "0"))
    odd = " ".join(code_lines(code_odd, 6, "vdd_rx", "0"))
    body = f"""
vsupply   vdd_rx 0 {vdd}
vlevel    level  0 {mid_level:.5f}
rline     level  inp 81
cw_slicer inp 0 15f
xladder   {taps} vdd_rx 0 vref_ladder
xmuxeven  {taps} {even} vrefeven vdd_rx 0 vref_tapmux
xmuxodd   {taps} {odd} vrefodd vdd_rx 0 vref_tapmux
vclock_in clock_in 0 pulse(0 {vdd} 1n 50p 50p 450p 1n)
vclockbin clockb_in 0 pulse({vdd} 0 1n 50p 50p 450p 1n)
xclockbuf clock_in sclk vdd_rx 0 bench_buffer
xclockbbf clockb_in sclkb vdd_rx 0 bench_buffer
xslicer_e inp vrefeven sclk  se re vdd_rx 0 slicer
xslicer_o inp vrefodd  sclkb so ro vdd_rx 0 slicer
xlatch_e  se re even vdd_rx 0 sr_latch
xlatch_o  so ro odd  vdd_rx 0 sr_latch
{SIMULATOR}
.tran 5p {TRIM_STOP:.4e}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata trim.txt v(sclk) v(sclkb) v(even) v(odd)
.endc
"""
    return corner.deck(f"vref trim, codes {code_even} and {code_odd}, {corner.name}",
                       body, ASSEMBLIES)


def trim_codes(corner, mid_level):
    """Each slicer's Vref code on the calibration level.

    The code kept is the lowest at which the slicer returns zeros on the
    mid level: its threshold has just passed the line, within one 5 mV
    step. Both slicers are searched at once by bisection over the 64 taps.
    """
    def decisions(code_even, code_odd):
        folder = corner.folder / f"trim_{code_even:02d}_{code_odd:02d}"
        spicerun.run(trim_deck(corner, mid_level, code_even, code_odd), folder, "trim",
                     outputs=("trim.txt",))
        table = spicerun.read_table(folder / "trim.txt", ["sclk", "sclkb", "even", "odd"])
        half = corner.vdd / 2
        result = []
        for clock, name in (("sclk", "even"), ("sclkb", "odd")):
            edges = spicerun.crossings(table["time"], table[clock], half, False)
            edges = edges[edges > TRIM_STOP / 2]
            if len(edges) < 2:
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


def far_edge(step_file, mid_level):
    """The victim's far-end step: its mid crossing after launch and 0-100 % ramp."""
    data = np.loadtxt(step_file, comments="#")
    time_axis, victim = data[:, 0], data[:, 1]
    settled = 2 * mid_level
    marks = [spicerun.crossings(time_axis, victim, share * settled)
             for share in (0.2, 0.5, 0.8)]
    if not all(len(mark) for mark in marks):
        raise SpiceError("step: the victim's far end never crossed its mid level")
    return marks[1][0], (marks[2][0] - marks[0][0]) / 0.6


def choose_deskew(table, best_phase, aperture):
    """The deskew code that puts the sampling instants on the eye centre.

    The clock leaves the transmitter on the data's edges, so a slicer
    samples the centre when the path from the clock driver's input to its
    sampling instant equals the budget's best phase modulo one UI. Of the
    targets inside the chain's range, the one nearest its middle is taken,
    and the code is interpolated in the delay table of TABLE.
    """
    codes = np.array(sorted(table))
    delays = np.array([0.5 * (table[code][0] + table[code][1]) for code in codes])
    if np.any(np.diff(delays) <= 0):
        raise SpiceError("deskew: the delay does not grow with the code")
    first, last = delays[0], delays[-1]
    middle = 0.5 * (first + last)
    targets = [best_phase - aperture + turn * UI for turn in range(-8, 40)]
    targets = [target for target in targets if first <= target <= last]
    if not targets:
        raise SpiceError("deskew: no eye centre inside the chain's range")
    target = min(targets, key=lambda value: abs(value - middle))
    code = int(round(np.interp(target, delays, codes)))
    return code, target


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


def serializer_alone():
    """The serialiser with its outputs loaded by the drivers' stream inputs."""
    return """
xser d0 d1 d2 d3 d4 d5 d6 d7 txclk txrst main preb postb clkline clk250 clk125
+ vdd_tx vss_tx tx_serializer
* driver stream inputs, about 10 fF each with their wire
cmain    main    0 10f
cpreb    preb    0 10f
cpostb   postb   0 10f
cclkline clkline 0 10f
cclk250  clk250  0 20f
cclk125  clk125  0 20f
"""


def logic_launches(corner, count):
    """Falling edges of the transmit clk250, on which the logic launches words."""
    body = f"""
{SUPPLIES}
{transmit_sources(corner, [0] * 8, [])}
{serializer_alone()}
{SIMULATOR}
.tran 5p 24n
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
{serializer_alone()}
{SIMULATOR}
.tran 5p {launches[0] + (count / 8 + 3) * WORD:.4e}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata grid.txt v(main)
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
{SIMULATOR}
.tran 5p {stop:.5e}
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


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def main():
    corner = Corner()
    started = time.time()

    log(f"{corner.name}: step responses of the data group")
    slice_ramp = slice_edge(corner) / 0.6
    step_file, driver_delay = step_responses(corner, slice_ramp)

    log("budget: worst-case eye and taps")
    result = budget.budget(budget.read_steps(step_file))
    (corner.folder / "budget.json").write_text(json.dumps(result, indent=1, default=float))
    pre, post = result["pre"], result["post"]
    mid_level = result["mid_level_v"]

    log("slicer sampling instant")
    aperture = slicer_aperture(corner, mid_level)

    log("deskew code from the clock path's delay table")
    line_delay, pad_edge = far_edge(step_file, mid_level)
    receive = clock_table(corner, mid_level, pad_edge)
    delays = {code: (line_delay + rise, line_delay + fall)
              for code, (rise, fall) in receive.items()}
    deskew, target = choose_deskew(delays, result["best_phase_s"], aperture)

    log("Vref codes from the slicer trim on the calibration level")
    code_even, code_odd = trim_codes(corner, mid_level)

    log("transmit timing")
    stim = stimulus(result)
    words = len(stim["victim"]) // 8
    launches = logic_launches(corner, words + 1)
    bit_start = victim_grid(corner, stim["victim"], launches, pre, post)

    plan = {"stimulus": stim, "pre": pre, "post": post, "slice_ramp": slice_ramp,
            "driver_delay": driver_delay, "bit_start": bit_start, "launches": launches,
            "code_even": code_even, "code_odd": code_odd, "deskew": deskew}

    log(f"whole lane, {len(stim['victim'])} bits")
    stop = bit_start + (len(stim["victim"]) + 8 * 4) * UI
    table, cpu = run_lane(corner, plan, stop, "lane_full")
    cost_per_bit = cpu / (stop / UI)

    # bits
    sent = stim["victim"]
    received = received_bits(table, corner.vdd, after=RECEIVER_READY)
    comparison = bitlib.compare(sent, received, min_bits=127)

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
