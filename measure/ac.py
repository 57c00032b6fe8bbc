import numpy as np

from measure.raw import MeasureError


def _gain_db(freq, h):
    freq = np.asarray(freq, dtype=float)
    magnitude = np.abs(np.asarray(h))
    if freq.ndim != 1 or freq.shape != magnitude.shape or freq.size < 3:
        raise MeasureError("frequency and response must be matching vectors of three or more points")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency must be positive and strictly ascending")
    if np.any(magnitude == 0):
        raise MeasureError("response is exactly zero at some frequency, so its gain in dB is undefined")
    return freq, 20 * np.log10(magnitude)


def boost(freq, h, f_ref=100e6):
    freq, gain = _gain_db(freq, h)
    if not freq[0] <= f_ref <= freq[-1]:
        raise MeasureError(f"reference {f_ref:g} Hz lies outside the sweep")
    log_freq = np.log10(freq)
    ref_db = np.interp(np.log10(f_ref), log_freq, gain)

    # A maximum on the last point means the peak may lie beyond the sweep.
    index = int(np.argmax(gain))
    if index == freq.size - 1:
        raise MeasureError("highest gain is at the top of the sweep, so the peak is not inside it")
    if index == 0:
        return gain[0] - ref_db, freq[0]

    # parabola in dB against log f
    x = log_freq[index - 1:index + 2]
    y = gain[index - 1:index + 2]
    a, b, c = np.polyfit(x - x[1], y, 2)
    if a >= 0:
        return gain[index] - ref_db, freq[index]
    offset = np.clip(-b / (2 * a), x[0] - x[1], x[2] - x[1])
    peak_db = a * offset ** 2 + b * offset + c
    return peak_db - ref_db, 10 ** (x[1] + offset)


def secondary(freq, h, band=(4e9, 8e9)):
    freq, gain = _gain_db(freq, h)
    low, high = band
    if not low < high:
        raise MeasureError("band must run from a lower to a higher frequency")
    if freq[0] >= low or freq[-1] < high * (1 - 1e-9):
        raise MeasureError(f"sweep {freq[0]:g} to {freq[-1]:g} Hz does not cover below {low:g} Hz and up to {high:g} Hz")

    below = gain[freq < low]
    inside = gain[(freq >= low) & (freq <= high)]
    if inside.size == 0:
        raise MeasureError("no sweep point lies inside the band")
    return below.max() - inside.max()
