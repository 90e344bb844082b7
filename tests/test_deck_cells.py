# -----------------------------------------------------------------------------
# test_deck_cells.py    Subcircuits that the benches and block runs place
# -----------------------------------------------------------------------------

import re
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import block_runs     # noqa: E402
import netlist        # noqa: E402
from corner import ASSEMBLIES  # noqa: E402

KIT_PREFIX = "sky130_fd_pr__"


class StandInCorner:
    """Enough of a signoff corner to build the block run decks."""

    name = "tt"
    vdd = 1.8
    temp = 25

    def deck(self, title, body, includes=()):
        return f"* {title}\n{body}\n.end\n"


# -----------------------------------------------------------------------------
# Netlist reading
# -----------------------------------------------------------------------------

def logical_lines(text):
    """SPICE lines with their continuations joined, comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def placed_subcircuits(text):
    """The subcircuit named by every x instance, outside control blocks."""
    names = []
    control = False
    for line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif not control and word.startswith("x"):
            fields = [field for field in line.split()[1:] if "=" not in field]
            if not fields:
                raise ValueError(f"instance without a subcircuit: {line}")
            names.append(fields[-1].lower())
    return names


def defined_subcircuits(text):
    return {line.split()[1].lower() for line in logical_lines(text)
            if line.split()[0].lower() == ".subckt"}


def listed_cells(config):
    with open(ROOT / config, "rb") as handle:
        return set(tomllib.load(handle)["library"]["cells"])


def strays(text, cells, shared):
    """Placed subcircuits that are neither cells, shared assemblies, the
    deck's own nor the kit's."""
    known = cells | shared | defined_subcircuits(text)
    return sorted({name for name in placed_subcircuits(text)
                   if name not in known and not name.startswith(KIT_PREFIX)})


@pytest.fixture(scope="module")
def shared():
    return set().union(*(defined_subcircuits((ROOT / path).read_text()) for path in ASSEMBLIES))


# -----------------------------------------------------------------------------
# Reader
# -----------------------------------------------------------------------------

def test_reader_finds_an_unlisted_cell():
    text = ("* deck\nxa in out vdd vss slicer\nxb in\n+ out vdd vss slicer_pair\n"
            "xm d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15\n")
    assert placed_subcircuits(text) == ["slicer", "slicer_pair", "sky130_fd_pr__nfet_01v8"]
    assert strays(text, {"slicer_pair"}, set()) == ["slicer"]
    assert strays(text, {"slicer", "slicer_pair"}, set()) == []


def test_reader_skips_control_blocks_and_knows_local_subcircuits():
    text = (".subckt helper a b\nxin a b vdd vss sr_latch\n.ends helper\n"
            "xh a b helper\n.control\nxor = 1\n.endc\n")
    assert placed_subcircuits(text) == ["sr_latch", "helper"]
    assert strays(text, {"slicer_pair"}, set()) == ["sr_latch"]


def test_reader_refuses_an_instance_without_a_subcircuit():
    with pytest.raises(ValueError):
        placed_subcircuits("xbroken w=1\n")


# -----------------------------------------------------------------------------
# Project decks
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("config", ["signoff/lane.toml", "scripts/params.toml",
                                    "corners/crossed.toml"])
def test_cell_lists_hold_the_pair_alone(config):
    cells = listed_cells(config)
    assert "slicer_pair" in cells
    assert not cells & {"slicer", "sr_latch"}
    for cell in cells:
        assert (ROOT / f"spice/{cell}.spice").exists(), cell


@pytest.mark.parametrize("deck", sorted(path.name for path in (ROOT / "benches").glob("*.sp")))
def test_benches_place_listed_cells(deck, shared):
    text = (ROOT / "benches" / deck).read_text()
    assert strays(text, listed_cells("signoff/lane.toml"), shared) == []


def test_block_run_decks_place_the_pair(shared):
    corner = StandInCorner()
    cells = listed_cells("scripts/params.toml")
    decks = {
        "aperture": block_runs.aperture_deck(corner, 0.17, block_runs.APERTURE_OFFSETS[:4]),
        "ramp": block_runs.ramp_deck(corner, 33, 0.17),
        "step": block_runs.step_deck(corner, 50e-12),
        "loads": netlist.clock_loads("vdd_rx", "0"),
    }
    for name, text in decks.items():
        assert strays(text, cells, shared) == [], name
        assert "slicer_pair" in placed_subcircuits(text), name


def test_ramp_clocks_start_ahead_of_the_ramp():
    text = block_runs.ramp_deck(StandInCorner(), 33, 0.17)
    clock = re.search(r"^vclock_in\s+\S+\s+0\s+pulse\(0 \S+ (\S+) ", text, re.M)
    level = re.search(r"^vlevel\s+level\s+0\s+pwl\(0 (\S+) (\S+) (\S+) (\S+) (\S+)\)", text, re.M)
    assert clock and level
    first_clock = float(clock.group(1))
    low, start, held, stop, high = (float(value) for value in level.groups())
    assert start == pytest.approx(3e-9)
    assert start - first_clock == pytest.approx(2e-9)
    assert held == pytest.approx(low)
    assert (stop - start) == pytest.approx(40e-9)
    assert 1e3 * (0.17 - low) == pytest.approx(35, abs=1e-3)
    assert 1e3 * (high - 0.17) == pytest.approx(15, abs=1e-3)
