import math

import numpy as np

from measure.raw import MeasureError


def inner_eye(t, v, bit_period, pattern, t_start, t_stop, phases=64):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    pattern = np.asarray(pattern)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2 or np.any(np.diff(t) < 0):
        raise MeasureError("time and signal must be matching vectors with ascending time")
    if not set(np.unique(pattern)) <= {0, 1} or pattern.min() == pattern.max():
        raise MeasureError("pattern must hold both ones and zeros and nothing else")
    if bit_period <= 0 or phases < 1 or t_stop <= t_start:
        raise MeasureError("bit period, phase count and window must be positive")
    ones = pattern.astype(bool)
    length = ones.size

    # sample grid from the first bit boundary at or after t_start
    first = math.ceil(t_start / bit_period - 1e-9)
    count = math.ceil(t_stop / bit_period - 1e-9) - first + 1
    bits = first + np.arange(count)
    latencies = np.arange(length)
    expected = ones[(bits[None, :] - latencies[:, None]) % length]

    best = None
    for step in range(phases):
        phase = step * bit_period / phases
        times = bits * bit_period + phase
        inside = times < t_stop - 1e-9 * bit_period
        if not np.any(inside):
            continue
        if times[0] < t[0] or times[inside][-1] > t[-1]:
            raise MeasureError(f"record {t[0]:g} to {t[-1]:g} s does not cover the eye window")
        samples = np.interp(times[inside], t, v)
        wanted = expected[:, inside]

        low_one = np.where(wanted, samples, np.inf).min(axis=1)
        high_zero = np.where(wanted, -np.inf, samples).max(axis=1)
        eyes = low_one - high_zero
        eyes[~wanted.any(axis=1) | wanted.all(axis=1)] = -np.inf
        latency = int(np.argmax(eyes))
        if np.isfinite(eyes[latency]) and (best is None or eyes[latency] > best[0]):
            decided = np.where(samples > 0, 1, np.where(samples < 0, 0, -1))
            errors = int(np.count_nonzero(decided != wanted[latency]))
            best = (float(eyes[latency]), errors, phase, latency)

    if best is None:
        raise MeasureError("eye window holds no sample with both ones and zeros expected")
    return best


def recovery(t, v, bit_period, pattern, switch_bit, reference_bits, tolerance=0.05, phases=64):
    """How long the eye takes to come back after the input steps down to its normal swing at bit switch_bit.

    The last reference_bits of the record give the normal eye, its best phase and latency, and the least one and
    greatest zero there. From the first bit sent after the switch, a bit is good when it lies on its side of those
    levels, within tolerance times the normal eye. Returns the normal eye, the number of bits from the first
    normal bit to the first bit after which every bit is good, and the bit errors (at 0 V) from the first normal
    bit to the end.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    ones = np.asarray(pattern).astype(bool)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and signal must be matching vectors")
    if not 0 <= tolerance < 1 or reference_bits < 1 or switch_bit < 0:
        raise MeasureError("tolerance must lie in [0, 1) and the bit counts must be positive")
    end_bit = math.floor(t[-1] / bit_period + 1e-9)
    reference_start = end_bit - reference_bits
    if reference_start <= switch_bit:
        raise MeasureError(f"the record ends {end_bit - switch_bit} bits after the switch, which leaves no "
                           f"{reference_bits} bits of normal eye after it")

    normal, _, phase, latency = inner_eye(t, v, bit_period, ones, reference_start * bit_period, end_bit * bit_period, phases)
    if normal <= 0:
        raise MeasureError(f"the normal eye at the end of the record is closed ({normal:.4g} V), so nothing recovers to it")

    # received bit b carries sent bit b - latency
    first = switch_bit + latency
    bits = np.arange(first, end_bit)
    if bits.size == 0 or first >= reference_start:
        raise MeasureError("the first normal bit arrives inside the reference stretch")
    samples = np.interp(bits * bit_period + phase, t, v)
    wanted = ones[(bits - latency) % ones.size]
    reference = bits >= reference_start
    low_one = samples[reference & wanted].min()
    high_zero = samples[reference & ~wanted].max()
    slack = tolerance * normal
    good = np.where(wanted, samples >= low_one - slack, samples <= high_zero + slack)
    bad = np.flatnonzero(~good)
    recovered = int(bad[-1] + 1) if bad.size else 0
    decided = np.where(samples > 0, 1, np.where(samples < 0, 0, -1))
    errors = int(np.count_nonzero(decided != wanted))
    return normal, recovered, errors
