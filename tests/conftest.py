import sys
from pathlib import Path

import pytest

# Put the project root first so that a bare pytest call imports this measure package.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from decks import (START_TAU, STEP_TAU, ac_deck, eye_deck, headroom_deck, loop_deck, overdrive_deck,  # noqa: E402
                   run_deck, startup_deck, step_deck, wakeup_deck)


@pytest.fixture(scope="session")
def ac_run(tmp_path_factory):
    return run_deck(ac_deck(), tmp_path_factory.mktemp("ac"), ["ac_both.raw", "ac_lf.raw"])


@pytest.fixture(scope="session")
def loop_run(tmp_path_factory):
    return run_deck(loop_deck(), tmp_path_factory.mktemp("loop"), ["loop_both.raw", "loop_lf.raw", "loop_hf.raw"])


@pytest.fixture(scope="session")
def step_run(tmp_path_factory):
    return run_deck(step_deck(), tmp_path_factory.mktemp("step"), [f"step_{tap}.raw" for tap in STEP_TAU])


@pytest.fixture(scope="session")
def startup_run(tmp_path_factory):
    return run_deck(startup_deck(), tmp_path_factory.mktemp("startup"), [f"startup_{run}.raw" for run in START_TAU])


@pytest.fixture(scope="session")
def eye_runs(tmp_path_factory):
    return {rate: run_deck(eye_deck(rate), tmp_path_factory.mktemp(f"eye{rate / 1e9:g}"), ["eye.raw", "eye_inverted.raw"])
            for rate in (5e9, 6e9)}


@pytest.fixture(scope="session")
def headroom_run(tmp_path_factory):
    return run_deck(headroom_deck(), tmp_path_factory.mktemp("headroom"), ["headroom.raw", "expected.raw"])


@pytest.fixture(scope="session")
def overdrive_run(tmp_path_factory):
    return run_deck(overdrive_deck(), tmp_path_factory.mktemp("overdrive"), ["overdrive.raw"])


@pytest.fixture(scope="session")
def wakeup_run(tmp_path_factory):
    return run_deck(wakeup_deck(), tmp_path_factory.mktemp("wakeup"), ["wakeup.raw", "wakeup_normal.raw"])
