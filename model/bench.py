import sys
import time
from pathlib import Path

import numpy as np

from measure import ac
from measure.raw import MeasureError
from measure.prbs import prbs7
from model import testbenches
from model import eye, noise
from model.testbenches import CODES, CORE_PORTS, FULL, LINE_PORTS, ModelError, port_currents
from model.filter import (Blocks, F_REF, SECONDARY_BAND, boost, describe, least_margin, margin, nodal_s21,
                          secondary, terms)

REFERENCE = 100.0  # ohm, differential, of S11 and S22


def _same_grid(frequency, other, path):
    if frequency.shape != other.shape or not np.allclose(frequency, other, rtol=1e-9):
        raise ModelError(f"{path}: its frequency grid differs from the other block results")


def load(folder, tag=""):
    """Every block result in a run folder, as one Blocks; tag picks the split-capacitance runs."""
    path = folder / f"pre_source{tag}.raw"
    frequency, direct = port_currents(path, ["s"])
    _, channel = port_currents(path, ["s"], "c")
    pins = testbenches.read_traces(path, ["v(inp)", "v(inn)", "v(inpc)", "v(innc)", "i(vsp)", "i(vsn)"])
    pin_current = (-pins["i(vsp)"] + pins["i(vsn)"]) / 2
    pre_input = (pins["v(inp)"] - pins["v(inn)"]) / pin_current

    path = folder / f"pre_s{tag}.raw"
    grid, pre_s = port_currents(path, ["s"])
    _same_grid(frequency, grid, path)

    core = {}
    for code in CODES:
        y = np.zeros((frequency.size, 4, 4), dtype=complex)
        for column, port in enumerate(CORE_PORTS):
            source = code if port != "l0" else FULL
            path = folder / f"core_{source}_{port}.raw"
            grid, found = port_currents(path, CORE_PORTS)
            _same_grid(frequency, grid, path)
            for row, name in enumerate(CORE_PORTS):
                y[:, row, column] = found[name]
        core[code] = y

    line = np.zeros((frequency.size, 3, 3), dtype=complex)
    for column, port in enumerate(LINE_PORTS):
        path = folder / f"line_{port}{tag}.raw"
        grid, found = port_currents(path, LINE_PORTS)
        _same_grid(frequency, grid, path)
        for row, name in enumerate(LINE_PORTS):
            line[:, row, column] = found[name]

    path = folder / f"out{tag}.raw"
    grid, out_in = port_currents(path, ["l8"])
    _same_grid(frequency, grid, path)
    _, out_port = port_currents(path, ["out"], "z")
    levels = testbenches.read_traces(path, ["v(outp)", "v(outn)"])

    # a preamp current into S is the negative of its Norton current delivered to the node
    return Blocks(frequency=frequency, pre_norton=-direct["s"], pre_norton_channel=-channel["s"],
                  pre_admittance=pre_s["s"], pre_input=pre_input, pin=pins["v(inp)"] - pins["v(inn)"],
                  pin_channel=pins["v(inpc)"] - pins["v(innc)"], core=core, line=line,
                  out_admittance=out_in["l8"], out_gain=levels["v(outp)"] - levels["v(outn)"],
                  out_port=out_port["out"])


def transistor_s21(folder, lf, hf):
    traces = testbenches.read_traces(folder / f"whole_{lf}_{hf}.raw", ["frequency", "s21"])
    return traces["frequency"], traces["s21"]


def simulate(corner):
    folder = corner.folder
    testbenches.run(folder, "whole", testbenches.whole_deck(corner))
    op = testbenches.read_op(folder)
    testbenches.run(folder, "preamp", testbenches.preamp_deck(corner, op, corner.header))
    testbenches.run(folder, "core", testbenches.core_deck(corner, op))
    testbenches.run(folder, "line", testbenches.line_deck(corner, op, corner.header))
    testbenches.run(folder, "output", testbenches.output_deck(corner, op, corner.header))
    testbenches.run(folder, "whole_noise", testbenches.whole_noise_deck(corner))
    testbenches.run(folder, "large", testbenches.large_signal_deck(corner, op))
    splits = testbenches.split_headers(corner)
    for tag, header in splits.items():
        testbenches.run(folder, f"preamp_{tag}", testbenches.preamp_deck(corner, op, header, f"_{tag}"))
        testbenches.run(folder, f"line_{tag}", testbenches.line_deck(corner, op, header, f"_{tag}"))
        testbenches.run(folder, f"output_{tag}", testbenches.output_deck(corner, op, header, f"_{tag}"))
    return tuple(splits)


def figures(folder, splits=()):
    """Every figure of the model at one corner, from the block results in folder, as (name, value)."""
    blocks = load(folder)
    full = terms(blocks, FULL, FULL)
    out = []

    # agreement with the whole circuit at full code
    frequency, measured = transistor_s21(folder, FULL, FULL)
    if not np.allclose(frequency, blocks.frequency, rtol=1e-9):
        raise ModelError(f"{folder}: the whole circuit and the blocks were swept on different grids")
    model_boost, model_peak = boost(full)
    real_boost, real_peak = ac.boost(frequency, measured, f_ref=F_REF)
    out += [("boost_error_db", abs(model_boost - real_boost)), ("model_boost_db", model_boost),
            ("transistor_boost_db", real_boost), ("peak_error_mhz", abs(model_peak - real_peak) / 1e6),
            ("model_peak_ghz", model_peak / 1e9), ("transistor_peak_ghz", real_peak / 1e9)]
    nodal_boost, _ = ac.boost(blocks.frequency, nodal_s21(blocks, FULL, FULL), f_ref=F_REF)
    out.append(("nodal_check_db", nodal_boost - model_boost))

    # other code pairs run on the whole circuit
    for lf, hf in testbenches.WHOLE_CODES[1:]:
        _, measured = transistor_s21(folder, lf, hf)
        t = terms(blocks, lf, hf)
        gain = 20 * np.log10(np.abs(t.s21()) / np.abs(measured))
        out.append((f"s21_error_{lf}_{hf}_db", float(np.max(np.abs(gain[blocks.frequency <= 8e9])))))
    _, measured = transistor_s21(folder, FULL, 0)
    out += [("model_lf_secondary_db", secondary(terms(blocks, FULL, 0))),
            ("transistor_lf_secondary_db", ac.secondary(frequency, measured, band=SECONDARY_BAND))]

    # margins
    out += [("model_margin_both_db", margin(full)), ("model_margin_lf_db", margin(terms(blocks, FULL, 0))),
            ("model_margin_hf_db", margin(terms(blocks, 0, FULL)))]
    pairs = np.array([[terms(blocks, lf, hf).s21() for hf in CODES] for lf in CODES])
    least, least_lf, least_hf, margins = least_margin(lambda lf, hf: terms(blocks, lf, hf))
    out += [("model_margin_least_db", least), ("model_margin_least_lf_code", least_lf),
            ("model_margin_least_hf_code", least_hf)]

    # error budget terms
    out += [(f"term_{name}", value) for name, value in describe(full, model_peak).items()]

    # long patterns
    channel = terms(blocks, FULL, FULL, channel=True)
    transfer = eye.curves(folder)
    for rate in eye.RATES:
        inner, errors = eye.prbs_eye(channel, transfer, rate)
        short, _ = eye.prbs_eye(channel, transfer, rate, prbs7())
        out += [(f"model_eye_prbs15_{rate / 1e9:g}g_mv", inner * 1e3), (f"model_bit_errors_{rate / 1e9:g}g", errors),
                (f"model_eye_prbs7_{rate / 1e9:g}g_mv", short * 1e3)]

    # noise
    estimate, measured = noise.estimate(folder, blocks, full)
    out += [("model_noise_uv", estimate * 1e6), ("transistor_noise_uv", measured * 1e6)]

    # capacitance at its other extreme
    for tag in splits:
        split = terms(load(folder, f"_{tag}"), FULL, FULL)
        split_boost, split_peak = boost(split)
        out += [(f"model_split_{tag}_boost_db", split_boost), (f"model_split_{tag}_peak_ghz", split_peak / 1e9),
                (f"model_split_{tag}_margin_db", margin(split))]

    np.savez_compressed(
        folder / "model.npz", frequency=blocks.frequency, s21=pairs, s21_channel=channel.s21(), margins=margins,
        s11=(blocks.pre_input - REFERENCE) / (blocks.pre_input + REFERENCE),
        s22=(1 / blocks.out_port - REFERENCE) / (1 / blocks.out_port + REFERENCE),
        whole_codes=np.array(testbenches.WHOLE_CODES),
        whole_s21=np.array([transistor_s21(folder, lf, hf)[1] for lf, hf in testbenches.WHOLE_CODES]))
    return out


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if argv[:1] == ["--from-folder"]:
            if len(argv) != 2:
                raise ModelError("--from-folder takes one run folder")
            results = figures(Path(argv[1]), tuple(path.stem[len("line_l0_"):] for path in
                                                   sorted(Path(argv[1]).glob("line_l0_cap_*.raw"))))
        else:
            started = time.time()
            corner = testbenches.Corner.from_environment()
            splits = simulate(corner)
            results = figures(corner.folder, splits)
            results.append(("model_run_s", time.time() - started))
    except (ModelError, MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in results:
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
