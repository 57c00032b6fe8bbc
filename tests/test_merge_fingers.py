import sys

import pytest

from decks import CASES, ROOT

sys.path.insert(0, str(ROOT / "layout"))
import merge_fingers  # noqa: E402
from merge_fingers import MergeError  # noqa: E402

SCHEMATIC = CASES / "merge" / "schematic.spice"
EXTRACTED = CASES / "merge" / "extracted.spice"


def merged(extracted=None, schematic=None):
    text = merge_fingers.merge(extracted or EXTRACTED.read_text(),
                               merge_fingers.read_subcircuits([schematic or SCHEMATIC]))
    devices = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("x") and "fet" in words[5]:
            nodes = words[1:5]
            params = dict(word.split("=") for word in words[6:])
            devices[words[0]] = (nodes, {key: float(value) for key, value in params.items()})
    return text, devices


def test_fingers_gathered_into_schematic_instances():
    _, devices = merged()
    assert set(devices) == {"xpair_xmp", "xpair_xmn", "xmu1", "xmu2", "xmd", "xdummy_tail_nfet_01v8_0p15"}
    nodes, params = devices["xpair_xmp"]
    assert nodes == ["on", "ip", "tail", "vss"]
    assert (params["w"], params["nf"], params["l"]) == (8, 4, 0.15)
    for name in ("xmu1", "xmu2"):
        assert (devices[name][1]["w"], devices[name][1]["nf"]) == (6, 2)


def test_reversed_finger_areas_follow_the_schematic_drain():
    _, devices = merged()
    params = devices["xpair_xmp"][1]
    # two of the four fingers are written source first, so their areas swap
    assert params["ad"] == pytest.approx(0.8) and params["as"] == pytest.approx(1.2)
    assert params["pd"] == pytest.approx(4.8) and params["ps"] == pytest.approx(5.2)
    assert devices["xpair_xmn"][1]["ad"] == pytest.approx(0.8)


def test_dummies_merged_and_the_rest_copied():
    text, devices = merged()
    assert devices["xdummy_tail_nfet_01v8_0p15"][1]["w"] == 4
    assert "cw0 op on 1.5e-15" in text and "cw1 ip vss 2e-15" in text
    assert "x15 vdd op vss sky130_fd_pr__res_high_po w=5.73 l=2.24" in text
    assert text.splitlines()[2] == ".subckt block ip in op on ib vdd vss"


def test_width_short_fails():
    short = EXTRACTED.read_text().replace("X7 op in tail", "X7 op in tail_other")
    with pytest.raises(MergeError):
        merged(short)


def test_stray_transistor_fails():
    stray = EXTRACTED.read_text().replace("X12 ib ib vss", "X12 ib vdd vss")
    with pytest.raises(MergeError):
        merged(stray)


def test_shared_draw_refused(tmp_path):
    copied = tmp_path / "schematic.spice"
    copied.write_text(SCHEMATIC.read_text().replace("w=3 l=0.5 nf=1", "w=3 l=0.5 nf=1 m=2"))
    with pytest.raises(MergeError, match="mismatch"):
        merged(schematic=copied)


@pytest.mark.parametrize("garble", ["+ w=1\n", ".ends block\n"])
def test_garbled_extraction_fails(garble):
    with pytest.raises(MergeError):
        merged(garble + EXTRACTED.read_text().replace(".subckt block", ".subckt block" if garble[0] == "+" else ".subckt other"))


def test_command_fails_on_missing_file(tmp_path, capsys):
    assert merge_fingers.main([str(tmp_path / "none.spice"), str(SCHEMATIC), "-o", str(tmp_path / "out.spice")]) == 1
    assert "merge_fingers" in capsys.readouterr().err
