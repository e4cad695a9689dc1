"""PRBS7 pattern and bit-error counting."""

import numpy as np


def prbs7(n, state=0x7F):
    """First n bits of PRBS7 (x^7 + x^6 + 1) from a Fibonacci register.

    Bit 6 of state is stage 7. Every step the new bit, stage 7 xor stage 6,
    is shifted in at bit 0 and is also the output, so the sequence obeys
    b[k] = b[k-6] xor b[k-7]. From the default all-ones state it starts with
    six zeros and a one.
    """
    if isinstance(n, bool) or not isinstance(n, (int, np.integer)) or n < 0:
        raise ValueError(f"bit count must be a non-negative integer, not {n!r}")
    if isinstance(state, bool) or not isinstance(state, (int, np.integer)) or not 0 < state <= 0x7F:
        raise ValueError(f"PRBS7 state must be 1 to 0x7F, not {state!r}")
    bits = []
    for _ in range(n):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return bits


def _bit_array(bits, name):
    array = np.asarray(bits)
    if array.ndim != 1:
        raise ValueError(f"{name} must be a flat list of bits")
    if array.size == 0:
        return np.zeros(0, dtype=np.int8)
    if array.dtype.kind not in "biu" or not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name} holds values other than 0 and 1")
    return array.astype(np.int8)


def compare(expected, received, min_overlap):
    """Align received with expected and count bit errors.

    The lag is how many bits received runs behind expected: received[k] is
    compared with expected[k - lag]. For example, received = [x, x] + expected
    aligns at lag 2. Every lag with at least min_overlap bits in common is
    tried, and the one with the fewest errors wins. Ties go to the smallest
    |lag|, then to the positive lag. Returns (errors, checked, lag).

    Note that a repeated pattern aligns again one period away with a shorter
    overlap, which can show fewer errors than the full alignment. To avoid
    such an alias, keep min_overlap above the pattern's length less one period
    (for 254 bits of PRBS7, more than 127).
    """
    if isinstance(min_overlap, bool) or not isinstance(min_overlap, (int, np.integer)) \
            or min_overlap < 1:
        raise ValueError(f"min_overlap must be a positive integer, not {min_overlap!r}")
    sent = _bit_array(expected, "expected")
    got = _bit_array(received, "received")

    best = None
    for lag in range(-(sent.size - 1), got.size):
        first = max(0, lag)
        stop = min(got.size, sent.size + lag)
        checked = stop - first
        if checked < min_overlap:
            continue
        errors = int(np.count_nonzero(got[first:stop] != sent[first - lag:stop - lag]))
        rank = (errors, abs(lag), lag < 0)
        if best is None or rank < best[0]:
            best = (rank, errors, checked, lag)

    if best is None:
        raise ValueError(
            f"no lag overlaps {min_overlap} bits ({sent.size} expected, {got.size} received)")
    return best[1], best[2], best[3]
