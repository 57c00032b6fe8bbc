import re

from measure.raw import MeasureError

# The headroom bench's copies are xhr_GROUP_DEVICE, with nets hr_GROUP_DEVICE_d, _g, _s and _b
PARAMETER = re.compile(r"(?:v\()?@m\.xhr_([a-z0-9]+)_(\w+)\.m(sky130_fd_pr__([np])fet\w*)\[(vdsat|vth)\]\)?",
                       re.IGNORECASE)
QUANTITIES = ("vdsat", "vth")
TERMINALS = ("d", "g", "s")


def copies(names):
    """{(group, device): (polarity, {quantity or terminal: stored name})} for every copy in a list of trace names."""
    by_key = {name.casefold(): name for name in names}
    found = {}
    for name in names:
        match = PARAMETER.fullmatch(name)
        if match is None:
            continue
        group, device, _, polarity, quantity = (part.lower() for part in match.groups())
        entry = found.setdefault((group, device), (polarity, {}))
        if entry[0] != polarity:
            raise MeasureError(f"copy {group} {device} is both an nfet and a pfet")
        entry[1][quantity] = name

    if not found:
        raise MeasureError("holds no device copy (no @m.xhr_*[vdsat] trace)")
    for (group, device), (_, traces) in found.items():
        for terminal in TERMINALS:
            key = f"v(hr_{group}_{device}_{terminal})"
            if key not in by_key:
                raise MeasureError(f"copy {group} {device} has no trace {key}")
            traces[terminal] = by_key[key]
        if missing := [quantity for quantity in QUANTITIES if quantity not in traces]:
            raise MeasureError(f"copy {group} {device} has no {missing[0]} trace")
    return found


def margin(polarity, d, g, s, vdsat, vth):
    """Vds less Vdsat in volts, drain to source for an nfet and source to drain for a pfet."""
    if polarity not in ("n", "p"):
        raise MeasureError(f"polarity must be n or p, not {polarity!r}")
    sign = 1.0 if polarity == "n" else -1.0

    # A device that is off has a tiny Vdsat, so a dead bias would look like ample headroom
    overdrive = sign * (g - s) - abs(vth)
    if overdrive <= 0:
        raise MeasureError(f"it is off: Vgs {g - s:.4g} V against Vth {vth:.4g} V, so its headroom means nothing")
    return sign * (d - s) - abs(vdsat)


def least(margins):
    """The least margin overall and the least in each group, from {(group, device): margin}."""
    if not margins:
        raise MeasureError("no device margins to take the least of")
    groups = {}
    for (group, _), value in margins.items():
        groups[group] = min(value, groups.get(group, value))
    return min(margins.values()), groups
