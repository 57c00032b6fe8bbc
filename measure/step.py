import numpy as np

from measure.raw import MeasureError

TAIL = 0.05  # share of the record averaged for the final value
HOLD = 0.2  # share of the record that must lie inside the band
STILL = 0.2  # drift allowed over that share, against the band's half width


def record(t, y):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or t.size < 2:
        raise MeasureError("time and signal must be matching vectors of two or more points")
    if np.any(np.diff(t) < 0) or t[-1] <= t[0]:
        raise MeasureError("time must ascend")
    return t, y


def _tail_start(t):
    return t[-1] - TAIL * (t[-1] - t[0])


def tail_mean(t, y):
    t, y = record(t, y)

    # Weight by time because the simulator step is far from uniform.
    start = _tail_start(t)
    keep = t > start
    window_t = np.concatenate(([start], t[keep]))
    window_y = np.concatenate(([np.interp(start, t, y)], y[keep]))
    return np.trapezoid(window_y, window_t) / (window_t[-1] - window_t[0])


def settling_time(t, y, t_step, tol=0.01, initial=None):
    t, y = record(t, y)
    final = tail_mean(t, y)

    if initial is None:
        before = np.flatnonzero(t < t_step)
        if before.size == 0:
            raise MeasureError(f"record has no point before the step at {t_step:g} s")
        initial = y[before[-1]]

    step = final - initial
    if abs(step) <= 1e-9 * np.max(np.abs(y)):
        raise MeasureError("step is zero, so no settling time")
    half_width = tol * abs(step)
    outside = np.abs(y - final) > half_width

    # A slow tail looks flat over the short averaging window, so the band must also
    # hold over a longer stretch before the record can be trusted.
    hold_start = t[-1] - HOLD * (t[-1] - t[0])
    if np.any(outside[t >= hold_start]):
        raise MeasureError(f"signal is outside the band within the last {HOLD:.0%} of the record, so the record is too short")

    # A slow exponential can sit inside a band centred on its own end, so the end must also be still
    drift = np.ptp(y[t >= hold_start])
    if drift > STILL * half_width:
        raise MeasureError(f"signal still drifts by {drift / abs(step):.2%} of the step over the last {HOLD:.0%} "
                           "of the record, so the record is too short")
    late = np.flatnonzero(outside)
    if late.size == 0:
        raise MeasureError("signal is inside the band from its first point, so no settling is seen")

    # interpolate at the band edge
    index = late[-1]
    edge = final + np.sign(y[index] - final) * half_width
    span = y[index + 1] - y[index]
    fraction = (edge - y[index]) / span if span != 0 else 0.0
    return t[index] + fraction * (t[index + 1] - t[index]) - t_step


def midpoint(t, x):
    t, x = record(t, x)
    half = (x[0] + x[-1]) / 2
    if x[0] == x[-1]:
        raise MeasureError("waveform ends where it starts, so it has no midpoint")

    above = x > half if x[-1] > x[0] else x < half
    index = int(np.argmax(above))
    if not above[index] or index == 0:
        raise MeasureError("waveform never crosses its midpoint")
    span = x[index] - x[index - 1]
    return t[index - 1] + (half - x[index - 1]) / span * (t[index] - t[index - 1])
