import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

import command
import spectrum
import windows

DECK = os.path.join(HERE, "unit.sp")
F0 = 30e9
PERIODS = 16
SIDES = ("p", "n")

# window start in each range (s), 10 ns after the supply ramp and 8 ns after the range switch
PLAN = {"high": 11.0e-9, "low": 21.2e-9}

# npn13G2 model card, Nx = 1
IKF_MA = 2.25


def unit_counts(text):
    """Units on each pair side's own collector net (xdbl_cn_p, xdbl_cn_n) after the pair is split.

    Raises ValueError when a side has no unit or a unit other than Nx = 1, because the
    current of one unit would then be wrong.
    """
    counts = {side: 0 for side in SIDES}
    for line in text.splitlines():
        parsed = command.device_nodes(line)
        if parsed is None:
            continue
        nodes, model = parsed
        for side in SIDES:
            if model == "npn13g2" and nodes and nodes[0] == f"xdbl_cn_{side}":
                fields = dict(token.lower().split("=", 1) for token in line.split() if "=" in token)
                if fields.get("nx", "1") != "1":
                    raise ValueError(f"doubler unit with nx={fields['nx']}: {line.strip()}")
                counts[side] += 1
    for side, count in counts.items():
        if count == 0:
            raise ValueError(f"no doubler unit on xdbl_cn_{side}")
    return counts


def analyse(path, counts):
    """Peak collector current of one unit (mA), per range and the largest, from the side currents in PATH."""
    t, currents = spectrum.read_wrdata(path, len(SIDES))
    peaks = {}
    for phase, start in PLAN.items():
        for side, values in zip(SIDES, currents):
            peaks[(phase, side)] = 1e3 * windows.peak(t, values, start, start + PERIODS / F0) / counts[side]
    for (phase, side), value in peaks.items():
        print(f"{phase} range, {side} side: {value:.3f} mA a unit at the peak, {value / IKF_MA:.2f} of IKF")

    figures = {}
    for phase in PLAN:
        figures[f"peak_{phase}_ma"] = spectrum.worst({side: peaks[(phase, side)] for side in SIDES}, lowest=False)[1]
    figures["peak_ma"] = spectrum.worst(peaks, lowest=False)[1]
    return figures


def main():
    folder = os.environ["SIGNOFF_DIR"]
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        probed = command.split_pair_collectors(handle.read())
    counts = unit_counts(probed)
    netlist = os.path.join(folder, "core_probed.spice")
    with open(netlist, "w") as handle:
        handle.write(probed)
    command.simulate("unit", DECK, folder, ROOT, os.environ["SIGNOFF_HEADER"], netlist)
    windows.emit(analyse(os.path.join(folder, "unit.txt"), counts))


if __name__ == "__main__":
    main()
