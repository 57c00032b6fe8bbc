import argparse
import subprocess
import sys

import records
from records import ROOT, RunError

DESCRIPTION = "make powerdown: the off current where leakage is highest, and a whole wake-up followed by data"
CONFIG = "runs/powerdown.toml"
OUT = ROOT / "build" / "powerdown"
RUNS = (("pdoff", "ff_hot_1v89", ("off_current_ua", "on_current_ma")),
        ("wakeup", "ff_hot_1v89", ("wake_us", "tail_error_2us_pct", "cm_error_2us_mv")),
        ("wake_eye", "tt", ("eye_mv", "bit_errors")))
WORDS = {
    "off_current_ua": "supply current with pd high (uA)",
    "on_current_ma": "supply current before pd rises (mA)",
    "wake_us": "from pd falling until every tail is within 1% and the pins within 10 mV (us)",
    "tail_error_2us_pct": "largest tail-current error 2 us after pd falls (%)",
    "cm_error_2us_mv": "pins' common-mode error 2 us after pd falls (mV)",
    "eye_mv": "inner eye of the second pattern of data after waking (mV)",
    "bit_errors": "bit errors of that pattern",
}
SIM_MINUTES = 240


def main(argv=None):
    parser = argparse.ArgumentParser(description=DESCRIPTION)
    parser.add_argument("-j", type=int, default=3, help="ngspice runs at a time")
    parser.add_argument("--collect", action="store_true", help="run nothing; write the section from the runs in build/powerdown")
    options = parser.parse_args(argv)

    if not options.collect:
        OUT.mkdir(parents=True, exist_ok=True)
        (OUT / "circuit.txt").write_text(records.circuit_identity())
    # A collected table names the circuit that the runs were made on, not the one checked out now
    if not (OUT / "circuit.txt").is_file():
        raise RunError(f"{OUT}/circuit.txt is missing, so the circuit of these runs is unknown")
    identity = (OUT / "circuit.txt").read_text().strip()

    values, failures = {}, []
    for bench, corner, names in RUNS:
        out = OUT / bench
        if not options.collect:
            command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", str(options.j),
                       "--out", str(out.relative_to(ROOT))]
            print("powerdown: " + " ".join(command), flush=True)
            result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=SIM_MINUTES * 60)
            (OUT / f"{bench}.log").write_text(result.stdout + result.stderr + f"\nsignoff sim exited with {result.returncode}\n")
        try:
            values[bench] = records.check_figures(out / "spec" / bench / corner, names)
            values[bench, "netlists"] = records.netlist_kind(out)
        except RunError as error:
            failures.append(f"- {bench} at {corner}: {error}")

    corner = records.corners(ROOT / CONFIG)["ff_hot_1v89"]
    lines = [
        f"Runs: signoff sim {CONFIG} with each bench below at its corner, on {identity}. "
        f"The off current and the wake-up are run at ff_hot_1v89 ({records.corner_words(corner)}), where leakage "
        "is highest and no configuration of CI goes. The wake-up with data runs at tt: pd falls at 100 ns, the "
        "input stays at its mean level for 2 us after that, and PRBS7 at 5 Gb/s then runs through the bench "
        "channel for two patterns, of which the second is measured as in the eye bench, at the eye bench's "
        "4 ps largest step throughout.",
        "",
        "| Bench | Corner | Netlists | Figure | Value |",
        "|---|---|---|---|---|",
    ]
    for bench, corner_name, names in RUNS:
        for name in names:
            if bench in values:
                lines.append(f"| {bench} | {corner_name} | {values[bench, 'netlists']} | {WORDS[name]} | "
                             f"{records.number(values[bench][name])} |")
            else:
                lines.append(f"| {bench} | {corner_name} | | {WORDS[name]} | failed |")
    if failures:
        lines += ["", "Runs that failed:", "", *failures]
    return records.record("runs/powerdown.py", "\n".join(lines), "the runs", len(failures))


if __name__ == "__main__":
    sys.exit(records.command("powerdown", main))
