# -----------------------------------------------------------------------------
# netlist.py    Netlist pieces shared by the lane's decks
# -----------------------------------------------------------------------------

import numpy as np

SLICES = 32


# -----------------------------------------------------------------------------
# Codes and sources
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


# -----------------------------------------------------------------------------
# Transmit side
# -----------------------------------------------------------------------------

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


def clock_group(driver_input, taps=None, supply_tx="vdd_tx", ground_tx="vss_tx"):
    """Clock driver, its pads and the shielded clock group.

    TAPS are the driver's eight tap code nodes, every slice on main unless
    given.
    """
    if taps is None:
        taps = tap_ports(0, 0, supply_tx, ground_tx)
    return f"""
* clock lane transmitter
xclockdrv  {driver_input} {ground_tx} {ground_tx} {taps}
+ padc {supply_tx} {ground_tx} tx_driver
xpadtc     padc {supply_tx} {ground_tx} pad_esd

* clock group, shields grounded at both ends
xclockch   0 padc 0 0 farc 0 channel3
"""


# -----------------------------------------------------------------------------
# Receive side
# -----------------------------------------------------------------------------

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


def slicer_front(pad, supply, ground):
    """What the data pad carries on the receive die: pad, termination, slicers."""
    return f"""
xpadfv    {pad} {supply} {ground} pad_esd
xtermv    {pad} {ground} rx_term
cw_slicer {pad} {ground} 15f
vref_b    vref_b 0 {{vref}}
vclk_b    clk_b  0 0
xpair     {pad} vref_b vref_b clk_b clk_b even odd {supply} {ground} slicer_pair
"""


def clock_loads(supply, ground):
    """What sclk and sclkb drive inside rx_data."""
    return f"""
vinp_b    inp_src 0 {{mid}}
rinp_b    inp_src inp_b 80
vref_b    vref_b  0 {{mid}}
xpair     inp_b vref_b vref_b sclk sclkb even odd {supply} {ground} slicer_pair
xpattern  sclk {ground} pattern patternb {supply} {ground} div2
xrclk_p   rclk_b sclkb {supply} {supply} sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xrclk_n   rclk_b sclkb {ground} {ground} sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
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
