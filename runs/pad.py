import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import records
from records import DOC, ROOT, RunError

DESCRIPTION = "make pad: S11 and the eye at tt with 250 fF from each input pin to ground, beside bare pins"
CONFIG = "runs/pad.toml"
CORNER = "tt"
OUT = ROOT / "build" / "pad"
DATASHEET = ROOT / "doc" / "datasheet.md"
DECKS = OUT / "decks"
SECTION = "Pad capacitance at the inputs"
PAD_FF = 250
HEADING = re.compile(r"^\*\s+[A-Z][A-Z -]*$")

# generated bench: the bench of signoff/mamdle.toml that it copies, with the pads added
VARIANTS = {
    "s11_pad": "s11",
    "eye_pad": "eye",
}
WANTED = {
    "eye": ("eye_mv", "bit_errors"),
    "eye_pad": ("eye_mv", "bit_errors"),
    "s11": ("s11_db", "s11_2g5_db"),
    "s11_pad": ("s11_db", "s11_2g5_db"),
}
ROWS = (
    ("S11, worst from 10 MHz to 2.5 GHz (dB)", "s11", "s11_pad", "s11_db"),
    ("S11 at 2.5 GHz (dB)", "s11", "s11_pad", "s11_2g5_db"),
    ("Inner eye (mV)", "eye", "eye_pad", "eye_mv"),
    ("Bit errors", "eye", "eye_pad", "bit_errors"),
)


# DECKS

def pad_deck(deck, capacitance_ff=PAD_FF):
    """The deck with a capacitor from each input pin to ground at the end of its SOURCE section."""
    lines = deck.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip() == "* SOURCE"]
    if len(starts) != 1:
        raise RunError(f"the deck holds {len(starts)} SOURCE sections, not one")
    if len(re.findall(r"(?m)^xdut inp inn ", deck)) != 1:
        raise RunError("the deck has no single xdut on the pins inp and inn")
    end = starts[0] + 1
    while end < len(lines) and lines[end].strip() and not HEADING.match(lines[end]):
        end += 1
    added = [f"* pad and ESD, {capacitance_ff:g} fF a pin", f"cpadp inp 0 {capacitance_ff:g}f",
             f"cpadn inn 0 {capacitance_ff:g}f"]
    return "\n".join(lines[:end] + added + lines[end:]) + "\n"


def relocated(deck, source, target):
    """The deck with each relative include rewritten for a copy in the folder target."""
    def moved(match):
        if os.path.isabs(match[2]):
            return match[0]
        return match[1] + os.path.relpath(Path(source) / match[2], target)
    return re.sub(r"(?im)^(\.include\s+)(\S+)[ \t]*$", moved, deck)


def write_decks(folder=DECKS):
    settings = records.bench_settings()
    folder.mkdir(parents=True, exist_ok=True)
    for name, base in VARIANTS.items():
        source = ROOT / settings[base]["deck"]
        (folder / f"{name}.sp").write_text(relocated(pad_deck(source.read_text()), source.parent, folder))


def check_config():
    """Each bench of the configuration must run the deck written here, with its base bench's post."""
    base_settings = records.bench_settings()
    settings = records.bench_settings(ROOT / CONFIG)
    for name, base in VARIANTS.items():
        if name not in settings:
            raise RunError(f"{CONFIG} has no bench {name}")
        if ROOT / settings[name]["deck"] != DECKS / f"{name}.sp":
            raise RunError(f"{CONFIG} gives {name} the deck {settings[name]['deck']}, not the one written here")
        if settings[name].get("post") != base_settings[base].get("post"):
            raise RunError(f"{CONFIG} gives {name} another post script than {base}")


# RUN

def section(values, failures, identity, kind):
    lines = [
        f"Run: signoff sim {CONFIG} {' '.join(WANTED)} --corner {CORNER} --samples 0, on {identity}, {kind} "
        f"netlists. The pad benches are copies of the s11 and eye benches with {PAD_FF:g} fF from each input pin (inp, "
        "inn) to ground, for the pad and its ESD diodes, after the source's coupling capacitors.",
        "",
        f"| Figure at {CORNER} | Bare pins | {PAD_FF:g} fF a pin |",
        "|---|---|---|",
    ]
    for words, bare, padded, figure in ROWS:
        cells = [records.number(values[bench][figure]) if bench in values else "failed" for bench in (bare, padded)]
        lines.append(f"| {words} | " + " | ".join(cells) + " |")
    if failures:
        lines += ["", "Runs that failed:", "", *failures]
    return "\n".join(lines)


def add_section(path=DOC):
    records.add_section("runs/pad.py", SECTION, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=DESCRIPTION)
    parser.add_argument("-j", type=int, default=2, help="ngspice runs at a time")
    parser.add_argument("--collect", action="store_true", help="run nothing; write the section from build/pad")
    options = parser.parse_args(argv)
    check_config()

    if not options.collect:
        shutil.rmtree(OUT, ignore_errors=True)
        write_decks()
        (OUT / "circuit.txt").write_text(records.circuit_identity())
        command = ["signoff", "sim", CONFIG, *WANTED, "--corner", CORNER, "--samples", "0", "-j", str(options.j),
                   "--out", str((OUT / "sim").relative_to(ROOT))]
        print("pad: " + " ".join(command), flush=True)
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120 * 60)
        (OUT / "sim.log").write_text(result.stdout + result.stderr + f"\nsignoff sim exited with {result.returncode}\n")

    # A collected section names the circuit that the runs were made on, not the one checked out now
    if not (OUT / "circuit.txt").is_file():
        raise RunError(f"{OUT}/circuit.txt is missing, so the circuit of these runs is unknown")
    identity = (OUT / "circuit.txt").read_text().strip()
    values, failures = {}, []
    for bench, names in WANTED.items():
        try:
            values[bench] = records.check_figures(OUT / "sim" / "spec" / bench / CORNER, names)
        except RunError as error:
            failures.append(f"- {bench}: {error}")
    add_section()
    text = section(values, failures, identity, records.netlist_kind(OUT / "sim"))
    records.replace_section("runs/pad.py", text, DATASHEET)
    return records.record("runs/pad.py", text, "the runs", len(failures))


if __name__ == "__main__":
    sys.exit(records.command("pad", main))
