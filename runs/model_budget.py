import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import records
from records import ROOT, RunError

sys.path.insert(0, str(ROOT))

from model.bench import load  # noqa: E402
from model.testbenches import FULL, ModelError  # noqa: E402
from model.filter import GROUPS, boost, describe, split, terms  # noqa: E402
from measure.raw import MeasureError  # noqa: E402

DESCRIPTION = "make model-budget: the model bench at every locked corner and crossing row, and its error budget"
DOC = ROOT / "doc" / "model.md"
OUT = ROOT / "build" / "model_budget"
REFERENCE = "tt"
CASES = (("signoff/mamdle.toml", ("tt", "ss_cold", "ss_hot", "ff_cold", "ss_hot_low")),
         ("signoff/crossings.toml", ("ff_cold_high", "ff_hot_low")))

# the recorded split-passive runs of doc/crossings.md, and the corner whose capacitance each one flips
SPLITS = {"split_ss": ("ss_hot_low", "cap_high"), "split_ff": ("ff_cold_high", "cap_low")}
SPLIT_FIGURES = {"boost_db": "ac.boost_db", "peak_ghz": "ac.peak_ghz", "margin_db": "loop.margin_both_db"}
FIGURE = re.compile(r"^(\w+) = (\S+)$")

# figures of the model bench in the agreement table: name, heading, format
AGREEMENT = (
    ("model_boost_db", "Boost, model (dB)", ".2f"),
    ("transistor_boost_db", "Boost, transistors (dB)", ".2f"),
    ("boost_error_db", "boost_error_db", ".3f"),
    ("model_peak_ghz", "Peak, model (GHz)", ".3f"),
    ("transistor_peak_ghz", "Peak, transistors (GHz)", ".3f"),
    ("s21_error_0_0_db", "S21 error, codes 0 (dB)", ".2f"),
    ("s21_error_8_8_db", "S21 error, codes 8 (dB)", ".2f"),
    ("model_margin_both_db", "Margin at S, both (dB)", ".2f"),
    ("model_margin_lf_db", "Margin at S, LF (dB)", ".2f"),
    ("model_margin_hf_db", "Margin at S, HF (dB)", ".2f"),
    ("model_noise_uv", "Noise, model (uV)", ".0f"),
    ("transistor_noise_uv", "Noise, transistors (uV)", ".0f"),
    ("model_eye_prbs7_5g_mv", "Eye PRBS7 5 Gb/s, model (mV)", ".1f"),
    ("model_eye_prbs15_5g_mv", "Eye PRBS15 5 Gb/s, model (mV)", ".1f"),
    ("model_eye_prbs15_6g_mv", "Eye PRBS15 6 Gb/s, model (mV)", ".1f"),
)


def run(config, corner, collect=False):
    out = OUT / corner
    if not collect:
        command = ["signoff", "sim", config, "model", "--corner", corner, "--out", str(out.relative_to(ROOT))]
        print("model-budget: " + " ".join(command), flush=True)
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=30 * 60)
        (OUT / f"{corner}.log").write_text(result.stdout + result.stderr)
    folder = out / "spec" / "model" / corner
    printed = {}
    log = folder / "command.log"
    for line in log.read_text(errors="replace").splitlines() if log.is_file() else []:
        if match := FIGURE.match(line.strip()):
            printed[match[1]] = float(match[2])
    if "boost_error_db" not in printed:
        raise RunError(f"{folder}: the model bench printed no boost_error_db, see build/model_budget/{corner}.log")
    return folder, printed


def recorded_splits():
    """{case: {figure: value}} of the split-passive columns that runs/crossings.py recorded."""
    text = (ROOT / "doc" / "crossings.md").read_text()
    header = next((line for line in text.splitlines() if line.startswith("| Figure |") and "split_ss" in line), None)
    if header is None:
        raise RunError("doc/crossings.md holds no table with the split-passive columns")
    columns = [cell.strip() for cell in header.strip("|").split("|")]
    found = {case: {} for case in SPLITS}
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) == len(columns) and cells[0] in SPLIT_FIGURES.values():
            for case in SPLITS:
                found[case][cells[0]] = float(cells[columns.index(case)])
    for case, figures in found.items():
        if missing := [name for name in SPLIT_FIGURES.values() if name not in figures]:
            raise RunError(f"doc/crossings.md gives no {missing[0]} for {case}")
    return found


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return "\n".join(lines + ["| " + " | ".join(row) + " |" for row in rows])


def main():
    parser = argparse.ArgumentParser(description=DESCRIPTION)
    parser.add_argument("-j", type=int, default=3, help="signoff sim runs at a time")
    parser.add_argument("--collect", action="store_true", help="write the budget from the runs already in build/")
    options = parser.parse_args()
    OUT.mkdir(parents=True, exist_ok=True)

    # the circuit that the runs were made on, kept beside them for --collect
    identity = OUT / "circuit.txt"
    if options.collect:
        if not identity.is_file():
            raise RunError(f"{identity} is missing, so the runs in build/ cannot be named")
    else:
        identity.write_text(records.circuit_identity() + "\n")

    cases = [(config, corner) for config, corners in CASES for corner in corners]
    with ThreadPoolExecutor(options.j) as pool:
        results = dict(zip([corner for _, corner in cases], pool.map(lambda case: run(*case, options.collect), cases)))

    try:
        full = {corner: terms(load(folder), FULL, FULL) for corner, (folder, _) in results.items()}
    except (ModelError, MeasureError) as error:
        raise RunError(str(error)) from error
    figures = {corner: printed for corner, (_, printed) in results.items()}
    names = list(full)
    models = {corner: boost(full[corner]) for corner in names}

    # AGREEMENT
    rows = [[corner] + [format(figures[corner][key], style) for key, _, style in AGREEMENT] for corner in names]
    agreement = table(["Corner"] + [header for _, header, _ in AGREEMENT], rows)

    # TERMS
    described = {corner: describe(full[corner], models[corner][1]) for corner in names}
    labels = {"gb_rt": "g_b R_T", "gt_rs_lf": "g_t R_S, LF", "gt_rs_hf": "g_t R_S, HF",
              "line_delay_hf_ps": "line delay to node 6 (ps)", "line_delay_lf_ps": "line delay to node 8 (ps)",
              "rs_cs_ghz": "R_S C_S pole (GHz)", "out_pole_ghz": "output pole (GHz)",
              "pre_pole_ghz": "preamp -3 dB (GHz)", "lf_180_ghz": "LF loop at -180 degrees (GHz)",
              "hf_180_ghz": "HF loop at -180 degrees (GHz)"}
    term_rows = [[label] + [f"{described[corner][key]:.4g}" for corner in names] for key, label in labels.items()]
    term_table = table(["Term"] + names, term_rows)

    # SPLIT OF THE CHANGE FROM THE REFERENCE CORNER
    shares = {corner: split(full[REFERENCE], full[corner]) for corner in names}
    groups = list(GROUPS) + ["rest"]
    boost_rows = [[group] + [f"{shares[corner][group][0]:+.2f}" for corner in names] for group in groups]
    boost_rows.append(["change from tt"] + [f"{models[corner][0] - models[REFERENCE][0]:+.2f}" for corner in names])
    peak_rows = [[group] + [f"{shares[corner][group][1]:+.0f}" for corner in names] for group in groups]
    peak_rows.append(["change from tt"] + [f"{(models[corner][1] - models[REFERENCE][1]) / 1e6:+.0f}"
                                           for corner in names])

    # each group's share of the spread between the corners of least and greatest value
    spread = []
    for index, (unit, scale) in enumerate((("dB", 1.0), ("MHz", 1e6))):
        values = {corner: models[corner][index] / scale for corner in names}
        low, high = min(values, key=values.get), max(values, key=values.get)
        width = values[high] - values[low]
        spread.append([f"{'boost' if index == 0 else 'peak frequency'}: {width:.{2 - 2 * index}f} {unit} ({low} to {high})"] +
                      [f"{100 * (shares[high][group][index] - shares[low][group][index]) / width:.0f}%"
                       for group in groups])
    spread_table = table(["Spread"] + groups, spread)

    # SPLIT PASSIVES
    recorded = recorded_splits()
    split_rows = []
    for case, (corner, tag) in SPLITS.items():
        for key, figure in SPLIT_FIGURES.items():
            predicted = figures[corner][f"model_split_{tag}_{key}"]
            split_rows.append([case, f"{corner} with {tag.replace('_', ' ')}", figure, f"{predicted:.3f}",
                               f"{recorded[case][figure]:.3f}", f"{predicted - recorded[case][figure]:+.3f}"])
    split_table = table(["Case", "Model", "Figure", "Model", "Recorded run", "Model less run"], split_rows)

    circuit = identity.read_text().strip()
    text = "\n\n".join([
        f"Circuit: {circuit}. Each corner is one run of `signoff sim` of the model bench (extracted preamp, core and output); "
        f"the transistor figures are the whole-circuit AC and .noise run inside that bench.",
        agreement,
        "Terms at full code, from the block benches:", term_table,
        "Change of peak boost from tt, in dB, by the group of terms that takes the corner's value alone:",
        table(["Group"] + names, boost_rows),
        "Change of peak frequency from tt, in MHz, the same way:", table(["Group"] + names, peak_rows),
        "Share of the spread across these corners:", spread_table,
        "Split passives, the model against the recorded runs of doc/crossings.md:", split_table,
    ])
    records.replace_section("runs/model_budget.py", text, DOC)
    print(f"model-budget: budget of {len(names)} corners recorded in {DOC.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(records.command("model-budget", main))
