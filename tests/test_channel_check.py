# -----------------------------------------------------------------------------
# test_channel_check.py    Tests of the channel pulse-against-S21 check
# -----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "channel_check.py"

sys.path.insert(0, str(ROOT / "scripts"))
import channel_check  # noqa: E402

TAU   = 100e-12
START = 100e-12
EDGE  = 50e-12
FLAT  = 450e-12


# -----------------------------------------------------------------------------
# First-order RC in closed form
# -----------------------------------------------------------------------------

def ramp_response(time, start):
    elapsed = np.clip(time - start, 0.0, None)
    return elapsed - TAU * (1.0 - np.exp(-elapsed / TAU))


def rc_pulse(time, delay=0.0):
    fall = START + EDGE + FLAT
    source = np.interp(time, [0, START, START + EDGE, fall, fall + EDGE, 1.0],
                       [0, 0, 1, 1, 0, 0])
    time = time - delay
    far = (ramp_response(time, START) - ramp_response(time, START + EDGE)
           - ramp_response(time, fall) + ramp_response(time, fall + EDGE)) / EDGE
    return source, far


def write_case(folder, gain=1.0, delay=0.0):
    frequency = np.arange(1, 10001) * 10e6
    s21 = 2.0 / (1.0 + 2j * np.pi * frequency * TAU)
    with open(folder / channel_check.AC_FILE, "w") as handle:
        handle.write(" frequency s21 s21\n")
        for point, value in zip(frequency, s21):
            handle.write(f" {point:.8e} {value.real:.8e} {value.imag:.8e}\n")

    time = np.arange(6001) * 1e-12
    source, far = rc_pulse(time, delay)
    with open(folder / channel_check.TRAN_FILE, "w") as handle:
        handle.write(" time v(sp) v(pf2)\n")
        for row in zip(time, source, gain * far):
            handle.write(" " + " ".join(f"{value:.8e}" for value in row) + "\n")


def run_check(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], env=environment,
                          capture_output=True, text=True)


def figure(result):
    lines = [line for line in result.stdout.splitlines()
             if line.startswith("pulse_error_pct = ")]
    assert len(lines) == 1, result.stdout
    return float(lines[0].split("=")[1])


# -----------------------------------------------------------------------------
# Known answer
# -----------------------------------------------------------------------------

def test_rc_pulse_passes(tmp_path):
    write_case(tmp_path)
    result = run_check(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result) < 0.2


@pytest.mark.parametrize("gain", [2.0, 0.5])
def test_wrong_gain_fails(tmp_path, gain):
    write_case(tmp_path, gain=gain)
    result = run_check(tmp_path)
    assert result.returncode != 0
    assert figure(result) > 30


@pytest.mark.parametrize("delay", [100e-12, -100e-12])
def test_shift_fails(tmp_path, delay):
    write_case(tmp_path, delay=delay)
    result = run_check(tmp_path)
    assert result.returncode != 0
    assert figure(result) > 30


# -----------------------------------------------------------------------------
# Bad input
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name", [channel_check.AC_FILE, channel_check.TRAN_FILE])
def test_missing_file_fails(tmp_path, name):
    write_case(tmp_path)
    (tmp_path / name).unlink()
    result = run_check(tmp_path)
    assert result.returncode != 0
    assert "pulse_error_pct" not in result.stdout


@pytest.mark.parametrize("name", [channel_check.AC_FILE, channel_check.TRAN_FILE])
def test_garbled_number_fails(tmp_path, name):
    write_case(tmp_path)
    path = tmp_path / name
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run_check(tmp_path)
    assert result.returncode != 0
    assert "pulse_error_pct" not in result.stdout


@pytest.mark.parametrize("name", [channel_check.AC_FILE, channel_check.TRAN_FILE])
def test_truncated_row_fails(tmp_path, name):
    write_case(tmp_path)
    path = tmp_path / name
    lines = path.read_text().splitlines()
    lines[-1] = lines[-1].rsplit(" ", 1)[0]
    path.write_text("\n".join(lines) + "\n")
    result = run_check(tmp_path)
    assert result.returncode != 0


def test_wrong_header_fails(tmp_path):
    write_case(tmp_path)
    path = tmp_path / channel_check.TRAN_FILE
    text = path.read_text().replace("v(pf2)", "v(pf1)", 1)
    path.write_text(text)
    result = run_check(tmp_path)
    assert result.returncode != 0


def test_empty_file_fails(tmp_path):
    write_case(tmp_path)
    (tmp_path / channel_check.AC_FILE).write_text("")
    result = run_check(tmp_path)
    assert result.returncode != 0


def test_no_run_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(SCRIPT)], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
