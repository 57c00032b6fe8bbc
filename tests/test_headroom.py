import re
import shutil

import pytest

import decks
from benches import gen_headroom
from decks import ROOT, figures, run_post
from measure.headroom import copies, least, margin
from measure.raw import MeasureError, read
from test_post import assert_refused, copy_run, garble

NFET = dict(d=0.5, g=0.8, s=0.0, vdsat=0.2, vth=0.6)
PFET = dict(d=1.0, g=0.6, s=1.8, vdsat=0.25, vth=0.95)


def names(group, device, polarity="n"):
    model = f"sky130_fd_pr__{polarity}fet_01v8"
    return ([f"v(hr_{group}_{device}_{terminal})" for terminal in "dgsb"] +
            [f"v(@m.xhr_{group}_{device}.m{model}[{quantity}])" for quantity in ("vdsat", "vth")])


# MARGIN

def test_known_margins():
    assert margin("n", **NFET) == pytest.approx(0.3)
    assert margin("p", **PFET) == pytest.approx(0.55)


@pytest.mark.parametrize("sign", [1, -1])
def test_vdsat_and_vth_taken_by_size(sign):
    # the model may give a pfet's Vdsat and Vth either sign
    assert margin("p", **dict(PFET, vdsat=sign * 0.25, vth=sign * 0.95)) == pytest.approx(0.55)


def test_doubled_vdsat_lowers_margin():
    assert margin("n", **dict(NFET, vdsat=0.4)) == pytest.approx(0.1)
    assert margin("n", **dict(NFET, vdsat=0.6)) == pytest.approx(-0.1)


def test_swapped_drain_and_source_caught():
    swapped = dict(NFET, d=NFET["s"], s=NFET["d"])
    with pytest.raises(MeasureError, match="off"):
        margin("n", **swapped)
    assert margin("n", **dict(NFET, d=-0.1)) == pytest.approx(-0.3)


def test_wrong_polarity_caught():
    with pytest.raises(MeasureError, match="off"):
        margin("n", **PFET)
    with pytest.raises(MeasureError, match="off"):
        margin("p", **NFET)
    with pytest.raises(MeasureError, match="polarity"):
        margin("x", **NFET)


def test_device_off_refused():
    with pytest.raises(MeasureError, match="off"):
        margin("n", **dict(NFET, g=0.55))


# LEAST

@pytest.mark.parametrize("order", [1, -1])
def test_least_in_either_order(order):
    items = [(("pre", "mt1"), 0.3), (("pre", "mt2"), 0.12), (("buf", "mt"), 0.2), (("buf", "mt0"), -0.05)]
    overall, groups = least(dict(items[::order]))
    assert overall == pytest.approx(-0.05)
    assert groups == {"pre": pytest.approx(0.12), "buf": pytest.approx(-0.05)}


def test_least_of_nothing_refused():
    with pytest.raises(MeasureError):
        least({})


# TRACE NAMES

def test_copies_found_by_name():
    found = copies(names("pre", "mt1") + names("bias", "lf", "p") + ["time", "v(other)"])
    assert set(found) == {("pre", "mt1"), ("bias", "lf")}
    assert found["bias", "lf"][0] == "p"
    assert found["pre", "mt1"][1]["d"] == "v(hr_pre_mt1_d)"


@pytest.mark.parametrize("drop", range(5))
def test_missing_trace_refused(drop):
    # bulk (index 3) is saved for reading by hand but not used
    kept = names("pre", "mt1")
    del kept[[0, 1, 2, 4, 5][drop]]
    with pytest.raises(MeasureError, match="no"):
        copies(kept)


def test_no_copies_refused():
    with pytest.raises(MeasureError, match="no device copy"):
        copies(["time", "v(out)"])


# POST ON AN NGSPICE OPERATING POINT

def test_post(headroom_run):
    values = figures(run_post(headroom_run, "headroom"))
    expected = read(headroom_run / "expected.raw", [f"{group}_{device}" for group, device, *_ in decks.HEADROOM_COPIES])
    expected = {name: float(wave[0]) * 1e3 for name, wave in expected.items()}
    assert values == {
        "headroom_mv": pytest.approx(min(expected.values()), abs=0.1),
        "headroom_pre_mv": pytest.approx(min(expected["pre_mt1"], expected["pre_mt2"]), abs=0.1),
        "headroom_bias_mv": pytest.approx(expected["bias_lf"], abs=0.1),
    }


@pytest.mark.parametrize("how", ["missing", "empty", "truncated", "garbage", "nan"])
def test_garbled_raw_refused(headroom_run, tmp_path, how):
    folder = copy_run(headroom_run, tmp_path)
    garble(folder / "headroom.raw", how)
    assert_refused(run_post(folder, "headroom"), "headroom.raw")


def test_transient_refused(headroom_run, step_run, tmp_path):
    folder = copy_run(headroom_run, tmp_path)
    shutil.copy(step_run / "step_both.raw", folder / "headroom.raw")
    assert_refused(run_post(folder, "headroom"), "headroom.raw", "no device copy")


# GENERATED COPIES

def test_copies_are_up_to_date(tmp_path):
    fresh = tmp_path / "headroom_copies.inc"
    gen_headroom.write(fresh)
    assert (ROOT / "benches" / "headroom_copies.inc").read_text() == fresh.read_text(), "run make build"


def test_copies_follow_a_size_change(tmp_path):
    folder = tmp_path / "circuits"
    shutil.copytree(ROOT / "circuits", folder)
    buffer = folder / "buffer.spice"
    text, count = re.subn(r"^(XMt tail ib vss vss \S+ w=)[0-9.]+", r"\g<1>960", buffer.read_text(), flags=re.M)
    assert count == 1
    buffer.write_text(text)
    gen_headroom.write(tmp_path / "copies.inc", folder)
    line = next(line for line in (tmp_path / "copies.inc").read_text().splitlines() if line.startswith("xhr_buf_mt "))
    assert " w=960 " in line


def test_nets_below_the_drawn_core_take_flat_names(tmp_path):
    gen_headroom.write(tmp_path / "copies.inc")
    text = (tmp_path / "copies.inc").read_text()
    assert "ehr_buf_mt_d hr_buf_mt_d 0 xdut.xsplit.xcore.xbuf_tail 0 1" in text
    assert "ehr_daclf_mu14_d hr_daclf_mu14_d 0 xdut.xsplit.xcore.xdaclf_leg3 0 1" in text
    assert "ehr_pre_mt1_d hr_pre_mt1_d 0 xdut.xsplit.xpre.t1 0 1" in text


def test_renamed_device_stops_the_generator(tmp_path):
    folder = tmp_path / "circuits"
    shutil.copytree(ROOT / "circuits", folder)
    output = folder / "output.spice"
    output.write_text(output.read_text().replace("XMt tail", "XMtail tail"))
    with pytest.raises(gen_headroom.CircuitError, match="output has no device XMt"):
        gen_headroom.write(tmp_path / "copies.inc", folder)
