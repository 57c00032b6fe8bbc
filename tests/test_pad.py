import sys

import pytest

from decks import ROOT

sys.path.insert(0, str(ROOT / "runs"))
import pad  # noqa: E402
import records  # noqa: E402

PADS = ["* pad and ESD, 250 fF a pin", "cpadp inp 0 250f", "cpadn inn 0 250f"]


def bench_deck(name):
    return (ROOT / records.bench_settings()[name]["deck"]).read_text()


@pytest.mark.parametrize("bench, last_source_line", [("s11", "ccn cn inn 10n"), ("eye", "ccn rxn inn 10n")])
def test_pads_land_on_the_pins(bench, last_source_line):
    deck = bench_deck(bench)
    lines = pad.pad_deck(deck).splitlines()
    where = lines.index(PADS[1])
    assert lines[where - 2:where + 2] == [last_source_line, *PADS]
    assert lines[where + 2] == ""
    assert [line for line in lines if line not in PADS] == deck.splitlines()


def test_deck_without_source_section_refused():
    with pytest.raises(records.RunError, match="0 SOURCE sections"):
        pad.pad_deck(bench_deck("s11").replace("* SOURCE\n", ""))


def test_deck_with_two_source_sections_refused():
    deck = bench_deck("eye")
    with pytest.raises(records.RunError, match="2 SOURCE sections"):
        pad.pad_deck(deck.replace("* LOAD\n", "* SOURCE\n"))


def test_deck_without_the_pins_refused():
    with pytest.raises(records.RunError, match="xdut on the pins"):
        pad.pad_deck(bench_deck("s11").replace("xdut inp inn ", "xdut rxp rxn "))


def test_includes_reach_the_same_files(tmp_path):
    pad.write_decks(tmp_path)
    for name, base in pad.VARIANTS.items():
        source = ROOT / records.bench_settings()[base]["deck"]
        copy = tmp_path / f"{name}.sp"
        included = [line.split()[1] for line in copy.read_text().splitlines() if line.startswith(".include")]
        original = [line.split()[1] for line in source.read_text().splitlines() if line.startswith(".include")]
        assert [(copy.parent / path).resolve() for path in included] == \
               [(source.parent / path).resolve() for path in original]


def test_configuration_runs_the_written_decks():
    pad.check_config()
