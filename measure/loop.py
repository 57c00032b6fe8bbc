import numpy as np

from measure.raw import MeasureError


def crossings(freq, t):
    freq = np.asarray(freq, dtype=float)
    t = np.asarray(t, dtype=complex)
    if freq.ndim != 1 or freq.shape != t.shape or freq.size < 2:
        raise MeasureError("frequency and return ratio must be matching vectors of two or more points")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency must be strictly ascending")

    # A sample lying exactly on the axis is counted with the interval that ends on it.
    # Gain and phase are interpolated rather than the complex value, because a chord
    # across a coarse step of a delay loop reads the gain low by up to 0.1 dB.
    found = []
    for index in range(freq.size - 1):
        before, after = t[index], t[index + 1]
        if not (before.imag < 0 <= after.imag or before.imag > 0 >= after.imag):
            continue
        chord = before.imag / (before.imag - after.imag)
        if before.real + chord * (after.real - before.real) >= 0:
            continue
        if before == 0 or after == 0:
            raise MeasureError("return ratio is exactly zero next to a crossing")
        lead, lag = np.angle(-before), np.angle(-after)
        fraction = lead / (lead - lag) if lead != lag else chord
        gain = np.interp(fraction, [0, 1], 20 * np.log10(np.abs([before, after])))
        found.append((freq[index] + fraction * (freq[index + 1] - freq[index]), gain))
    return found


def gain_margin(freq, t, f_max=20e9):
    freq = np.asarray(freq, dtype=float)

    # A sweep that stops short can hide the worst crossing.
    if freq.size == 0 or freq[-1] < f_max * (1 - 1e-9):
        raise MeasureError(f"sweep stops below {f_max:g} Hz, so crossings may be missed")

    margins = [-gain for f_cross, gain in crossings(freq, t) if f_cross <= f_max]
    if not margins:
        raise MeasureError(f"return ratio never crosses -180 degrees up to {f_max:g} Hz, so no gain margin")
    return min(margins)
