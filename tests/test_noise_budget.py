import shutil
import sys

import pytest

from decks import CASES, ROOT

sys.path.insert(0, str(ROOT / "runs"))
import noise_budget  # noqa: E402
import records  # noqa: E402

CASE = CASES / "noise_budget"


def case_devices(folder=CASE):
    return noise_budget.Netlist(folder / "run.sp", [folder / "cells.spice"]).devices()


def edited_case(tmp_path, name, old, new):
    shutil.copytree(CASE, tmp_path, dirs_exist_ok=True)
    text = (tmp_path / name).read_text()
    assert old in text
    (tmp_path / name).write_text(text.replace(old, new))
    return tmp_path


# WHOLE CIRCUIT

def test_extracted_netlists_fill_every_group():
    deck = ROOT / records.bench_settings(ROOT / noise_budget.CONFIG)["noise"]["deck"]
    cells = noise_budget.cell_netlists()
    assert ROOT / "build" / "extracted" / "preamp.merged.spice" in cells
    devices = noise_budget.Netlist(deck, cells).devices()
    found = noise_budget.grouped(devices)
    assert all(found[name] for name in noise_budget.GROUP_NAMES)
    assert sum(map(len, found.values())) == len(devices)
    assert "xdut.xsplit.xcore.xbuf_xmp" in found["buffer pair"]


# GROUPING

def test_renamed_resistors_grouped_by_nets():
    devices = case_devices()
    expected = {
        "x12": "input terminations",
        "x40": "input terminations",
        "x9": "PRE1 loads",
        "x7": "R_S loads",
        "x3": "preamp tails and common mode",
        "xmt1": "preamp tails and common mode",
        "xm1p": "PRE1 pair",
        "xdummy_t1_nfet_01v8_0p15": "dummies",
    }
    for name, label in expected.items():
        assert noise_budget.group(devices[f"xdut.xpre.{name}"]) == label
    assert noise_budget.group(devices["xdut.xout.x15"]) == "output back-termination"


def test_sub_cell_nets_resolved_in_the_block():
    devices = case_devices()
    pair = devices["xdut.xcore.xbuf.xmp"]
    assert (pair.block, pair.kind, pair.nets) == ("core", "fet", ("l0n", "bp", "xbuf_tail"))
    assert noise_budget.group(pair) == "buffer pair"
    assert noise_budget.group(devices["xdut.xcore.xbuf.xmt"]) == "buffer tail"


def test_bench_devices_grouped():
    devices = case_devices()
    assert {name: noise_budget.group(devices[name]) for name in ("rsp", "rload", "rpd")} == {
        "rsp": "source resistors", "rload": "load resistor", "rpd": "tap-code and pd ties and source reference"}
    assert not any(name.startswith(("ccp", "vin", "xdut.xpre.x5", "xdut.cwsp")) for name in devices)


def test_continued_line_read():
    assert case_devices()["xdut.xout.xmp"].nets == ("outn", "ip", "tail")


def test_device_of_no_group_refused(tmp_path):
    folder = edited_case(tmp_path, "cells.spice", "x7 sp vdd", "x7 sp ap")
    with pytest.raises(records.RunError, match="x7 .*fits no group"):
        noise_budget.grouped(case_devices(folder))


def test_device_of_two_groups_refused(tmp_path):
    folder = edited_case(tmp_path, "run.sp", "rpd pd 0 1k", "rpd pd cp 1k")
    with pytest.raises(records.RunError, match="rpd .*fits source resistors and tap-code"):
        noise_budget.grouped(case_devices(folder))


def test_device_of_unknown_kind_refused(tmp_path):
    folder = edited_case(tmp_path, "cells.spice", "x5 ib vss sky130_fd_pr__cap_mim_m3_1",
                         "x5 ib vss sky130_fd_pr__diode_pw2nd_05v5")
    with pytest.raises(records.RunError, match="no known kind"):
        case_devices(folder)


def test_group_of_no_device_refused():
    with pytest.raises(records.RunError, match="no device fits the group"):
        noise_budget.grouped(case_devices())


def test_missing_cell_netlist_refused(tmp_path):
    with pytest.raises(records.RunError, match="missing"):
        noise_budget.Netlist(CASE / "run.sp", [tmp_path / "cells.spice"])


# TERMS

def test_terms_split_by_device():
    total, terms = noise_budget.device_terms(CASE / "noise_terms.txt")
    assert total == pytest.approx(5e-4)
    assert set(terms) == {"xdut.xpre.xm1p", "xdut.xcore.xbuf.xmp", "xdut.xpre.x12.x0.rbody",
                          "xdut.xpre.x12.x0.rhead", "xdut.xpre.x40.x0.rbody", "rsp"}
    shares = noise_budget.split(terms, case_devices())
    assert set(shares) == {"PRE1 pair", "buffer pair", "input terminations", "source resistors"}
    assert shares["input terminations"][0] == pytest.approx(6e-8)
    assert shares["input terminations"][1] == 2
    assert shares["PRE1 pair"] == (pytest.approx(9e-8), 1)
    assert shares["buffer pair"] == (pytest.approx(16e-8), 1)
    assert shares["source resistors"] == (pytest.approx(4e-8), 1)


def test_budget_of_part_of_the_circuit_refused():
    with pytest.raises(records.RunError, match="catches no noise term"):
        noise_budget.budget(CASE)


def test_term_of_no_device_refused(tmp_path):
    folder = edited_case(tmp_path, "noise_terms.txt", "onoise_total =",
                         "inoise_total.m.xdut.xstray.x9.msky130_fd_pr__nfet_01v8 = 1e-05\nonoise_total =")
    _, terms = noise_budget.device_terms(folder / "noise_terms.txt")
    with pytest.raises(records.RunError, match="xstray.x9 fits no group"):
        noise_budget.split(terms, case_devices(folder))


def test_terms_without_total_refused(tmp_path):
    folder = edited_case(tmp_path, "noise_terms.txt", "inoise_total = 5.0000000000e-04\n", "")
    with pytest.raises(records.RunError, match="no inoise_total"):
        noise_budget.device_terms(folder / "noise_terms.txt")


def test_unparsed_term_line_refused(tmp_path):
    folder = edited_case(tmp_path, "noise_terms.txt", "onoise_total =", "Error: no such vector\nonoise_total =")
    with pytest.raises(records.RunError, match="unparsed line"):
        noise_budget.device_terms(folder / "noise_terms.txt")
