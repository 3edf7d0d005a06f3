import os
import re
import subprocess

# doubler pair collectors as named in the extraction and in the schematic's doubler subckt
PAIR_NAMES = [
    {"collector": "xdbl_cn", "base_p": "fd_in_p", "base_n": "fd_in_n"},
    {"collector": "cn", "base_p": "in_p", "base_n": "in_n"},
]


def device_nodes(line):
    """Nodes and model of an X line, or None for any other line."""
    tokens = line.split()
    if not tokens or tokens[0][0] not in "xX":
        return None
    words = [token for token in tokens[1:] if "=" not in token]
    return words[:-1], words[-1].lower()


def split_pair_collectors(text):
    """Netlist text with each doubler pair side's collectors joined to the common node through a
    0 V source, vprobe_p and vprobe_n, so that a deck can read each side's current.

    The sources go into the subckt that holds the pair. Raises ValueError unless both sides are
    found with the same number of devices, in one subckt.
    """
    lines = text.splitlines()
    for names in PAIR_NAMES:
        sides = {"p": [], "n": []}
        for index, line in enumerate(lines):
            parsed = device_nodes(line)
            if parsed is None:
                continue
            nodes, model = parsed
            if model != "npn13g2" or len(nodes) < 3 or nodes[0] != names["collector"]:
                continue
            for side in "pn":
                if nodes[1] == names[f"base_{side}"]:
                    sides[side].append(index)
        if sides["p"] or sides["n"]:
            break
    else:
        raise ValueError("no doubler pair device in the netlist")
    if len(sides["p"]) != len(sides["n"]) or not sides["p"]:
        raise ValueError(f"doubler pair sides differ: {len(sides['p'])} and {len(sides['n'])} devices")

    collector = names["collector"]
    owner = set()
    for side, indices in sides.items():
        for index in indices:
            tokens = lines[index].split()
            tokens[1] = f"{collector}_{side}"
            lines[index] = " ".join(tokens)
            owner.add(enclosing_subckt(lines, index))
    if len(owner) != 1:
        raise ValueError("doubler pair devices lie in more than one subckt")
    end = owner.pop()
    probes = [f"vprobe_{side} {collector}_{side} {collector} 0" for side in "pn"]
    lines[end:end] = probes
    return "\n".join(lines) + "\n"


def enclosing_subckt(lines, index):
    """Index of the .ends line that closes the subckt holding line `index`."""
    for end in range(index + 1, len(lines)):
        if lines[end].lower().startswith(".ends"):
            return end
        if lines[end].lower().startswith(".subckt"):
            break
    raise ValueError(f"line {index + 1} is not inside a subckt")


def assemble(deck, root, header, netlist):
    """Run deck text: the deck's title, the corner header, the core netlist file, then the deck."""
    with open(deck) as handle:
        body = handle.read().replace("$ROOT", root)
    lines = body.splitlines()
    if not lines or not lines[0].strip():
        raise ValueError(f"{deck}: no title line")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"


def simulate(name, deck, folder, root, header, netlist):
    """Write run_NAME.sp in folder and run ngspice on it; raise RuntimeError when it fails."""
    path = os.path.join(folder, f"run_{name}.sp")
    with open(path, "w") as handle:
        handle.write(assemble(deck, root, header, netlist))
    log_path = os.path.join(folder, f"run_{name}.log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", os.path.basename(path)], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(log_path) as handle:
        log_text = handle.read()
    if result.returncode != 0 or re.search(r"^\s*Error", log_text, re.M):
        raise RuntimeError(f"{name}: ngspice failed, see {log_path}")
    return log_path
