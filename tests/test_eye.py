import numpy as np
import pytest

from measure.eye import inner_eye
from measure.prbs import prbs7
from measure.raw import MeasureError

PERIOD = 200e-12
PATTERN = prbs7(127)
SAMPLES = 40  # per bit
T_START = 127 * PERIOD
T_STOP = 381 * PERIOD


def waveform(delay_bits, amplitude=0.2, echo=0.0, offset=0.0, edge_share=0.2):
    """NRZ of repeated PRBS7 with linear edges, a one-bit echo and a delay."""
    bits = np.resize(PATTERN, 4 * 127)
    symbols = np.where(bits == 1, 1.0, -1.0)
    levels = amplitude * symbols + echo * np.roll(symbols, 1) + offset
    t = np.arange(bits.size * SAMPLES) * PERIOD / SAMPLES
    position = t / PERIOD - delay_bits
    index = np.floor(position).astype(int)
    ramp = np.clip((position - index) / edge_share, 0, 1)
    current = levels[np.clip(index, 0, bits.size - 1)]
    previous = levels[np.clip(index - 1, 0, bits.size - 1)]
    return t, previous + (current - previous) * ramp


# A sample on the bit grid sees the bit that started before it, hence latency 3 for 2.3 bits.
@pytest.mark.parametrize("delay_bits, latency", [(0.0, 0), (2.3, 3), (5.6, 6)])
def test_clean_eye(delay_bits, latency):
    t, v = waveform(delay_bits)
    eye_v, errors, phase, found = inner_eye(t, v, PERIOD, PATTERN, T_START, T_STOP)
    assert eye_v == pytest.approx(0.4, abs=1e-9)
    assert errors == 0
    assert found == latency

    # the chosen phase lies on the flat top of the delayed bit
    assert 0.2 - 1e-9 <= (phase / PERIOD - delay_bits) % 1 < 1


@pytest.mark.parametrize("echo", [0.05, -0.05, 0.12])
def test_echo_closes_eye(echo):
    t, v = waveform(1.5, echo=echo)
    eye_v, errors, _, latency = inner_eye(t, v, PERIOD, PATTERN, T_START, T_STOP)
    assert eye_v == pytest.approx(0.4 - 2 * abs(echo), abs=1e-9)
    assert errors == 0
    assert latency == 2


def test_inverted_eye_closed():
    t, v = waveform(1.5)
    eye_v, errors, _, _ = inner_eye(t, -v, PERIOD, PATTERN, T_START, T_STOP)
    assert eye_v < -0.1
    assert errors > 50


def test_offset_gives_errors_not_a_smaller_eye():
    # the eye is measured without a threshold but errors use 0 V
    t, v = waveform(1.5, offset=0.25)
    eye_v, errors, _, _ = inner_eye(t, v, PERIOD, PATTERN, T_START, T_STOP)
    assert eye_v == pytest.approx(0.4, abs=1e-9)
    assert errors == np.count_nonzero(np.resize(PATTERN, 381)[127:381] == 0)


def test_amplitude_scales_eye():
    t, v = waveform(0.5, amplitude=0.4)
    assert inner_eye(t, v, PERIOD, PATTERN, T_START, T_STOP)[0] == pytest.approx(0.8, abs=1e-9)


def test_wrong_rate_closes_eye():
    t, v = waveform(0.5)
    fast = PERIOD * 5 / 6
    eye_v, errors, _, _ = inner_eye(t, v, fast, PATTERN, 127 * fast, 381 * fast)
    assert eye_v < 0
    assert errors > 20


def test_single_bad_bit_found():
    t, v = waveform(0.5)
    bad = (t >= 200.5 * PERIOD) & (t < 201.5 * PERIOD)
    v[bad] = -v[bad]
    eye_v, errors, _, _ = inner_eye(t, v, PERIOD, PATTERN, T_START, T_STOP)
    assert errors == 1
    assert eye_v <= 0


def test_record_must_cover_window():
    t, v = waveform(0.5)
    keep = t < 300 * PERIOD
    with pytest.raises(MeasureError, match="does not cover"):
        inner_eye(t[keep], v[keep], PERIOD, PATTERN, T_START, T_STOP)


def test_pattern_checked():
    t, v = waveform(0.5)
    with pytest.raises(MeasureError, match="pattern"):
        inner_eye(t, v, PERIOD, np.ones(127), T_START, T_STOP)
