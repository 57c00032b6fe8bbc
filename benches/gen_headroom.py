import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CIRCUITS = ROOT / "circuits"
OUTPUT = ROOT / "benches" / "headroom_copies.inc"

# The bench instantiates the top cell as xdut, with these nets on its ports in order
TOP_CELL = "mamdle"
TOP_INSTANCE = "xdut"
TOP_NETS = ("inp inn outp outn lf_code0 lf_code1 lf_code2 lf_code3 hf_code0 hf_code1 hf_code2 hf_code3 pd vdd 0").split()

# The tail and mirror output devices, by cell: instance names, or a pattern for a family of units
TARGETS = {
    "preamp": ["XMt1", "XMt2"],
    "buffer": ["XMt"],
    "output": ["XMt"],
    "tail_dac": [re.compile(r"XMu\d+", re.IGNORECASE)],
    "bias": ["Xpre", "Xbuf", "Xlf", "Xhf", "Xout"],
}
TERMINALS = ("d", "g", "s", "b")

# Cells that every configuration simulates from their extraction
DRAWN = {"core"}
SAVED = ("vdsat", "vth")
GROUND = {"0", "gnd"}


class CircuitError(RuntimeError):
    pass


def _lines(text):
    """Netlist lines with continuations joined and comments dropped, in lower case as ngspice reads them."""
    joined = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise CircuitError(f"continuation with nothing before it: {line!r}")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    return [line.lower() for line in joined]


def read_subcircuits(texts):
    """{name: (ports, [(instance, nodes, target, parameters, line)])} from netlist texts."""
    found = {}
    for source, text in texts:
        current = None
        for line in _lines(text):
            words = line.split()
            if words[0] == ".subckt":
                if current is not None:
                    raise CircuitError(f"{source}: .subckt {words[1]} inside .subckt {current}")
                current = words[1]
                if current in found:
                    raise CircuitError(f"{source}: subcircuit {current} is defined twice")
                found[current] = (words[2:], [])
            elif words[0] == ".ends":
                if current is None:
                    raise CircuitError(f"{source}: .ends with no .subckt")
                current = None
            elif current is not None and words[0].startswith("x"):
                plain = [word for word in words[1:] if "=" not in word]
                parameters = [word for word in words[1:] if "=" in word]
                if len(plain) < 2:
                    raise CircuitError(f"{source}: instance line too short: {line!r}")
                found[current][1].append((words[0], plain[:-1], plain[-1], parameters, line))
        if current is not None:
            raise CircuitError(f"{source}: .subckt {current} has no .ends")
    return found


def _wanted(cell, instance):
    return any(pattern.fullmatch(instance) if isinstance(pattern, re.Pattern) else pattern.lower() == instance
               for pattern in TARGETS.get(cell, []))


def find_devices(subcircuits):
    """Every target device under the top cell: (group, device, model, parameters, {terminal: flat net})."""
    if TOP_CELL not in subcircuits:
        raise CircuitError(f"no subcircuit {TOP_CELL} in the circuits")
    devices, seen = [], set()

    def walk(cell, path, nets, group, drawn=None):
        ports, instances = subcircuits[cell]
        if len(ports) != len(nets):
            raise CircuitError(f"{path} connects {len(nets)} nets to the {len(ports)} ports of {cell}")
        local = dict(zip(ports, nets))

        # Below a drawn cell the extraction is flat, and x1/n becomes x1_n
        def flat(node):
            if node in GROUND:
                return "0"
            if node in local:
                return local[node]
            if drawn is None:
                return f"{path}.{node}"
            inner = path[len(drawn):].lstrip(".").replace(".", "_")
            return f"{drawn}.{inner}_{node}" if inner else f"{drawn}.{node}"

        for instance, nodes, target, parameters, line in instances:
            if target in subcircuits:
                inside = drawn if drawn is not None else (f"{path}.{instance}" if target in DRAWN else None)
                walk(target, f"{path}.{instance}", [flat(node) for node in nodes], instance[1:], inside)
            elif _wanted(cell, instance):
                if len(nodes) != len(TERMINALS) or not target.startswith("sky130_fd_pr__") or "fet" not in target:
                    raise CircuitError(f"{cell} {instance} is not a four-terminal kit MOSFET: {line!r}")
                devices.append((group, instance[1:], target, parameters, dict(zip(TERMINALS, map(flat, nodes)))))
                seen.add((cell, instance))

    walk(TOP_CELL, TOP_INSTANCE, list(TOP_NETS), "top")
    names = [f"{group}_{device}" for group, device, *_ in devices]
    if twice := sorted({name for name in names if names.count(name) > 1}):
        raise CircuitError(f"two devices would get the copy name hr_{twice[0]}")

    # Every named target must be there, so that a renamed device stops the generator instead of vanishing
    for cell, patterns in TARGETS.items():
        if cell not in subcircuits:
            raise CircuitError(f"no subcircuit {cell} in the circuits")
        names = [instance for instance, *_ in subcircuits[cell][1]]
        for pattern in patterns:
            hits = [name for name in names if _wanted(cell, name) and
                    (pattern.fullmatch(name) if isinstance(pattern, re.Pattern) else pattern.lower() == name)]
            if not hits:
                raise CircuitError(f"{cell} has no device {getattr(pattern, 'pattern', pattern)}")
            if not any((cell, name) in seen for name in hits):
                raise CircuitError(f"{cell} {hits[0]} is not under {TOP_CELL}")
    return devices


def copies_text(devices):
    lines = [
        "* Generated by benches/gen_headroom.py from circuits/, do not edit: run make build after a size change.",
        "* A schematic copy of each tail and mirror output device, its terminals driven to the voltages of the",
        "* real device's nets. The headroom bench reads Vdsat and Vth from the copy, and Vds from the nets.",
    ]
    for group, device, model, parameters, nets in devices:
        name = f"hr_{group}_{device}"
        lines.append(f"* {group} {device}")
        for terminal in TERMINALS:
            lines.append(f"ehr_{group}_{device}_{terminal} {name}_{terminal} 0 {nets[terminal]} 0 1")
        lines.append(f"x{name} " + " ".join(f"{name}_{terminal}" for terminal in TERMINALS) +
                     f" {model} " + " ".join(parameters))
        lines.append(".save " + " ".join(f"v({name}_{terminal})" for terminal in TERMINALS) + " " +
                     " ".join(f"@m.x{name}.m{model}[{quantity}]" for quantity in SAVED))
    return "\n".join(lines) + "\n"


def write(path=OUTPUT, folder=CIRCUITS):
    texts = [(file.relative_to(ROOT) if file.is_relative_to(ROOT) else file, file.read_text())
             for file in sorted(Path(folder).glob("*.spice"))]
    Path(path).write_text(copies_text(find_devices(read_subcircuits(texts))))


if __name__ == "__main__":
    try:
        write()
    except CircuitError as error:
        print(f"gen_headroom: {error}", file=sys.stderr)
        sys.exit(1)
