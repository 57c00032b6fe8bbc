import math
from dataclasses import dataclass

import numpy as np

from measure.eye import inner_eye
from measure.raw import MeasureError


@dataclass
class CodeStep:
    eye_a: float          # V, settled inner eye at code pair A
    eye_b: float          # V, settled inner eye at code pair B, at A's phase
    phase: float          # s, after each bit boundary
    latency: int          # bits
    bit_errors: int       # from the first bit after the first step to the end
    recovery_up: int      # bits
    recovery_back: int    # bits
    reference_a: tuple    # s, start and stop of the reference at A


def code_steps(t, pins):
    """The two code steps of a record: (first edge, last edge) of the step to B and of the step back.

    A pin edge is its crossing of the middle of the levels that the pins take. Every pin that moves must
    move out exactly once and back exactly once."""
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2 or np.any(np.diff(t) < 0):
        raise MeasureError("time must be an ascending vector")
    if not pins:
        raise MeasureError("no code pin given")
    waves = {}
    for name, wave in pins.items():
        wave = np.asarray(wave, dtype=float)
        if wave.shape != t.shape:
            raise MeasureError(f"code pin {name} does not match the time vector")
        waves[name] = wave
    low = min(wave.min() for wave in waves.values())
    high = max(wave.max() for wave in waves.values())
    middle = (low + high) / 2

    out, back = [], []
    for name, wave in waves.items():
        above = wave > middle
        edges = np.flatnonzero(above[1:] != above[:-1])
        if edges.size == 0:
            continue
        if edges.size != 2:
            raise MeasureError(f"code pin {name} crosses mid-level {edges.size} times, not once out and once back")
        start, end = wave[edges], wave[edges + 1]
        times = t[edges] + (middle - start) / (end - start) * (t[edges + 1] - t[edges])
        out.append(times[0])
        back.append(times[1])
    if not out:
        raise MeasureError("no code pin moves")
    if max(out) >= min(back):
        raise MeasureError("the step back begins before every pin has stepped out")
    return (min(out), max(out)), (min(back), max(back))


def _window_bits(bit_period, phase, start, stop):
    """Bits whose sample lies in [start, stop)."""
    first = math.ceil((start - phase) / bit_period - 1e-9)
    last = math.ceil((stop - phase) / bit_period - 1e-9)
    return np.arange(first, last)


def _recovery(name, bits, samples, positions, reference, slack):
    """Bits from the first of bits to the last that lies further than slack from its reference, plus one."""
    wanted = reference[positions]
    compared = np.isfinite(wanted)
    if not np.any(compared):
        raise MeasureError(f"no bit after the {name} has a reference sample to be compared with")
    bad = compared & (np.abs(samples - wanted) > slack)
    if not np.any(bad):
        return 0
    last = int(np.flatnonzero(bad)[-1])
    if not np.any(compared[last + 1:]):
        raise MeasureError(f"the {name} never recovers: bit {int(bits[last])}, the last compared in its window, "
                           f"lies {abs(samples[last] - wanted[last]) * 1e3:.3g} mV from its reference, more than "
                           f"{slack * 1e3:.3g} mV")
    return last + 1


def codestep(t, v, bit_period, pattern, steps, reference_b_bits=64, tolerance=0.05, phases=64):
    """Bit errors, eyes and recovery of a record whose tap codes step from A to B and back.

    The reference at A is the pattern that ends at the bit boundary before the first pin edge, and gives the
    phase and latency at which every bit is sampled. The reference at B is the reference_b_bits that end at
    the bit boundary before the step back. Each step's window runs from its first pin edge to the next
    reference, or to the end of the record. A bit of the window is compared with the sample of the same
    pattern position in the reference of its code, where one exists, and is recovered within tolerance
    times that code's eye."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    ones = np.asarray(pattern).astype(bool)
    length = ones.size
    (up, up_last), (back, _) = steps
    if not 0 < tolerance < 1 or reference_b_bits < 1:
        raise MeasureError("tolerance must lie in (0, 1) and the reference at B must hold bits")
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and signal must be matching vectors")

    # REFERENCE AT A
    # It ends at the boundary before the first pin edge, so that an early upper bit never reaches it.
    stop_a = math.floor(up / bit_period + 1e-9) * bit_period
    start_a = stop_a - length * bit_period
    if start_a < t[0]:
        raise MeasureError(f"the first code step at {up:g} s leaves no whole pattern before it for the reference at A")
    eye_a, _, phase, latency = inner_eye(t, v, bit_period, ones, start_a, stop_a, phases)
    if eye_a <= 0:
        raise MeasureError(f"the eye at A is closed ({eye_a * 1e3:.4g} mV), so nothing recovers to it")

    # SAMPLES OF EVERY BIT
    bits = _window_bits(bit_period, phase, t[0], t[-1] + 1e-9 * bit_period)
    samples = np.interp(bits * bit_period + phase, t, v)
    positions = (bits - latency) % length
    wanted = ones[positions]

    def pick(start, stop):
        return np.flatnonzero((bits * bit_period + phase >= start) & (bits * bit_period + phase < stop))

    reference_a = np.full(length, np.nan)
    chosen = pick(start_a, stop_a)
    reference_a[positions[chosen]] = samples[chosen]

    # REFERENCE AT B
    stop_b = math.floor(back / bit_period + 1e-9) * bit_period
    start_b = stop_b - reference_b_bits * bit_period
    if start_b <= up_last:
        raise MeasureError(f"the step back at {back:g} s leaves no {reference_b_bits} bits at B after the first step")
    chosen = pick(start_b, stop_b)
    reference_b = np.full(length, np.nan)
    reference_b[positions[chosen]] = samples[chosen]
    b_ones, b_zeros = samples[chosen][wanted[chosen]], samples[chosen][~wanted[chosen]]
    if b_ones.size == 0 or b_zeros.size == 0:
        raise MeasureError("the reference at B holds no ones or no zeros")
    eye_b = float(b_ones.min() - b_zeros.max())
    if eye_b <= 0:
        raise MeasureError(f"the eye at B is closed at A's phase ({eye_b * 1e3:.4g} mV), so nothing recovers to it")

    # STEPS
    up_window = pick(up, start_b)
    back_window = pick(back, np.inf)
    if back_window.size == 0:
        raise MeasureError("the record ends at the step back")
    recovery_up = _recovery("step to B", bits[up_window], samples[up_window], positions[up_window], reference_b,
                            tolerance * eye_b)
    recovery_back = _recovery("step back to A", bits[back_window], samples[back_window], positions[back_window],
                              reference_a, tolerance * eye_a)

    # BIT ERRORS
    after = pick(up, np.inf)
    decided = np.where(samples[after] > 0, 1, np.where(samples[after] < 0, 0, -1))
    errors = int(np.count_nonzero(decided != wanted[after]))
    return CodeStep(eye_a, eye_b, phase, latency, errors, recovery_up, recovery_back, (start_a, stop_a))


def common_mode_step(t, v, before, after):
    """The largest excursion of v from its time-weighted mean over before = (start, stop), at or after time after.

    Signed: positive where v rises."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    start, stop = before
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and common mode must be matching vectors")
    if not t[0] <= start < stop <= after <= t[-1]:
        raise MeasureError(f"the stretch before the step ({start:g} to {stop:g} s) and the step at {after:g} s "
                           f"must lie in order inside the record ({t[0]:g} to {t[-1]:g} s)")
    inside = (t > start) & (t < stop)
    grid = np.concatenate([[start], t[inside], [stop]])
    values = np.interp(grid, t, v)
    level = np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid)) / (stop - start)
    later = np.concatenate([[np.interp(after, t, v)], v[t > after]]) - level
    return float(later[np.argmax(np.abs(later))])
