import numpy as np


def _sequence(order, length, seed):
    """Bits of the x^order + x^(order - 1) + 1 sequence, taken from the register's top bit."""
    if not 0 < seed < 1 << order:
        raise ValueError(f"PRBS{order} seed must be a non-zero {order}-bit value")
    mask = (1 << order) - 1
    state = seed
    bits = np.empty(length, dtype=np.int8)
    for index in range(length):
        feedback = ((state >> (order - 1)) ^ (state >> (order - 2))) & 1
        bits[index] = (state >> (order - 1)) & 1
        state = ((state << 1) | feedback) & mask
    return bits


def prbs7(length=127, seed=0x7F):
    """Bits of the x^7 + x^6 + 1 sequence, period 127."""
    return _sequence(7, length, seed)


def prbs15(length=32767, seed=0x7FFF):
    """Bits of the x^15 + x^14 + 1 sequence, period 32767."""
    return _sequence(15, length, seed)
