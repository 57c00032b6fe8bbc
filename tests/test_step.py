import numpy as np
import pytest

from measure.raw import MeasureError
from measure.step import midpoint, settling_time, tail_mean

TIME = np.linspace(0, 10e-9, 5001)
T_STEP = 1e-9
TAU = 0.5e-9


def first_order(low, high, tau=TAU):
    rise = 1 - np.exp(-np.clip(TIME - T_STEP, 0, None) / tau)
    return low + (high - low) * rise


@pytest.mark.parametrize("low, high", [(0.2, 1.0), (1.0, 0.2), (-0.3, -0.1)])
def test_first_order_step(low, high):
    assert settling_time(TIME, first_order(low, high), T_STEP) == pytest.approx(TAU * np.log(100), rel=1e-3)


def test_initial_taken_just_before_step():
    # an earlier disturbance must not set the step size
    y = first_order(0, 1)
    y[TIME < 0.5e-9] = 0.5
    assert settling_time(TIME, y, T_STEP) == pytest.approx(TAU * np.log(100), rel=1e-3)


def test_tolerance_sets_band():
    y = first_order(0, 1)
    assert settling_time(TIME, y, T_STEP, tol=0.05) == pytest.approx(TAU * np.log(20), rel=1e-3)
    assert settling_time(TIME, 2 * y, T_STEP, tol=0.05) == pytest.approx(TAU * np.log(20), rel=1e-3)


def test_overshoot_settles_on_return():
    # up to 1.2 at 2 ns, back to 1.0 at 4 ns, so the 1% band is entered at 3.9 ns
    t = np.array([0, 0.5, 1.0, 2.0, 4.0, 10.0]) * 1e-9
    y = np.array([0, 0, 0, 1.2, 1.0, 1.0])
    assert settling_time(t, y, 1e-9) == pytest.approx(2.9e-9, rel=1e-6)
    assert settling_time(t, -y, 1e-9) == pytest.approx(2.9e-9, rel=1e-6)


def test_initial_given():
    y = first_order(0, 1)[TIME >= T_STEP]
    t = TIME[TIME >= T_STEP] - T_STEP
    assert settling_time(t, y, 0.0, tol=0.05, initial=0.0) == pytest.approx(TAU * np.log(20), rel=1e-3)


def test_tail_mean_weights_time():
    t = np.array([0, 1, 2, 9.4, 9.7, 9.8, 9.9, 10.0])
    y = np.array([0, 0, 0, 1, 1, 1, 1, 3])
    assert tail_mean(t, y) == pytest.approx((0.4 + 0.1 * 2) / 0.5)


def test_zero_step():
    with pytest.raises(MeasureError, match="step is zero"):
        settling_time(TIME, np.full_like(TIME, 0.7), T_STEP)


def test_no_point_before_step():
    with pytest.raises(MeasureError, match="no point before"):
        settling_time(TIME, first_order(0, 1), 0.0)


def test_record_too_short():
    short = TIME < 2.5e-9
    with pytest.raises(MeasureError, match="too short"):
        settling_time(TIME[short], first_order(0, 1)[short], T_STEP)

    ringing = 1 + 0.05 * np.sin(2 * np.pi * 3e9 * TIME) * (TIME > T_STEP)
    ringing[TIME < T_STEP] = 0
    with pytest.raises(MeasureError, match="too short"):
        settling_time(TIME, ringing, T_STEP)


@pytest.mark.parametrize("sign", [1, -1])
def test_slow_tail_is_no_settling(sign):
    # 8% more with a 4 ns time constant is still 0.84% short at the end of the record, which a band
    # centred on the end would hide
    tail = 0.08 * np.exp(-np.clip(TIME - T_STEP, 0, None) / 4e-9) * (TIME > T_STEP)
    with pytest.raises(MeasureError, match="still drifts"):
        settling_time(TIME, sign * (first_order(0, 1) - tail), T_STEP)


@pytest.mark.parametrize("sign", [1, -1])
def test_midpoint(sign):
    t = np.array([0, 1, 2, 3, 4]) * 1e-9
    x = sign * np.array([0.0, 0.0, 0.4, 1.0, 1.0])
    assert midpoint(t, x) == pytest.approx(2e-9 + 0.1 / 0.6 * 1e-9)


def test_midpoint_first_crossing():
    t = np.arange(6) * 1e-9
    x = np.array([0, 1, 0, 1, 0, 1.0])
    assert midpoint(t, x) == pytest.approx(0.5e-9)


def test_midpoint_flat():
    with pytest.raises(MeasureError, match="no midpoint"):
        midpoint(TIME, np.ones_like(TIME))
