import argparse
import subprocess
import sys

import numpy as np

import records
from records import ROOT, RunError

DESCRIPTION = "make mismatch: the loop bench at tt with 50 fixed-seed mismatch samples"
CONFIG = "signoff/mamdle.toml"
CORNER = "tt"
SAMPLES = 50
OUT = ROOT / "build" / "mismatch"
FIGURES = ("margin_both_db", "margin_lf_db", "margin_hf_db", "tap_ratio")


def run(jobs):
    command = ["signoff", "sim", CONFIG, "loop", "--corner", CORNER, "--samples", str(SAMPLES), "-j", str(jobs),
               "--out", str(OUT.relative_to(ROOT))]
    print("mismatch: " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120 * 60)
    (ROOT / "build" / "mismatch.log").write_text(result.stdout + result.stderr + f"\nsignoff sim exited with {result.returncode}\n")


def collect():
    folder = OUT / "spec" / "loop"
    found = sorted(folder.glob(f"{CORNER}_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if [int(path.name.rsplit("_", 1)[1]) for path in found] != list(range(1, SAMPLES + 1)):
        raise RunError(f"{folder} holds samples {[path.name for path in found]}, not 1 to {SAMPLES}")
    samples = {name: np.array([records.check_figures(path, FIGURES)[name] for path in found]) for name in FIGURES}
    nominal = records.check_figures(folder / CORNER, FIGURES)
    return nominal, samples


def section(nominal, samples, kind):
    lines = [
        f"Run: signoff sim {CONFIG} loop --corner {CORNER} --samples {SAMPLES} (signoff's fixed seeds), on "
        f"{records.circuit_identity()}, {kind} netlists. The first column is the same bench without mismatch.",
        "",
        "| Figure | No mismatch | Least | Mean | Sigma | Greatest | Samples under 3 dB |",
        "|---|---|---|---|---|---|---|",
    ]
    for name in FIGURES:
        values = samples[name]
        under = str(int(np.count_nonzero(values < 3))) if name.startswith("margin") else ""
        lines.append(f"| loop.{name} | {records.number(nominal[name])} | {records.number(float(values.min()))} | "
                     f"{records.number(float(values.mean()))} | {records.number(float(values.std(ddof=1)))} | "
                     f"{records.number(float(values.max()))} | {under} |")
    least = int(np.argmin(samples["margin_both_db"])) + 1
    lines += ["", f"The least margin_both_db, {records.number(float(samples['margin_both_db'].min()))} dB, is sample "
              f"{least}. Sigma is the sample standard deviation over the {SAMPLES} samples."]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=DESCRIPTION)
    parser.add_argument("-j", type=int, default=3, help="ngspice runs at a time")
    options = parser.parse_args(argv)
    run(options.j)
    nominal, samples = collect()
    return records.record("runs/mismatch.py", section(nominal, samples, records.netlist_kind(OUT)), f"{SAMPLES} samples")


if __name__ == "__main__":
    sys.exit(records.command("mismatch", main))
