import re
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

import decks
from benches import gen_stimulus
from decks import ROOT, figures, pwl, run_deck, run_post
from measure.codestep import code_steps, codestep, common_mode_step
from measure.prbs import prbs7
from measure.raw import MeasureError
from test_channel import bit_levels
from test_post import assert_refused, garble

PERIOD = 200e-12
PATTERN = prbs7(127)
SAMPLES = 20  # per bit
BITS = 4 * 127 + 1
STEP = 254
BACK = 445
DELAY_BITS = 1.3
EYE_A = 0.2  # V, half the eye at A
EYE_B = 0.15
EDGE = 50e-12


def received(offsets=None, eye_a=EYE_A, eye_b=EYE_B):
    """NRZ of PRBS7 with linear edges, delayed DELAY_BITS, at eye_b while the sent bit lies in [STEP, BACK).

    offsets maps a received bit to a voltage added to it."""
    bits = np.resize(PATTERN, BITS)
    amplitude = np.where((np.arange(BITS) >= STEP) & (np.arange(BITS) < BACK), eye_b, eye_a)
    levels = np.where(bits == 1, amplitude, -amplitude)
    t, v = decks.nrz(levels, PERIOD, SAMPLES, DELAY_BITS)
    for bit, offset in (offsets or {}).items():
        v[bit * SAMPLES:(bit + 1) * SAMPLES] += offset
    return t, v


def pin(t, out, back, high=1.8, start_high=False):
    """A code pin stepping at out and back, with linear EDGE-long edges centred on those times."""
    rise = np.clip((t - out) / EDGE + 0.5, 0, 1) - np.clip((t - back) / EDGE + 0.5, 0, 1)
    return high * (1 - rise if start_high else rise)


def steps_at(out=STEP * PERIOD, back=BACK * PERIOD):
    return (out, out), (back, back)


# CODE STEPS

def test_steps_found_with_skew_both_ways():
    t = np.arange(0, BITS * PERIOD, 2e-12)
    out, back = STEP * PERIOD, BACK * PERIOD
    pins = {"lf_code0": pin(t, out, back, start_high=True), "lf_code3": pin(t, out - 300e-12, back - 300e-12),
            "hf_code0": np.full(t.size, 1.8), "hf_code3": np.zeros(t.size)}
    found = code_steps(t, pins)
    assert found[0] == pytest.approx((out - 300e-12, out), abs=1e-13)
    assert found[1] == pytest.approx((back - 300e-12, back), abs=1e-13)

    pins["lf_code3"] = pin(t, out + 400e-12, back + 400e-12)
    found = code_steps(t, pins)
    assert found[0] == pytest.approx((out, out + 400e-12), abs=1e-13)
    assert found[1] == pytest.approx((back, back + 400e-12), abs=1e-13)


def test_pin_that_moves_three_times_refused():
    t = np.arange(0, BITS * PERIOD, 2e-12)
    wave = pin(t, STEP * PERIOD, BACK * PERIOD) + pin(t, 20e-9, 21e-9)
    with pytest.raises(MeasureError, match="lf_code2 crosses mid-level 4 times"):
        code_steps(t, {"lf_code0": pin(t, STEP * PERIOD, BACK * PERIOD), "lf_code2": wave})


def test_still_pins_refused():
    t = np.arange(0, 1e-9, 2e-12)
    with pytest.raises(MeasureError, match="no code pin moves"):
        code_steps(t, {"lf_code0": np.full(t.size, 1.8), "hf_code0": np.full(t.size, 1.8)})


def test_back_before_every_pin_out_refused():
    t = np.arange(0, BITS * PERIOD, 2e-12)
    with pytest.raises(MeasureError, match="before every pin"):
        code_steps(t, {"lf_code0": pin(t, 10e-9, 20e-9), "lf_code1": pin(t, 30e-9, 40e-9)})


# EYES AND RECOVERY

def test_clean_steps():
    found = codestep(*received(), PERIOD, PATTERN, steps_at())
    assert found.eye_a == pytest.approx(2 * EYE_A, abs=1e-9)
    assert found.eye_b == pytest.approx(2 * EYE_B, abs=1e-9)
    assert found.latency == 2
    assert found.reference_a == pytest.approx((127 * PERIOD, 254 * PERIOD))
    # the bits received before the step's data arrives are still at A's amplitude, so they are not at B
    assert (found.recovery_up, found.recovery_back) == (2, 2)
    assert found.bit_errors == 0


def test_equal_eyes_need_no_recovery():
    found = codestep(*received(eye_b=EYE_A), PERIOD, PATTERN, steps_at())
    assert (found.recovery_up, found.recovery_back, found.bit_errors) == (0, 0, 0)


@pytest.mark.parametrize("late_up, late_back", [(9, 3), (3, 9)])
def test_recovery_of_each_step(late_up, late_back):
    # a small offset, inside the decision but outside 5% of the eye, on the last slow bit of each step
    offsets = {STEP + late_up - 1: 0.05, BACK + late_back - 1: -0.05}
    found = codestep(*received(offsets, eye_b=EYE_A), PERIOD, PATTERN, steps_at())
    assert (found.recovery_up, found.recovery_back) == (late_up, late_back)
    assert found.bit_errors == 0


def test_tolerance_is_a_share_of_that_codes_eye():
    # 0.018 V is inside 5% of A's 0.4 V eye and outside 5% of B's 0.3 V eye
    offsets = {STEP + 30: 0.018, BACK + 30: 0.018}
    found = codestep(*received(offsets), PERIOD, PATTERN, steps_at())
    assert (found.recovery_up, found.recovery_back) == (31, 2)


def test_wrong_bits_counted_after_the_first_step():
    sent = np.resize(PATTERN, BITS)
    # bit 330 lies at a pattern position that B's reference does not hold, so it is an error but no recovery
    wrong = {bit: (-0.5 if sent[bit - 2] else 0.5) for bit in (100, STEP + 4, 330, BACK + 10)}
    found = codestep(*received(wrong, eye_b=EYE_A), PERIOD, PATTERN, steps_at())
    assert found.bit_errors == 3
    assert (found.recovery_up, found.recovery_back) == (5, 11)


def test_early_upper_bit_moves_the_references():
    steps = ((STEP * PERIOD - 400e-12, STEP * PERIOD), (BACK * PERIOD - 400e-12, BACK * PERIOD))
    found = codestep(*received(eye_b=EYE_A), PERIOD, PATTERN, steps)
    assert found.reference_a == pytest.approx((125 * PERIOD, 252 * PERIOD))
    assert found.recovery_up == 0


def test_recovery_past_the_window_refused():
    offsets = {bit: 0.05 for bit in range(BACK, BITS)}
    with pytest.raises(MeasureError, match="step back to A never recovers"):
        codestep(*received(offsets, eye_b=EYE_A), PERIOD, PATTERN, steps_at())


def test_recovery_past_the_reference_positions_refused():
    # B's reference holds the pattern positions of the first 64 bits after the step, so a bit past them
    # that is still off leaves the step to B unjudged
    offsets = {bit: 0.05 for bit in range(STEP, STEP + 70)}
    with pytest.raises(MeasureError, match="step to B never recovers"):
        codestep(*received(offsets, eye_b=EYE_A), PERIOD, PATTERN, steps_at())


def test_closed_eye_at_b_refused():
    with pytest.raises(MeasureError, match="eye at B is closed"):
        codestep(*received(eye_b=-0.1), PERIOD, PATTERN, steps_at())


def test_inverted_record_refused():
    t, v = received()
    with pytest.raises(MeasureError, match="eye at A is closed"):
        codestep(t, -v, PERIOD, PATTERN, steps_at())


def test_early_step_refused():
    with pytest.raises(MeasureError, match="no whole pattern"):
        codestep(*received(), PERIOD, PATTERN, steps_at(out=100 * PERIOD))


def test_short_reference_at_b_refused():
    with pytest.raises(MeasureError, match="no 64 bits at B"):
        codestep(*received(), PERIOD, PATTERN, steps_at(back=(STEP + 60) * PERIOD))


# COMMON MODE

@pytest.mark.parametrize("sign", [1, -1])
def test_common_mode_step_signed(sign):
    t = np.linspace(0, 100e-9, 100001)
    cm = 1.45 + 0.01 * np.sin(2 * np.pi * t / 0.4e-9)
    cm += sign * np.where((t > 50e-9) & (t < 89e-9), 0.114, 0)
    cm += -sign * np.where((t > 89e-9) & (t < 89.5e-9), 0.03, 0)
    assert common_mode_step(t, cm, (20e-9, 50e-9), 50e-9) * 1e3 == pytest.approx(sign * 124, abs=0.1)


def test_common_mode_order_checked():
    t = np.linspace(0, 100e-9, 1001)
    with pytest.raises(MeasureError, match="in order"):
        common_mode_step(t, np.ones(t.size), (20e-9, 50e-9), 40e-9)


# POST ON AN NGSPICE RECORD

@pytest.fixture(scope="module")
def codestep_run(tmp_path_factory):
    """The synthetic record written by ngspice, with two pins stepping 60 ps after a boundary and the upper one
    300 ps later still."""
    t, v = received()
    keep = np.concatenate([[0], np.flatnonzero(np.diff(v, 2) != 0) + 1, [t.size - 1]])
    out, back = STEP * PERIOD + 60e-12, BACK * PERIOD + 60e-12
    lines = ["vout vout 0 pwl(", pwl(zip(t[keep], v[keep])), "+ )", "rout vout 0 1k",
             f"vscm scm 0 pwl(0 1.45 {out:g} 1.45 {out + 1e-9:g} 1.336 {back:g} 1.336 {back + 1e-9:g} 1.45)",
             "rscm scm 0 1k"]
    moving = {"lf_code0": (out, back, 1), "lf_code3": (out + 300e-12, back + 300e-12, 0)}
    for name in [f"{tap}_code{index}" for tap in ("lf", "hf") for index in range(4)]:
        when = moving.get(name)
        if when is None:
            lines.append(f"v{name} {name} 0 1.8")
        else:
            start, stop, high = when
            first, second = (1.8, 0) if high else (0, 1.8)
            lines.append(f"v{name} {name} 0 pwl(0 {first} {start - EDGE / 2:g} {first} {start + EDGE / 2:g} {second} "
                         f"{stop - EDGE / 2:g} {second} {stop + EDGE / 2:g} {first})")
        lines.append(f"r{name} {name} 0 1k")
    pins = " ".join(f"v({tap}_code{index})" for tap in ("lf", "hf") for index in range(4))
    lines += [".control", "set num_threads=1", f"tran 4p {BITS * PERIOD:g} 0 4p", "set filetype=binary",
              "let vout = v(vout)", "let scm = v(scm)", f"write codestep.raw vout scm {pins}", ".endc"]
    deck = decks.CASES / "post_codestep.sp"
    deck.write_text("* post codestep test deck, generated by tests/test_codestep.py\n" + "\n".join(lines) + "\n.end\n")
    return run_deck(deck, tmp_path_factory.mktemp("codestep"), ["codestep.raw"])


def test_post(codestep_run):
    values = figures(run_post(codestep_run, "codestep", "--rate", "5e9"))
    assert values == {
        "bit_errors": 0,
        "recovery_bits": 1,
        "recovery_up_bits": 1,
        "recovery_back_bits": 1,
        "eye_a_mv": pytest.approx(2e3 * EYE_A, abs=1),
        "eye_b_mv": pytest.approx(2e3 * EYE_B, abs=1),
        "s_cm_step_mv": pytest.approx(-114, abs=0.5),
    }


def test_missing_rate_refused(codestep_run):
    assert_refused(run_post(codestep_run, "codestep"), "--rate")


@pytest.mark.parametrize("how", ["missing", "truncated", "nan"])
def test_garbled_raw_refused(codestep_run, tmp_path, how):
    folder = tmp_path / "run"
    shutil.copytree(codestep_run, folder)
    garble(folder / "codestep.raw", how)
    assert_refused(run_post(folder, "codestep", "--rate", "5e9"), "codestep.raw")


# STIMULUS

def test_stimulus_is_up_to_date(tmp_path):
    gen_stimulus.write_all(tmp_path)
    name = gen_stimulus.CODESTEP_FILE
    assert (ROOT / "benches" / name).read_text() == (tmp_path / name).read_text(), \
        "rerun python3 benches/gen_stimulus.py"


def test_stimulus_levels():
    positive, _ = bit_levels(gen_stimulus.CODESTEP_FILE, BITS, PERIOD)
    np.testing.assert_allclose(np.abs(positive), 0.2, atol=1e-6)


# RUNNER

def _runner():
    sys.path.insert(0, str(ROOT / "runs"))
    import codestep as runner
    return runner


def test_nine_runs_a_case():
    runner = _runner()
    selected = runner.runs(list(runner.CASES), list(runner.SKEWS), list(runner.ORDERS))
    assert len(selected) == 45
    assert selected[:3] == [("lf_7_8", 0, "together"), ("lf_7_8", 100, "first"), ("lf_7_8", 100, "last")]
    assert len({runner.bench_name(*run) for run in selected}) == 45


def test_case_deck_sets_codes_skew_and_order():
    runner = _runner()
    deck = runner.case_deck(runner.DECK.read_text(), "hf_15_0", 300, "last")
    assert ".param lf_a=15 lf_b=15 hf_a=15 hf_b=0\n" in deck
    assert ".param skew=300p order=-1\n" in deck
    includes = [line.split()[1] for line in deck.splitlines() if line.lower().startswith(".include")]
    assert includes and all(Path(name).is_absolute() and Path(name).is_file() for name in includes)


def test_case_deck_without_its_parameters_refused():
    runner = _runner()
    text = runner.DECK.read_text()
    deck = re.sub(r"^\.param skew=\S+ order=\S+\n", "", text, flags=re.MULTILINE)
    assert deck != text
    with pytest.raises(runner.RunError, match="not one"):
        runner.case_deck(deck, "lf_7_8", 100, "first")


@pytest.mark.parametrize("swap", [False, True])
def test_worst_case_by_errors_then_recovery(swap):
    runner = _runner()
    runs = [("tt", ("lf_7_8", 0, "together")), ("tt", ("lf_15_0", 0, "together")), ("tt", ("hf_7_8", 0, "together"))]
    figures = [{"bit_errors": 0, "recovery_bits": 30}, {"bit_errors": 2, "recovery_bits": 5},
               {"bit_errors": 2, "recovery_bits": 9}]
    if swap:
        figures.reverse()
    results = dict(zip(runs, figures))
    assert runner.worst(results) == (runs[0] if swap else runs[2])


def test_failed_run_is_written():
    runner = _runner()
    selected = [("lf_7_8", 0, "together"), ("lf_15_0", 0, "together")]
    found = dict(zip(runner.WANTED, [1, 12, 12, 3, 120.5, 98.25, -114.0]))
    text = runner.table(selected, ["tt"], {("tt", selected[0]): found}, {("tt", selected[1]): "no figure bit_errors"},
                        "runs/codestep.toml", "circuits", "schematic")
    assert "| tt | LF 15 to 0, HF at 15 | 0 | together | failed |" in text
    assert "| tt | LF 7 to 8, HF at 15 | 0 | together | 1 | 12 | 3 | 120.5 | 98.25 | -114 |" in text
    assert "- tt, LF 15 to 0, HF at 15, 0 ps, together: no figure bit_errors" in text
    assert "The worst case is LF 7 to 8, HF at 15 at tt" in text


def test_section_added_once(tmp_path):
    runner = _runner()
    doc = tmp_path / "doc.md"
    doc.write_text("# Crossings\n\nText.\n")
    runner.add_section(doc)
    runner.add_section(doc)
    text = doc.read_text()
    assert text.count(f"## {runner.SECTION}") == 1
    assert text.count("<!-- begin: generated by runs/codestep.py, do not edit -->") == 1
