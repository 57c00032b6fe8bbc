import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from benches import gen_channel
from model import channel, levers
from model.eye import Curve, at_codes, linear_curves

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "runs"))
import channel_range  # noqa: E402

OVERDRIVE = 0.15  # V, of the synthetic square-law pair
TAIL = 4e-3       # A


def pair(overdrive=OVERDRIVE, tail=TAIL):
    x = np.linspace(-0.6, 0.6, 1201)
    return Curve(x, tail * levers.square_law(x, overdrive))


# CHANNEL
def test_pins_through_a_matched_lossless_line():
    frequency = np.array([1e9, 2.5e9])
    blocks = SimpleNamespace(frequency=frequency, pre_input=np.full(2, 100.0 + 0j))
    pins = channel.pins(blocks, gen_channel.line(0))
    assert np.abs(pins) == pytest.approx(0.5, abs=2e-3)
    delay = -np.angle(pins[0]) / (2 * np.pi * frequency[0])
    assert delay % 1e-9 == pytest.approx(gen_channel.DELAY, abs=10e-12)


def test_pins_fall_with_the_loss():
    frequency = np.array([2.5e9])
    blocks = SimpleNamespace(frequency=frequency, pre_input=np.full(1, 100.0 + 0j))
    gains = [20 * np.log10(abs(channel.pins(blocks, gen_channel.line(loss))[0] / 0.5)) for loss in (0, 8, 16)]
    assert gains == pytest.approx([0, -8, -16], abs=0.3)


# CURVES
def test_square_law_steers_the_whole_tail():
    assert levers.square_law(np.sqrt(2) * OVERDRIVE, OVERDRIVE) == pytest.approx(1)
    assert levers.square_law(1.0, OVERDRIVE) == pytest.approx(1)
    small = 1e-4
    assert levers.square_law(small, OVERDRIVE) / small == pytest.approx(1 / OVERDRIVE, rel=1e-6)


@pytest.mark.parametrize("stretch", [levers.wider, levers.degenerated])
def test_wider_stage_keeps_its_gm_and_doubles_its_limit(stretch):
    curve = pair()
    widened = stretch(curve, 2.0)
    assert widened.slope == pytest.approx(curve.slope, rel=0.02)
    assert widened.y.max() == pytest.approx(2 * curve.y.max(), rel=1e-6)
    assert widened(0.3) > curve(0.3)


def test_degeneration_is_the_more_linear():
    curve = pair()
    plain, degenerated = levers.wider(curve, 2.0), levers.degenerated(curve, 2.0)
    swing = 0.2
    assert degenerated(swing) / (curve.slope * swing) > plain(swing) / (curve.slope * swing)


def test_pre2_unchanged_at_its_own_range():
    curve = Curve(np.linspace(-0.6, 0.6, 121), 1e-3 * np.tanh(np.linspace(-0.6, 0.6, 121) / 0.1))
    same = levers.pre2_wider(curve, 1.0)
    inside = np.abs(curve.x) < np.sqrt(2) * levers.PRE1_OVERDRIVE
    assert same.y[inside] == pytest.approx(curve.y[inside], rel=1e-6, abs=1e-12)
    assert levers.pre2_wider(curve, 2.0)(0.2) > curve(0.2)


def test_tap_curves_follow_the_code():
    curves = {name: pair() for name in linear_curves()}
    full = SimpleNamespace(gt_rs_lf=1.0, gt_rs_hf=1.0)
    half = SimpleNamespace(gt_rs_lf=np.sqrt(7 / 15), gt_rs_hf=1.0)
    found = at_codes(curves, full, half, 7, 0)
    assert found["tap_lf"].y.max() == pytest.approx(7 / 15 * curves["tap_lf"].y.max())
    assert found["tap_lf"].slope == pytest.approx(np.sqrt(7 / 15) * curves["tap_lf"].slope, rel=0.02)
    assert found["tap_hf"].slope == pytest.approx(1.0)


def test_lever_costs():
    assert levers.LEVERS[0].added_ma() == 0
    double = levers.Lever("x", "x", taps=2.0, pre2=1.5)
    assert double.added_ma() == pytest.approx(levers.CURRENT_MA["taps"] + 0.5 * levers.CURRENT_MA["pre2"])
    assert double.s_current_ma() == pytest.approx(double.added_ma() / 2)


# CHANNEL-RANGE DECKS
def test_case_deck_scales_the_channel_swing_and_codes(tmp_path):
    deck = channel_range.case_deck(channel_range.DECK.read_text(), 12, 100, 5, 10, tmp_path / "channel_12db.spice")
    lines = deck.splitlines()
    assert f".include {(tmp_path / 'channel_12db.spice').resolve()}" in lines
    assert "esp srcpx 0 srcp 0 0.25" in lines and "rsp srcpx chp 50" in lines
    ties = {line.split()[1]: line.split()[2] for line in lines if line.startswith(("rlc", "rhc"))}
    assert ties == {"lf_code0": "vdd", "lf_code1": "0", "lf_code2": "vdd", "lf_code3": "0",
                    "hf_code0": "0", "hf_code1": "vdd", "hf_code2": "0", "hf_code3": "vdd"}
    assert all(line.split()[1].startswith("/") for line in lines if line.startswith(".include"))


def test_case_deck_refuses_a_changed_bench(tmp_path):
    text = channel_range.DECK.read_text().replace(".include tap_codes.inc\n", "")
    with pytest.raises(channel_range.RunError, match="tap_codes"):
        channel_range.case_deck(text, 8, 400, 15, 15, tmp_path / "channel_8db.spice")
