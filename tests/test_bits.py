# -----------------------------------------------------------------------------
# test_bits.py    PRBS7 and received-bit comparison
# -----------------------------------------------------------------------------

import json
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import bits  # noqa: E402

SENT = bits.prbs7(254)


# -----------------------------------------------------------------------------
# PRBS7
# -----------------------------------------------------------------------------

def test_prbs7_start_and_period():
    text = "".join(str(bit) for bit in bits.prbs7(21))
    assert text == "000000100000110000101"
    assert np.array_equal(SENT[:127], SENT[127:])
    assert SENT[:127].sum() == 64


def test_prbs7_recurrence_and_states():
    sequence = np.concatenate((np.ones(7, dtype=np.int8), SENT))
    for index in range(7, sequence.size):
        assert sequence[index] == sequence[index - 6] ^ sequence[index - 7]
    states = {tuple(SENT[start:start + 7]) for start in range(127)}
    assert len(states) == 127 and (0,) * 7 not in states


# -----------------------------------------------------------------------------
# Comparison
# -----------------------------------------------------------------------------

def test_known_error_count():
    received = SENT[:200].copy()
    flipped = [3, 50, 51, 120, 199]
    received[flipped] ^= 1
    result = bits.compare(SENT[:200], received, min_bits=100)
    assert result == {"shift": 0, "compared": 200, "errors": 5}


def test_error_is_not_hidden_one_period_on():
    """Shift 127 also matches a repeating PRBS but misses the error at bit 150."""
    received = SENT[:200].copy()
    received[150] ^= 1
    result = bits.compare(SENT, received, min_bits=100)
    assert result == {"shift": 0, "compared": 200, "errors": 1}


@pytest.mark.parametrize("shift", [13, 0, 90])
def test_late_start_of_received_stream(shift):
    received = SENT[shift:shift + 100]
    result = bits.compare(SENT[:200], received, min_bits=80)
    assert result == {"shift": shift, "compared": 100, "errors": 0}


def test_received_stream_with_leading_junk():
    received = np.concatenate(([1, 1, 0, 1], SENT[:100]))
    result = bits.compare(SENT[:100], received, min_bits=80)
    assert result == {"shift": -4, "compared": 100, "errors": 0}


def test_inverted_stream_fails():
    with pytest.raises(ValueError, match="no alignment"):
        bits.compare(SENT[:200], 1 - SENT[:200], min_bits=100)


def test_too_many_errors_fail():
    received = SENT[:127].copy()
    received[::3] ^= 1
    with pytest.raises(ValueError, match="no alignment"):
        bits.compare(SENT[:127], received, min_bits=100)


def test_empty_or_short_stream_fails():
    with pytest.raises(ValueError, match="must be compared"):
        bits.compare(SENT, [], min_bits=50)
    with pytest.raises(ValueError, match="must be compared"):
        bits.compare(SENT, SENT[:49], min_bits=50)
    with pytest.raises(ValueError, match="only 0 and 1"):
        bits.compare(SENT, SENT * 2, min_bits=50)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def test_command_line(tmp_path):
    script = str(ROOT / "scripts" / "bits.py")
    sent = tmp_path / "sent.txt"
    run = subprocess.run([sys.executable, script, "prbs7", "200", "--out", str(sent)],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert np.array_equal(bits.read_bits(sent), bits.prbs7(200))

    received = tmp_path / "received.txt"
    received.write_text(bits.format_bits(SENT[7:150]))
    run = subprocess.run([sys.executable, script, "compare", str(sent), str(received),
                          "--min-bits", "120"], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert json.loads(run.stdout) == {"shift": 7, "compared": 143, "errors": 0}

    received.write_text("0101x1\n")
    run = subprocess.run([sys.executable, script, "compare", str(sent), str(received),
                          "--min-bits", "4"], capture_output=True, text=True)
    assert run.returncode != 0
    assert "other than 0 and 1" in run.stderr
