# -----------------------------------------------------------------------------
# test_lane.py    Tests of the lane bench's own measurements
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import lane_deck     # noqa: E402
import netlist       # noqa: E402
import spicerun      # noqa: E402

UI = 500e-12


# -----------------------------------------------------------------------------
# Crossings and tables
# -----------------------------------------------------------------------------

def test_crossings_of_a_ramp_are_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert np.allclose(spicerun.crossings(time, value, 0.25, True), [0.25, 2.25])
    assert np.allclose(spicerun.crossings(time, value, 0.25, False), [1.75, 3.75])
    assert np.allclose(spicerun.crossings(time, value, 0.25, True, after=1.0), [2.25])


def write(path, text):
    path.write_text(text)
    return path


def test_table_reads_named_columns(tmp_path):
    path = write(tmp_path / "t.txt", "time v(a) v(b)\n0 1 2\n1e-9 3 4\n")
    table = spicerun.read_table(path, ["a", "b"])
    assert np.allclose(table["time"], [0, 1e-9])
    assert np.allclose(table["b"], [2, 4])


@pytest.mark.parametrize("text", [
    "time v(a)\n0 1\n1 2\n",              # a column short
    "time v(a) v(b)\n0 1 2\n1 x 4\n",     # text in a row
    "time v(a) v(b)\n0 1 2\n1 3\n",       # a field short
    "time v(a) v(b)\n0 1 2\n",            # one row only
    "time v(a) v(b)\n0 1 2\n1 nan 4\n",   # not finite
])
def test_garbled_table_fails(tmp_path, text):
    with pytest.raises(spicerun.SpiceError):
        spicerun.read_table(write(tmp_path / "t.txt", text), ["a", "b"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(spicerun.SpiceError):
        spicerun.read_table(tmp_path / "none.txt", ["a"])


def test_control_block_runs_then_writes_in_order():
    lines = spicerun.control("lane.txt", "v(a) v(b) supply",
                             (("supply", "-i(vboard)"),)).splitlines()
    assert lines == [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                     "run", "let supply = -i(vboard)", "wrdata lane.txt v(a) v(b) supply",
                     ".endc"]
    assert spicerun.control("t.txt", "v(a)").splitlines()[-2:] == ["wrdata t.txt v(a)", ".endc"]


def test_control_block_saves_before_the_run():
    lines = spicerun.control("t.txt", "v(a)", save="v(a) i(vboard)").splitlines()
    assert lines.index("save v(a) i(vboard)") == lines.index("run") - 1


# -----------------------------------------------------------------------------
# Driver levels and neighbour sources
# -----------------------------------------------------------------------------

def test_driver_levels_follow_the_taps():
    bits = np.array([0, 0, 1, 1, 1, 0, 0])
    # post only: the first bit after a change keeps the full level
    levels = netlist.driver_levels(bits, pre=0, post=4)
    assert np.allclose(levels, [4, 4, 32, 28, 28, 0, 4] * np.ones(7) / 32)
    # pre only: the bit before a change moves first
    levels = netlist.driver_levels(bits, pre=2, post=0)
    assert np.allclose(levels, [2, 0, 30, 30, 32, 2, 2] * np.ones(7) / 32)


def test_driver_levels_keep_the_mid_level_on_the_calibration_preset():
    bits = np.ones(5, dtype=int)
    assert np.allclose(netlist.driver_levels(bits, pre=0, post=16), 0.5)


def test_pwl_levels_ramps_between_changes():
    text = netlist.pwl_levels([0.0, 1e-9, 2e-9, 3e-9], [0.0, 1.0, 1.0, 0.0], 1e-10)
    numbers = [float(field) for field in text[4:-1].split()]
    points = list(zip(numbers[::2], numbers[1::2]))
    assert points == [(0.0, 0.0), (1e-9, 0.0), (1.1e-9, 1.0), (3e-9, 1.0), (3.1e-9, 0.0)]


# -----------------------------------------------------------------------------
# Received words and energy
# -----------------------------------------------------------------------------

def test_received_bits_are_read_in_word_order():
    vdd = 1.8
    time = np.linspace(0, 16e-9, 16001)
    clock = np.where((time % 4e-9) < 2e-9, 0.0, vdd)
    words = [[1, 0, 0, 0, 0, 0, 0, 1], [0, 1, 1, 0, 0, 1, 1, 0],
             [1, 1, 1, 1, 0, 0, 0, 0], [0, 0, 0, 0, 1, 1, 1, 1]]
    table = {"time": time, "clkword": clock}
    for line in range(8):
        table[f"q{line}"] = np.array([vdd * words[int(t // 4e-9) % 4][line] for t in time])
    stream = lane_deck.received_bits(table, vdd)
    assert list(stream[:16]) == words[0] + words[1]


def clock_from(start, vdd=1.8, stop=40e-9):
    time = np.linspace(0, stop, 40001)
    running = (time >= start) & (((time - start) % 1e-9) < 0.5e-9)
    return {"time": time, "sclk": np.where(running, vdd, 0.0)}


@pytest.mark.parametrize("start", [12.8e-9, 3e-9])
def test_count_start_follows_the_first_clock_edge(start):
    table = clock_from(start)
    assert lane_deck.count_start(table, 1.8) == pytest.approx(start + 8e-9, abs=2e-12)


def test_count_start_fails_without_a_clock():
    table = clock_from(50e-9)
    with pytest.raises(spicerun.SpiceError, match="never rises"):
        lane_deck.count_start(table, 1.8)


def test_energy_of_a_known_current():
    time = np.linspace(0, 10e-9, 101)
    table = {"time": time, "supply_tx": np.full(101, 2e-3), "supply_rx": np.full(101, 1e-3)}
    # 3 mA from 1.8 V is 5.4 mW, 2.7 pJ a 500 ps bit
    energy = lane_deck.energy_per_bit(table, 1.8, 2e-9, 8e-9)
    assert energy == pytest.approx(2.7e-12, rel=1e-6)


# -----------------------------------------------------------------------------
# Operating point
# -----------------------------------------------------------------------------

def test_operating_point_check_catches_a_false_vref():
    taps = [0.01 + 0.005 * index for index in range(64)]
    # the receive die's ground sits 6 mV up and its supply 20 mV down
    table = {"vrefeven": np.array([0.1861, 0.18]), "vrefodd": np.array([0.1811, 0.175]),
             "vdd_rx": np.array([1.786, 1.786]), "vss_rx": np.array([0.006, 0.006])}
    lane_deck.check_operating_point(table, taps, 34, 33, 1.8)
    with pytest.raises(spicerun.SpiceError, match="vrefodd"):
        lane_deck.check_operating_point(table, taps, 34, 35, 1.8)
    table["vrefeven"][0] = 1e-12
    with pytest.raises(spicerun.SpiceError, match="false"):
        lane_deck.check_operating_point(table, taps, 34, 33, 1.8)
