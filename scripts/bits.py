#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# bits.py    PRBS7 pattern and received-bit comparison
# -----------------------------------------------------------------------------

import argparse
import json
import sys

import numpy as np

PRBS7_PERIOD = 127
MAX_ERROR_FRACTION = 0.25


# -----------------------------------------------------------------------------
# Pattern
# -----------------------------------------------------------------------------

def prbs7(count):
    """PRBS7 of x^7 + x^6 + 1 from the all-ones seed.

    Bit n is bit n-6 XOR bit n-7, with the seven bits before bit 0 all ones,
    so the sequence starts 0000001 and repeats every 127 bits.
    """
    if count < 0:
        raise ValueError(f"bit count must not be negative, got {count}")
    state = 0x7F
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits[index] = bit
    return bits


def as_bits(values, name="bits"):
    """Check that values are a 1-D sequence of 0 and 1 and return it as int8."""
    array = np.asarray(values)
    if array.ndim != 1:
        raise ValueError(f"{name} must be a 1-D sequence")
    if array.size and not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name} must hold only 0 and 1")
    return array.astype(np.int8)


# -----------------------------------------------------------------------------
# Comparison
# -----------------------------------------------------------------------------

def compare(sent, received, min_bits):
    """Align received with sent bits and count the errors.

    Received bit i is compared with sent bit i + shift. Of the shifts that
    compare at least `min_bits` bits with under a quarter of errors, the one
    that compares the most bits wins, then the one with fewer errors, then
    the smaller shift. A repeating PRBS also matches one period further on
    with fewer bits compared, and an error can hide there, so the widest
    overlap is taken rather than the lowest error fraction.
    """
    sent = as_bits(sent, "sent bits")
    received = as_bits(received, "received bits")
    if min_bits < 1:
        raise ValueError(f"at least one bit must be compared, asked for {min_bits}")
    if min(sent.size, received.size) < min_bits:
        raise ValueError(f"{min_bits} bits must be compared but {sent.size} were sent "
                         f"and {received.size} received")

    best = None
    closest = None
    for shift in range(min_bits - received.size, sent.size - min_bits + 1):
        first = max(0, -shift)
        last = min(received.size, sent.size - shift)
        compared = last - first
        errors = int(np.count_nonzero(received[first:last] != sent[first + shift:last + shift]))
        if closest is None or errors / compared < closest[0]:
            closest = (errors / compared, shift, compared, errors)
        if errors >= MAX_ERROR_FRACTION * compared:
            continue
        key = (-compared, errors, abs(shift))
        if best is None or key < best[0]:
            best = (key, shift, compared, errors)

    if best is None:
        _, shift, compared, errors = closest
        raise ValueError(f"no alignment found: the best shift ({shift}) has {errors} errors "
                         f"in {compared} bits")
    _, shift, compared, errors = best
    return {"shift": shift, "compared": compared, "errors": errors}


# -----------------------------------------------------------------------------
# Bit files
# -----------------------------------------------------------------------------

def read_bits(path):
    """Read a file of 0 and 1 characters, whitespace ignored."""
    try:
        with open(path) as handle:
            text = "".join(handle.read().split())
    except OSError as error:
        raise ValueError(f"{path}: cannot read bit file ({error.strerror})")
    stray = set(text) - {"0", "1"}
    if stray:
        raise ValueError(f"{path}: bit file holds characters other than 0 and 1 "
                         f"({''.join(sorted(stray))[:10]})")
    return np.array([int(character) for character in text], dtype=np.int8)


def format_bits(bits, per_line=64):
    text = "".join(str(int(bit)) for bit in bits)
    return "\n".join(text[start:start + per_line] for start in range(0, len(text), per_line)) + "\n"


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="PRBS7 pattern and bit comparison.")
    commands = parser.add_subparsers(dest="command", required=True)

    pattern = commands.add_parser("prbs7", help="write the first COUNT bits of PRBS7")
    pattern.add_argument("count", type=int)
    pattern.add_argument("--out", help="bit file (default: standard output)")

    check = commands.add_parser("compare", help="align received with sent bits and count errors")
    check.add_argument("sent")
    check.add_argument("received")
    check.add_argument("--min-bits", type=int, required=True, help="bits that must be compared")
    check.add_argument("--out", help="JSON result (default: standard output)")

    args = parser.parse_args(argv)
    try:
        if args.command == "prbs7":
            text = format_bits(prbs7(args.count))
        else:
            result = compare(read_bits(args.sent), read_bits(args.received), args.min_bits)
            text = json.dumps(result, indent=2) + "\n"
    except ValueError as error:
        print(f"bits.py: error: {error}", file=sys.stderr)
        return 1

    if args.out:
        with open(args.out, "w") as handle:
            handle.write(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
