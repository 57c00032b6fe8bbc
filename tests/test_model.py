from dataclasses import replace

import numpy as np
import pytest
from scipy import fft

from measure.prbs import prbs7
from measure.raw import MeasureError
from model import bench, eye
from model.testbenches import ModelError, run
from model.filter import F_REF, Terms, boost, least_margin, margin, split

DELAY = 200e-12   # s, round trip of the ideal loop
GAIN = 0.5
FREQUENCY = np.geomspace(1e5, 2e10, 531)


def ideal_loop(gain=GAIN, sign=1.0, delay=DELAY):
    """One loop of an ideal delay and gain, negative at DC: S = x / (1 + gain e^(-j w delay))."""
    ones = np.ones_like(FREQUENCY, dtype=complex)
    delayed = np.exp(-2j * np.pi * FREQUENCY * delay)
    return Terms(frequency=FREQUENCY, gb_rt=1.0, gt_rs_lf=gain, gt_rs_hf=0.0, r_s=1.0, line_lf=delayed,
                 line_hf=ones, node_s=ones, tap_lf=-sign * ones, tap_hf=ones, cgd=0 * ones, pre=ones, pin=ones,
                 out=ones)


def expected():
    """Peak boost and frequency of the ideal loop, straight from its equation."""
    reference = abs(1 + GAIN * np.exp(-2j * np.pi * F_REF * DELAY))
    return 20 * np.log10(reference / (1 - GAIN)), 1 / (2 * DELAY)


def agrees(terms):
    try:
        boost_db, peak_hz = boost(terms)
    except MeasureError:
        return False
    want_db, want_hz = expected()
    return abs(boost_db - want_db) < 0.01 and abs(peak_hz / want_hz - 1) < 0.005


# KNOWN ANSWER

def test_ideal_loop_peaks_where_its_delay_is_half_a_period():
    assert agrees(ideal_loop())


def test_ideal_loop_margin_is_its_gain():
    assert margin(ideal_loop()) == pytest.approx(-20 * np.log10(GAIN), abs=0.01)


def test_doubled_gain_fails_the_known_answer():
    assert not agrees(ideal_loop(gain=2 * GAIN * 0.9))


def test_swapped_loop_sign_fails_the_known_answer():
    assert not agrees(ideal_loop(sign=-1.0))


# EVERY CODE PAIR

def pair_loop(worst_lf, worst_hf):
    """Loop terms whose gain is greatest at one pair and zero where both codes are 0."""
    def pair_terms(lf, hf):
        if lf == hf == 0:
            return ideal_loop(gain=0.0)
        return ideal_loop(gain=GAIN * (1 - ((lf - worst_lf) ** 2 + (hf - worst_hf) ** 2) / 900))
    return pair_terms


@pytest.mark.parametrize("worst", [(9, 4), (4, 9)])
def test_least_margin_finds_the_pair(worst):
    least, lf, hf, margins = least_margin(pair_loop(*worst))
    assert (lf, hf) == worst
    assert least == pytest.approx(-20 * np.log10(GAIN), abs=0.01)
    assert margins.shape == (16, 16)
    assert np.isinf(margins[0, 0])
    assert margins[15, 15] > least + 1


def test_no_loop_anywhere_has_no_least_margin():
    with pytest.raises(ModelError, match="no code pair"):
        least_margin(lambda lf, hf: ideal_loop(gain=0.0))


# LARGE SIGNAL

def test_straight_curves_give_the_small_signal_response():
    terms = ideal_loop()
    bits = prbs7()
    _, x = eye.stimulus(bits, 5e9)
    count = x.size
    bins = np.arange(count // 2 + 1) * 5e9 * eye.SAMPLES / count
    linear = fft.irfft(eye.on_bins(FREQUENCY, terms.s21() / 2, bins) * fft.rfft(x), n=count)

    # the two interpolate the sweep onto the pattern's lines in different pieces
    assert np.max(np.abs(eye.response(terms, eye.linear_curves(), x, 5e9) - linear)) < 0.01 * np.max(np.abs(linear))


def test_limiting_buffer_closes_no_more_than_its_swing():
    terms = ideal_loop()
    curves = eye.linear_curves()
    span = np.linspace(-1, 1, 201)
    curves["buffer"] = eye.Curve(span, np.tanh(span / 0.1) * 0.1)
    bits = prbs7()
    _, x = eye.stimulus(bits, 5e9)
    y = eye.response(terms, curves, x, 5e9)
    linear = eye.response(terms, eye.linear_curves(), x, 5e9)

    # the sweep stops at 20 GHz, so each limited edge rings a little past the limit
    assert np.max(np.abs(linear)) > 0.3
    assert np.max(np.abs(y)) < 0.13
    assert eye.inner_eye(y, bits)[0] > 0


# ERROR BUDGET

def test_budget_of_a_corner_against_itself_is_zero():
    shares = split(ideal_loop(), ideal_loop())
    assert all(abs(boost_db) < 1e-9 and abs(peak_mhz) < 1e-6 for boost_db, peak_mhz in shares.values())


def test_budget_gives_a_gain_change_to_its_own_term():
    shares = split(ideal_loop(), replace(ideal_loop(), gt_rs_lf=0.45))
    total = boost(replace(ideal_loop(), gt_rs_lf=0.45))[0] - boost(ideal_loop())[0]
    assert shares["g_t R_S"][0] == pytest.approx(total, abs=1e-6)
    assert abs(shares["rest"][0]) < 1e-6


# BLOCK RESULTS

def test_missing_block_result_stops_the_bench(tmp_path, capsys):
    assert bench.main(["--from-folder", str(tmp_path)]) == 1
    assert "pre_source.raw: raw file is missing" in capsys.readouterr().err


def test_garbled_block_result_stops_the_bench(tmp_path, capsys):
    (tmp_path / "pre_source.raw").write_bytes(b"Title: not a raw file\n\x00\x01garbage")
    assert bench.main(["--from-folder", str(tmp_path)]) == 1
    assert "pre_source.raw" in capsys.readouterr().err


def test_failed_simulation_stops_the_bench(tmp_path):
    deck = "broken block deck\nr1 a 0 1k\nq1 a b c nomodel\n.control\nop\n.endc\n.end\n"
    with pytest.raises(ModelError, match="ngspice failed"):
        run(tmp_path, "broken", deck)


def test_bench_outside_signoff_says_what_is_missing(monkeypatch, capsys):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main([]) == 1
    assert "SIGNOFF_CORNER" in capsys.readouterr().err
