import shutil

import numpy as np
import pytest

import decks
from decks import figures, run_post
from measure.raw import MeasureError
from measure.wakeup import band_time, tail_wake, wake_instant, wake_up

TIME = np.linspace(0, 4e-6, 40001)
T_WAKE = 0.2e-6
AFTER = 2e-6


def falling_pd():
    return 1.8 * np.clip((T_WAKE + 0.5e-9 - TIME) / 1e-9, 0, 1)


def tail(final, tau, delay=0.0, asleep=1e-10):
    rise = 1 - np.exp(-np.clip(TIME - T_WAKE - delay, 0, None) / tau)
    return asleep + (final - asleep) * rise


def settle(tau, delay=0.0, tol=0.01):
    return delay + tau * np.log(1 / tol)


# WAKE INSTANT

def test_wake_instant_at_midpoint():
    assert wake_instant(TIME, falling_pd()) == pytest.approx(T_WAKE, abs=1e-10)


def test_rising_pd_refused():
    with pytest.raises(MeasureError, match="does not fall"):
        wake_instant(TIME, 1.8 - falling_pd())


# ONE TAIL

@pytest.mark.parametrize("final", [4e-3, 8e-3])
def test_tail_wake_time(final):
    wake, settled = tail_wake(TIME, tail(final, 0.1e-6, 0.3e-6), T_WAKE)
    assert wake == pytest.approx(settle(0.1e-6, 0.3e-6), rel=2e-3)
    assert settled == pytest.approx(final, rel=1e-6)


def test_tail_overshoot_counts_on_return():
    y = tail(4e-3, 0.05e-6) * (1 + 0.1 * np.exp(-np.clip(TIME - T_WAKE - 0.5e-6, 0, None) / 0.2e-6) * (TIME > T_WAKE + 0.5e-6))
    wake, _ = tail_wake(TIME, y, T_WAKE)
    assert wake == pytest.approx(0.5e-6 + 0.2e-6 * np.log(10), rel=2e-3)


def test_tail_that_never_wakes():
    with pytest.raises(MeasureError, match="never woke"):
        tail_wake(TIME, np.full_like(TIME, 1e-9), T_WAKE)


def test_record_too_short():
    with pytest.raises(MeasureError, match="too short"):
        tail_wake(TIME, tail(4e-3, 1e-6), T_WAKE)


def test_band_never_left():
    assert band_time(TIME, np.full_like(TIME, 1.366), 1.367, 0.01, T_WAKE) == 0.0


def test_band_drift_refused():
    drift = 1.366 + 0.0095 * np.clip((TIME - 3.2e-6) / 0.8e-6, 0, 1)
    with pytest.raises(MeasureError, match="drifts"):
        band_time(TIME, drift, 1.366, 0.01, T_WAKE)


# WHOLE WAKE-UP

def test_latest_signal_sets_wake_time_in_either_order():
    slow, fast = tail(8e-3, 0.2e-6), tail(4e-3, 0.05e-6)
    cm = np.full_like(TIME, 1.370)
    for tails in ({"pre1": slow, "buffer": fast}, {"buffer": fast, "pre1": slow}):
        times, _, _ = wake_up(TIME, falling_pd(), tails, cm, 1.366, AFTER)
        assert max(times, key=times.get) == "pre1"
        assert max(times.values()) == pytest.approx(settle(0.2e-6), rel=2e-3)
        assert times["buffer"] == pytest.approx(settle(0.05e-6), rel=2e-3)


def test_errors_at_two_microseconds():
    # a tail 1.5% short at 2 us, settling later, and the pins 4 mV high
    slow = tail(4e-3, 2e-6 / np.log(1 / 0.015))
    cm = np.full_like(TIME, 1.370)
    _, error, cm_error = wake_up(TIME, falling_pd(), {"pre1": slow}, cm, 1.366, AFTER)
    assert error == pytest.approx(0.015, rel=4e-2)
    assert cm_error == pytest.approx(0.004, rel=1e-6)


def test_common_mode_sets_wake_time():
    # pins start 30 mV low and come back with 0.3 us
    cm = 1.366 - 0.03 * np.exp(-np.clip(TIME - T_WAKE, 0, None) / 0.3e-6)
    times, _, _ = wake_up(TIME, falling_pd(), {"pre1": tail(4e-3, 0.05e-6)}, cm, 1.366, AFTER)
    assert max(times, key=times.get) == "cm"
    assert times["cm"] == pytest.approx(0.3e-6 * np.log(3), rel=2e-3)


def test_common_mode_off_at_the_end_fails():
    cm = np.full_like(TIME, 1.380)
    with pytest.raises(MeasureError, match="common mode"):
        wake_up(TIME, falling_pd(), {"pre1": tail(4e-3, 0.05e-6)}, cm, 1.366, AFTER)


def test_garbled_inputs_fail():
    with pytest.raises(MeasureError):
        wake_up(TIME, falling_pd(), {"pre1": tail(4e-3, 0.05e-6)[:-5]}, np.full_like(TIME, 1.366), 1.366, AFTER)
    with pytest.raises(MeasureError, match="no tail"):
        wake_up(TIME, falling_pd(), {}, np.full_like(TIME, 1.366), 1.366, AFTER)
    with pytest.raises(MeasureError, match="ends before"):
        wake_up(TIME[:20001], falling_pd()[:20001], {"pre1": tail(4e-3, 0.05e-6)[:20001]},
                np.full(20001, 1.366), 1.366, AFTER)


# POST SCRIPT

def test_post_figures(wakeup_run):
    values = figures(run_post(wakeup_run, "wakeup"))
    tails = {name: settle(tau) * 1e6 for name, tau in decks.WAKE_TAU.items()}
    cm = decks.WAKE_CM_TAU * np.log(decks.WAKE_CM_OFFSET / 0.01) * 1e6
    for name, expected in tails.items():
        assert values[f"wake_{name}_us"] == pytest.approx(expected, rel=2e-2)
    assert values["wake_cm_us"] == pytest.approx(cm, rel=2e-2)
    assert values["wake_us"] == pytest.approx(max(cm, *tails.values()), rel=2e-2)
    assert values["tail_error_2us_pct"] < 0.01
    assert values["cm_error_2us_mv"] < 0.01


@pytest.mark.parametrize("raw", ["wakeup.raw", "wakeup_normal.raw"])
@pytest.mark.parametrize("how", ["missing", "truncated", "garbage"])
def test_post_garbled_refused(wakeup_run, tmp_path, raw, how):
    folder = tmp_path / "run"
    shutil.copytree(wakeup_run, folder)
    path = folder / raw
    if how == "missing":
        path.unlink()
    elif how == "truncated":
        path.write_bytes(path.read_bytes()[: path.stat().st_size * 2 // 3])
    else:
        path.write_bytes(b"\x00\xff" * 300)
    result = run_post(folder, "wakeup")
    assert result.returncode != 0 and result.stdout == ""
    assert raw in result.stderr
