import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

import records
from records import DOC, ROOT, RunError

DESCRIPTION = "make codestep: tap codes stepped and stepped back while PRBS7 runs, with the upper bit skewed"
CONFIG = "runs/codestep.toml"
DECK = ROOT / "benches" / "codestep.sp"
OUT = ROOT / "build" / "codestep"
SECTION = "Code changes while running"
CORNERS = ("ff_hot_low", "ff_cold_high")

# name: (words, LF code A, LF code B, HF code A, HF code B)
CASES = {
    "lf_7_8": ("LF 7 to 8, HF at 15", 7, 8, 15, 15),
    "lf_15_0": ("LF 15 to 0, HF at 15", 15, 0, 15, 15),
    "hf_7_8": ("HF 7 to 8, LF at 15", 15, 15, 7, 8),
    "hf_15_0": ("HF 15 to 0, LF at 15", 15, 15, 15, 0),
    "both_15_0": ("both 15 to 0", 15, 0, 15, 0),
}
SKEWS = (0, 100, 200, 300, 400)  # ps
ORDERS = {"first": 1, "last": -1}  # the deck's order parameter
WANTED = ("bit_errors", "recovery_bits", "recovery_up_bits", "recovery_back_bits", "eye_a_mv", "eye_b_mv",
          "s_cm_step_mv")
SIM_MINUTES = 600


# CASES

def runs(cases, skews, orders):
    """(case, skew in ps, order) of every run; skew 0 has one run with every bit together."""
    found = []
    for case in cases:
        for skew in skews:
            for order in (["together"] if skew == 0 else orders):
                found.append((case, skew, order))
    return found


def bench_name(case, skew, order):
    return f"codestep_{case}_{skew}ps" + ("" if order == "together" else f"_{order}")


def _set_line(deck, pattern, line):
    found = re.findall(pattern, deck, flags=re.MULTILINE)
    if len(found) != 1:
        raise RunError(f"{DECK.relative_to(ROOT)} holds {len(found)} lines matching {pattern!r}, not one")
    return re.sub(pattern, line, deck, flags=re.MULTILINE)


def case_deck(deck, case, skew, order, folder=DECK.parent):
    """The deck with the case's codes, skew and order, and its includes made absolute."""
    _, lf_a, lf_b, hf_a, hf_b = CASES[case]
    deck = _set_line(deck, r"^\.param lf_a=\S+ lf_b=\S+ hf_a=\S+ hf_b=\S+$",
                     f".param lf_a={lf_a} lf_b={lf_b} hf_a={hf_a} hf_b={hf_b}")
    deck = _set_line(deck, r"^\.param skew=\S+ order=\S+$",
                     f".param skew={skew}p order={ORDERS.get(order, 1)}")

    # The copy lives in the run folder, so every include is made absolute
    def absolute(match):
        return f".include {(Path(folder) / match[1]).resolve()}"
    return re.sub(r"(?im)^\.include\s+(\S+)\s*$", absolute, deck)


def write_config(out, base, selected, settings):
    """A configuration that includes base and adds one bench a run, with the post and time of base's codestep."""
    lines = [f'include = "{base}"', ""]
    for run in selected:
        name = bench_name(*run)
        lines += ["[[bench]]", f'name = "{name}"', f'deck = "{(out / "decks" / f"{name}.sp").relative_to(ROOT)}"',
                  f'post = "{settings["post"]}"']
        if "minutes" in settings:
            lines.append(f"minutes = {settings['minutes']}")
        lines.append("")
    (out / "config.toml").write_text("\n".join(lines))


# TABLE

def _post_complaint(folder):
    path = Path(folder) / "post.log"
    if path.is_file():
        lines = path.read_text(errors="replace").splitlines()
        complaints = [line for line in lines if line.startswith("measure.post:")]
        if complaints:
            return complaints[-1]
    return None


def collect(selected, corners, out):
    results, failures = {}, {}
    for corner in corners:
        for run in selected:
            folder = out / "sim" / "spec" / bench_name(*run) / corner
            try:
                results[corner, run] = records.check_figures(folder, WANTED)
            except RunError as error:
                complaint = _post_complaint(folder)
                failures[corner, run] = str(error) + (f" ({complaint})" if complaint else "")
    return results, failures


def worst(results):
    """The run with the most bit errors, then the longest recovery."""
    if not results:
        return None
    return max(results, key=lambda key: (results[key]["bit_errors"], results[key]["recovery_bits"]))


def table(selected, corners, results, failures, base, identity, kind):
    lines = [
        f"Run: signoff sim of the codestep bench (benches/codestep.sp) once a case, on {base} with "
        f"{identity}, {kind} netlists, no mismatch. PRBS7 at 5 Gb/s and 400 mVpp runs through the bench "
        "channel. After one pattern to settle and one at code pair A, the lower three bits of each stepping tap "
        "move to B at a bit boundary, B holds for 191 bits, and the codes step back for 64 more bits. The upper "
        "bit (code3) moves the skew before the lower bits (first) or after them (last). Every bit is sampled at "
        "the best phase of the pattern at A. Recovery is counted from the first pin edge of each step to the "
        "last bit that lies more than 5% of that code's eye from the same pattern position at that code, "
        "settled (the pattern at A, or the last 64 bits at B). The step to B is judged on the bits whose pattern "
        "position those 64 bits hold, which are the first 64 after it. Bit errors count from the first step to "
        "the end, decided at 0 V.",
        "",
        "| Corner | Case | Skew (ps) | Upper bit | Bit errors | Recovery up (bits) | Recovery back (bits) "
        "| Eye A (mV) | Eye B (mV) | S common-mode step (mV) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in corners:
        for run in selected:
            case, skew, order = run
            head = f"| {corner} | {CASES[case][0]} | {skew} | {order} |"
            if (corner, run) in failures:
                lines.append(head + " failed | failed | failed | failed | failed | failed |")
                continue
            found = results[corner, run]
            cells = [found[name] for name in ("bit_errors", "recovery_up_bits", "recovery_back_bits", "eye_a_mv",
                                              "eye_b_mv", "s_cm_step_mv")]
            lines.append(head + " " + " | ".join(records.number(value) for value in cells) + " |")

    lines.append("")
    key = worst(results)
    if key is None:
        lines.append("No run gave its figures, so there is no worst case.")
    else:
        corner, (case, skew, order) = key
        found = results[key]
        lines.append(f"The worst case is {CASES[case][0]} at {corner}, skew {skew} ps with the upper bit {order}: "
                     f"{records.number(found['bit_errors'])} bit errors and a recovery of "
                     f"{records.number(found['recovery_bits'])} bits.")
    if failures:
        lines += ["", "Runs that failed:", ""]
        lines += [f"- {corner}, {CASES[case][0]}, {skew} ps, {order}: {why}"
                  for (corner, (case, skew, order)), why in sorted(failures.items())]
    return "\n".join(lines)


def add_section(path=DOC):
    records.add_section("runs/codestep.py", SECTION, path)


# COMMAND

def _choice(known):
    def parse(text):
        chosen = [item.strip() for item in text.split(",") if item.strip()]
        if unknown := [item for item in chosen if item not in known]:
            raise argparse.ArgumentTypeError(f"unknown {unknown[0]}; choose from {', '.join(map(str, known))}")
        return chosen
    return parse


def main(argv=None):
    parser = argparse.ArgumentParser(description=DESCRIPTION)
    parser.add_argument("-j", type=int, default=3, help="ngspice runs at a time")
    parser.add_argument("--config", default=CONFIG,
                        help=f"configuration that the runs include, with its codestep bench (default {CONFIG}); "
                             "with any other, the section goes to OUT/section.md and not into the doc")
    parser.add_argument("--cases", type=_choice(list(CASES)), default=list(CASES), help="comma-separated")
    parser.add_argument("--skews", type=_choice([str(skew) for skew in SKEWS]), default=[str(skew) for skew in SKEWS],
                        help="comma-separated, in ps")
    parser.add_argument("--orders", type=_choice(list(ORDERS)), default=list(ORDERS), help="comma-separated")
    parser.add_argument("--corners", type=_choice(list(CORNERS) + ["tt"]), default=list(CORNERS),
                        help="comma-separated")
    parser.add_argument("--out", type=Path, default=OUT, help="run folder, under the project")
    parser.add_argument("--collect", action="store_true", help="run nothing; write the section from the runs in OUT")
    options = parser.parse_args(argv)
    out = (ROOT / options.out).resolve()
    if ROOT not in out.parents:
        raise RunError(f"{out} is not inside the project")

    settings = records.bench_settings(ROOT / options.config).get("codestep")
    if settings is None or "post" not in settings:
        raise RunError(f"{options.config} has no codestep bench with a post script")
    known = records.corners(ROOT / options.config)
    if missing := [corner for corner in options.corners if corner not in known]:
        raise RunError(f"{options.config} has no corner {missing[0]}")
    selected = runs(options.cases, [int(skew) for skew in options.skews], options.orders)

    if not options.collect:
        shutil.rmtree(out, ignore_errors=True)
        (out / "decks").mkdir(parents=True)
        base = DECK.read_text()
        for run in selected:
            (out / "decks" / f"{bench_name(*run)}.sp").write_text(case_deck(base, *run))
        write_config(out, options.config, selected, settings)
        (out / "circuit.txt").write_text(records.circuit_identity())

        # signoff sim exits with 1 when a row is missed as well, so a run counts by its figures alone
        command = ["signoff", "sim", str((out / "config.toml").relative_to(ROOT)),
                   *[bench_name(*run) for run in selected], "--corner", ",".join(options.corners),
                   "--samples", "0", "-j", str(options.j), "--out", str((out / "sim").relative_to(ROOT))]
        print("codestep: " + " ".join(command), flush=True)
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=SIM_MINUTES * 60)
        (out / "sim.log").write_text(result.stdout + result.stderr + f"\nsignoff sim exited with {result.returncode}\n")

    # A collected table names the circuit that the runs were made on, not the one checked out now
    if not (out / "circuit.txt").is_file():
        raise RunError(f"{out}/circuit.txt is missing, so the circuit of these runs is unknown")
    identity = (out / "circuit.txt").read_text().strip()
    kind = records.netlist_kind(out / "sim")
    results, failures = collect(selected, options.corners, out)
    text = table(selected, options.corners, results, failures, options.config, identity, kind)

    if options.config != CONFIG:
        (out / "section.md").write_text(text + "\n")
        print(text)
        print(f"codestep: {len(results)} runs on {options.config}, written to {(out / 'section.md').relative_to(ROOT)} "
              "and not into the doc")
        return 1 if failures else 0
    add_section()
    return records.record("runs/codestep.py", text, f"{len(results)} runs", len(failures))


if __name__ == "__main__":
    sys.exit(records.command("codestep", main))
