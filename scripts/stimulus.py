# -----------------------------------------------------------------------------
# stimulus.py    Bit streams of the victim and its neighbours
# -----------------------------------------------------------------------------

import numpy as np

import bits as bitlib

WARMUP_WORDS = 0          # after the idle line, not in the eye
PRBS_WORDS = 16           # a whole PRBS7 period
TAIL_WORDS = 1            # after the worst-case patterns, not in the eye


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


def counted_bits(stim):
    """Flags of the bits that the eye and the error-rate estimate count."""
    flags = np.zeros(len(stim["victim"]), dtype=bool)
    flags[stim["counted_start"]:len(stim["victim"]) - 8 * TAIL_WORDS] = True
    return flags
