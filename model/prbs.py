import numpy as np


def lfsr_bits(n, order, tap, seed):
    """Fibonacci LFSR for x^order + x^tap + 1, one output bit a shift.

    Every output bit is the feedback bit, so the sequence obeys
    b[k] = b[k - order] xor b[k - tap]. The seed is the starting state,
    with bit order-1 the oldest output.
    """
    if not isinstance(n, (int, np.integer)) or n < 0:
        raise ValueError(f"bit count must be a non-negative integer, got {n!r}")
    mask = (1 << order) - 1
    if not isinstance(seed, (int, np.integer)) or not 0 < seed <= mask:
        raise ValueError(f"seed must be a nonzero {order}-bit state, got {seed!r}")

    state = int(seed)
    bits = np.empty(n, dtype=np.uint8)
    for k in range(n):
        feedback = ((state >> (order - 1)) ^ (state >> (tap - 1))) & 1
        state = ((state << 1) | feedback) & mask
        bits[k] = feedback
    return bits


def prbs7(n, seed=0x7F):
    return lfsr_bits(n, 7, 6, seed)


def prbs9(n, seed=0x1FF):
    return lfsr_bits(n, 9, 5, seed)
