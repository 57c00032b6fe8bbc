import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import LineCollection  # noqa: E402
import numpy as np  # noqa: E402

from measure.prbs import prbs15  # noqa: E402
from measure.raw import read  # noqa: E402
from model import eye  # noqa: E402
from model.bench import load  # noqa: E402
from model.blocks import CODES, FULL, ModelError  # noqa: E402
from model.filter import terms  # noqa: E402

CORNER = "tt"
SIZE = (6.4, 4.0)
DPI = 90


def s21_codes(model, out):
    """S21 of the model with both taps at each code, and the transistor points of the same run."""
    data = np.load(model / "model.npz")
    frequency = data["frequency"]
    shown = (frequency >= 1e8) & (frequency <= 1.2e10)
    figure, axes = plt.subplots(figsize=SIZE)
    colours = plt.cm.viridis(np.linspace(0, 1, len(CODES)))
    for code in CODES:
        axes.semilogx(frequency[shown] / 1e9, 20 * np.log10(np.abs(data["s21"][code, code][shown])),
                      color=colours[code], lw=1, label=f"{code}" if code in (0, 5, 10, 15) else None)
    marks = np.geomspace(1e8, 1.2e10, 25)
    for (lf, hf), measured in zip(data["whole_codes"], data["whole_s21"]):
        if lf != hf:
            continue
        gain = np.interp(np.log(marks), np.log(frequency), 20 * np.log10(np.abs(measured)))
        axes.plot(marks / 1e9, gain, "o", ms=3.5, mfc="none", color=colours[lf])
    axes.set(xlabel="frequency (GHz)", ylabel="S21 (dB)", title=f"S21 against tap code, both taps, {CORNER}")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(title="code (lines: model)", fontsize=7, title_fontsize=7, loc="lower left")
    axes.text(0.99, 0.02, "circles: transistors, extracted core", transform=axes.transAxes, ha="right", fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "s21_codes.png", dpi=DPI)


def folded(ax, t, v, period, colour, label, traces=1500):
    """Two-bit traces of a record laid over each other, starting on a bit boundary."""
    steps = 64
    start = np.ceil(t[0] / period) * period
    count = min(int((t[-1] - start) / period) - 2, traces)
    grid = start + np.arange(count * steps + 2 * steps + 1) * period / steps
    samples = np.interp(grid, t, v)
    local = np.arange(2 * steps + 1) * period / steps * 1e12
    segments = [np.column_stack([local, samples[k * steps:k * steps + 2 * steps + 1] * 1e3]) for k in range(count)]
    ax.add_collection(LineCollection(segments, colors=colour, linewidths=0.5, alpha=0.15))
    ax.plot([], [], color=colour, label=label)
    ax.set_xlim(0, 2 * period * 1e12)


def eyes(model, run, out):
    """Eye of the model (PRBS15, large signal) beside the transistor eye bench (PRBS7), both at each rate."""
    blocks = load(model)
    channel = terms(blocks, FULL, FULL, channel=True)
    curves = eye.curves(model)
    figure, axes = plt.subplots(1, 2, figsize=(SIZE[0] * 1.4, SIZE[1]), sharey=True)
    axes[0].set_ylim(-110, 110)
    for ax, rate, bench in zip(axes, eye.RATES, ("eye", "eye6")):
        period = 1 / rate
        bits = prbs15()
        t, x = eye.stimulus(bits, rate)
        y = eye.response(channel, curves, x, rate)
        folded(ax, t, y, period, "tab:blue", "model, PRBS15")
        traces = read(run / bench / CORNER / "eye.raw", ["time", "vout"])
        window = traces["time"] >= 127 * period
        shift = eye_shift(traces["time"][window], traces["vout"][window], t, y, period)
        folded(ax, traces["time"][window] - shift, traces["vout"][window], period, "tab:red", "transistors, PRBS7")
        ax.set(xlabel="time (ps)", title=f"{rate / 1e9:g} Gb/s, {CORNER}")
        ax.grid(True, alpha=0.3)
    axes[0].set_ylabel("output (mV)")
    axes[0].legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(out / "eye.png", dpi=DPI)


def eye_shift(t_run, v_run, t_model, v_model, period):
    """Time shift that lines the transistor record's crossings up with the model's."""
    def crossing_phase(t, v):
        edges = np.nonzero(np.diff(np.sign(v)) != 0)[0]
        phases = 2 * np.pi * (t[edges] % period) / period
        return np.angle(np.mean(np.exp(1j * phases)))
    return (crossing_phase(t_run, v_run) - crossing_phase(t_model, v_model)) / (2 * np.pi) * period


def noise(model, out):
    data = np.load(model / "noise.npz")
    figure, axes = plt.subplots(figsize=SIZE)
    axes.loglog(data["frequency"] / 1e9, data["model"] * 1e9, label="model, from the blocks' .noise (estimate)")
    axes.loglog(data["frequency"] / 1e9, data["transistor"] * 1e9, "--", label="transistors, whole-circuit .noise")
    axes.set(xlabel="frequency (GHz)", ylabel="input-referred noise (nV/rtHz)",
             title=f"Input-referred noise density, both taps at full code, {CORNER}")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "noise_density.png", dpi=DPI)


def main(argv):
    if len(argv) != 2:
        raise ModelError("usage: python3 -m model.plots SIGNOFF_RUN OUT_FOLDER")
    run, out = Path(argv[0]) / "spec", Path(argv[1])
    model = run / "model" / CORNER
    for needed in (model / "model.npz", model / "noise.npz", run / "eye" / CORNER / "eye.raw",
                   run / "eye6" / CORNER / "eye.raw"):
        if not needed.is_file():
            raise ModelError(f"{needed} is missing; the plots are drawn from a whole signoff run")
    out.mkdir(parents=True, exist_ok=True)
    s21_codes(model, out)
    eyes(model, run, out)
    noise(model, out)
    print(f"plots: s21_codes.png, eye.png and noise_density.png in {out}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except ModelError as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
