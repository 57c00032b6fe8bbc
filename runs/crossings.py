import argparse
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import records
from records import ROOT, RunError

DESCRIPTION = "make crossings: every bench once at each crossing that is no row, and the two split-passive cases"
CONFIG = "runs/crossings_more.toml"
OUT = ROOT / "build" / "crossings"
BENCHES = ("ac", "loop", "step", "noise", "s11", "startup", "headroom", "pdoff", "wakeup", "eye")
WANTED = {
    "ac": ("boost_db", "peak_ghz", "lf_secondary_db"),
    "loop": ("margin_both_db", "margin_lf_db", "margin_hf_db", "tap_ratio"),
    "step": ("settle_both_ns", "settle_lf_ns", "settle_hf_ns"),
    "noise": ("in_rms_uv",),
    "s11": ("s11_db",),
    "startup": ("start_us",),
    "headroom": ("headroom_mv", "headroom_pre_mv", "headroom_buf_mv", "headroom_out_mv", "headroom_daclf_mv",
                 "headroom_dachf_mv", "headroom_bias_mv", "divider_switch_mv"),
    "pdoff": ("off_current_ua",),
    "wakeup": ("wake_us", "cm_error_2us_mv"),
    "eye": ("eye_mv", "bit_errors", "power_mw"),
}
CROSSINGS = ("ss_cold_low", "ff_hot_high", "sf_cold_1v71", "sf_cold_1v89", "sf_hot_1v71", "sf_hot_1v89",
             "fs_cold_1v71", "fs_cold_1v89", "fs_hot_1v71", "fs_hot_1v89")

# name: (base corner, res, cap of the base, cap swapped in, words for the table)
SPLITS = {
    "split_ss": ("ss_hot_low", "low", "low", "high", "ss, 1.71 V, 85 C, res low, cap high"),
    "split_ff": ("ff_cold_high", "high", "high", "low", "ff, 1.89 V, -20 C, res high, cap low"),
}
SIM_MINUTES = 120
RUN_MINUTES = 30


def swap_capacitance(deck, res, old, new):
    """The deck with the kit's capacitance files of corner old replaced by those of corner new."""
    swaps = [
        (f"/parameters_cap_{old}.spice", f"/parameters_cap_{new}.spice"),
        (f"/res_{res}__cap_{old}.spice", f"/res_{res}__cap_{new}.spice"),
        (f"/res_{res}__cap_{old}__lin.spice", f"/res_{res}__cap_{new}__lin.spice"),
        (f", res {res}, cap {old}\n", f", res {res}, cap {new}\n"),
    ]
    for before, after in swaps:
        if deck.count(before) != 1:
            raise RunError(f"the base deck holds {deck.count(before)} copies of {before.strip()!r}, not one")
        deck = deck.replace(before, after)
    return deck


def run_signoff(jobs):
    corners = [*CROSSINGS, *dict.fromkeys(base for base, *_ in SPLITS.values())]
    command = ["signoff", "sim", CONFIG, *BENCHES, "--corner", ",".join(corners), "--samples", "0",
               "-j", str(jobs), "--out", str((OUT / "sim").relative_to(ROOT))]
    print("crossings: " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=SIM_MINUTES * 60)
    (OUT / "sim.log").write_text(result.stdout + result.stderr + f"\nsignoff sim exited with {result.returncode}\n")


def run_split(name, bench, settings):
    base, res, old, new, _ = SPLITS[name]
    source = OUT / "sim" / "spec" / bench / base
    folder = OUT / "split" / name / bench
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    for needed in ("run.sp", "cells.spice"):
        if not (source / needed).is_file():
            raise RunError(f"{source / needed} is missing, so the split case has no deck to start from")
    shutil.copy(source / "cells.spice", folder)
    (folder / "run.sp").write_text(swap_capacitance((source / "run.sp").read_text(), res, old, new))

    env = dict(os.environ, SPICE_USERINIT_DIR=str(OUT / "sim" / "spice"))
    if not (OUT / "sim" / "spice" / ".spiceinit").is_file():
        raise RunError("signoff's .spiceinit is missing from the sim run")
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", str(folder / "run.sp")], cwd=folder, env=env, stdout=log,
                                stderr=subprocess.STDOUT, timeout=RUN_MINUTES * 60)
    text = (folder / "run.log").read_text(errors="replace")
    if result.returncode != 0:
        raise RunError(f"{folder}: ngspice exited with {result.returncode}")
    if errors := re.findall(r"(?im)^.*\berror\b.*$", text):
        raise RunError(f"{folder}: ngspice says {errors[0].strip()!r}")
    if "post" in settings:
        env = dict(os.environ, SIGNOFF_DIR=str(folder))
        result = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", settings["post"]], cwd=ROOT, env=env,
                                capture_output=True, text=True, timeout=RUN_MINUTES * 60)
        (folder / "post.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise RunError(f"{folder}: the post script exited with {result.returncode}: {result.stderr.strip()}")
    return records.check_figures(folder, WANTED[bench])


def collect_split(name, bench, settings):
    return records.check_figures(OUT / "split" / name / bench, WANTED[bench])


def table(results, failures, kind, identity):
    rows = records.binding_rows(ROOT / CONFIG)
    cases = [*CROSSINGS, *SPLITS]
    lines = [
        f"Circuit: {identity}, {kind} netlists. Every column is one run of each bench at that "
        "case, with no mismatch.",
        "",
        "| Case | Transistors, supply, temperature, passives | Run |",
        "|---|---|---|",
    ]
    known = records.corners(ROOT / CONFIG)
    for case in CROSSINGS:
        lines.append(f"| {case} | {records.corner_words(known[case])} | signoff sim {CONFIG} |")
    for case, (base, *_, words) in SPLITS.items():
        lines.append(f"| {case} | {words} | runs/crossings.py: the deck of signoff sim at {base}, "
                     "capacitance files swapped, ngspice and the post script |")
    lines += ["", "| Figure | " + " | ".join(cases) + " |", "|---" * (len(cases) + 1) + "|"]
    for bench in BENCHES:
        for figure in WANTED[bench]:
            cells = []
            for case in cases:
                if (bench, case) in failures:
                    cells.append("failed")
                    continue
                value = results[bench, case][figure]
                missed = records.misses(rows, bench, figure, value)
                cells.append(records.number(value) + (" (missed)" if missed else ""))
            lines.append(f"| {bench}.{figure} | " + " | ".join(cells) + " |")
    if failures:
        lines += ["", "Runs that failed:", ""] + [f"- {bench} at {case}: {why}" for (bench, case), why in sorted(failures.items())]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=DESCRIPTION)
    parser.add_argument("-j", type=int, default=3, help="ngspice runs at a time")
    parser.add_argument("--collect", action="store_true", help="run nothing; write the section from the runs in build/crossings")
    options = parser.parse_args(argv)
    settings = records.bench_settings(ROOT / CONFIG)
    if missing := [bench for bench in BENCHES if bench not in settings]:
        raise RunError(f"{CONFIG} has no bench {missing[0]}")

    if not options.collect:
        shutil.rmtree(OUT, ignore_errors=True)
        OUT.mkdir(parents=True)
        # signoff sim exits with 1 when a row is missed as well, so a run counts by its figures alone
        (OUT / "circuit.txt").write_text(records.circuit_identity())
        run_signoff(options.j)
    kind = records.netlist_kind(OUT / "sim")

    # A collected table names the circuit that the runs were made on, not the one checked out now
    if not (OUT / "circuit.txt").is_file():
        raise RunError(f"{OUT}/circuit.txt is missing, so the circuit of these runs is unknown")
    identity = (OUT / "circuit.txt").read_text().strip()

    results, failures = {}, {}
    for bench in BENCHES:
        for case in CROSSINGS:
            try:
                results[bench, case] = records.check_figures(OUT / "sim" / "spec" / bench / case, WANTED[bench])
            except RunError as error:
                failures[bench, case] = str(error)
    work = collect_split if options.collect else run_split
    with concurrent.futures.ThreadPoolExecutor(max_workers=options.j) as pool:
        futures = {pool.submit(work, case, bench, settings[bench]): (bench, case) for case in SPLITS for bench in BENCHES}
        for future in concurrent.futures.as_completed(futures):
            try:
                results[futures[future]] = future.result()
            except (RunError, subprocess.TimeoutExpired, OSError) as error:
                failures[futures[future]] = str(error)

    return records.record("runs/crossings.py", table(results, failures, kind, identity), f"{len(results)} runs", len(failures))


if __name__ == "__main__":
    sys.exit(records.command("crossings", main))
