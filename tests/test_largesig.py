import csv

import numpy as np
import pytest
from scipy.optimize import brentq

from decks import figures, run_deck, run_post
from measure.largesig import compression, curve, first_harmonic, stepped_sine
from measure.raw import MeasureError

LEVELS_MVPP = (5, 10, 20, 30, 40, 50, 70, 100, 150, 200, 250, 300, 400, 500, 600, 800, 1000, 1200)


# FIRST HARMONIC

def test_first_harmonic_amplitude_and_phase():
    frequency = 2.5e9
    rng = np.random.default_rng(7)
    time = np.sort(rng.uniform(0, 5 / frequency, 2000))
    time[0], time[-1] = 0, 5 / frequency
    phase = 2 * np.pi * frequency * time
    wave = 1.2 + 0.3 * np.cos(phase + 0.7) + 0.1 * np.cos(3 * phase - 0.4) + 0.05 * np.sin(2 * phase)

    found = first_harmonic(time, wave, frequency, 1.37 / frequency, periods=3)
    assert abs(found) == pytest.approx(0.3, rel=1e-3)
    assert np.angle(found) == pytest.approx(0.7, abs=1e-3)


def test_first_harmonic_needs_whole_periods_inside_the_record():
    time = np.linspace(0, 2e-9, 401)
    wave = np.sin(2 * np.pi * 1e9 * time)
    with pytest.raises(MeasureError, match="whole number"):
        first_harmonic(time, wave, 1e9, 0, periods=1.5)
    with pytest.raises(MeasureError, match="outside the record"):
        first_harmonic(time, wave, 1e9, 0, periods=3)
    with pytest.raises(MeasureError, match="a period"):
        first_harmonic(time[::40], wave[::40], 1e9, 0)


# STEPPED SINE

def stepped(amplitudes, frequency=1e9, periods=6, samples=100, gain=0.7, tau=0.0):
    """EMF whose peak steps every `periods` periods, and an output that follows each step with tau."""
    time = np.arange(len(amplitudes) * periods * samples + 1) / (frequency * samples)
    level = np.minimum((time * frequency // periods).astype(int), len(amplitudes) - 1)
    peak = np.asarray(amplitudes)[level]
    emf = peak * np.sin(2 * np.pi * frequency * time)
    since = time - level * periods / frequency
    previous = np.asarray(amplitudes)[np.maximum(level - 1, 0)]
    envelope = peak + (previous - peak) * np.exp(-since / tau) if tau else peak
    return time, emf, gain * envelope * np.sin(2 * np.pi * frequency * time)


def test_stepped_sine_reads_each_level():
    amplitudes = [0.005, 0.02, 0.1, 0.4]
    time, emf, vout = stepped(amplitudes, tau=0.3e-9)
    amplitude_in, amplitude_out = stepped_sine(time, emf, vout, 1e9, settle=4e-9)
    np.testing.assert_allclose(amplitude_in, amplitudes, rtol=1e-4)
    np.testing.assert_allclose(amplitude_out, 2 * 0.7 * np.array(amplitudes), rtol=1e-4)


def test_stepped_sine_refuses_a_level_still_moving():
    time, emf, vout = stepped([0.005, 0.02, 0.1], tau=2e-9)
    with pytest.raises(MeasureError, match="not settled"):
        stepped_sine(time, emf, vout, 1e9, settle=4e-9)


@pytest.mark.parametrize("damage, match", [("nan", "NaN"), ("backwards", "ascend"), ("short", "too few"),
                                           ("level_too_short", "none of which")])
def test_stepped_sine_garbled(damage, match):
    time, emf, vout = stepped([0.005, 0.02, 0.1])
    settle = 4e-9
    if damage == "nan":
        vout[500] = np.nan
    elif damage == "backwards":
        time[300], time[301] = time[301], time[300]
    elif damage == "short":
        time, emf, vout = time[:150], emf[:150], vout[:150]
    else:
        settle = 6.5e-9
    with pytest.raises(MeasureError, match=match):
        stepped_sine(time, emf, vout, 1e9, settle=settle)


# COMPRESSION

REFERENCE_DB = 7.9
KNEE = 0.02  # Vpp where the gain starts to fall, 1.5 dB a doubling


def known_curve():
    amplitude_in = np.array(LEVELS_MVPP) * 1e-3
    gain_db = REFERENCE_DB - 1.5 * np.log2(np.maximum(amplitude_in / KNEE, 1))
    return amplitude_in, amplitude_in * 10 ** (gain_db / 20)


def test_known_compression_point_in_either_order():
    amplitude_in, amplitude_out = known_curve()
    found = compression(amplitude_in, amplitude_out, REFERENCE_DB)
    assert found.point_in == pytest.approx(KNEE * 2 ** (1 / 1.5), rel=1e-9)
    assert found.point_out == pytest.approx(found.point_in * 10 ** ((REFERENCE_DB - 1) / 20), rel=1e-9)
    assert found.smallest_db == pytest.approx(REFERENCE_DB)

    backwards = compression(amplitude_in[::-1], amplitude_out[::-1], REFERENCE_DB)
    assert backwards.point_in == found.point_in
    np.testing.assert_array_equal(backwards.gain_db, found.gain_db)


@pytest.mark.parametrize("offset_db", [0.15, -0.15])
def test_smallest_sine_must_agree_with_ac(offset_db):
    amplitude_in, amplitude_out = known_curve()
    with pytest.raises(MeasureError, match="more than 0.1 dB apart"):
        compression(amplitude_in, amplitude_out, REFERENCE_DB + offset_db)
    shifted = amplitude_out.copy()
    shifted[0] *= 10 ** (offset_db / 20)
    with pytest.raises(MeasureError, match="more than 0.1 dB apart"):
        compression(amplitude_in, shifted, REFERENCE_DB)
    within = compression(amplitude_in, amplitude_out, REFERENCE_DB + offset_db / 3)
    assert within.smallest_db == pytest.approx(REFERENCE_DB)


def test_curve_that_never_falls_1_db():
    amplitude_in, _ = known_curve()
    with pytest.raises(MeasureError, match="never falls"):
        compression(amplitude_in, amplitude_in * 2, 20 * np.log10(2))


def test_smallest_sine_over_10_mvpp():
    amplitude_in, amplitude_out = known_curve()
    with pytest.raises(MeasureError, match="smallest sine is 20 mVpp"):
        compression(amplitude_in[2:], amplitude_out[2:], REFERENCE_DB)


@pytest.mark.parametrize("damage", ["nan", "repeated", "length", "negative"])
def test_curve_garbled(damage):
    amplitude_in, amplitude_out = known_curve()
    if damage == "nan":
        amplitude_out[4] = np.nan
    elif damage == "repeated":
        amplitude_in[5] = amplitude_in[4]
    elif damage == "length":
        amplitude_out = amplitude_out[:-1]
    else:
        amplitude_out[3] = -amplitude_out[3]
    with pytest.raises(MeasureError):
        curve(amplitude_in, amplitude_out)


# POST

# The deck mirrors benches/largesig.sp with a tanh limiter in place of the circuit. Its S21 peaks near
# 2.49 GHz and each transient's small-signal gain is the AC gain at its own frequency. With skew set,
# the smallest sine's output is that share off.
POST_DECK = """* largesig post test deck
.param fsig=200meg periods=2 gain=1 saturation=0.3 skew=0
bstep level 0 V = floor(time*fsig/periods)
bamp amplitude 0 V = pwl(v(level), {levels})
bemf emf 0 V = v(amplitude)*sin(2*pi*fsig*time)
vfreq freq 0 {{fsig}}
bout vout 0 V = gain*saturation*tanh(v(emf)/saturation)*(1 + skew*(v(level) < 0.5))
vac a 0 dc 0 ac 1
rac a 0 1k
.control
set num_threads=1
set filetype=binary
ac lin 381 200meg 4g
let x = frequency/2.6e9
let s21 = 0.8/(1 - x*x + j(x/2.5))
write largesig_ac.raw s21
let best = 0
let index = 1
while index < length(s21)
  if mag(s21[index]) > mag(s21[best])
    let best = index
  end
  let index = index + 1
end
let fpeak = frequency[best]
let low = mag(s21[0])/2
let high = mag(s21[best])/2
set peak = "$&fpeak"
set low = "$&low"
set high = "$&high"
alterparam gain = $low
alterparam skew = {skew}
reset
tran 40p 181.25n 0 40p
write largesig_low.raw {writes}
alterparam fsig = $peak
alterparam periods = 13
alterparam gain = $high
alterparam saturation = 0.05
reset
let stop = (18*13 + 0.25)/$peak
tran 4p $&stop 0 4p
write largesig_peak.raw {writes}
.endc
.end
"""


def post_run(folder, skew=0.0, writes="v(vout) v(emf) v(freq)"):
    pairs = list(enumerate(LEVELS_MVPP)) + [(len(LEVELS_MVPP), LEVELS_MVPP[-1])]
    levels = ", ".join(f"{index},{mvpp * 1e-3:g}" for index, mvpp in pairs)
    deck = folder / "largesig.sp"
    deck.write_text(POST_DECK.format(levels=levels, skew=skew, writes=writes))
    return run_deck(deck, folder, ["largesig_ac.raw", "largesig_low.raw", "largesig_peak.raw"])


def tanh_point(limit):
    angle = np.linspace(0, 2 * np.pi, 4096, endpoint=False)

    def loss_db(peak):
        return 20 * np.log10(2 * np.mean(np.tanh(peak / limit * np.sin(angle)) * np.sin(angle)) * limit / peak)

    return brentq(lambda peak: loss_db(peak) + 1, 1e-3, 10)


def test_post_figures_and_curve(tmp_path):
    folder = post_run(tmp_path)
    values = figures(run_post(folder, "largesig"))
    assert set(values) == {"peak_ghz", *(f"{name}_{label}_{unit}" for label in ("200mhz", "peak")
                                         for name, unit in (("ac", "db"), ("smallest", "db"), ("offset", "db"),
                                                            ("in_1db", "mvpp"), ("out_1db", "mvpp")))}
    x = 0.2 / 2.6
    assert values["ac_200mhz_db"] == pytest.approx(20 * np.log10(0.8 / abs(1 - x * x + 1j * x / 2.5)), abs=1e-3)
    assert values["smallest_200mhz_db"] == pytest.approx(values["ac_200mhz_db"], abs=0.01)
    assert values["smallest_peak_db"] == pytest.approx(values["ac_peak_db"], abs=0.03)
    assert values["offset_peak_db"] == pytest.approx(values["smallest_peak_db"] - values["ac_peak_db"], abs=2e-3)
    assert values["in_1db_200mhz_mvpp"] == pytest.approx(tanh_point(0.3) * 1e3, rel=0.02)
    assert values["in_1db_peak_mvpp"] == pytest.approx(tanh_point(0.05) * 1e3, rel=0.02)

    with open(folder / "largesig.csv") as stream:
        rows = list(csv.DictReader(stream))
    assert len(rows) == 2 * len(LEVELS_MVPP)
    assert [float(row["input_mvpp"]) for row in rows[:len(LEVELS_MVPP)]] == pytest.approx(LEVELS_MVPP, rel=1e-3)
    assert {row["frequency_ghz"] for row in rows} == {"0.2", f"{values['peak_ghz']:.6g}"}


@pytest.mark.parametrize("skew", [0.02, -0.02])
def test_post_fails_on_a_compressed_smallest_sine(tmp_path, skew):
    result = run_post(post_run(tmp_path, skew=skew), "largesig")
    assert result.returncode != 0 and result.stdout == ""
    assert "largesig_low.raw" in result.stderr and "more than 0.1 dB apart" in result.stderr


def test_post_fails_on_a_missing_trace(tmp_path):
    result = run_post(post_run(tmp_path, writes="v(vout) v(freq)"), "largesig")
    assert result.returncode != 0 and result.stdout == ""
    assert "no trace emf" in result.stderr
