import argparse
import re
import subprocess
import sys

import records
from records import ROOT, RunError

sys.path.insert(0, str(ROOT))
from benches import gen_stimulus  # noqa: E402

DESCRIPTION = "make overdrive: the overdriven-input bench and the normal eye bench at three corners"
CONFIG = "runs/overdrive.toml"
CORNERS = ("tt", "ss_hot_low", "ff_hot_low")
OUT = ROOT / "build" / "overdrive"
WANTED = {
    "overdrive": ("overdriven_eye_mv", "overdriven_bit_errors", "normal_eye_mv", "recovery_ns", "recovery_bit_errors"),
    "eye": ("eye_mv", "bit_errors"),
}
WORDS = {
    "overdriven_eye_mv": "inner eye of the overdriven stretch after its first pattern (mV)",
    "overdriven_bit_errors": "bit errors of that stretch",
    "normal_eye_mv": "inner eye of the last pattern at the normal swing (mV)",
    "recovery_ns": "from the first normal bit to the first bit after which every bit is back in the normal eye (ns)",
    "recovery_bit_errors": "bit errors from the first normal bit to the end",
    "eye_mv": "inner eye of the eye bench at the normal swing throughout (mV)",
    "bit_errors": "bit errors of the eye bench",
}


def check_switch():
    """The post's --switch must be the generator's first bit at the normal swing."""
    post = records.bench_settings(ROOT / CONFIG)["overdrive"]["post"]
    given = re.search(r"--switch\s+(\d+)", post)
    expected = 127 * gen_stimulus.OVERDRIVE_REPEATS[0]
    if given is None or int(given[1]) != expected:
        raise RunError(f"{CONFIG} gives the overdrive post {post!r}, but the stimulus switches at bit {expected}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=DESCRIPTION)
    parser.add_argument("-j", type=int, default=3, help="ngspice runs at a time")
    options = parser.parse_args(argv)
    check_switch()

    command = ["signoff", "sim", CONFIG, *WANTED, "--corner", ",".join(CORNERS), "--samples", "0",
               "-j", str(options.j), "--out", str(OUT.relative_to(ROOT))]
    print("overdrive: " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120 * 60)
    (ROOT / "build" / "overdrive.log").write_text(result.stdout + result.stderr + f"\nsignoff sim exited with {result.returncode}\n")

    values, failures = {}, []
    for bench, names in WANTED.items():
        for corner in CORNERS:
            try:
                values[bench, corner] = records.check_figures(OUT / "spec" / bench / corner, names)
            except RunError as error:
                failures.append(f"- {bench} at {corner}: {error}")

    lines = [
        f"Run: signoff sim {CONFIG} {' '.join(WANTED)} --corner {','.join(CORNERS)}, on "
        f"{records.circuit_identity()}, {records.netlist_kind(OUT)} netlists. The overdrive bench sends the eye "
        f"bench's PRBS7 at 5 Gb/s through its channel and coupling at {2 * gen_stimulus.OVERDRIVE_AMPLITUDE:g} Vpp "
        f"differential into a matched load for {127 * gen_stimulus.OVERDRIVE_REPEATS[0]} bits, then at the normal "
        f"{2 * gen_stimulus.AMPLITUDE * 1e3:g} mVpp for {127 * gen_stimulus.OVERDRIVE_REPEATS[1]} bits. A bit is back "
        "in the normal eye when its sample at the normal eye's phase is no more than 5% of that eye short of the "
        "least one or the greatest zero of the last pattern.",
        "",
        "| Figure | " + " | ".join(CORNERS) + " |",
        "|---" * (len(CORNERS) + 1) + "|",
    ]
    for bench, names in WANTED.items():
        for name in names:
            cells = [records.number(values[bench, corner][name]) if (bench, corner) in values else "failed"
                     for corner in CORNERS]
            lines.append(f"| {bench}.{name}: {WORDS[name]} | " + " | ".join(cells) + " |")
    if failures:
        lines += ["", "Runs that failed:", "", *failures]
    return records.record("runs/overdrive.py", "\n".join(lines), "the runs", len(failures))


if __name__ == "__main__":
    sys.exit(records.command("overdrive", main))
