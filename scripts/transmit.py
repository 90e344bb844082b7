# -----------------------------------------------------------------------------
# transmit.py    Transmit clock phase and bit grid
# -----------------------------------------------------------------------------

import numpy as np

import eye
import spicerun
from corner import ASSEMBLIES, CLOCK_START, SIMULATOR, SUPPLIES, UI, WORD
from netlist import pwl_bits, serializer_alone
from spicerun import SpiceError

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


def logic_launches(corner, count):
    """Falling edges of the transmit clk250, on which the logic launches words."""
    body = f"""
{SUPPLIES}
{transmit_sources(corner, [0] * 8, [])}
{serializer_alone()}
{SIMULATOR}
.tran 5p 24n
{spicerun.control('launch.txt', 'v(clk250)')}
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
{spicerun.control('grid.txt', 'v(main)')}
"""
    folder = corner.folder / "grid"
    spicerun.run(corner.deck(f"transmit bit grid, {corner.name}", body, ASSEMBLIES),
                 folder, "grid", outputs=("grid.txt",))
    table = spicerun.read_table(folder / "grid.txt", ["main"])
    return eye.find_start(table["time"], table["main"], np.array(victim[:count]),
                          ui=UI, threshold=corner.vdd / 2)


