import argparse
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import records
from records import ROOT, RunError

DESCRIPTION = "make noise-budget: the noise bench at ff_hot_low, split into its terms"
CONFIG = "signoff/crossings.toml"
CORNER = "ff_hot_low"
OUT = ROOT / "build" / "noise_budget"
NOISE = re.compile(r"^(noise v\(outp,outn\) vin dec \d+ \S+ \S+)$", re.M)
TERM = re.compile(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$")

# Device totals and the parts that ngspice lists under them
MOSFET_TOTAL = re.compile(r"^inoise_total\.m\.(.+)\.msky130_fd_pr__\w+$")
MOSFET_PART = re.compile(r"^inoise_total\.m\..+\.msky130_fd_pr__\w+\.\w+$")
RESISTOR_PART = re.compile(r"^inoise_total_r.*_(thermal|1overf)$")
RESISTOR_TOTAL = re.compile(r"^inoise_total_r(\..+|\w+)$")

BLOCKS = ("preamp", "core", "line", "output", "bias")
BENCH = "bench"
DUMMIES = "dummies"
CODES = tuple(f"{tap}_code{bit}" for tap in ("lf", "hf") for bit in range(4))
PREAMP_SIGNALS = {"inp", "inn", "ap", "an", "sp", "sn"}


@dataclass(frozen=True)
class Device:
    path: str  # instance path from the deck's top level, as ngspice names it
    block: str
    kind: str  # fet or res
    nets: tuple  # drain, gate and source of a fet, the two ends of a resistor


def gate(*names):
    return lambda device: device.kind == "fet" and device.nets[1] in names


def ends(*pairs):
    wanted = [set(pair) for pair in pairs]
    return lambda device: device.kind == "res" and set(device.nets) in wanted


def touches(*names):
    return lambda device: device.kind == "res" and bool(set(names) & set(device.nets))


def either(*tests):
    return lambda device: any(test(device) for test in tests)


# Each device outside the dummies must pass exactly one test of its block. The nets are the block's own
# names, and a sub-cell's internal net is named as Magic flattens it (xbuf_tail).
GROUPS = (
    ("source resistors", BENCH, touches("cp", "cn")),
    ("load resistor", BENCH, ends(("outp", "outn"))),
    ("tap-code and pd ties and source reference", BENCH,
     either(touches("pd", "lfset", "hfset", *CODES), ends(("srcn", "0")))),
    ("input terminations", "preamp", ends(("inp", "vcm"), ("inn", "vcm"))),
    ("PRE1 pair", "preamp", gate("inp", "inn")),
    ("PRE1 loads", "preamp", ends(("vdd", "ap"), ("vdd", "an"))),
    ("PRE2 pair", "preamp", gate("ap", "an")),
    ("R_S loads", "preamp", ends(("vdd", "sp"), ("vdd", "sn"))),
    ("preamp tails and common mode", "preamp",
     either(gate("ib", "pd", "pdb"), lambda device: device.kind == "res" and not PREAMP_SIGNALS & set(device.nets))),
    ("buffer pair", "core", gate("bp", "bn")),
    ("HF tap pair", "core", gate("l6p", "l6n")),
    ("LF tap pair", "core", gate("l8p", "l8n")),
    ("buffer tail", "core", gate("ib_buf")),
    ("tail_dacs", "core", gate("ib_lf", "ib_hf", *CODES)),
    ("line inductor loss", "line", lambda device: device.kind == "res" and "vdd" not in device.nets),
    ("line terminations", "line", ends(*(("vdd", end) for end in ("lp", "ln", "lfp", "lfn")))),
    ("output pair", "output", gate("ip", "in")),
    ("output back-termination", "output", ends(("vdd", "outp"), ("vdd", "outn"))),
    ("output tail", "output", gate("ib")),
    ("bias", "bias", lambda device: True),
)
GROUP_NAMES = (DUMMIES, *(name for name, _, _ in GROUPS))


# NETLIST

def statements(text):
    found, control = [], False
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", raw.strip())[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.lower().startswith(".control"):
            control = True
        elif line.lower().startswith(".endc"):
            control = False
        elif control:
            continue
        elif line.startswith("+"):
            if not found:
                raise RunError(f"continuation with nothing to continue: {raw}")
            found[-1] += " " + line[1:]
        else:
            found.append(line)
    return [re.sub(r"\s*=\s*", "=", line) for line in found]


class Netlist:
    """A deck and the cell netlists that replace its own copies of those cells, as signoff runs them."""

    def __init__(self, deck, cells=()):
        self.cells, self.top, self.given, self.read = {}, [], set(), set()
        for path in cells:
            self.load(Path(path), given=True)
        self.load(Path(deck), given=False, title=True)

    def load(self, path, given, title=False):
        if not path.is_file():
            raise RunError(f"{path} is missing")
        if path.resolve() in self.read:
            return
        self.read.add(path.resolve())
        current = None
        text = path.read_text()
        if title:
            text = text.partition("\n")[2]
        for line in statements(text):
            if line.lower().startswith(".include"):
                target = line.split()[1].strip("'\"")
                if not target.startswith("/"):
                    self.load(path.parent / target, given)
                continue
            words = line.lower().split()
            if words[0] == ".subckt":
                name = words[1]
                ports = [word for word in words[2:] if "=" not in word]
                if name in self.given and not given:
                    current = (ports, [])  # the deck's own copy of a cell, dropped
                    continue
                if name in self.cells:
                    raise RunError(f"{path} defines {name} a second time")
                current = self.cells[name] = (ports, [])
                if given:
                    self.given.add(name)
            elif words[0] == ".ends":
                current = None
            elif words[0] == ".end":
                break
            elif not words[0].startswith("."):
                (self.top if current is None else current[1]).append(instance(words, path))

    def devices(self):
        """{path: Device} of every MOSFET and resistor, with its nets named in its own block."""
        found = {}
        self.walk(self.top, {}, "", BENCH, (), found)
        return found

    def walk(self, elements, outer, prefix, block, path, found):
        def net(node):
            if node in outer or node == "0":
                return outer.get(node, node)
            return f"{prefix}_{node}" if prefix else node

        for name, nodes, model in elements:
            where = (*path, name)
            if name.startswith("x") and model in self.cells:
                ports, children = self.cells[model]
                if len(ports) != len(nodes):
                    raise RunError(f"{'.'.join(where)} gives {model} {len(nodes)} nets for {len(ports)} ports")
                if block == BENCH and model in BLOCKS:
                    self.walk(children, {port: port for port in ports}, "", model, where, found)
                else:
                    inner = f"{prefix}_{name}" if prefix else name
                    self.walk(children, dict(zip(ports, map(net, nodes))), inner, block, where, found)
                continue
            kind = device_kind(name, model)
            if kind:
                count = 3 if kind == "fet" else 2
                found[".".join(where)] = Device(".".join(where), block, kind, tuple(map(net, nodes[:count])))


def instance(words, path):
    """(name, nodes, model) of one element line; model is None for a bare R, C, L or source."""
    name = words[0]
    if name[0] == "x":
        plain = [word for word in words[1:] if "=" not in word]
        if len(plain) < 2:
            raise RunError(f"{path}: unparsed instance {' '.join(words)}")
        return name, plain[:-1], plain[-1]
    if name[0] == "m":
        if len(words) < 6:
            raise RunError(f"{path}: unparsed MOSFET {' '.join(words)}")
        return name, words[1:5], words[5]
    if len(words) < 3:
        raise RunError(f"{path}: unparsed element {' '.join(words)}")
    return name, words[1:3], None


def device_kind(name, model):
    """fet, res, or None for a device that makes no noise."""
    if name[0] == "r":
        return "res"
    if name[0] in "clvi":
        return None
    if name[0] in "xm" and "fet" in model:
        return "fet"
    if name[0] == "x" and "__res_" in model:
        return "res"
    if name[0] == "x" and "__cap_" in model:
        return None
    raise RunError(f"{name} ({model}) is a device of no known kind")


def group(device):
    if len(set(device.nets)) == 1:
        return DUMMIES
    fits = [name for name, block, test in GROUPS if block == device.block and test(device)]
    if len(fits) != 1:
        nets = " ".join(device.nets)
        raise RunError(f"{device.path} ({device.block}: {nets}) fits "
                       + (" and ".join(fits) if fits else "no group"))
    return fits[0]


def grouped(devices):
    """{group: [device paths]} of every group, or RunError naming a group that catches nothing."""
    found = {name: [] for name in GROUP_NAMES}
    for device in devices.values():
        found[group(device)].append(device.path)
    if empty := [name for name, members in found.items() if not members]:
        raise RunError(f"no device fits the group {empty[0]}")
    return found


def cell_netlists(config=ROOT / CONFIG):
    """The netlist files that a configuration gives its cells: the extraction where there is one."""
    text = tomllib.loads(Path(config).read_text())
    files = []
    for cell in text.get("cell", []):
        chosen = cell.get("extracted") or cell.get("schematic")
        files += [ROOT / name for name in ([chosen] if isinstance(chosen, str) else chosen)]
    library = text.get("library", {})
    files += [ROOT / library["schematic"].format(cell=name) for name in library.get("cells", [])]
    return files


# RUN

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


def device_terms(path):
    """inoise_total and {device path: its integral} of one noise_terms.txt."""
    total, found = None, {}
    for line in Path(path).read_text().splitlines():
        match = TERM.match(line)
        if not match:
            raise RunError(f"{path}: unparsed line {line!r}")
        name, value = match.group(1).lower(), float(match.group(2))
        if name == "inoise_total":
            total = value
        elif not name.startswith("inoise_total") or MOSFET_PART.match(name) or RESISTOR_PART.match(name):
            continue
        elif mosfet := MOSFET_TOTAL.match(name):
            found[mosfet.group(1)] = value
        elif resistor := RESISTOR_TOTAL.match(name):
            # a resistor of the deck's top level is r<name>, one in a subcircuit r.<path>
            inner = resistor.group(1)
            found[inner[1:] if inner.startswith(".") else "r" + inner] = value
        else:
            raise RunError(f"{path}: noise term {name} is neither a device total nor a part of one")
    if total is None:
        raise RunError(f"{path} holds no inoise_total")
    return total, found


def split(terms, devices):
    """{group: (noise power, devices)} of the device terms. A term is owned by the device on the longest
    leading part of its path, because the kit's own subcircuits add their inner names below it."""
    shares = {}
    for name, value in terms.items():
        parts = name.split(".")
        owner = next((".".join(parts[:end]) for end in range(len(parts), 0, -1) if ".".join(parts[:end]) in devices),
                     None)
        if owner is None:
            raise RunError(f"noise term {name} fits no group: no device of the netlist owns it")
        label = group(devices[owner])
        power, members = shares.get(label, (0.0, set()))
        shares[label] = (power + value ** 2, members | {owner})
    return {label: (power, len(members)) for label, (power, members) in shares.items()}


def budget(folder):
    folder = Path(folder)
    total, terms = device_terms(folder / "noise_terms.txt")
    devices = Netlist(folder / "run.sp", [folder / "cells.spice"]).devices()
    shares = split(terms, devices)
    if empty := [name for name in GROUP_NAMES if name not in shares]:
        raise RunError(f"the group {empty[0]} catches no noise term of {folder}")
    return total, shares


def section(total, shares, kind):
    summed = sum(power for power, _ in shares.values())
    lines = [
        f"Run: signoff sim {CONFIG} noise --corner {CORNER}, then the same deck with one summary point, on "
        f"{records.circuit_identity()}, {kind} netlists. Each term is the integral of that group's noise from "
        f"10 MHz to 5 GHz, referred to the source EMF. The terms add in power to {summed ** 0.5 * 1e6:.0f} uV, "
        f"against {total * 1e6:.0f} uV for the whole. Devices are grouped by the nets that they join in their "
        "own block, read from the netlist that the run simulated.",
        "",
        "| Term | Devices | uV rms | Share of the power |",
        "|---|---|---|---|",
    ]
    for label, (power, count) in sorted(shares.items(), key=lambda item: -item[1][0]):
        lines.append(f"| {label} | {count} | {power ** 0.5 * 1e6:.0f} | {100 * power / summed:.1f}% |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=DESCRIPTION)
    parser.parse_args(argv)
    folder = run()
    total, shares = budget(folder)
    return records.record("runs/noise_budget.py", section(total, shares, records.netlist_kind(OUT)), "the budget")


if __name__ == "__main__":
    sys.exit(records.command("noise_budget", main))
