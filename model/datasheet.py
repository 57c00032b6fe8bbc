import csv
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import LineCollection  # noqa: E402
import numpy as np  # noqa: E402

from measure import ac  # noqa: E402
from measure.prbs import prbs15  # noqa: E402
from measure.raw import read  # noqa: E402
from model import eye  # noqa: E402
from model.bench import load  # noqa: E402
from model.testbenches import CODES, FULL, ROOT, ModelError, command  # noqa: E402
from model.filter import F_REF, terms  # noqa: E402

sys.path.insert(0, str(ROOT / "runs"))
from records import RunError, replace_section  # noqa: E402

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
    axes.text(0.99, 0.02, "circles: transistors, extracted preamp, core and output", transform=axes.transAxes, ha="right", fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "s21_codes.png", dpi=DPI)


def folded(ax, t, v, period, colour, label, traces=500):
    """Two-bit traces of a record laid over each other, starting on a bit boundary."""
    steps = 64
    start = np.ceil(t[0] / period) * period
    count = min(int((t[-1] - start) / period) - 2, traces)
    grid = start + np.arange(count * steps + 2 * steps + 1) * period / steps
    samples = np.interp(grid, t, v)
    local = np.arange(2 * steps + 1) * period / steps * 1e12
    segments = [np.column_stack([local, samples[k * steps:k * steps + 2 * steps + 1] * 1e3]) for k in range(count)]
    ax.add_collection(LineCollection(segments, colors=colour, linewidths=0.6, alpha=0.25, antialiased=False))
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
        traces = read(run / bench / CORNER / "eye.raw", ["time", "vout"])
        window = traces["time"] >= 127 * period
        shift = eye_shift(traces["time"][window], traces["vout"][window], t, y, period)
        folded(ax, traces["time"][window] - shift, traces["vout"][window], period, "tab:red", "transistors, PRBS7")
        folded(ax, t, y, period, "tab:blue", "model, PRBS15")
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


# TABLES

DRAWN = ("preamp", "core", "output", "bias")
RUN_WORDS = "extracted " + ", ".join(DRAWN)
LOCKED = ("tt", "ss_cold", "ss_hot", "ff_cold", "ss_hot_low")
CROSSINGS = ("ff_cold_high", "ff_hot_low")


def values(run):
    """{(row, where): (value, unit)} from signoff's values.csv of one configuration's run."""
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise ModelError(f"{path} is missing; the datasheet is drawn from a whole signoff run")
    found = {}
    with open(path, newline="") as file:
        for record in csv.DictReader(file):
            if record["value"] not in ("", None):
                found[(record["row"], record["where"])] = (float(record["value"]), record["unit"])
    return found


def limits(config):
    """[(row, limit in words, stretch)] in the order of a configuration and the file that it includes."""
    text = tomllib.loads(config.read_text())
    rows = limits(ROOT / text["include"]) if "include" in text else []
    for row in text.get("spec", []):
        unit = f" {row['unit']}" if row.get("unit") else ""
        words = " to ".join(f"{row[key]:g}" for key in ("min", "max") if key in row) + unit
        if "min" in row and "max" not in row:
            words = f"at least {row['min']:g}{unit}"
        elif "max" in row and "min" not in row:
            words = f"at most {row['max']:g}{unit}"
        if row.get("stretch"):
            words += " (stretch)"
        if row["name"] not in [name for name, _, _ in rows]:
            rows.append((row["name"], words, row.get("samples")))
    return rows


def number(value):
    return f"{value:.4g}" if abs(value) < 1e4 else f"{value:.0f}"


def results_table(mamdle, crossings, drawn):
    figures = values(mamdle) | values(crossings)
    corners = LOCKED + CROSSINGS
    lines = ["| Row | Limit | Run | " + " | ".join(corners) + " |", "|" + "---|" * (3 + len(corners))]
    sampled = []
    for name, words, samples in limits(ROOT / "signoff" / "mamdle.toml") + limits(ROOT / "signoff" / "crossings.toml"):
        if samples:
            sampled.append((name, words))
            continue
        if any(line.startswith(f"| {name} |") for line in lines):
            continue
        cells = [number(figures[(name, corner)][0]) if (name, corner) in figures else "" for corner in corners]
        run = "model" if name == "model_agreement" else RUN_WORDS
        lines.append(f"| {name} | {words} | {run} | " + " | ".join(cells) + " |")

    lines += ["", "| Row | Limit | Corner | Samples | Least | Greatest |", "|---|---|---|---|---|---|"]
    for name, words in sampled:
        found = [(where, value, unit) for (row, where), (value, unit) in figures.items() if row == name]
        if not found:
            lines.append(f"| {name} | {words} | | | not measured | |")
            continue
        corner = found[0][0].split(" sample")[0]
        values_only = [value for _, value, _ in found]
        lines.append(f"| {name} | {words} | {corner} | {len(found)} | {number(min(values_only))} | "
                     f"{number(max(values_only))} |")

    # each drawn block's own row, at the corners of its configuration
    lines += ["", "| Row (configuration) | Limit | Run | Corner | Value |", "|---|---|---|---|---|"]
    for block in DRAWN:
        found = values(drawn / block)
        for name, words, _ in limits(ROOT / "signoff" / f"{block}.toml"):
            for (row, where), (value, unit) in sorted(found.items()):
                if row == name:
                    lines.append(f"| {name} ({block}) | {words} | extracted {block} | {where} | {number(value)} |")
    return "\n".join(lines)


def bounds(config):
    """{row: (min, max, stretch)} of a configuration and the file that it includes."""
    text = tomllib.loads(config.read_text())
    found = bounds(ROOT / text["include"]) if "include" in text else {}
    for row in text.get("spec", []):
        found.setdefault(row["name"], (row.get("min"), row.get("max"), bool(row.get("stretch"))))
    return found


def worst_words(row, found, low, high):
    """The value nearest its limit, with its corner; both ends for a row held between two limits."""
    if not found:
        return "not measured"
    least = min(found, key=lambda item: item[1])
    greatest = max(found, key=lambda item: item[1])
    if low is not None and high is not None:
        return f"{number(least[1])} ({least[0]}), {number(greatest[1])} ({greatest[0]})"
    where, value = least if low is not None else greatest
    return f"{number(value)} ({where})"


def readme_table(mamdle, crossings, drawn):
    """Each row's limit, its value at tt and its worst over the locked corners and crossing rows."""
    figures = values(mamdle) | values(crossings)
    limit_rows = bounds(ROOT / "signoff" / "mamdle.toml") | bounds(ROOT / "signoff" / "crossings.toml")
    lines = ["| Row | Limit | tt | Worst (corner) |", "|---|---|---|---|"]
    seen = set()
    for name, words, samples in limits(ROOT / "signoff" / "mamdle.toml") + limits(ROOT / "signoff" / "crossings.toml"):
        if name in seen:
            continue
        seen.add(name)
        low, high, _ = limit_rows[name]
        found = [(where, value) for (row, where), (value, _) in figures.items() if row == name]
        typical = next((number(value) for where, value in found if where == "tt"), "")
        if samples:
            typical = ""
            words += f", {samples} samples"
        lines.append(f"| {name} | {words} | {typical} | {worst_words(name, found, low, high)} |")
    for block in DRAWN:
        found_block = values(drawn / block)
        block_rows = bounds(ROOT / "signoff" / f"{block}.toml")
        for name, words, _ in limits(ROOT / "signoff" / f"{block}.toml"):
            low, high, _ = block_rows[name]
            found = [(where, value) for (row, where), (value, _) in found_block.items() if row == name]
            typical = next((number(value) for where, value in found if where == "tt"), "")
            lines.append(f"| {name} ({block} alone) | {words} | {typical} | {worst_words(name, found, low, high)} |")
    return "\n".join(lines)


MODEL_FIGURES = (
    ("model_boost_db", "peak boost, full code (dB)"),
    ("transistor_boost_db", "peak boost, full code, transistors in the same bench (dB)"),
    ("boost_error_db", "boost_error_db (model_agreement)"),
    ("model_peak_ghz", "peak frequency (GHz)"),
    ("model_margin_both_db", "gain margin at S, both taps (dB)"),
    ("model_margin_lf_db", "gain margin at S, LF tap alone (dB)"),
    ("model_margin_hf_db", "gain margin at S, HF tap alone (dB)"),
    ("model_margin_least_db", "least gain margin at S over all 256 code pairs (dB)"),
    ("model_margin_least_lf_code", "LF code of that pair"),
    ("model_margin_least_hf_code", "HF code of that pair"),
    ("model_lf_secondary_db", "LF secondary peak (dB)"),
    ("model_eye_prbs15_5g_mv", "inner eye, PRBS15 at 5 Gb/s (mV)"),
    ("model_eye_prbs15_6g_mv", "inner eye, PRBS15 at 6 Gb/s (mV)"),
    ("model_eye_prbs7_5g_mv", "inner eye, PRBS7 at 5 Gb/s (mV)"),
    ("model_eye_prbs7_6g_mv", "inner eye, PRBS7 at 6 Gb/s (mV)"),
    ("model_noise_uv", "input-referred noise, estimate (uV)"),
    ("s21_error_0_0_db", "S21 against transistors, codes 0 and 0, worst to 8 GHz (dB)"),
    ("s21_error_8_8_db", "S21 against transistors, codes 8 and 8, worst to 8 GHz (dB)"),
    ("model_split_cap_high_boost_db", "peak boost with the MIM capacitance high (dB)"),
    ("model_split_cap_high_margin_db", "gain margin at S with the MIM capacitance high (dB)"),
    ("model_split_cap_low_boost_db", "peak boost with the MIM capacitance low (dB)"),
    ("model_split_cap_low_margin_db", "gain margin at S with the MIM capacitance low (dB)"),
)
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


def model_figures(run, corner):
    log = run / "spec" / "model" / corner / "command.log"
    if not log.is_file():
        raise ModelError(f"{log} is missing; the datasheet is drawn from a whole signoff run")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        if match := FIGURE_LINE.match(line.strip()):
            found[match[1]] = float(match[2])
    return found


def model_table(mamdle, crossings):
    corners = LOCKED + CROSSINGS
    found = {corner: model_figures(mamdle if corner in LOCKED else crossings, corner) for corner in corners}
    lines = ["| Model figure | " + " | ".join(corners) + " |", "|" + "---|" * (1 + len(corners))]
    for key, words in MODEL_FIGURES:
        lines.append(f"| {words} | " + " | ".join(number(found[corner][key]) if key in found[corner] else ""
                                               for corner in corners) + " |")
    return "\n".join(lines)


def code_table(model):
    """Peak boost and frequency of the model at tt with both taps at each code."""
    data = np.load(model / "model.npz")
    lines = ["| Code (both taps) | Tail current (units) | Peak boost (dB) | Peak frequency (GHz) |", "|---|---|---|---|"]
    for code in CODES:
        boost_db, peak_hz = ac.boost(data["frequency"], data["s21"][code, code], f_ref=F_REF)
        peak = f"{peak_hz / 1e9:.3f}" if boost_db > 0.1 else "no peak"
        lines.append(f"| {code} | {code} | {boost_db:.2f} | {peak} |")
    return "\n".join(lines)


LARGESIG_CORNERS = ("tt", "ss_hot_low")
LARGESIG_ROWS = (("linear_range_200mhz", "input at the 200 MHz 1 dB point (mVpp)"),
                 ("linear_output_200mhz", "output at the 200 MHz 1 dB point (mVpp)"),
                 ("linear_range_peak", "input at the peak's 1 dB point (mVpp)"),
                 ("smallest_sine_200mhz", "5 mVpp sine less AC gain, 200 MHz (dB)"),
                 ("smallest_sine_peak", "5 mVpp sine less AC gain, peak (dB)"))


def compression(signoff, out):
    """Gain against input swing at 200 MHz and at the peak, and the table of the 1 dB points."""
    run = signoff / "largesig"
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, style in zip(LARGESIG_CORNERS, ("-", "--")):
        path = run / "spec" / "largesig" / corner / "largesig.csv"
        if not path.is_file():
            raise ModelError(f"{path} is missing; the datasheet is drawn from a whole signoff run")
        with open(path, newline="") as file:
            records = list(csv.DictReader(file))
        for frequency in sorted({record["frequency_ghz"] for record in records}, key=float):
            chosen = [record for record in records if record["frequency_ghz"] == frequency]
            swing = [float(record["input_mvpp"]) for record in chosen]
            gain = [float(record["gain_db"]) for record in chosen]
            axes.semilogx(swing, gain, style, marker="o", ms=3,
                          label=f"{corner}, {float(frequency):g} GHz")
    axes.set(xlabel="input into a matched load (mVpp)", ylabel="gain (dB)",
             title="Gain against input swing, both taps at full code")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "compression.png", dpi=DPI)

    found = values(run)
    lines = ["| Figure | " + " | ".join(LARGESIG_CORNERS) + " |", "|---" * (len(LARGESIG_CORNERS) + 1) + "|"]
    for row, words in LARGESIG_ROWS:
        cells = [number(found[row, corner][0]) if (row, corner) in found else "missing" for corner in LARGESIG_CORNERS]
        lines.append(f"| {words} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--", "circuits", "layout", "model", "benches",
                              "measure", "signoff"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError("git cannot name the commit that was run")
    return result.stdout.strip() + (" with uncommitted changes" if changed.stdout.strip() else "")


def main(argv):
    if len(argv) != 2:
        raise ModelError("usage: python3 -m model.datasheet SIGNOFF_FOLDER DOC_FOLDER")
    signoff, out = Path(argv[0]), Path(argv[1])
    mamdle, crossings = signoff / "mamdle", signoff / "crossings"
    run = mamdle / "spec"
    model = run / "model" / CORNER
    for needed in (model / "model.npz", model / "noise.npz", run / "eye" / CORNER / "eye.raw",
                   run / "eye6" / CORNER / "eye.raw"):
        if not needed.is_file():
            raise ModelError(f"{needed} is missing; the datasheet is drawn from a whole signoff run")
    out.mkdir(parents=True, exist_ok=True)
    s21_codes(model, out)
    eyes(model, run, out)
    noise(model, out)
    compressed = compression(signoff, out)

    source = (f"Generated by model/datasheet.py (make datasheet) from the signoff runs of commit {commit()} "
              f"in {signoff}.")
    sheet = out / "datasheet.md"
    sections = {"results": (results_table(mamdle, crossings, signoff), sheet),
                "model": (model_table(mamdle, crossings), sheet), "codes": (code_table(model), sheet),
                "compression": (compressed, sheet),
                "readme": (readme_table(mamdle, crossings, signoff), ROOT / "README.md")}
    for name, (table, path) in sections.items():
        try:
            replace_section(f"model/datasheet.py: {name}", source + "\n\n" + table, path)
        except RunError as error:
            raise ModelError(str(error)) from error
    print(f"datasheet: plots and tables in {out}")
    return 0


if __name__ == "__main__":
    sys.exit(command("datasheet", main, sys.argv[1:]))
