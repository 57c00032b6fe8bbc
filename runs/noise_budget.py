import argparse
import os
import re
import subprocess
import sys

import records
from records import ROOT, RunError

DESCRIPTION = "make noise-budget: the noise bench at ff_hot_low, split into its terms"
CONFIG = "signoff/crossings.toml"
CORNER = "ff_hot_low"
OUT = ROOT / "build" / "noise_budget"
NOISE = re.compile(r"^(noise v\(outp,outn\) vin dec \d+ \S+ \S+)$", re.M)
TERM = re.compile(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$")

# Devices of the flat core extraction, by the nets on their terminals
CORE_GROUPS = (
    ("dummies", lambda d, g, s: d == s),
    ("buffer pair", lambda d, g, s: g in ("bp", "bn")),
    ("HF tap pair", lambda d, g, s: g in ("l6p", "l6n")),
    ("LF tap pair", lambda d, g, s: g in ("l8p", "l8n")),
    ("buffer tail", lambda d, g, s: g == "ib_buf"),
    ("tail_dacs", lambda d, g, s: g in ("ib_lf", "ib_hf") or "code" in g),
)

# Everything else, by instance path
GROUPS = (
    ("source resistors", r"^r(sp|sn)$"),
    ("load resistor", r"^rload$"),
    ("tap-code ties and source reference", r"^r(lc\d|hc\d|lfup|lfdown|hfup|hfdown|ref)$"),
    ("input terminations", r"xpre\.xrt[pn]\."),
    ("PRE1 pair", r"xpre\.xm1[pn]\."),
    ("PRE1 loads", r"xpre\.xr1[pn]\."),
    ("PRE2 pair", r"xpre\.xm2[pn]\."),
    ("R_S loads", r"xpre\.xrs[pn]\."),
    ("preamp tails and common mode", r"xpre\."),
    ("line inductor loss", r"xline\.r[pn]\d+$"),
    ("line terminations", r"xline\."),
    ("output pair", r"xout\.xm[pn]\."),
    ("output back-termination", r"xout\.xro[pn]\."),
    ("output tail", r"xout\."),
    ("bias", r"xbias\."),
)


def run():
    command = ["signoff", "sim", CONFIG, "noise", "--corner", CORNER, "--out", str(OUT.relative_to(ROOT))]
    print("noise-budget: " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=30 * 60)
    (OUT.parent / "noise_budget.log").write_text(result.stdout + result.stderr)
    folder = OUT / "spec" / "noise" / CORNER
    deck = (folder / "run.sp").read_text() if (folder / "run.sp").is_file() else ""
    if not NOISE.search(deck):
        raise RunError(f"{folder}/run.sp has no noise line to split, see build/noise_budget.log")

    # The same deck again, with one summary point so that ngspice lists every device's integral
    deck = NOISE.sub(r"\1 1", deck).replace(".endc", "setplot noise2\nprint all > noise_terms.txt\n.endc", 1)
    (folder / "terms.sp").write_text(deck)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(OUT / "spice"))
    with open(folder / "terms.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "terms.sp"], cwd=folder, env=env, stdout=log,
                                stderr=subprocess.STDOUT, timeout=30 * 60)
    if result.returncode != 0 or not (folder / "noise_terms.txt").is_file():
        raise RunError(f"{folder}/terms.sp failed, see terms.log there")
    return folder


def core_devices(cells):
    text = cells.read_text()
    body = re.search(r"^\.subckt core .*?^\.ends", text, re.M | re.S)
    if not body:
        raise RunError(f"{cells} holds no extracted core")
    found = {}
    for line in body.group(0).splitlines():
        words = line.split()
        if words and words[0][0] in "Xx" and len(words) > 5 and "fet" in words[5]:
            drain, gate, source = (word.lower() for word in words[1:4])
            group = next((name for name, test in CORE_GROUPS if test(drain, gate, source)), None)
            if group is None:
                raise RunError(f"core device {words[0]} fits no group: {line}")
            found[words[0].lower()] = group
    return found


def budget(folder):
    values = {}
    for line in (folder / "noise_terms.txt").read_text().splitlines():
        if match := TERM.match(line):
            values[match.group(1).lower()] = float(match.group(2))
    if "inoise_total" not in values:
        raise RunError(f"{folder}/noise_terms.txt holds no inoise_total")
    core = core_devices(folder / "cells.spice")

    # Device totals only: a MOSFET's line ends at its model, a resistor's at its body or head
    shares = {}
    for name, value in values.items():
        mosfet = re.match(r"^inoise_total\.m\..*\.msky130_fd_pr__\w+$", name)
        resistor = re.match(r"^inoise_total_r", name) and not re.search(r"_(thermal|1overf)$", name)
        if not (mosfet or resistor):
            continue
        path = re.sub(r"^inoise_total[._](m\.|r\.)?", "", name).removeprefix("xdut.xsplit.")
        if path.startswith("xcore."):
            group = core.get(path.split(".")[1])
        else:
            group = next((label for label, pattern in GROUPS if re.search(pattern, path)), None)
        if group is None:
            raise RunError(f"noise term {name} fits no group")
        shares[group] = shares.get(group, 0.0) + value ** 2
    return values["inoise_total"], shares


def section(total, shares, kind):
    summed = sum(shares.values())
    lines = [
        f"Run: signoff sim {CONFIG} noise --corner {CORNER}, then the same deck with one summary point, on "
        f"{records.circuit_identity()}, {kind} netlists. Each term is the integral of that group's noise from "
        f"10 MHz to 5 GHz, referred to the source EMF. The terms add in power to {summed ** 0.5 * 1e6:.0f} uV, "
        f"against {total * 1e6:.0f} uV for the whole.",
        "",
        "| Term | uV rms | Share of the power |",
        "|---|---|---|",
    ]
    for group, power in sorted(shares.items(), key=lambda item: -item[1]):
        lines.append(f"| {group} | {power ** 0.5 * 1e6:.0f} | {100 * power / summed:.1f}% |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=DESCRIPTION)
    parser.parse_args(argv)
    folder = run()
    total, shares = budget(folder)
    return records.record("runs/noise_budget.py", section(total, shares, records.netlist_kind(OUT)), "the budget")


if __name__ == "__main__":
    sys.exit(records.command("noise_budget", main))
