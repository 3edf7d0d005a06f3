"""Merge the MOS fingers of an extracted netlist into one device each.

Magic extracts every finger of a generated MOS as a device of its own, and each costs a
PSP evaluation in every transient step. Fingers with the same gate, bulk, model and length
whose drain and source are the same pair of nets (in either order) are joined into one
device with the summed width and junction areas and ng set to the finger count. Every
other line is kept as it is. Usage: merge_fingers.py IN.spice OUT.spice
"""
import re
import sys

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
SUMMED = ("w", "ad", "as", "pd", "ps")


def value(text):
    """A SPICE number with an optional scale letter, in base units."""
    match = re.fullmatch(r"([0-9.]+(?:[eE][+-]?[0-9]+)?)([a-zA-Z]*)", text)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    unit = match.group(2).lower()
    if unit and unit[0] not in SCALE:
        raise ValueError(f"unknown scale in {text!r}")
    return float(match.group(1)) * (SCALE[unit[0]] if unit else 1.0)


def mos(line):
    """(drain, gate, source, bulk, model, parameters) of a MOS line, or None for any other line."""
    tokens = line.split()
    if not tokens or tokens[0][0] not in "xX":
        return None
    nodes = [token for token in tokens[1:] if "=" not in token]
    if len(nodes) != 5 or not re.match(r"sg13_(lv|hv)_[np]mos$", nodes[4]):
        return None
    parameters = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
    return nodes[0], nodes[1], nodes[2], nodes[3], nodes[4], parameters


def merge(text):
    """Netlist text with parallel MOS fingers merged; the merged device sits where its first finger was."""
    lines = text.splitlines()
    groups = {}
    order = []
    for index, line in enumerate(lines):
        device = mos(line)
        if device is None:
            order.append(line)
            continue
        drain, gate, source, bulk, model, parameters = device
        for name in ("w", "l"):
            if name not in parameters:
                raise ValueError(f"MOS without {name}: {line}")
        key = (tuple(sorted((drain, source))), gate, bulk, model, value(parameters["l"]))
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append(device)

    out = []
    for count, item in enumerate(order):
        if isinstance(item, str):
            out.append(item)
            continue
        fingers = groups[item]
        drain, gate, source, bulk, model, first = fingers[0]
        fields = [f"XM{count}", drain, gate, source, bulk, model, f"l={first['l']}"]
        for name in SUMMED:
            if all(name in finger[5] for finger in fingers):
                total = sum(value(finger[5][name]) for finger in fingers)
                fields.append(f"{name}={total:.6g}")
        fields.append(f"ng={len(fingers)}")
        for name, text in first.items():
            if name not in SUMMED and name not in ("l", "ng"):
                fields.append(f"{name}={text}")
        out.append(" ".join(fields))
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: merge_fingers.py IN.spice OUT.spice")
    with open(sys.argv[1]) as handle:
        merged = merge(handle.read())
    with open(sys.argv[2], "w") as handle:
        handle.write(merged)
