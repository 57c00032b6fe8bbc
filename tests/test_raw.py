import shutil
import struct

import numpy as np
import pytest
from spicelib import RawRead

from decks import START_CURRENT, peak_response
from measure.raw import MeasureError, read


def test_complex_trace_stays_complex(ac_run):
    traces = read(ac_run / "ac_both.raw", ["frequency", "s21"])
    freq, s21 = traces["frequency"], traces["s21"]
    assert freq.dtype == float and s21.dtype == complex
    assert freq[0] == pytest.approx(1e6) and freq[-1] == pytest.approx(2e10)
    assert np.all(np.diff(freq) > 0)
    np.testing.assert_allclose(s21, peak_response(freq), rtol=1e-9)


def test_names_match_without_case_or_type(step_run, startup_run):
    stored = RawRead(str(step_run / "step_both.raw"), verbose=False).get_trace_names()
    assert stored == ["time", "v(vin)", "vout"]
    plain = read(step_run / "step_both.raw", ["time", "vin", "vout"])
    typed = read(step_run / "step_both.raw", ["TIME", "V(VIN)", "V(VOUT)"])
    np.testing.assert_array_equal(plain["vin"], typed["V(VIN)"])
    np.testing.assert_array_equal(plain["vout"], typed["V(VOUT)"])
    assert plain["vin"][0] == 0 and plain["vin"][-1] == pytest.approx(1)
    assert "i(iref)" in RawRead(str(startup_run / "startup_ramp.raw"), verbose=False).get_trace_names()
    current = read(startup_run / "startup_ramp.raw", ["time", "iref"])["iref"]
    assert current[-1] == pytest.approx(START_CURRENT, rel=1e-3)


def test_missing_trace(ac_run):
    with pytest.raises(MeasureError, match=r"ac_both\.raw: no trace vout"):
        read(ac_run / "ac_both.raw", ["frequency", "vout"])


def test_missing_and_empty_file(tmp_path):
    with pytest.raises(MeasureError, match=r"gone\.raw: raw file is missing"):
        read(tmp_path / "gone.raw", ["time"])
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(MeasureError, match=r"empty\.raw: raw file is empty"):
        read(tmp_path / "empty.raw", ["time"])


@pytest.mark.parametrize("keep", [0.1, 0.5, 0.99])
def test_truncated_file(ac_run, step_run, tmp_path, keep):
    for source in (ac_run / "ac_both.raw", step_run / "step_lf.raw"):
        data = source.read_bytes()
        cut = tmp_path / source.name
        cut.write_bytes(data[:int(len(data) * keep)])
        with pytest.raises(MeasureError, match=source.name):
            read(cut, ["time", "vout"] if "step" in source.name else ["frequency", "s21"])


def test_garbage_file(tmp_path):
    garbage = tmp_path / "garbage.raw"
    garbage.write_bytes(bytes(range(256)) * 8)
    with pytest.raises(MeasureError, match=r"garbage\.raw: spicelib cannot read it"):
        read(garbage, ["time"])


@pytest.mark.parametrize("value", [float("nan"), float("inf")])
def test_non_finite_value(step_run, tmp_path, value):
    # the last eight bytes hold the final vout sample
    bad = tmp_path / "step_hf.raw"
    shutil.copy(step_run / "step_hf.raw", bad)
    data = bytearray(bad.read_bytes())
    data[-8:] = struct.pack("<d", value)
    bad.write_bytes(bytes(data))
    assert np.isfinite(read(bad, ["time", "vin"])["vin"]).all()
    with pytest.raises(MeasureError, match=r"step_hf\.raw: trace vout holds NaN or inf"):
        read(bad, ["time", "vout"])
