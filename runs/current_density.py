import argparse
import csv
import re
import subprocess
import sys

import numpy as np

import records
from records import ROOT, RunError

sys.path.insert(0, str(ROOT))
from measure.raw import MeasureError, read  # noqa: E402

DESCRIPTION = "make current-density: every device's DC current at the corner of the most supply current"
CONFIG = "runs/current_density.toml"
BENCH = "supply_op"
CORNER = "ss_hot_1v89"
OUT = ROOT / "build" / "current_density"
SIM = OUT / "sim"
AVERAGE_FROM = 3.5e-6  # s, after start-up at every corner
LISTED_MA = 0.3        # branches at least this large go into the record
DEVICE = re.compile(r"^i\(@([mr])\.xdut\.xsplit\.(\w+)\.(.+?)(?:\.msky130_fd_pr__\w+)?\[(id|i)\]\)$")
BLOCKS = ("xpre", "xcore", "xline", "xout", "xbias")


def simulate():
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "circuit.txt").write_text(records.circuit_identity())
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", CORNER, "--samples", "0", "--out",
               str(SIM.relative_to(ROOT))]
    print("current-density: " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=30 * 60)
    (OUT / "supply_op.log").write_text(result.stdout + result.stderr + f"\nsignoff sim exited with {result.returncode}\n")
    if result.returncode != 0:
        raise RunError(f"signoff sim exited with {result.returncode}, see {OUT}/supply_op.log")
    return SIM / "spec" / BENCH / CORNER


def device_currents(folder):
    """[(block, device, kind, mA)] averaged after start-up: a MOSFET's drain current, a resistor body's current."""
    path = folder / "supply_op.raw"
    try:
        from spicelib import RawRead
        names = RawRead(str(path), verbose=False).get_trace_names()
    except Exception as error:
        raise RunError(f"{path}: cannot list its traces ({error})") from error
    matches = [DEVICE.match(name) for name in names]
    wanted = [match[0] for match in matches if match and not match[3].endswith("rhead")]
    if not wanted:
        raise RunError(f"{path}: holds no device current; the deck must set savecurrents")
    try:
        traces = read(path, ["time", *wanted])
    except MeasureError as error:
        raise RunError(str(error)) from error
    time = traces["time"].real
    after = time >= AVERAGE_FROM
    if np.count_nonzero(after) < 5:
        raise RunError(f"{path}: fewer than five points after {AVERAGE_FROM * 1e6:g} us")

    found = []
    for name in wanted:
        match = DEVICE.match(name)
        block, device = match[2], re.sub(r"\.rbody$", "", match[3])
        if block not in BLOCKS:
            raise RunError(f"{path}: {name} is in no known block")
        wave = traces[name].real[after]
        average = float(np.trapezoid(wave, time[after]) / (time[after][-1] - time[after][0]))
        found.append((block, device, "mosfet" if match[1] == "m" else "resistor", average * 1e3))
    return found


def write_table(found):
    with open(OUT / "currents.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["block", "device", "kind", "current_ma"])
        for row in found:
            writer.writerow([*row[:3], f"{row[3]:.6g}"])


def section(found, supply_ma, identity):
    corner = records.corners(ROOT / CONFIG)[CORNER]
    lines = [
        f"Run: signoff sim {CONFIG} {BENCH} --corner {CORNER} ({records.corner_words(corner)}), on {identity}, "
        f"{records.netlist_kind(SIM)} netlists. Both taps are at full code and the pins rest on a quiet, "
        f"AC-coupled 100 ohm source. Each current is the average from {AVERAGE_FROM * 1e6:g} to 4 us of a "
        f"transient from power-up. The supply takes {supply_ma:.2f} mA. Every device's current is in "
        f"build/current_density/currents.csv; the table lists each branch of {LISTED_MA:g} mA or more, by "
        "schematic instance (transistors) or Magic's instance (resistor units).",
        "",
        "| Block | Device | Kind | Current (mA) |",
        "|---|---|---|---|",
    ]
    for block, device, kind, current in sorted(found, key=lambda row: (BLOCKS.index(row[0]), -abs(row[3]))):
        if abs(current) >= LISTED_MA:
            lines.append(f"| {block.removeprefix('x')} | {device} | {kind} | {abs(current):.3f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=DESCRIPTION)
    parser.add_argument("--collect", action="store_true", help="run nothing; write the section from build/current_density")
    options = parser.parse_args(argv)
    folder = SIM / "spec" / BENCH / CORNER if options.collect else simulate()
    if not (OUT / "circuit.txt").is_file():
        raise RunError(f"{OUT}/circuit.txt is missing, so the circuit of this run is unknown")

    supply = records.check_figures(folder, ["supply_ma"])["supply_ma"]
    found = device_currents(folder)
    write_table(found)
    return records.record("runs/current_density.py", section(found, supply, (OUT / "circuit.txt").read_text().strip()),
                          "the operating point")


if __name__ == "__main__":
    sys.exit(records.command("current_density", main))
