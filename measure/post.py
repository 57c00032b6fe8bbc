import argparse
import csv
import math
import os
import sys
from pathlib import Path

from measure import ac, codestep, eye, headroom, largesig, loop, step, wakeup
from measure import raw as rawfile
from measure.prbs import prbs7
from measure.raw import MeasureError, read

F_REF = 100e6  # boost reference, Hz
SECONDARY_BAND = (4e9, 8e9)  # Hz
F_MAX = 20e9  # highest loop crossing judged, Hz
PRBS_LENGTH = 127
SETTLE_BITS = 127
EYE_BITS = 127
SETTLE_TOL = 0.01
START_TOL = 0.05
RECOVERY_TOL = 0.05  # share of the normal eye by which a bit may fall short of its levels once recovered
CODE_PINS = [f"{tap}_code{index}" for tap in ("lf", "hf") for index in range(4)]
CODESTEP_REFERENCE_B = 64  # bits at B before the step back


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasureError(message)


def _checked(path, function, *arguments):
    try:
        return function(*arguments)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from error


def _measure(path, names, function):
    return _checked(path, function, read(path, names))


# BENCHES

def bench_ac(folder, options):
    boost_db, peak_hz = _measure(
        folder / "ac_both.raw", ["frequency", "s21"],
        lambda trace: ac.boost(trace["frequency"], trace["s21"], f_ref=F_REF))
    secondary_db = _measure(
        folder / "ac_lf.raw", ["frequency", "s21"],
        lambda trace: ac.secondary(trace["frequency"], trace["s21"], band=SECONDARY_BAND))
    return [("boost_db", boost_db), ("peak_ghz", peak_hz / 1e9), ("lf_secondary_db", secondary_db)]


def _first_crossing(trace):
    found = loop.crossings(trace["frequency"], trace["tr"])
    if not found:
        raise MeasureError("return ratio never crosses -180 degrees")
    return 10 ** (found[0][1] / 20)


def bench_loop(folder, options):
    figures = []
    for tap in ("both", "lf", "hf"):
        margin = _measure(
            folder / f"loop_{tap}.raw", ["frequency", "tr"],
            lambda trace: loop.gain_margin(trace["frequency"], trace["tr"], f_max=F_MAX))
        figures.append((f"margin_{tap}_db", margin))

    hf = _measure(folder / "loop_hf.raw", ["frequency", "tr"], _first_crossing)
    lf = _measure(folder / "loop_lf.raw", ["frequency", "tr"], _first_crossing)
    figures.append(("tap_ratio", hf / lf))
    return figures


def _settle(trace):
    start = step.midpoint(trace["time"], trace["vin"])
    return step.settling_time(trace["time"], trace["vout"], start, tol=SETTLE_TOL)


def bench_step(folder, options):
    figures = []
    for tap in ("both", "lf", "hf"):
        seconds = _measure(folder / f"step_{tap}.raw", ["time", "vin", "vout"], _settle)
        figures.append((f"settle_{tap}_ns", seconds * 1e9))
    return figures


def bench_eye(folder, options):
    if options.rate is None or not 0 < options.rate < math.inf:
        raise MeasureError("eye needs --rate, the bit rate in bit/s")
    bit_period = 1 / options.rate
    pattern = prbs7(PRBS_LENGTH)
    first = options.start or 0
    t_start = (first + SETTLE_BITS) * bit_period
    t_stop = (first + SETTLE_BITS + EYE_BITS) * bit_period

    eye_v, errors, _, _ = _measure(
        folder / "eye.raw", ["time", "vout"],
        lambda trace: eye.inner_eye(trace["time"], trace["vout"], bit_period, pattern, t_start, t_stop))
    return [("eye_mv", eye_v * 1e3), ("bit_errors", errors)]


def bench_overdrive(folder, options):
    if options.rate is None or not 0 < options.rate < math.inf:
        raise MeasureError("overdrive needs --rate, the bit rate in bit/s")
    if options.switch is None or options.switch < 2 * PRBS_LENGTH:
        raise MeasureError(f"overdrive needs --switch, the first bit at the normal swing, at least {2 * PRBS_LENGTH}")
    bit_period = 1 / options.rate
    pattern = prbs7(PRBS_LENGTH)

    # The first pattern settles; the overdriven eye is read on the rest of the stretch
    eye_v, errors, _, _ = _measure(
        folder / "overdrive.raw", ["time", "vout"],
        lambda trace: eye.inner_eye(trace["time"], trace["vout"], bit_period, pattern,
                                    SETTLE_BITS * bit_period, options.switch * bit_period))
    normal_v, recovered, normal_errors = _measure(
        folder / "overdrive.raw", ["time", "vout"],
        lambda trace: eye.recovery(trace["time"], trace["vout"], bit_period, pattern, options.switch, PRBS_LENGTH,
                                   tolerance=RECOVERY_TOL))
    return [("overdriven_eye_mv", eye_v * 1e3), ("overdriven_bit_errors", errors), ("normal_eye_mv", normal_v * 1e3),
            ("recovery_ns", recovered * bit_period * 1e9), ("recovery_bit_errors", normal_errors)]


def bench_codestep(folder, options):
    if options.rate is None or not 0 < options.rate < math.inf:
        raise MeasureError("codestep needs --rate, the bit rate in bit/s")
    bit_period = 1 / options.rate
    path = folder / "codestep.raw"
    trace = read(path, ["time", "vout", "scm", *CODE_PINS])
    steps = _checked(path, codestep.code_steps, trace["time"], {pin: trace[pin] for pin in CODE_PINS})
    found = _checked(path, codestep.codestep, trace["time"], trace["vout"], bit_period, prbs7(PRBS_LENGTH), steps,
                     CODESTEP_REFERENCE_B, RECOVERY_TOL)
    shift = _checked(path, codestep.common_mode_step, trace["time"], trace["scm"], found.reference_a, steps[0][0])
    return [("bit_errors", found.bit_errors), ("recovery_bits", max(found.recovery_up, found.recovery_back)),
            ("recovery_up_bits", found.recovery_up), ("recovery_back_bits", found.recovery_back),
            ("eye_a_mv", found.eye_a * 1e3), ("eye_b_mv", found.eye_b * 1e3), ("s_cm_step_mv", shift * 1e3)]


WAKE_TAILS = ("pre1", "pre2", "buffer", "tap_lf", "tap_hf", "output")
WAKE_AFTER = 2e-6  # s after pd falls at which the errors left are read


def bench_wakeup(folder, options):
    normal = _measure(folder / "wakeup_normal.raw", ["cm_normal"], lambda trace: float(trace["cm_normal"][0].real))
    path = folder / "wakeup.raw"
    trace = read(path, ["time", "v(pd)", "cm", *WAKE_TAILS])
    real = {name: wave.real for name, wave in trace.items()}
    times, tail_error, cm_error = _checked(
        path, wakeup.wake_up, real["time"], real["v(pd)"], {name: real[name] for name in WAKE_TAILS}, real["cm"],
        normal, WAKE_AFTER)
    return ([("wake_us", max(times.values()) * 1e6), ("tail_error_2us_pct", tail_error * 100),
             ("cm_error_2us_mv", cm_error * 1e3)] + [(f"wake_{name}_us", value * 1e6) for name, value in times.items()])


def bench_startup(folder, options):
    typical = options.typical
    if typical is None or not 0 < typical < math.inf:
        raise MeasureError("startup needs --typical, the typical settled current in A")

    # A reference that settles under half its typical current has not started within the record, so the
    # record length stands as a lower bound on its start time. Settling on a stuck value must never pass.
    def start_time(trace):
        settled = step.tail_mean(trace["time"], trace["iref"])
        if settled < typical / 2:
            _complain(f"iref settles at {settled:.4g} A, under half of the typical {typical:.4g} A; "
                      "the record length is given as the start time")
            return trace["time"][-1]
        return step.settling_time(trace["time"], trace["iref"], 0.0, tol=START_TOL, initial=0.0)

    times = [_measure(folder / f"startup_{run}.raw", ["time", "iref"], start_time) for run in ("ramp", "zero")]
    return [("start_us", max(times) * 1e6)]


def bench_headroom(folder, options):
    path = folder / "headroom.raw"
    stored = rawfile.names(path)
    found = _checked(path, headroom.copies, stored)

    # Every trace is read, so that a damaged one fails even where no figure rests on it
    traces = read(path, stored)
    if any(wave.size != 1 for wave in traces.values()):
        raise MeasureError(f"{path}: holds more than one point, so it is not an operating point")

    margins = {}
    for (group, device), (polarity, names) in found.items():
        values = {key: float(traces[name][0].real) for key, name in names.items()}
        try:
            margins[group, device] = headroom.margin(polarity, **values)
        except MeasureError as error:
            raise MeasureError(f"{path}: {group} {device}: {error}") from error

    overall, groups = headroom.least(margins)
    return [("headroom_mv", overall * 1e3)] + [(f"headroom_{group}_mv", value * 1e3) for group, value in sorted(groups.items())]


LARGESIG_LOW = 200e6  # Hz
LARGESIG_SETTLE = 4e-9  # s from each level's start to the first period read
LARGESIG_SMALLEST = 10e-3  # Vpp, the most that the smallest sine may be
LARGESIG_AGREEMENT = 0.1  # dB between the smallest sine's gain and the AC gain
LARGESIG_COMPRESSION = 1.0  # dB


def _single(path, trace, name):
    values = trace[name].real
    if values.max() - values.min() > 1e-9 * abs(values[0]):
        raise MeasureError(f"{path}: {name} is not constant")
    return float(values[0])


def bench_largesig(folder, options):
    ac_path = folder / "largesig_ac.raw"
    response = read(ac_path, ["frequency", "s21"])
    peak_hz = _checked(ac_path, largesig.peak, response["frequency"], response["s21"])

    # The CSV is written before the small-signal check and the 1 dB points, so that a failed run keeps its curves
    sweeps = {}
    for label, run, expected in (("200mhz", "low", LARGESIG_LOW), ("peak", "peak", peak_hz)):
        path = folder / f"largesig_{run}.raw"
        trace = read(path, ["time", "vout", "emf", "freq"])
        frequency = _single(path, trace, "freq")
        if abs(frequency - expected) > 1e-6 * expected:
            raise MeasureError(f"{path}: the sine runs at {frequency / 1e9:.4g} GHz, not {expected / 1e9:.4g} GHz")
        reference = _checked(ac_path, largesig.ac_gain_db, response["frequency"], response["s21"], frequency)
        swings = _checked(path, largesig.stepped_sine, trace["time"], trace["emf"], trace["vout"], frequency,
                          LARGESIG_SETTLE)
        sweeps[label] = (path, frequency, reference, *_checked(path, largesig.curve, *swings))

    with open(folder / "largesig.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["frequency_ghz", "input_mvpp", "output_mvpp", "gain_db", "ac_gain_db"])
        for _, frequency, reference, amplitude_in, amplitude_out, gain_db in sweeps.values():
            for swing_in, swing_out, gain in zip(amplitude_in, amplitude_out, gain_db):
                writer.writerow([f"{frequency / 1e9:.6g}", f"{swing_in * 1e3:.4g}", f"{swing_out * 1e3:.5g}",
                                 f"{gain:.4f}", f"{reference:.4f}"])

    figures = [("peak_ghz", peak_hz / 1e9)]
    for label, (path, frequency, reference, amplitude_in, amplitude_out, _) in sweeps.items():
        found = _checked(path, largesig.compression, amplitude_in, amplitude_out, reference, LARGESIG_SMALLEST,
                         LARGESIG_AGREEMENT, LARGESIG_COMPRESSION)
        figures += [(f"ac_{label}_db", reference), (f"smallest_{label}_db", found.smallest_db),
                    (f"offset_{label}_db", found.smallest_db - reference),
                    (f"in_1db_{label}_mvpp", found.point_in * 1e3), (f"out_1db_{label}_mvpp", found.point_out * 1e3)]
    return figures


BENCHES = {
    "ac": bench_ac,
    "codestep": bench_codestep,
    "headroom": bench_headroom,
    "largesig": bench_largesig,
    "loop": bench_loop,
    "overdrive": bench_overdrive,
    "step": bench_step,
    "eye": bench_eye,
    "startup": bench_startup,
    "wakeup": bench_wakeup,
}
OPTIONS = {"rate": ("eye", "overdrive", "codestep"), "typical": ("startup",), "switch": ("overdrive",),
           "start": ("eye",)}


# COMMAND

def _parse(argv):
    parser = _Parser(prog="python3 -m measure.post", description="Figures from the raw files of one signoff run.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--rate", type=float, help="bit rate of the eye, overdrive and codestep benches, bit/s")
    parser.add_argument("--typical", type=float, help="typical settled iref of the startup bench, A")
    parser.add_argument("--switch", type=int, help="first bit at the normal swing in the overdrive bench")
    parser.add_argument("--start", type=int, help="first bit of the data in the eye bench, when it is not 0")
    options = parser.parse_args(argv)
    for option, benches in OPTIONS.items():
        if getattr(options, option) is not None and options.bench not in benches:
            raise MeasureError(f"--{option} applies to the {' and '.join(benches)} bench{'es' * (len(benches) > 1)} only")
    return options


def _format(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.4g}"


def _complain(message):
    print("measure.post: " + " ".join(message.split()), file=sys.stderr)


def main(argv=None):
    try:
        options = _parse(argv)
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set, so there is no run folder to read")
        folder = Path(folder)
        if not folder.is_dir():
            raise MeasureError(f"run folder {folder} does not exist")
        figures = BENCHES[options.bench](folder, options)
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasureError(f"{name} came out as {value}")
    except MeasureError as error:
        _complain(str(error))
        return 1
    except Exception as error:
        _complain(f"unexpected {type(error).__name__}: {error}")
        return 1

    for name, value in figures:
        print(f"{name} = {_format(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
