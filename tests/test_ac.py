import numpy as np
import pytest

from measure.ac import boost, secondary
from measure.raw import MeasureError

FREQ = np.logspace(6, np.log10(2e10), 801)


def second_order(freq, f0, q):
    x = freq / f0
    return 1 / (1 - x * x + 1j * x / q)


def band_pass(freq, f0, q):
    x = freq / f0
    return 1j * x / q / (1 - x * x + 1j * x / q)


def known_peak(f0, q):
    peak_db = 20 * np.log10(q / np.sqrt(1 - 1 / (4 * q * q)))
    ref_db = 20 * np.log10(abs(second_order(100e6, f0, q)))
    return peak_db - ref_db, f0 * np.sqrt(1 - 1 / (2 * q * q))


@pytest.mark.parametrize("f0, q", [(2.5e9, 3.0), (1.2e9, 6.0), (5e9, 1.5)])
def test_second_order_peak(f0, q):
    boost_db, peak_hz = boost(FREQ, second_order(FREQ, f0, q))
    expected_db, expected_hz = known_peak(f0, q)
    assert boost_db == pytest.approx(expected_db, abs=0.01)
    assert peak_hz == pytest.approx(expected_hz, rel=2e-3)


def test_magnitude_alone_and_reference():
    h = second_order(FREQ, 2.5e9, 3.0)
    assert boost(FREQ, np.abs(h)) == pytest.approx(boost(FREQ, h))

    # a shelf below 1 GHz makes the reference move the answer
    def shelf(freq):
        return np.abs(second_order(freq, 2.5e9, 3.0)) * (1 + 1e9 / (freq + 1e9))

    at_100m, _ = boost(FREQ, shelf(FREQ))
    at_10m, _ = boost(FREQ, shelf(FREQ), f_ref=10e6)
    assert at_10m - at_100m == pytest.approx(20 * np.log10(shelf(100e6) / shelf(10e6)), abs=0.01)
    assert at_10m - at_100m < -0.3


@pytest.mark.parametrize("heights", [(4.0, 2.0), (2.0, 4.0)])
def test_two_peaks_highest_wins(heights):
    h = 1 + heights[0] * band_pass(FREQ, 1e9, 8.0) + heights[1] * band_pass(FREQ, 6e9, 8.0)
    boost_db, peak_hz = boost(FREQ, h)
    winner = int(np.argmax(heights))
    assert peak_hz == pytest.approx((1e9, 6e9)[winner], rel=0.02)
    assert boost_db == pytest.approx(20 * np.log10(1 + heights[winner]), abs=0.1)


def test_peak_past_the_sweep():
    with pytest.raises(MeasureError, match="top of the sweep"):
        boost(FREQ, second_order(FREQ, 40e9, 3.0))


def test_reference_outside_sweep():
    with pytest.raises(MeasureError, match="outside the sweep"):
        boost(FREQ[FREQ > 200e6], second_order(FREQ[FREQ > 200e6], 2.5e9, 3.0))


def test_falling_response_has_no_boost():
    boost_db, peak_hz = boost(FREQ, 1 / (1 + 1j * FREQ / 1e9))
    assert boost_db == pytest.approx(20 * np.log10(abs(1 + 1j * 0.1)), abs=1e-3)
    assert peak_hz == FREQ[0]


@pytest.mark.parametrize("main, side", [(3.0, 1.0), (1.0, 3.0)])
def test_secondary_both_orders(main, side):
    h = 1 + main * band_pass(FREQ, 1.5e9, 6.0) + side * band_pass(FREQ, 6e9, 6.0)
    fine = np.logspace(6, np.log10(2e10), 400001)
    fine_h = np.abs(1 + main * band_pass(fine, 1.5e9, 6.0) + side * band_pass(fine, 6e9, 6.0))
    expected = 20 * np.log10(fine_h[fine < 4e9].max() / fine_h[(fine >= 4e9) & (fine <= 8e9)].max())
    assert np.sign(expected) == np.sign(main - side)
    assert secondary(FREQ, h) == pytest.approx(expected, abs=0.02)


def test_secondary_band_edges():
    h = 1 + 3 * band_pass(FREQ, 1.5e9, 6.0) + band_pass(FREQ, 9e9, 20.0)
    inside = secondary(FREQ, h)
    wider = secondary(FREQ, h, band=(4e9, 10e9))
    assert inside > wider + 3


def test_secondary_needs_whole_band():
    short = FREQ[FREQ < 7e9]
    with pytest.raises(MeasureError, match="does not cover"):
        secondary(short, second_order(short, 1.5e9, 3.0))


def test_zero_gain_rejected():
    h = second_order(FREQ, 2.5e9, 3.0)
    h[10] = 0
    with pytest.raises(MeasureError, match="zero"):
        boost(FREQ, h)
