import numpy as np

from measure.raw import MeasureError
from measure.step import HOLD, STILL, midpoint, record, tail_mean

TAIL_TOL = 0.01     # share of its final value within which each tail current has woken
CM_TOL = 0.010      # V, pins' common mode from its normal value
AWAKE = 10.0        # a tail's final current over its current in power-down, at least


def wake_instant(t, pd):
    """Time at which pd falls through its midpoint."""
    t, pd = record(t, pd)
    if not pd[0] > pd[-1]:
        raise MeasureError("pd does not fall, so there is no wake-up in the record")
    return midpoint(t, pd)


def band_time(t, y, target, half_width, t_wake):
    """Time after t_wake at which y last leaves target +/- half_width; 0 if it never leaves.

    The last HOLD of the record must lie inside the band and be still, so that a record too short to show
    the end is an error rather than a figure.
    """
    t, y = record(t, y)
    if not half_width > 0:
        raise MeasureError("the band must have a positive width")
    if not t[0] < t_wake < t[-1]:
        raise MeasureError(f"wake-up at {t_wake:g} s lies outside the record")
    outside = np.abs(y - target) > half_width
    hold_start = t[-1] - HOLD * (t[-1] - t_wake)
    late = t >= hold_start
    if np.any(outside[late]):
        raise MeasureError(f"outside its band within the last {HOLD:.0%} of the record, so the record is too short")
    if np.ptp(y[late]) > STILL * half_width:
        raise MeasureError(f"still drifts over the last {HOLD:.0%} of the record, so the record is too short")
    after = np.flatnonzero(outside & (t >= t_wake))
    if after.size == 0:
        return 0.0
    index = after[-1]
    edge = target + np.sign(y[index] - target) * half_width
    span = y[index + 1] - y[index]
    fraction = (edge - y[index]) / span if span != 0 else 0.0
    return t[index] + fraction * (t[index + 1] - t[index]) - t_wake


def tail_wake(t, current, t_wake, tol=TAIL_TOL):
    """(wake time after t_wake, final current) of one tail; its final value is the record's tail mean."""
    t, current = record(t, current)
    final = tail_mean(t, current)
    asleep = np.interp(t_wake, t, current)
    if not final > 0 or abs(asleep) * AWAKE > final:
        raise MeasureError(f"settles at {final:.4g} A against {asleep:.4g} A in power-down, so it never woke")
    return band_time(t, current, final, tol * final, t_wake), final


def wake_up(t, pd, tails, cm, cm_normal, after):
    """Wake times, the worst tail's error and the pins' common-mode error at `after` seconds past pd falling.

    tails maps a name to its current. Returns ({name or "cm": wake time}, largest tail error as a share of
    its final value, common-mode error in volts); the wake-up is the largest of the times.
    """
    t_wake = wake_instant(t, pd)
    if not tails:
        raise MeasureError("no tail currents to judge")
    if t_wake + after > np.asarray(t, dtype=float)[-1]:
        raise MeasureError(f"the record ends before {after:g} s after wake-up")
    times = {}
    errors = []
    for name, current in tails.items():
        try:
            times[name], final = tail_wake(t, current, t_wake)
        except MeasureError as error:
            raise MeasureError(f"tail {name}: {error}") from error
        errors.append(abs(np.interp(t_wake + after, t, current) - final) / final)
    try:
        times["cm"] = band_time(t, cm, cm_normal, CM_TOL, t_wake)
    except MeasureError as error:
        raise MeasureError(f"pins' common mode: {error}") from error
    return times, max(errors), abs(np.interp(t_wake + after, t, cm) - cm_normal)
