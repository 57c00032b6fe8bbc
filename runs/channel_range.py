import argparse
import json
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import records
from records import ROOT, RunError

sys.path.insert(0, str(ROOT))
from benches import gen_channel  # noqa: E402
from measure.prbs import prbs7  # noqa: E402
from model import channel, eye  # noqa: E402
from model.bench import load  # noqa: E402
from model.testbenches import ModelError  # noqa: E402

DESCRIPTION = "make channel-range: the eye through the bench channel scaled from 0 to 16 dB and at four swings, on the transistors and in the model"
CONFIG = "runs/channel_range.toml"
DECK = ROOT / "benches" / "eye.sp"
DATASHEET = ROOT / "doc" / "datasheet.md"
OUT = ROOT / "build" / "channel_range"
CORNERS = ("tt", "ss_hot_low")
SWING = 400                      # mVpp into a matched load, the eye bench's own
SWINGS = (100, 400, 800, 1200)   # mVpp, through AMPLITUDE_LOSS
AMPLITUDE_LOSS = 8
COMPARED = ((8, 400), (12, 400), (16, 400), (12, 100))  # (dB, mVpp) where the model meets the transistors
SIM_MINUTES = 240
PIN_TOLERANCE_DB = 0.01


# CASES

def cases(picks):
    """{corner: [(loss, swing, lf, hf)]}: every channel with the model's codes and with the taps off, and the swings."""
    found = {}
    for corner in CORNERS:
        runs = []
        for loss in channel.LOSSES:
            lf, hf = picks[corner][str(loss)][:2]
            runs += [(loss, SWING, lf, hf), (loss, SWING, 0, 0)]
        lf, hf = picks[corner][str(AMPLITUDE_LOSS)][:2]
        runs += [(AMPLITUDE_LOSS, swing, lf, hf) for swing in SWINGS if swing != SWING]
        for loss, swing in COMPARED:
            lf, hf = picks[corner][str(loss)][:2]
            runs.append((loss, swing, lf, hf))
        found[corner] = list(dict.fromkeys(runs))
    return found


def bench_name(loss, swing, lf, hf):
    return f"eye_{loss}db_{swing}mv_{lf}_{hf}"


# DECKS

def _replace_once(deck, pattern, text):
    found = re.findall(pattern, deck, flags=re.MULTILINE)
    if len(found) != 1:
        raise RunError(f"{DECK.relative_to(ROOT)} holds {len(found)} lines matching {pattern!r}, not one")
    return re.sub(pattern, lambda _: text, deck, flags=re.MULTILINE)


def case_deck(deck, loss, swing, lf, hf, channel_file, folder=DECK.parent):
    """The eye bench with its channel scaled, its EMF scaled and its code pins tied to the pair."""
    deck = _replace_once(deck, r"^\.include channel\.spice$", f".include {channel_file.resolve()}")
    scale = swing / SWING
    deck = _replace_once(deck, r"^rsp srcp chp 50$",
                         f"* EMF scaled by {scale:g}\nesp srcpx 0 srcp 0 {scale:g}\nrsp srcpx chp 50")
    deck = _replace_once(deck, r"^rsn srcn chn 50$", f"esn srcnx 0 srcn 0 {scale:g}\nrsn srcnx chn 50")
    pins = [f"r{tap[0]}c{bit} {tap}_code{bit} {'vdd' if (code >> bit) & 1 else '0'} 1k"
            for tap, code in (("lf", lf), ("hf", hf)) for bit in range(4)]
    deck = _replace_once(deck, r"^\.include tap_codes\.inc$", "* code pins tied through 1k\n" + "\n".join(pins))

    def absolute(match):
        return f".include {(Path(folder) / match[1]).resolve()}"
    return re.sub(r"(?im)^\.include[ \t]+(?!/)(\S+)[ \t]*$", absolute, deck)


def write_decks(runs):
    decks = OUT / "decks"
    decks.mkdir(parents=True, exist_ok=True)
    text = DECK.read_text()
    for loss in channel.LOSSES:
        gen_channel.write_spice(decks / f"channel_{loss}db.spice", gen_channel.line(loss), "make channel-range")
    names = {}
    for corner, selected in runs.items():
        for run in selected:
            name = bench_name(*run)
            names[name] = run
            (decks / f"{name}.sp").write_text(case_deck(text, *run, decks / f"channel_{run[0]}db.spice"))
    post = records.bench_settings(ROOT / CONFIG)["eye"]["post"]
    lines = [f'include = "{CONFIG}"', ""]
    for name in names:
        lines += ["[[bench]]", f'name = "{name}"', f'deck = "{(decks / f"{name}.sp").relative_to(ROOT)}"',
                  f'post = "{post}"', ""]
    (OUT / "config.toml").write_text("\n".join(lines))


# MODEL

def model_folder(corner):
    return OUT / "model" / "spec" / "model" / corner


def check_pins(blocks, corner):
    """The channel path computed from the bench channel's ABCD must match the preamp testbench's own."""
    ratio = channel.pins(blocks, gen_channel.BENCH) / blocks.pin_channel
    inside = blocks.frequency <= 20e9
    worst = float(np.max(np.abs(20 * np.log10(np.abs(ratio[inside])))))
    if worst > PIN_TOLERANCE_DB:
        raise RunError(f"at {corner} the computed pins differ from the simulated ones by {worst:.3g} dB")


def model_picks():
    """{corner: {loss: (lf, hf, eye mV, bit errors)}}, the code pair that the model opens widest at SWING."""
    picks = {}
    for corner in CORNERS:
        blocks, curves = load(model_folder(corner)), eye.curves(model_folder(corner))
        picks[corner] = {}
        for loss in channel.LOSSES:
            lf, hf, opening, errors = channel.best_codes(channel.through(blocks, gen_channel.line(loss)), curves,
                                                         bits=prbs7())
            picks[corner][str(loss)] = (lf, hf, opening * 1e3, errors)
            print(f"channel-range: model at {corner}, {loss} dB: codes ({lf}, {hf}), eye {opening * 1e3:.1f} mV",
                  flush=True)
    return picks


def model_eyes(runs, linear=False):
    """{(corner, run): (eye in mV, bit errors)} of the model; linear takes every block's curve as a straight line."""
    found = {}
    for corner, selected in runs.items():
        blocks = load(model_folder(corner))
        curves = eye.linear_curves() if linear else eye.curves(model_folder(corner))
        for loss, swing, lf, hf in selected:
            opening, errors = channel.eye_at(channel.through(blocks, gen_channel.line(loss)), curves, lf, hf,
                                             swing / SWING, bits=prbs7())
            found[corner, (loss, swing, lf, hf)] = (opening * 1e3, errors)
    return found


# RUNS

def simulate(command, log, minutes):
    print("channel-range: " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=minutes * 60)
    log.write_text(result.stdout + result.stderr + f"\nsignoff sim exited with {result.returncode}\n")


def transistor_eyes(runs):
    found, failures = {}, {}
    for corner, selected in runs.items():
        for run in selected:
            folder = OUT / "sim" / corner / "spec" / bench_name(*run) / corner
            try:
                figures = records.check_figures(folder, ("eye_mv", "bit_errors"))
                found[corner, run] = (figures["eye_mv"], int(figures["bit_errors"]))
            except RunError as error:
                failures[corner, run] = str(error)
    return found, failures


# TABLES

def _cell(found, key):
    if key not in found:
        return "failed"
    opening, errors = found[key]
    return f"{opening:.1f}" + (f" ({errors} errors)" if errors else "")


def tables(runs, picks, transistors, model, linear, identity, kind):
    losses = {loss: gen_channel.loss_db(2.5e9, gen_channel.line(loss))[0] for loss in channel.LOSSES}
    head = (f"Generated by runs/channel_range.py (make channel-range) on {identity}, {kind} netlists. Each eye is "
            "the eye bench's inner eye of PRBS7 at 5 Gb/s (signoff sim of a copy of the eye bench, no mismatch), "
            "with the bench channel's loss scaled and its shape kept, and the source EMF scaled; swings are into "
            "a matched load. The model's eye is its large-signal solution over one PRBS7 period with each block's "
            "static curve, and its codes are the pair whose eye it opens widest at 400 mVpp through that channel.")
    channel_lines = [head + " The last column is the model's eye at the same codes with every block linear, "
                     "which no swing limits.", "",
                     "| Channel at 2.5 GHz (dB) | Corner | Model's codes (LF, HF) | Eye, model's codes (mV) "
                     "| Eye, taps off (mV) | Model, model's codes (mV) | Model, every block linear (mV) |",
                     "|---|---|---|---|---|---|---|"]
    for loss in channel.LOSSES:
        for corner in CORNERS:
            lf, hf = picks[corner][str(loss)][:2]
            key = (corner, (loss, SWING, lf, hf))
            channel_lines.append(f"| {losses[loss]:.2f} | {corner} | {lf}, {hf} | {_cell(transistors, key)} | "
                                 f"{_cell(transistors, (corner, (loss, SWING, 0, 0)))} | {_cell(model, key)} | "
                                 f"{_cell(linear, key)} |")

    swing_lines = [head, "", f"Through the {losses[AMPLITUDE_LOSS]:.2f} dB channel with its model's codes:", "",
                   "| Swing (mVpp) | " + " | ".join(f"Eye at {corner} (mV)" for corner in CORNERS) + " |",
                   "|---" * (len(CORNERS) + 1) + "|"]
    for swing in SWINGS:
        cells = [_cell(transistors, (corner, (AMPLITUDE_LOSS, swing, *picks[corner][str(AMPLITUDE_LOSS)][:2])))
                 for corner in CORNERS]
        swing_lines.append(f"| {swing} | " + " | ".join(cells) + " |")

    model_lines = [head, "", "| Channel (dB) | Swing (mVpp) | Corner | Codes | Transistors (mV) | Model (mV) "
                   "| Model less transistors (mV) |", "|---|---|---|---|---|---|---|"]
    for loss, swing in COMPARED:
        for corner in CORNERS:
            lf, hf = picks[corner][str(loss)][:2]
            key = (corner, (loss, swing, lf, hf))
            difference = (f"{model[key][0] - transistors[key][0]:+.1f}" if key in transistors and key in model
                          else "failed")
            model_lines.append(f"| {losses[loss]:.2f} | {swing} | {corner} | {lf}, {hf} | {_cell(transistors, key)} "
                               f"| {_cell(model, key)} | {difference} |")
    return {"channel range": "\n".join(channel_lines), "swing": "\n".join(swing_lines),
            "model against transistors": "\n".join(model_lines)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=DESCRIPTION)
    parser.add_argument("-j", type=int, default=3, help="ngspice runs at a time")
    parser.add_argument("--collect", action="store_true", help="run nothing; write the tables from build/channel_range")
    options = parser.parse_args(argv)

    if not options.collect:
        OUT.mkdir(parents=True, exist_ok=True)
        (OUT / "circuit.txt").write_text(records.circuit_identity())
        simulate(["signoff", "sim", CONFIG, "model", "--corner", ",".join(CORNERS), "--samples", "0",
                  "-j", str(options.j), "--out", str((OUT / "model").relative_to(ROOT))], OUT / "model.log", 60)
        (OUT / "picks.json").write_text(json.dumps(model_picks(), indent=1))
    if not (OUT / "circuit.txt").is_file() or not (OUT / "picks.json").is_file():
        raise RunError(f"{OUT} holds no circuit.txt or picks.json, so there is nothing to collect")
    identity = (OUT / "circuit.txt").read_text().strip()
    picks = json.loads((OUT / "picks.json").read_text())
    runs = cases(picks)

    if not options.collect:
        write_decks(runs)
        for corner, selected in runs.items():
            simulate(["signoff", "sim", str((OUT / "config.toml").relative_to(ROOT)),
                      *[bench_name(*run) for run in selected], "--corner", corner, "--samples", "0",
                      "-j", str(options.j), "--out", str((OUT / "sim" / corner).relative_to(ROOT))],
                     OUT / f"sim_{corner}.log", SIM_MINUTES)

    for corner in CORNERS:
        check_pins(load(model_folder(corner)), corner)
    transistors, failures = transistor_eyes(runs)
    model, linear = model_eyes(runs), model_eyes(runs, linear=True)
    kind = records.netlist_kind(OUT / "sim" / CORNERS[0])
    for name, text in tables(runs, picks, transistors, model, linear, identity, kind).items():
        records.replace_section(f"runs/channel_range.py: {name}", text, DATASHEET)
    if failures:
        for (corner, run), error in failures.items():
            print(f"channel-range: {bench_name(*run)} at {corner}: {error}", file=sys.stderr)
        return 1
    print(f"channel-range: tables written in {DATASHEET.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(records.command("channel_range", main, (ModelError,)))
