from dataclasses import dataclass

import numpy as np

from measure.raw import MeasureError

LEAST_SAMPLES = 16  # a period
ROUNDING = 1e-6  # relative, in times and frequencies


def _trace(time, wave):
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 2:
        raise MeasureError("time and waveform must be matching vectors of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise MeasureError("time or waveform holds NaN or inf")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time does not ascend")
    if np.iscomplexobj(wave):
        wave = wave.real
    return time, wave.astype(float)


def _frequency(frequency):
    if not 0 < frequency < np.inf:
        raise MeasureError(f"frequency {frequency} Hz is not a positive number")
    return float(frequency)


def first_harmonic(time, wave, frequency, start, periods=1):
    """Complex amplitude c of the wave at frequency over whole periods from start, so that its first
    harmonic is |c| cos(2 pi f t + angle c)."""
    time, wave = _trace(time, wave)
    frequency = _frequency(frequency)
    if int(periods) != periods or periods < 1:
        raise MeasureError(f"{periods} is not a whole number of periods")
    stop = start + periods / frequency
    slack = ROUNDING / frequency
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(f"{periods} periods from {start:.4g} s run outside the record "
                           f"({time[0]:.4g} to {time[-1]:.4g} s)")

    inside = (time > start) & (time < stop)
    if np.count_nonzero(inside) < LEAST_SAMPLES * periods:
        raise MeasureError(f"only {np.count_nonzero(inside)} samples in {periods} periods from {start:.4g} s, "
                           f"fewer than {LEAST_SAMPLES} a period")
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, wave)], wave[inside], [np.interp(stop, time, wave)]))
    return 2 * frequency / periods * np.trapezoid(v * np.exp(-2j * np.pi * frequency * t), t)


def levels(time, emf, frequency, tolerance=0.01):
    """Runs of whole periods, counted from the start of the record, over which the EMF's first harmonic
    keeps one amplitude, as (first, stop) period indices."""
    time, emf = _trace(time, emf)
    frequency = _frequency(frequency)
    count = int(np.floor((time[-1] - time[0]) * frequency + ROUNDING))
    if count < 2:
        raise MeasureError(f"the record holds {count} whole periods at {frequency:.4g} Hz, too few to read")

    amplitude = np.array([abs(first_harmonic(time, emf, frequency, time[0] + k / frequency)) for k in range(count)])
    if np.any(amplitude == 0):
        raise MeasureError("the EMF is zero over a whole period")
    runs = []
    first = 0
    for k in range(1, count):
        if abs(amplitude[k] - amplitude[k - 1]) > tolerance * max(amplitude[k], amplitude[k - 1]):
            runs.append((first, k))
            first = k
    runs.append((first, count))
    return runs


def _swings(time, emf, vout, frequency, start, periods):
    source = first_harmonic(time, emf, frequency, start, periods)
    output = first_harmonic(time, vout, frequency, start, periods)
    return abs(source), 2 * abs(output)


def stepped_sine(time, emf, vout, frequency, settle, settled_db=0.05):
    """Input and output swing (Vpp) of each level of a sine whose amplitude steps at whole periods.

    The input is the EMF's peak, which is the swing into a matched load, and the output the swing of
    vout's first harmonic. Each level is read over its whole periods that start at least settle after it
    began, and its last period must agree with the period before that window within settled_db.
    """
    time, emf = _trace(time, emf)
    _, vout = _trace(time, vout)
    frequency = _frequency(frequency)
    if not 0 < settle < np.inf:
        raise MeasureError(f"settling time {settle} s is not a positive number")

    period = 1 / frequency
    amplitude_in = []
    amplitude_out = []
    for first, stop in levels(time, emf, frequency):
        begin = first + int(np.ceil(settle * frequency - ROUNDING))
        if begin >= stop:
            raise MeasureError(f"the level from {(time[0] + first * period) * 1e9:.4g} ns lasts {stop - first} "
                               f"periods, none of which starts {settle * 1e9:.4g} ns after it began")
        source, output = _swings(time, emf, vout, frequency, time[0] + begin * period, stop - begin)
        if output == 0:
            raise MeasureError(f"the output is zero at {source * 1e3:.4g} mVpp")

        before = _swings(time, emf, vout, frequency, time[0] + (begin - 1) * period, 1)
        last = _swings(time, emf, vout, frequency, time[0] + (stop - 1) * period, 1)
        drift = 20 * np.log10((last[1] / last[0]) / (before[1] / before[0]))
        if abs(drift) > settled_db:
            raise MeasureError(f"the level at {source * 1e3:.4g} mVpp has not settled: its gain moves {drift:+.3f} dB "
                               f"from {(begin - first - 1) * period * 1e9:.3g} ns to its last period")
        amplitude_in.append(source)
        amplitude_out.append(output)
    if len(amplitude_in) < 2:
        raise MeasureError("the sine has a single level, so there is no curve")
    return np.array(amplitude_in), np.array(amplitude_out)


def ac_gain_db(freq, h, frequency):
    """Gain in dB of an AC sweep at one of its own points."""
    freq = np.asarray(freq, dtype=float)
    h = np.asarray(h)
    if freq.ndim != 1 or freq.shape != h.shape or freq.size == 0:
        raise MeasureError("frequency and response must be matching vectors")
    matches = np.flatnonzero(np.abs(freq - frequency) <= ROUNDING * frequency)
    if matches.size == 0:
        raise MeasureError(f"{frequency:.6g} Hz is no point of the AC sweep")
    magnitude = abs(h[matches[0]])
    if not 0 < magnitude < np.inf:
        raise MeasureError(f"the AC response at {frequency:.6g} Hz is {magnitude}")
    return 20 * np.log10(magnitude)


def peak(freq, h):
    """The point of an AC sweep with the largest gain, which must lie inside the sweep."""
    freq = np.asarray(freq, dtype=float)
    magnitude = np.abs(np.asarray(h))
    if freq.ndim != 1 or freq.shape != magnitude.shape or freq.size < 3:
        raise MeasureError("frequency and response must be matching vectors of three or more points")
    if not np.all(np.isfinite(magnitude)):
        raise MeasureError("the AC response holds NaN or inf")
    index = int(np.argmax(magnitude))
    if index in (0, freq.size - 1):
        raise MeasureError(f"the largest gain lies at the edge of the sweep ({freq[index]:.4g} Hz)")
    return freq[index]


@dataclass
class Compression:
    amplitude_in: np.ndarray  # Vpp, ascending
    amplitude_out: np.ndarray  # Vpp
    gain_db: np.ndarray
    smallest_db: float  # gain of the smallest sine
    point_in: float  # Vpp at the input where the gain is drop_db down
    point_out: float  # Vpp at the output there


def curve(amplitude_in, amplitude_out):
    """Input, output and gain in dB, sorted by input swing."""
    amplitude_in = np.asarray(amplitude_in, dtype=float)
    amplitude_out = np.asarray(amplitude_out, dtype=float)
    if amplitude_in.ndim != 1 or amplitude_in.shape != amplitude_out.shape or amplitude_in.size < 2:
        raise MeasureError("input and output swings must be matching vectors of two or more levels")
    if not (np.all(np.isfinite(amplitude_in)) and np.all(np.isfinite(amplitude_out))):
        raise MeasureError("a swing is NaN or inf")
    if np.any(amplitude_in <= 0) or np.any(amplitude_out <= 0):
        raise MeasureError("every swing must be positive")
    order = np.argsort(amplitude_in)
    amplitude_in = amplitude_in[order]
    amplitude_out = amplitude_out[order]
    if np.any(np.diff(amplitude_in) <= 0):
        raise MeasureError("two levels have the same input swing")
    return amplitude_in, amplitude_out, 20 * np.log10(amplitude_out / amplitude_in)


def compression(amplitude_in, amplitude_out, reference_db, smallest=10e-3, agreement_db=0.1, drop_db=1.0):
    """Gain compression against the small-signal gain reference_db.

    The smallest sine must be at most `smallest` Vpp and its gain within agreement_db of the reference,
    so that a circuit already compressed there cannot pass. The compression point is where the gain first
    falls drop_db under the reference, linear in log swing between levels.
    """
    amplitude_in, amplitude_out, gain_db = curve(amplitude_in, amplitude_out)
    if not np.isfinite(reference_db):
        raise MeasureError(f"small-signal gain {reference_db} dB is not a number")
    if amplitude_in[0] > smallest * (1 + 1e-3):
        raise MeasureError(f"the smallest sine is {amplitude_in[0] * 1e3:.4g} mVpp, over {smallest * 1e3:.4g} mVpp")
    if abs(gain_db[0] - reference_db) > agreement_db:
        raise MeasureError(f"the {amplitude_in[0] * 1e3:.4g} mVpp sine gives {gain_db[0]:.3f} dB against "
                           f"{reference_db:.3f} dB small-signal, more than {agreement_db:g} dB apart")

    below = np.flatnonzero(reference_db - gain_db >= drop_db)
    if below.size == 0:
        raise MeasureError(f"the gain never falls {drop_db:g} dB under {reference_db:.3f} dB up to "
                           f"{amplitude_in[-1] * 1e3:.4g} mVpp")
    k = below[0]
    if k == 0:
        raise MeasureError(f"the gain is already {drop_db:g} dB down at the smallest sine")
    x = np.log(amplitude_in[k - 1:k + 1])
    y = reference_db - gain_db[k - 1:k + 1]
    point_in = float(np.exp(x[0] + (drop_db - y[0]) / (y[1] - y[0]) * (x[1] - x[0])))
    point_out = point_in * 10 ** ((reference_db - drop_db) / 20)
    return Compression(amplitude_in, amplitude_out, gain_db, float(gain_db[0]), point_in, point_out)
