import numpy as np
import pytest
from scipy.optimize import brentq

from measure.loop import crossings, gain_margin
from measure.raw import MeasureError

FREQ = np.logspace(6, np.log10(3e10), 1201)
TAU = 100e-12
POLE = 2 * np.pi * 5e9


def delay_loop(freq, k):
    w = 2 * np.pi * freq
    return k * np.exp(-1j * w * TAU) / (1 + 1j * w / POLE)


def known_crossing(phase):
    """Frequency and gain in dB where the delay loop reaches the given phase lag."""
    w = brentq(lambda w: w * TAU + np.arctan(w / POLE) - phase, 1.0, 1e12)
    return w / (2 * np.pi), 20 * np.log10(0.5 / np.sqrt(1 + (w / POLE) ** 2))


def test_delay_loop_margin():
    f_cross, gain_db = known_crossing(np.pi)
    found = crossings(FREQ, delay_loop(FREQ, 0.5))
    assert found[0][0] == pytest.approx(f_cross, rel=1e-3)
    assert found[0][1] == pytest.approx(gain_db, abs=0.01)
    assert gain_margin(FREQ, delay_loop(FREQ, 0.5)) == pytest.approx(-gain_db, abs=0.01)
    assert gain_margin(FREQ, delay_loop(FREQ, 1.0)) == pytest.approx(-gain_db - 20 * np.log10(2), abs=0.01)


def test_every_crossing_found():
    expected = [known_crossing(phase) for phase in (np.pi, 3 * np.pi, 5 * np.pi)]
    expected = [(f, g) for f, g in expected if f <= FREQ[-1]]
    found = crossings(FREQ, delay_loop(FREQ, 0.5))
    assert len(found) == len(expected)
    for (f_found, g_found), (f_known, g_known) in zip(found, expected):
        assert f_found == pytest.approx(f_known, rel=1e-3)
        assert g_found == pytest.approx(g_known, abs=0.01)


def test_positive_feedback_differs():
    # with the sign flipped the -180 degree points fall at 360 degrees of lag
    f_cross, gain_db = known_crossing(2 * np.pi)
    found = crossings(FREQ, -delay_loop(FREQ, 0.5))
    assert found[0][0] == pytest.approx(f_cross, rel=1e-3)
    assert gain_margin(FREQ, -delay_loop(FREQ, 0.5)) == pytest.approx(-gain_db, abs=0.01)
    assert gain_margin(FREQ, -delay_loop(FREQ, 0.5)) != pytest.approx(gain_margin(FREQ, delay_loop(FREQ, 0.5)), abs=0.5)


@pytest.mark.parametrize("slope", [0.5, -0.5])
def test_worst_of_two_crossings(slope):
    # a pure delay of 250 ps crosses at 2 and 6 GHz, gain set by the slope
    freq = np.logspace(8, np.log10(20e9), 2001)
    t = 0.2 * (freq / 4e9) ** slope * np.exp(-1j * 2 * np.pi * freq * 250e-12)
    found = crossings(freq, t)
    assert [f for f, _ in found] == pytest.approx([2e9, 6e9, 10e9, 14e9, 18e9], rel=1e-3)
    worst_f = 18e9 if slope > 0 else 2e9
    expected = -20 * np.log10(0.2 * (worst_f / 4e9) ** slope)
    assert gain_margin(freq, t) == pytest.approx(expected, abs=0.01)


def test_limit_frequency():
    freq = np.logspace(8, np.log10(30e9), 2001)
    t = 0.2 * (freq / 4e9) * np.exp(-1j * 2 * np.pi * freq * 250e-12)
    assert gain_margin(freq, t) == pytest.approx(-20 * np.log10(0.2 * 18 / 4), abs=0.01)
    assert gain_margin(freq, t, f_max=25e9) == pytest.approx(-20 * np.log10(0.2 * 22 / 4), abs=0.01)


def test_no_crossing():
    t = 0.5 / (1 + 1j * FREQ / 1e9)
    assert crossings(FREQ, t) == []
    with pytest.raises(MeasureError, match="never crosses"):
        gain_margin(FREQ, t)


def test_short_sweep():
    short = FREQ[FREQ < 10e9]
    with pytest.raises(MeasureError, match="stops below"):
        gain_margin(short, delay_loop(short, 0.5))


def test_positive_real_axis_ignored():
    # crossing 0 degrees is not a -180 degree point
    t = 0.5 * np.exp(-1j * 2 * np.pi * FREQ * TAU)
    assert [f for f, _ in crossings(FREQ, t)] == pytest.approx([5e9, 15e9, 25e9], rel=1e-3)


def test_coarse_sweep():
    # 50 points a decade leave about 1.3 rad of delay between samples near 18 GHz
    freq = np.logspace(8, np.log10(20e9), 116)
    t = 0.2 * np.sqrt(freq / 4e9) * np.exp(-1j * 2 * np.pi * freq * 250e-12)
    assert gain_margin(freq, t) == pytest.approx(-20 * np.log10(0.2 * np.sqrt(18 / 4)), abs=0.01)
