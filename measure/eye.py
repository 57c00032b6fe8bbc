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
