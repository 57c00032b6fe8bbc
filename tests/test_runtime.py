import os
import sys

import pytest

from decks import ROOT

sys.path.insert(0, str(ROOT / "runs"))
import runtime  # noqa: E402


def make_run(folder, seconds, finished=True, stem="run"):
    folder.mkdir(parents=True)
    command = folder / f"{stem}.log.cmd"
    command.write_text("ngspice -b run.sp\n")
    os.utime(command, (1000.0, 1000.0))
    if finished:
        log = folder / f"{stem}.log"
        log.write_text("done\n")
        os.utime(log, (1000.0 + seconds, 1000.0 + seconds))


def test_sums_by_configuration_and_bench(tmp_path):
    make_run(tmp_path / "mamdle" / "spec" / "eye" / "tt", 300)
    make_run(tmp_path / "mamdle" / "spec" / "eye" / "tt_sample_1", 250)
    make_run(tmp_path / "mamdle" / "spec" / "ac" / "tt", 4)
    make_run(tmp_path / "core" / "faults" / "dac_leg_open" / "spec" / "core_dc" / "tt", 7)
    make_run(tmp_path / "mamdle" / "spec" / "model" / "tt", 60, stem="command")
    table = runtime.collect(tmp_path)
    assert table[("mamdle", "eye")] == [2, pytest.approx(550)]
    assert table[("mamdle", "ac")] == [1, pytest.approx(4)]
    assert table[("core", "fault dac_leg_open")] == [1, pytest.approx(7)]
    assert table[("mamdle", "model")] == [1, pytest.approx(60)]
    text = runtime.report(table)
    assert "| mamdle | all | 4 | 614 |" in text and text.splitlines()[-1] == "| all | all | 5 | 621 |"


@pytest.mark.parametrize("stem", ["run", "command"])
def test_unfinished_run_fails(tmp_path, stem):
    make_run(tmp_path / "mamdle" / "spec" / "eye" / "tt", 300, finished=False, stem=stem)
    with pytest.raises(runtime.RecordError, match="never finished"):
        runtime.collect(tmp_path)


def test_empty_folder_fails(tmp_path, capsys):
    assert runtime.main([str(tmp_path)]) == 1
    assert runtime.main([str(tmp_path / "missing")]) == 1
    assert "no finished signoff run" in capsys.readouterr().err
