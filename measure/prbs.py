import numpy as np


def prbs7(length=127, seed=0x7F):
    """Bits of the x^7 + x^6 + 1 sequence, period 127."""
    if not 0 < seed < 128:
        raise ValueError("PRBS7 seed must be a non-zero 7-bit value")
    state = seed
    bits = np.empty(length, dtype=np.int8)
    for index in range(length):
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        bits[index] = (state >> 6) & 1
        state = ((state << 1) | feedback) & 0x7F
    return bits


def prbs15(length=32767, seed=0x7FFF):
    """Bits of the x^15 + x^14 + 1 sequence, period 32767."""
    if not 0 < seed < 1 << 15:
        raise ValueError("PRBS15 seed must be a non-zero 15-bit value")
    state = seed
    bits = np.empty(length, dtype=np.int8)
    for index in range(length):
        feedback = ((state >> 14) ^ (state >> 13)) & 1
        bits[index] = (state >> 14) & 1
        state = ((state << 1) | feedback) & 0x7FFF
    return bits
