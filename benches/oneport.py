import os
import re
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

import command
import spectrum
import windows

DECK = os.path.join(HERE, "oneport.sp")
NODES = ("fd_out", "cas_fd")
RANGES = ("high", "low")
F_TOP = 200e9

# inner nets of the core that the deck probes, brought out as ports of core_probe
INNER = ("cas_fd",)


def expose(text, nodes, name):
    """Netlist text of the extracted core with the inner NODES appended to its ports, as subckt NAME.

    Raises ValueError when a node is already a port or is on no device line of the core.
    """
    lines = text.splitlines()
    pattern = re.compile(r"^\.subckt\s+core\s", re.I)
    headers = [index for index, line in enumerate(lines) if pattern.match(line)]
    if len(headers) != 1:
        raise ValueError("no single .subckt core in the netlist")
    first = last = headers[0]
    while last + 1 < len(lines) and lines[last + 1].startswith("+"):
        last += 1
    ends = [index for index in range(last + 1, len(lines)) if lines[index].lower().startswith(".ends")]
    if not ends:
        raise ValueError("no .ends after .subckt core")

    header = " ".join([lines[first]] + [line[1:] for line in lines[first + 1:last + 1]]).split()
    ports = {token.lower() for token in header[2:] if "=" not in token}
    used = set()
    for line in lines[last + 1:ends[0]]:
        tokens = line.split()
        if tokens and tokens[0][0] not in "*+.":
            used.update(token.lower() for token in tokens[1:] if "=" not in token)
    for node in nodes:
        if node.lower() in ports:
            raise ValueError(f"{node} is already a port of the core")
        if node.lower() not in used:
            raise ValueError(f"no device of the core is on {node}")

    out = list(lines)
    out[first] = pattern.sub(f".subckt {name} ", out[first])
    out[last] = out[last] + " " + " ".join(nodes)
    return "\n".join(out) + "\n"


def read_impedance(path):
    """Read `wrdata FILE v(node)` from an ac run with a 1 A probe. Returns (f, z) with z in ohm."""
    f, data = spectrum.read_groups(path, 1, 3)
    return f, data[:, 0, 0] + 1j * data[:, 0, 1]


def crossings(f, z):
    """Points where Im z is zero or changes sign, as a list of (frequency, Re z there).

    Between two samples of opposite sign, frequency and Re z are interpolated linearly.
    A sample with Im z exactly zero counts once (every impedance is real at DC).
    """
    f = np.asarray(f, dtype=float)
    z = np.asarray(z, dtype=complex)
    if f.ndim != 1 or f.shape != z.shape or len(f) < 2:
        raise ValueError("f and z must be 1-D arrays of equal length, at least two samples")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(z))):
        raise ValueError("f and z must be finite")
    if np.any(np.diff(f) <= 0) or f[0] < 0:
        raise ValueError("f must rise strictly from 0 or above")

    found = []
    for index in range(len(f)):
        a = z[index].imag
        if a == 0:
            found.append((float(f[index]), float(z[index].real)))
            continue
        if index + 1 == len(f):
            break
        b = z[index + 1].imag
        if b != 0 and (a < 0) != (b < 0):
            share = a / (a - b)
            frequency = f[index] + share * (f[index + 1] - f[index])
            real = z[index].real + share * (z[index + 1].real - z[index].real)
            found.append((float(frequency), float(real)))
    return found


def smallest_crossing(f, z):
    """(frequency, Re z) of the crossing with the smallest Re z; a tie goes to the lower frequency."""
    found = crossings(f, z)
    if not found:
        raise ValueError("Im z is nowhere zero and never changes sign")
    return min(found, key=lambda item: item[1])


def analyse(paths):
    """Figures of {(node, range): path}: the smallest Re z at a crossing, per node and range and per node."""
    figures = {}
    worst = {node: {} for node in NODES}
    for (node, phase), path in paths.items():
        f, z = read_impedance(path)
        if f[0] != 0 or f[-1] < F_TOP:
            raise ValueError(f"{path}: sweep from {f[0]:.6g} to {f[-1]:.6g} Hz, expected 0 to {F_TOP:.6g} Hz")
        frequency, real = smallest_crossing(f, z)
        listed = ", ".join(f"{point / 1e9:.1f} GHz {value:.1f} ohm" for point, value in crossings(f, z))
        print(f"{node} {phase} range: smallest Re Z at a crossing {real:.2f} ohm at {frequency / 1e9:.2f} GHz ({listed})")
        figures[f"{node}_{phase}_ohm"] = real
        worst[node][phase] = real
    for node, values in worst.items():
        figures[f"{node}_ohm"] = spectrum.worst(values)[1]
    return figures


def main():
    folder = os.environ["SIGNOFF_DIR"]
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        core = handle.read()
    netlist = os.path.join(folder, "core_probe.spice")
    with open(netlist, "w") as handle:
        handle.write(expose(core, INNER, "core_probe"))
    log = command.simulate("oneport", DECK, folder, ROOT, os.environ["SIGNOFF_HEADER"], netlist)

    # ngspice falls back to a transient operating point without an error, and the sweeps
    # would then rest on an unproven bias point, so such a run fails
    with open(log) as handle:
        if "transient op started" in handle.read().lower():
            raise SystemExit(f"oneport: no DC operating point, see {log}")
    paths = {(node, phase): os.path.join(folder, f"oneport_{node}_{phase}.txt") for node in NODES for phase in RANGES}
    windows.emit(analyse(paths))


if __name__ == "__main__":
    main()
