import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

WIDTH_TOLERANCE = 1e-3    # relative, a group's extracted width against the schematic's
AREA_KEYS = ("ad", "pd", "as", "ps")

# Magic writes every finger as a transistor of its own. The fingers of each schematic instance are gathered
# back into that one instance, with its whole width and finger count, so it draws its mismatch once as the
# schematic does (the kit scales the draw by 1/sqrt(l w mult) over the whole width). Merging with m would
# share one draw at a single finger's sigma. Capacitors, resistors and MIMs are copied as Magic wrote them,
# so coupling stays coupling.


class MergeError(Exception):
    pass


def logical_lines(text):
    """SPICE lines with continuations joined and comments dropped, lower-cased."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MergeError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return [line.lower() for line in lines]


def split_params(tokens):
    nodes, params = [], {}
    for token in tokens:
        if "=" in token:
            key, value = token.split("=", 1)
            params[key] = value
        else:
            nodes.append(token)
    return nodes, params


def number(text):
    """A SPICE number with an optional scale suffix."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?[a-z]*", text)
    if not match:
        raise MergeError(f"not a number: {text!r}")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
             "f": 1e-15, "a": 1e-18}
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def is_transistor(model):
    return "fet" in model


# SCHEMATIC
def read_subcircuits(paths):
    subcircuits = {}
    for path in paths:
        current = None
        for line in logical_lines(Path(path).read_text()):
            words = line.split()
            if words[0] == ".subckt":
                current = {"ports": words[2:], "lines": []}
                subcircuits[words[1]] = current
            elif words[0] == ".ends":
                current = None
            elif current is not None:
                current["lines"].append(words)
    return subcircuits


def flat_transistors(subcircuits, top):
    """Every transistor below top as (name, model, d, g, s, b, w, l, nf), with nets named as Magic's
    extraction names them (x1/n becomes x1_n)."""
    found = []

    def walk(cell, prefix, mapping):
        for words in subcircuits[cell]["lines"]:
            if not words[0].startswith("x"):
                continue
            nodes, params = split_params(words[1:])
            model = nodes[-1]
            nets = [mapping.get(node, prefix + node) for node in nodes[:-1]]
            if model in subcircuits:
                ports = subcircuits[model]["ports"]
                if len(ports) != len(nets):
                    raise MergeError(f"{prefix}{words[0]} gives {len(nets)} nets to {model}, which has {len(ports)} ports")
                walk(model, f"{prefix}{words[0]}_", dict(zip(ports, nets)))
            elif is_transistor(model):
                if len(nets) != 4:
                    raise MergeError(f"{prefix}{words[0]}: a transistor needs four nets")
                copies = number(params.get("m", "1")) * number(params.get("mult", "1"))
                if copies != 1:
                    raise MergeError(f"{prefix}{words[0]}: m or mult other than 1 shares one mismatch draw "
                                     "between copies, so it has no finger-by-finger counterpart")
                found.append((prefix + words[0], model, *nets, number(params["w"]), number(params["l"]),
                              int(number(params.get("nf", "1")))))

    if top not in subcircuits:
        raise MergeError(f"no subcircuit {top} in the schematic")
    walk(top, "", {port: port for port in subcircuits[top]["ports"]})
    return found


# EXTRACTION
def group_key(model, drain, gate, source, bulk, length):
    return (model, round(length, 4), gate, bulk, tuple(sorted((drain, source))))


def merge(extracted_text, subcircuits):
    lines = extracted_text.splitlines()
    header = [line for line in lines if line.startswith("*")]
    body = logical_lines(extracted_text)
    subckt = [words for words in (line.split() for line in body) if words[0] == ".subckt"]
    if len(subckt) != 1:
        raise MergeError("the extraction must hold exactly one subcircuit")
    top, ports = subckt[0][1], subckt[0][2:]

    wanted = defaultdict(list)
    for name, model, drain, gate, source, bulk, width, length, fingers in flat_transistors(subcircuits, top):
        wanted[group_key(model, drain, gate, source, bulk, length)].append((name, drain, source, width, fingers))

    fingers_by_key = defaultdict(list)
    kept = []
    for line in body:
        words = line.split()
        if words[0] in (".subckt", ".ends"):
            continue
        nodes, params = split_params(words[1:])
        if words[0].startswith("x") and is_transistor(nodes[-1]):
            drain, gate, source, bulk, model = nodes
            fingers_by_key[group_key(model, drain, gate, source, bulk, number(params["l"]))].append(
                (drain, source, params))
        else:
            kept.append(line)

    merged = []
    for key, fingers in sorted(fingers_by_key.items()):
        model, length, gate, bulk, _ = key
        if key in wanted:
            merged += assign(key, fingers, wanted.pop(key))
        elif len({fingers[0][0], fingers[0][1], gate}) == 1:
            # shorted dummies, all terminals on one net
            net = gate
            merged.append(device(f"xdummy_{net}_{model.split('__')[-1]}_{length:g}".replace(".", "p"),
                                 net, gate, net, bulk, model, length, fingers))
        else:
            raise MergeError(f"{len(fingers)} extracted {model} fingers on {key[4]} with gate {gate} match no "
                             "schematic transistor")
    if wanted:
        missing = ", ".join(sorted(name for group in wanted.values() for name, *_ in group))
        raise MergeError(f"no extracted fingers for {missing}")

    out = header[:1] or [f"* {top}, extracted by Magic"]
    out.append("* fingers merged into the schematic's instances by layout/merge_fingers.py")
    out.append(f".subckt {top} {' '.join(ports)}")
    out += merged + kept
    out.append(f".ends {top}")
    return "\n".join(out) + "\n"


def assign(key, fingers, instances):
    """Share a group's fingers among its schematic instances by width."""
    model, length, gate, bulk, _ = key
    total = sum(number(params["w"]) * number(params.get("nf", "1")) for _, _, params in fingers)
    target = sum(width for *_, width, _ in instances)
    if abs(total - target) > WIDTH_TOLERANCE * target:
        names = ", ".join(name for name, *_ in instances)
        raise MergeError(f"{names}: the extraction holds {total:g} um of {model} width where the schematic "
                         f"holds {target:g} um")
    pool = sorted(fingers, key=lambda finger: -number(finger[2]["w"]))
    lines = []
    for index, (name, drain, source, width, _) in enumerate(instances):
        taken, have = [], 0.0
        last = index == len(instances) - 1
        while pool and (last or have < width * (1 - WIDTH_TOLERANCE)):
            finger = pool.pop(0)
            taken.append(finger)
            have += number(finger[2]["w"]) * number(finger[2].get("nf", "1"))
        if abs(have - width) > WIDTH_TOLERANCE * width:
            raise MergeError(f"{name}: fingers of the extraction don't add up to its {width:g} um")
        lines.append(device(name, drain, gate, source, bulk, model, length, taken))
    return lines


def device(name, drain, gate, source, bulk, model, length, fingers):
    sums = dict.fromkeys(AREA_KEYS, 0.0)
    width, count = 0.0, 0
    for finger_drain, _, params in fingers:
        swapped = finger_drain != drain
        for key in AREA_KEYS:
            other = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[key] if swapped else key
            sums[key] += number(params.get(other, "0"))
        width += number(params["w"]) * number(params.get("nf", "1"))
        count += int(number(params.get("nf", "1")))
    areas = " ".join(f"{key}={sums[key]:.6g}" for key in AREA_KEYS)
    return (f"x{name.lstrip('x')} {drain} {gate} {source} {bulk} {model} {areas} "
            f"w={width:.6g} l={length:g} nf={count}")


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Magic's extraction with each schematic transistor's fingers merged back into one instance")
    parser.add_argument("extracted")
    parser.add_argument("schematic", nargs="+")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        text = merge(Path(args.extracted).read_text(), read_subcircuits(args.schematic))
    except (MergeError, OSError, KeyError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
