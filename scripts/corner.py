# -----------------------------------------------------------------------------
# corner.py    Signoff corner and deck assembly
# -----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
UI = 500e-12
WORD = 8 * UI
CLOCK_PERIOD = 1e-9
CLOCK_START = 0.5e-9

ASSEMBLIES = ("spice/top/tx_serializer.spice", "spice/top/tx_driver.spice",
              "spice/top/tx_bit.spice", "spice/top/rx_clock.spice",
              "spice/top/rx_capture.spice", "spice/top/rx_data.spice",
              "spice/top/rx_bit.spice",
              "benches/lib/channel.spice", "benches/lib/bench_sources.spice",
              "benches/lib/package.spice")

# Gear integration takes a third of the Newton iterations that the
# trapezoidal rule needs on the TSPC dividers and latches. Its order is held
# at 2 because third order stalled on the pad diodes at the first step.
SIMULATOR = ".option klu method=gear maxord=2"

# The pad diodes' series resistance of under a nanoohm stalls Gear on the
# quiet line of the step deck, which keeps the trapezoidal rule.
SIMULATOR_STEP = ".option klu"

# Decks whose signal path is static CMOS (the clock path, the ladder and the
# slicers) run the trapezoidal rule at 10 ps. On the deskew chain it gives the
# delays of Gear at 5 ps within a picosecond in 60 % of the iterations.
# Device bypass is left off because it let the ladder's operating point at ff
# settle on a false solution with every tap near 0 V.
SIMULATOR_TRAP = ".option klu method=trap"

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
# Output
# -----------------------------------------------------------------------------

def log(message):
    """Progress goes to stderr so that stdout holds the figures alone."""
    print(f"{Path(sys.argv[0]).stem}: {message}", file=sys.stderr, flush=True)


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
            raise SystemExit(f"{', '.join(missing)} not set; run through signoff")
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.name = os.environ["SIGNOFF_CORNER"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.temp = float(os.environ["SIGNOFF_TEMP"])
        for path in (self.header, self.netlist):
            if not path.exists():
                raise SystemExit(f"{path} is missing")

    def deck(self, title, body, includes=()):
        """A deck with the corner's models, the leaf cells and the assemblies."""
        lines = [f"* {title}",
                 f".include {self.header}",
                 f".include {self.netlist}"]
        lines += [f".include {ROOT / include}" for include in includes]
        lines += [body, ".end", ""]
        return "\n".join(lines)
