import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure.raw import MeasureError, read

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CIRCUITS = ROOT / "circuits"

SWEEP = "dec 100 100k 20g"
NOISE_SWEEP = "dec 50 10meg 5g"
CODES = tuple(range(16))
FULL = 15

# differential ports, by their node names in mamdle_split
PORTS = {"s": ("sp", "sn"), "l0": ("l0p", "l0n"), "l6": ("l6p", "l6n"), "l8": ("l8p", "l8n"),
         "out": ("outp", "outn"), "in": ("inp", "inn")}
CORE_PORTS = ("s", "l0", "l6", "l8")
LINE_PORTS = ("l0", "l6", "l8")
BIAS_OUTPUTS = ("ib_pre", "ib_buf", "ib_lf", "ib_hf", "ib_out")

# whole-circuit code pairs (LF, HF) run beside the blocks; the first gives the operating point
WHOLE_CODES = ((15, 15), (15, 0), (0, 0), (8, 8))


class ModelError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls):
        names = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise ModelError(f"the model bench runs under signoff, and {', '.join(missing)} is not set")
        return cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]),
                   Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                   Path(os.environ["SIGNOFF_DIR"]))


def split_headers(corner):
    """Headers with the MIM capacitance at its other extreme, as {"cap_high" or "cap_low": path}.

    A typical corner has no extreme, so it gets both, with the resistance and wire files left typical.
    """
    text = corner.header.read_text()
    found = re.findall(r"/parameters_cap_(\w+)\.spice", text)
    if len(found) != 1:
        raise ModelError(f"{corner.header}: holds {len(found)} capacitance parameter files, not one")
    old = found[0]
    headers = {}
    for new in (("high", "low") if old == "nom" else ("low" if old == "high" else "high",)):
        swapped = text.replace(f"/parameters_cap_{old}.spice", f"/parameters_cap_{new}.spice")
        if old != "nom":
            swapped, count = re.subn(rf"/res_(\w+?)__cap_{old}(__lin)?\.spice", rf"/res_\1__cap_{new}\2.spice", swapped)
            if count != 2:
                raise ModelError(f"{corner.header}: holds {count} split files of capacitance {old}, not two")
        path = corner.folder / f"header_cap_{new}.spice"
        path.write_text(swapped)
        headers[f"cap_{new}"] = path
    return headers


# BENCH PIECES

def sections(name):
    """The circuit lines of a whole-circuit bench by section heading, includes made absolute."""
    found = {"": [], "DUT": []}
    heading = ""
    for line in (BENCHES / name).read_text().splitlines()[1:]:
        if line.lower().startswith(".control"):
            break
        if re.match(r"\*\s+[A-Z][A-Z -]+$", line):
            heading = line[1:].strip()
            found.setdefault(heading, [])
            continue
        if not line.strip() or line.startswith("*"):
            continue
        fields = line.split()
        if fields[0].lower() == ".include":
            target = (BENCHES / fields[1]).resolve()
            if target.name in ("core.spice", "mamdle.spice", "tap_codes.inc"):
                continue
            line = f".include {target}"
        found["DUT" if fields[0].lower() == "xdut" else heading].append(line)
    return found


def suffixed(line, suffix):
    """An element line with its name and every node but ground and vdd suffixed, for a second copy."""
    fields = line.split()
    kind = fields[0][0].lower()
    count = {"r": 2, "c": 2, "l": 2, "v": 2}.get(kind)
    if kind == "x":
        count = next(index for index, field in enumerate(fields) if "=" in field or index == len(fields) - 1) - 1
    if count is None:
        raise ModelError(f"cannot copy the line '{line}'")
    nodes = [node if node in ("0", "vdd") else node + suffix for node in fields[1:1 + count]]
    return " ".join([fields[0] + suffix, *nodes, *fields[1 + count:]])


def code_sources():
    lines = ["* TAP CODE PINS"]
    for tap in ("lf", "hf"):
        for bit in range(4):
            lines += [f"r{tap}c{bit} {tap}_code{bit} {tap}b{bit} 1k", f"v{tap}b{bit} {tap}b{bit} 0 dc {{vdd}}"]
    return lines


def set_codes(lf, hf, vdd):
    return [f"alter v{tap}b{bit} dc = {vdd if (code >> bit) & 1 else 0}"
            for tap, code in (("lf", lf), ("hf", hf)) for bit in range(4)]


def wire_loads(nodes):
    """The estimated wire capacitors of mamdle_split that sit on these nodes."""
    text = (CIRCUITS / "mamdle.spice").read_text()
    body = re.search(r"^\.subckt mamdle_split .*?^\.ends", text, re.S | re.M)
    if body is None:
        raise ModelError("circuits/mamdle.spice holds no mamdle_split")
    lines = []
    for line in body.group(0).splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0][0] in "cC" and fields[2] == "vss" and fields[1] in nodes:
            lines.append(f"{fields[0]} {fields[1]} 0 {fields[3]}")
    return lines


def holds(ports, op, suffix=""):
    """A DC source on each port node at its whole-circuit voltage, to excite the port or read its current."""
    return [f"vh{node}{suffix} {node}{suffix} 0 dc {op[node]:.6g} ac 0" for port in ports for node in PORTS[port]]


def excite(port, on=True, suffix=""):
    positive, negative = (node + suffix for node in PORTS[port])
    magnitude = 0.5 if on else 0
    return [f"alter @vh{positive}[acmag] = {magnitude}", f"alter @vh{negative}[acmag] = {magnitude}",
            f"alter @vh{negative}[acphase] = 180"]


def currents(ports, suffix=""):
    return " ".join(f"i(vh{node}{suffix})" for port in ports for node in PORTS[port])


def ammeter(port, name):
    """v(name) is the port's differential current into the block, (ip - in) / 2, for .noise."""
    positive, negative = PORTS[port]
    return [f"h{name}a {name}a 0 vh{positive} -0.5", f"h{name} {name} {name}a vh{negative} 0.5"]


def bias(used, op, suffix=""):
    lines = [f"xbias{suffix} " + " ".join(name + suffix for name in BIAS_OUTPUTS) + f" 0 pdb{suffix} vdd 0 bias"]
    return lines + [f"vh{name}{suffix} {name}{suffix} 0 dc {op[name]:.6g}" for name in BIAS_OUTPUTS if name not in used]


def _deck(title, header, corner, body, control):
    return "\n".join([title, f".include {header}", f".include {corner.netlist}", "vdd vdd 0 {vdd}", *body,
                      ".control", "set num_threads=1", "set filetype=binary", *control, ".endc", ".end", ""])


# WHOLE CIRCUIT

def whole_deck(corner):
    """The ac bench's circuit: its operating point at full code, and S21 at a few code pairs."""
    parts = sections("ac.sp")
    body = [f".include {CIRCUITS / 'mamdle.spice'}", *parts["SOURCE"], *parts["LOAD"], *code_sources(), *parts["POWER-DOWN"],
            *parts["DUT"]]
    control = ["op", "write op.raw"]
    for lf, hf in WHOLE_CODES:
        control += [*set_codes(lf, hf, corner.vdd), f"ac {SWEEP}", "let s21 = 2*(v(outp)-v(outn))",
                    f"write whole_{lf}_{hf}.raw s21"]
    return _deck("MAMDLE whole circuit beside the model", corner.header, corner, body, control)


def whole_noise_deck(corner):
    parts = sections("noise.sp")
    body = [f".include {CIRCUITS / 'mamdle.spice'}", *parts["SOURCE"], *parts["LOAD"], *code_sources(), *parts["POWER-DOWN"],
            *parts["DUT"]]
    control = [f"noise v(outp,outn) vin {NOISE_SWEEP}", "setplot previous",
               "write whole_noise.raw inoise_spectrum onoise_spectrum"]
    return _deck("MAMDLE whole-circuit noise beside the model", corner.header, corner, body, control)


OP_NODES = {"sp": "xdut.sp", "sn": "xdut.sn", "outp": "outp", "outn": "outn", "inp": "inp", "inn": "inn"}
OP_NODES.update({name: f"xdut.xsplit.{name}" for name in ("l0p", "l0n", "l6p", "l6n", "l8p", "l8n", *BIAS_OUTPUTS)})


def read_op(folder):
    traces = read(folder / "op.raw", [f"v({node})" for node in OP_NODES.values()])
    return {name: float(np.real(traces[f"v({node})"][0])) for name, node in OP_NODES.items()}


# BLOCKS

def preamp_deck(corner, op, header, tag=""):
    """The preamp fed as in the ac bench, and a copy fed through the bench channel as in the eye bench, S held."""
    eye = sections("eye.sp")
    channel = [line for line in eye["SUPPLY"] if line.startswith(".include") and "channel" in line]
    body = [*bias({"ib_pre"}, op), "xpre inp inn sp sn ib_pre 0 vdd vdd 0 preamp", *sections("ac.sp")["SOURCE"],
            *holds(["s"], op),
            *channel, *bias({"ib_pre"}, op, "c"), "xprec inpc innc spc snc ib_prec 0 vdd vdd 0 preamp",
            "vsrcpc srcpc 0 dc 0 ac 0.5", "vsrcnc srcnc 0 dc 0 ac 0.5 180",
            *[suffixed(line, "c") for line in eye["SOURCE"]], *holds(["s"], op, "c")]
    control = [f"ac {SWEEP}", f"write pre_source{tag}.raw {currents(['s'])} {currents(['s'], 'c')} "
               "v(inp) v(inn) v(inpc) v(innc) i(vsp) i(vsn)",
               "alter @vsp[acmag] = 0", "alter @vsn[acmag] = 0", "alter @vsrcpc[acmag] = 0",
               "alter @vsrcnc[acmag] = 0", *excite("s"), f"ac {SWEEP}", f"write pre_s{tag}.raw {currents(['s'])}"]
    if not tag:
        body += ammeter("s", "ns")
        control += [*excite("s", on=False), f"noise v(ns) vsp {NOISE_SWEEP}", "setplot previous",
                    "write pre_noise.raw onoise_spectrum"]
    return _deck("MAMDLE preamp for the model", header, corner, body, control)


def core_deck(corner, op):
    """The core, extracted where drawn, with every port held: its admittance matrix at each code."""
    body = [*bias({"ib_buf", "ib_lf", "ib_hf"}, op),
            "xcore sp sn sp sn l0p l0n l6p l6n l8p l8n ib_buf ib_lf ib_hf lf_code0 lf_code1 lf_code2 lf_code3 "
            "hf_code0 hf_code1 hf_code2 hf_code3 vdd 0 core",
            *code_sources(), *wire_loads({node for port in CORE_PORTS for node in PORTS[port]}),
            *holds(CORE_PORTS, op), *ammeter("s", "ns"), *ammeter("l0", "n0")]
    control = []
    for code in CODES:
        control += set_codes(code, code, corner.vdd)
        for port in ("s", "l6", "l8") + (("l0",) if code == FULL else ()):
            control += [*excite(port), f"ac {SWEEP}", f"write core_{code}_{port}.raw {currents(CORE_PORTS)}",
                        *excite(port, on=False)]
    control += [f"noise v(ns) vhsp {NOISE_SWEEP}", "setplot previous", "write core_noise_s.raw onoise_spectrum",
                f"noise v(n0) vhsp {NOISE_SWEEP}", "setplot previous", "write core_noise_l0.raw onoise_spectrum"]
    return _deck("MAMDLE core for the model", corner.header, corner, body, control)


def line_deck(corner, op, header, tag=""):
    body = ["xline l0p l0n l6p l6n l8p l8n vdd line", *holds(LINE_PORTS, op)]
    control = []
    for port in LINE_PORTS:
        control += [*excite(port), f"ac {SWEEP}", f"write line_{port}{tag}.raw {currents(LINE_PORTS)}",
                    *excite(port, on=False)]
    return _deck("MAMDLE line for the model", header, corner, body, control)


def output_deck(corner, op, header, tag=""):
    """The output stage into the ac bench's load from a held far end, and a copy with its output held."""
    load = sections("ac.sp")["LOAD"]
    body = [*bias({"ib_out"}, op), "xout l8p l8n outp outn ib_out vdd 0 output", *wire_loads({"outp", "outn"}),
            *load, *holds(["l8"], op),
            *bias({"ib_out"}, op, "z"), "xoutz l8pz l8nz outpz outnz ib_outz vdd 0 output",
            *[suffixed(line, "z") for line in wire_loads({"outp", "outn"})],
            *holds(["l8", "out"], op, "z")]
    control = [*excite("l8"), *excite("out", suffix="z"), f"ac {SWEEP}",
               f"write out{tag}.raw v(outp) v(outn) {currents(['l8'])} {currents(['out'], 'z')}"]
    if not tag:
        control += [*excite("l8", on=False), *excite("out", on=False, suffix="z"),
                    f"noise v(outp,outn) vhl8p {NOISE_SWEEP}", "setplot previous", "write out_noise.raw onoise_spectrum"]
    return _deck("MAMDLE output stage for the model", header, corner, body, control)


# LARGE SIGNAL
# (driven port, swept differential range in volts) of each static transfer curve
SWEEPS = {"buffer": ("s", 0.6), "tap_hf": ("l6", 0.4), "tap_lf": ("l8", 0.4), "preamp": ("in", 0.6),
          "output": ("l8", 0.4)}
SWEEP_STEP = 0.01
READS = {"buffer": "l0", "tap_hf": "s", "tap_lf": "s", "preamp": "s"}


def driven(port, op, control, suffix):
    """Port nodes at their operating point plus and minus half of v(control), each through an ammeter."""
    lines = []
    for node, sign in zip(PORTS[port], ("+", "-")):
        name = node + suffix
        lines += [f"vh{name} {name} {name}x dc 0", f"bh{name} {name}x 0 v = {op[node]:.6g} {sign} v({control})/2"]
    return lines


def large_signal_deck(corner, op):
    """Static transfer of the buffer, both taps, the preamp and the output stage about the operating point.

    One core serves the buffer's and both taps' curves: each sweep moves one port and holds the others.
    """
    core_nodes = ("sp", "sn", "sp", "sn", "l0p", "l0n", "l6p", "l6n", "l8p", "l8n", "ib_buf", "ib_lf", "ib_hf")
    body = ["* CORE", *bias({"ib_buf", "ib_lf", "ib_hf"}, op, "_core"),
            "xcore_core " + " ".join(node + "_core" for node in core_nodes) + " vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 core",
            f"vh{'l0p'}_core l0p_core 0 dc {op['l0p']:.6g}", f"vh{'l0n'}_core l0n_core 0 dc {op['l0n']:.6g}"]
    for curve in ("buffer", "tap_hf", "tap_lf"):
        port = SWEEPS[curve][0]
        body += [f"vd{curve} d{curve} 0 dc 0", *driven(port, op, f"d{curve}", "_core")]

    body += ["* PREAMP", "vdpreamp dpreamp 0 dc 0", *bias({"ib_pre"}, op, "_pre"),
             "xpre_pre inp_pre inn_pre sp_pre sn_pre ib_pre_pre 0 vdd vdd 0 preamp", *driven("in", op, "dpreamp", "_pre"),
             *[f"vh{node}_pre {node}_pre 0 dc {op[node]:.6g}" for node in PORTS["s"]]]

    body += ["* OUTPUT", "vdoutput doutput 0 dc 0", *bias({"ib_out"}, op, "_out"),
             "xout_out l8p_out l8n_out outp_out outn_out ib_out_out vdd 0 output",
             *[suffixed(line, "_out") for line in wire_loads({"outp", "outn"}) + sections("ac.sp")["LOAD"]],
             *driven("l8", op, "doutput", "_out")]

    control = []
    for curve, (port, span) in SWEEPS.items():
        if curve == "output":
            names = "v(outp_out) v(outn_out)"
        elif curve == "preamp":
            names = "i(vhsp_pre) i(vhsn_pre)"
        else:
            names = " ".join(f"i(vh{node}_core)" for node in PORTS[READS[curve]])
        control += [f"dc vd{curve} {-span} {span} {SWEEP_STEP}", f"write large_{curve}.raw v(d{curve}) {names}"]
    return _deck("MAMDLE static transfer curves for the model", corner.header, corner, body, control)


# RUNNING

def command(name, main, argv):
    """Exit code of a model script's main, with a model error printed as one line."""
    try:
        return main(argv)
    except ModelError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1


def run(folder, name, text):
    """Write a deck into the run folder and simulate it; any ngspice error stops the model."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name, "-o", log.name], cwd=folder,
                            stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)
    problems = [line for line in log.read_text(errors="replace").splitlines() if re.match(r"\s*error", line, re.I)]
    if result.returncode != 0 or problems:
        detail = problems[0] if problems else (result.stderr.strip().splitlines() or ["no message"])[-1]
        raise ModelError(f"{deck}: ngspice failed ({detail}), see {log}")


# READING

def read_traces(path, names):
    try:
        return read(path, names)
    except MeasureError as error:
        raise ModelError(str(error)) from error


def port_currents(path, ports, suffix=""):
    """{port: differential current into the block} from a raw file of hold-source currents."""
    names = [f"i(vh{node}{suffix})" for port in ports for node in PORTS[port]]
    traces = read_traces(path, ["frequency"] + names)
    found = {}
    for port in ports:
        positive, negative = (f"i(vh{node}{suffix})" for node in PORTS[port])
        found[port] = (-traces[positive] + traces[negative]) / 2
    return traces["frequency"], found


def static_curve(folder, curve):
    """(swept differential voltage, differential current delivered by the block or output voltage), centred."""
    if curve == "output":
        names = ["v(outp_out)", "v(outn_out)"]
    elif curve == "preamp":
        names = ["i(vhsp_pre)", "i(vhsn_pre)"]
    else:
        names = [f"i(vh{node}_core)" for node in PORTS[READS[curve]]]
    traces = read_traces(folder / f"large_{curve}.raw", [f"v(d{curve})"] + names)
    x = traces[f"v(d{curve})"].real
    if curve == "output":
        y = (traces[names[0]] - traces[names[1]]).real
    else:
        y = ((traces[names[0]] - traces[names[1]]) / 2).real
    if x.size < 5 or np.any(np.diff(x) <= 0):
        raise ModelError(f"{folder / f'large_{curve}.raw'}: the sweep does not ascend")
    return x, y - np.interp(0, x, y)


def noise_density(path):
    traces = read_traces(path, ["frequency", "onoise_spectrum"])
    return traces["frequency"], np.abs(traces["onoise_spectrum"])
