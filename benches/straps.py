import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import command

# strap from each joined cascode base row to its feed resistor or bypass: about 1 pH/um of
# drawn length, never below 25 pH; Magic extracts no inductance, so it is inserted here
STRAP_DA = 25e-12
STRAP_FD = 25e-12

# device lines whose base-side node moves behind the strap: (model, nodes of the device)
CUTS = {
    "da": [("rppd", ("vcas_da", "cas_da"))],
    "fd": [("rppd", ("vcas_fd", "cas_fd")), ("cap_cmim", ("cas_fd", "cdfd"))],
}
BASES = {"da": "cas_da", "fd": "cas_fd"}


def insert_straps(text, straps, name="core_strap"):
    """Netlist text of the extracted core with an inductor between each cascode base row and
    its feed, as subckt `name`. `straps` maps "da" and "fd" to inductances in henry.

    Raises ValueError unless each device of CUTS is found exactly once.
    """
    lines = text.splitlines()
    header = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt core ")]
    if len(header) != 1:
        raise ValueError("no single .subckt core in the netlist")
    found = {}
    for index, line in enumerate(lines):
        parsed = command.device_nodes(line)
        if parsed is None:
            continue
        nodes, model = parsed
        for side, cuts in CUTS.items():
            for cut_model, cut_nodes in cuts:
                if model == cut_model and tuple(nodes[:2]) == cut_nodes:
                    if (side, cut_model) in found:
                        raise ValueError(f"{cut_model} on {cut_nodes} found twice")
                    found[(side, cut_model)] = index
    for side, cuts in CUTS.items():
        for cut_model, cut_nodes in cuts:
            if (side, cut_model) not in found:
                raise ValueError(f"no {cut_model} on {cut_nodes} in the netlist")

    out = list(lines)
    for (side, _), index in found.items():
        base = BASES[side]
        tokens = out[index].split()
        tokens = [f"strap_{side}" if token == base else token for token in tokens]
        out[index] = " ".join(tokens)
    out[header[0]] = re.sub(r"^\.subckt core ", f".subckt {name} ", out[header[0]], flags=re.I)
    ends = [index for index, line in enumerate(out) if line.lower().startswith(".ends")]
    if not ends:
        raise ValueError("no .ends in the netlist")
    for side in sorted(CUTS):
        value = straps[side]
        if value < 0:
            raise ValueError(f"strap {side} must not be negative")
        if value == 0:
            line = f"vstrap_{side} {BASES[side]} strap_{side} 0"
        else:
            line = f"lstrap_{side} {BASES[side]} strap_{side} {value:.4g}"
        out.insert(ends[-1], line)
    return "\n".join(out) + "\n"


def main(bench, deck, post, post_arguments, straps=None):
    folder = os.environ["SIGNOFF_DIR"]
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        core = handle.read()
    if straps is None:
        override = os.environ.get("SIGNOFF_LSTRAP_PH")
        if override is None:
            straps = {"da": STRAP_DA, "fd": STRAP_FD}
        else:
            straps = {side: float(override) * 1e-12 for side in CUTS}
    with open(os.path.join(folder, "core_strap.spice"), "w") as handle:
        handle.write(insert_straps(core, straps))
    root = os.getcwd()
    try:
        command.simulate(bench, os.path.join(root, deck), folder, root, os.environ["SIGNOFF_HEADER"],
                         os.path.join(folder, "core_strap.spice"))
    except RuntimeError as error:
        raise SystemExit(str(error)) from None
    figures = subprocess.run([sys.executable, os.path.join(root, post)] + post_arguments, cwd=root, capture_output=True, text=True)
    sys.stdout.write(figures.stdout)
    if figures.returncode != 0:
        sys.stderr.write(figures.stderr)
        raise SystemExit(figures.returncode)


if __name__ == "__main__":
    if len(sys.argv) < 4:
        raise SystemExit("usage: straps.py BENCH DECK POST [POST ARGUMENTS]")
    main(sys.argv[1], sys.argv[2], sys.argv[3], sys.argv[4:])
