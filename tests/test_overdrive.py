import numpy as np
import pytest

import decks
from benches import gen_stimulus
from decks import ROOT, figures, run_post
from measure.eye import recovery
from measure.prbs import prbs7
from measure.raw import MeasureError
from test_channel import bit_levels
from test_post import assert_refused, copy_run, garble

PERIOD = 200e-12
PATTERN = prbs7(127)
SAMPLES = 40  # per bit
SWITCH = 254
BITS = 6 * 127


def waveform(delay_bits=2.3, high=0.8, low=0.2, offset=0.0, offset_bits=0):
    """NRZ of repeated PRBS7 at high amplitude before SWITCH and low after, with linear edges and a delay.

    The first offset_bits sent after the switch carry offset on top."""
    bits = np.resize(PATTERN, BITS)
    amplitude = np.where(np.arange(BITS) < SWITCH, high, low)
    levels = amplitude * np.where(bits == 1, 1.0, -1.0)
    levels[SWITCH:SWITCH + offset_bits] += offset
    return decks.nrz(levels, PERIOD, SAMPLES, delay_bits)


def test_clean_step_down():
    normal, recovered, errors = recovery(*waveform(), PERIOD, PATTERN, SWITCH, 127)
    assert normal == pytest.approx(0.4, abs=1e-9)
    assert recovered == 0
    assert errors == 0


@pytest.mark.parametrize("count", [1, 5, 40])
def test_slow_bits_counted(count):
    # zeros lifted by 0.15 V lie outside the normal eye's zeros but are still decided right
    normal, recovered, errors = recovery(*waveform(offset=0.15, offset_bits=count), PERIOD, PATTERN, SWITCH, 127)
    sent = np.resize(PATTERN, BITS)[SWITCH:SWITCH + count]
    assert normal == pytest.approx(0.4, abs=1e-9)
    expected = np.flatnonzero(sent == 0)[-1] + 1 if np.any(sent == 0) else 0
    assert recovered == expected
    assert errors == 0


def test_wrong_bits_are_errors():
    normal, recovered, errors = recovery(*waveform(offset=0.3, offset_bits=10), PERIOD, PATTERN, SWITCH, 127)
    sent = np.resize(PATTERN, BITS)[SWITCH:SWITCH + 10]
    assert errors == np.count_nonzero(sent == 0)
    assert recovered == np.flatnonzero(sent == 0)[-1] + 1


def test_tolerance_sets_band():
    # 0.015 V is inside 5% of the 0.4 V eye and outside 2%
    t, v = waveform(offset=0.015, offset_bits=20)
    assert recovery(t, v, PERIOD, PATTERN, SWITCH, 127)[1] == 0
    assert recovery(t, v, PERIOD, PATTERN, SWITCH, 127, tolerance=0.02)[1] > 0


def test_inverted_record_refused():
    t, v = waveform()
    with pytest.raises(MeasureError, match="closed"):
        recovery(t, -v, PERIOD, PATTERN, SWITCH, 127)


def test_short_record_refused():
    t, v = waveform()
    keep = t < (SWITCH + 100) * PERIOD
    with pytest.raises(MeasureError, match="no 127 bits"):
        recovery(t[keep], v[keep], PERIOD, PATTERN, SWITCH, 127)


# POST ON AN NGSPICE RECORD

def test_post(overdrive_run):
    values = figures(run_post(overdrive_run, "overdrive", "--rate", "5e9", "--switch", str(decks.OVERDRIVE_SWITCH)))
    assert values == {
        "overdriven_eye_mv": pytest.approx(decks.OVERDRIVE_SWING * 1e3, abs=4),
        "overdriven_bit_errors": 0,
        "normal_eye_mv": pytest.approx(decks.EYE_SWING * 1e3, abs=1),
        "recovery_ns": 0,
        "recovery_bit_errors": 0,
    }


@pytest.mark.parametrize("arguments, words", [
    (("overdrive", "--rate", "5e9"), ("--switch",)),
    (("overdrive", "--switch", "381"), ("--rate",)),
    (("overdrive", "--rate", "5e9", "--switch", "100"), ("--switch",)),
    (("eye", "--rate", "5e9", "--switch", "381"), ("--switch",)),
])
def test_bad_options_refused(overdrive_run, arguments, words):
    assert_refused(run_post(overdrive_run, *arguments), *words)


@pytest.mark.parametrize("how", ["missing", "truncated", "nan"])
def test_garbled_raw_refused(overdrive_run, tmp_path, how):
    folder = copy_run(overdrive_run, tmp_path)
    garble(folder / "overdrive.raw", how)
    assert_refused(run_post(folder, "overdrive", "--rate", "5e9", "--switch", "381"), "overdrive.raw")


# STIMULUS

def test_stimulus_is_up_to_date(tmp_path):
    gen_stimulus.write_all(tmp_path)
    name = gen_stimulus.OVERDRIVE_FILE
    assert (ROOT / "benches" / name).read_text() == (tmp_path / name).read_text(), "rerun python3 benches/gen_stimulus.py"


def test_stimulus_levels():
    positive, _ = bit_levels(gen_stimulus.OVERDRIVE_FILE, BITS, PERIOD)
    switch = 127 * gen_stimulus.OVERDRIVE_REPEATS[0]
    np.testing.assert_allclose(np.abs(positive[:switch]), 0.8, atol=1e-6)
    np.testing.assert_allclose(np.abs(positive[switch:]), 0.2, atol=1e-6)
