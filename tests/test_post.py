import shutil
import struct

import numpy as np
import pytest
from scipy.optimize import brentq

import decks
from decks import figures, run_post
from measure.raw import read


def copy_run(run, tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(run, folder)
    return folder


def assert_refused(result, *words):
    assert result.returncode != 0
    assert result.stdout == ""
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1, result.stderr
    for word in words:
        assert word in lines[0]


# FIGURES

def test_ac(ac_run):
    values = figures(run_post(ac_run, "ac"))
    assert set(values) == {"boost_db", "peak_ghz", "lf_secondary_db"}

    q = decks.PEAK_Q
    peak_db = 20 * np.log10(q / np.sqrt(1 - 1 / (4 * q * q)))
    ref_db = 20 * np.log10(abs(decks.peak_response(100e6)))
    assert values["boost_db"] == pytest.approx(peak_db - ref_db, abs=0.01)
    assert values["peak_ghz"] == pytest.approx(decks.PEAK_F0 * np.sqrt(1 - 1 / (2 * q * q)) / 1e9, rel=2e-3)

    fine = np.logspace(6, np.log10(2e10), 400001)
    gain = np.abs(decks.lf_response(fine))
    expected = 20 * np.log10(gain[fine < 4e9].max() / gain[(fine >= 4e9) & (fine <= 8e9)].max())
    assert values["lf_secondary_db"] == pytest.approx(expected, abs=0.02)


def test_loop(loop_run):
    values = figures(run_post(loop_run, "loop"))
    assert set(values) == {"margin_both_db", "margin_lf_db", "margin_hf_db", "tap_ratio"}

    pole = 2 * np.pi * decks.LOOP_POLE
    w = brentq(lambda w: w * decks.LOOP_TAU + np.arctan(w / pole) - np.pi, 1.0, 1e12)
    assert values["margin_both_db"] == pytest.approx(-20 * np.log10(decks.LOOP_K / np.hypot(1, w / pole)), abs=0.02)

    # crossings every 4 GHz from 2 GHz, the one at 22 GHz lies past the 20 GHz limit
    lf_worst = decks.TAP_LF_GAIN * np.sqrt(18)
    hf_worst = decks.TAP_HF_GAIN * np.sqrt(1 / 2)
    assert values["margin_lf_db"] == pytest.approx(-20 * np.log10(lf_worst), abs=0.02)
    assert values["margin_hf_db"] == pytest.approx(-20 * np.log10(hf_worst), abs=0.02)
    ratio = decks.TAP_HF_GAIN * np.sqrt(1 / 2) / (decks.TAP_LF_GAIN * np.sqrt(2))
    assert values["tap_ratio"] == pytest.approx(ratio, rel=2e-3)


def test_step(step_run):
    values = figures(run_post(step_run, "step"))
    assert set(values) == {"settle_both_ns", "settle_lf_ns", "settle_hf_ns"}
    for tap, tau in decks.STEP_TAU.items():
        assert values[f"settle_{tap}_ns"] == pytest.approx(tau * np.log(100) * 1e9, rel=3e-3)


@pytest.mark.parametrize("swap", [False, True])
def test_startup(startup_run, tmp_path, swap):
    folder = copy_run(startup_run, tmp_path)
    if swap:
        (folder / "startup_ramp.raw").rename(folder / "held.raw")
        (folder / "startup_zero.raw").rename(folder / "startup_ramp.raw")
        (folder / "held.raw").rename(folder / "startup_zero.raw")
    values = figures(run_post(folder, "startup", "--typical", f"{decks.START_CURRENT:g}"))
    assert values == {"start_us": pytest.approx(max(decks.START_TAU.values()) * np.log(20) * 1e6, rel=3e-3)}


def test_startup_too_little_current(startup_run):
    result = run_post(startup_run, "startup", "--typical", f"{3 * decks.START_CURRENT:g}")
    record = read(startup_run / "startup_zero.raw", ["time"])["time"][-1]
    assert figures(result) == {"start_us": pytest.approx(record * 1e6, rel=1e-6)}
    assert "under half" in result.stderr


@pytest.mark.parametrize("rate", [5e9, 6e9])
def test_eye(eye_runs, rate):
    values = figures(run_post(eye_runs[rate], "eye", "--rate", f"{rate:g}"))
    assert values == {"eye_mv": pytest.approx(decks.EYE_SWING * 1e3, abs=1), "bit_errors": 0}


def test_eye_wrong_rate(eye_runs):
    values = figures(run_post(eye_runs[5e9], "eye", "--rate", "6e9"))
    assert values["eye_mv"] < 0
    assert values["bit_errors"] > 20


def test_eye_inverted(eye_runs, tmp_path):
    folder = copy_run(eye_runs[5e9], tmp_path)
    shutil.copy(folder / "eye_inverted.raw", folder / "eye.raw")
    values = figures(run_post(folder, "eye", "--rate", "5e9"))
    assert values["eye_mv"] < -100
    assert values["bit_errors"] > 50


def test_printed_format(step_run):
    result = run_post(step_run, "step")
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        assert len(value.replace(".", "").lstrip("-0")) <= 4


# REFUSALS

BENCHES = [
    ("ac", (), "ac_run", "ac_lf.raw"),
    ("loop", (), "loop_run", "loop_hf.raw"),
    ("step", (), "step_run", "step_lf.raw"),
    ("startup", ("--typical", f"{decks.START_CURRENT:g}"), "startup_run", "startup_zero.raw"),
]


def garble(path, how):
    data = path.read_bytes()
    if how == "missing":
        path.unlink()
    elif how == "empty":
        path.write_bytes(b"")
    elif how == "truncated":
        path.write_bytes(data[:len(data) * 2 // 3])
    elif how == "garbage":
        path.write_bytes(b"\x00\xff" * 300)
    elif how == "nan":
        path.write_bytes(data[:-8] + struct.pack("<d", float("nan")))


@pytest.mark.parametrize("how", ["missing", "empty", "truncated", "garbage", "nan"])
@pytest.mark.parametrize("bench, options, fixture, raw", BENCHES)
def test_garbled_raw_refused(request, tmp_path, bench, options, fixture, raw, how):
    folder = copy_run(request.getfixturevalue(fixture), tmp_path)
    garble(folder / raw, how)
    assert_refused(run_post(folder, bench, *options), raw)


@pytest.mark.parametrize("how", ["missing", "truncated", "nan"])
def test_garbled_eye_refused(eye_runs, tmp_path, how):
    folder = copy_run(eye_runs[5e9], tmp_path)
    garble(folder / "eye.raw", how)
    assert_refused(run_post(folder, "eye", "--rate", "5e9"), "eye.raw")


def test_wrong_vectors_refused(ac_run, step_run, tmp_path):
    folder = copy_run(ac_run, tmp_path)
    shutil.copy(step_run / "step_both.raw", folder / "ac_both.raw")
    assert_refused(run_post(folder, "ac"), "ac_both.raw", "no trace")


def test_run_folder_required(ac_run, tmp_path):
    assert_refused(run_post(None, "ac"), "SIGNOFF_DIR")
    assert_refused(run_post(tmp_path / "absent", "ac"), "absent")


@pytest.mark.parametrize("arguments, words", [
    (("nosuchbench",), ("invalid choice",)),
    (("eye",), ("--rate",)),
    (("startup",), ("--typical",)),
    (("ac", "--rate", "5e9"), ("--rate",)),
    (("eye", "--rate", "fast"), ("invalid float",)),
])
def test_bad_options_refused(eye_runs, arguments, words):
    assert_refused(run_post(eye_runs[5e9], *arguments), *words)


def test_eye_start_moves_the_window(eye_runs):
    base = figures(run_post(eye_runs[5e9], "eye", "--rate", "5e9"))
    later = figures(run_post(eye_runs[5e9], "eye", "--rate", "5e9", "--start", "100"))
    assert later["eye_mv"] == pytest.approx(base["eye_mv"], rel=1e-3)
    assert_refused(run_post(eye_runs[5e9], "eye", "--rate", "5e9", "--start", "300"), "does not cover")
    assert_refused(run_post(eye_runs[5e9], "startup", "--typical", "1e-4", "--start", "100"), "--start")
