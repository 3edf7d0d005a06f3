import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import spectrum
import windows

F0 = 30e9

# window start in each range (s), 10 ns after the supply ramp and 8 ns after the range switch
PLAN = {"high": 11.0e-9, "low": 21.2e-9}


def analyse(path):
    count = len(windows.VCE_GROUPS)
    t, vectors = spectrum.read_wrdata(path, count + len(windows.VCB_GROUPS))
    vce = {}
    figures = {}
    for phase, start in PLAN.items():
        for name, values in zip(windows.VCE_GROUPS, vectors):
            vce[(phase, name)] = windows.window_mean(t, values, F0, start, 2 * windows.PERIODS)
    key, value = spectrum.worst(vce, lowest=False)
    print(f"drive largest cycle-averaged Vce: {value:.4f} V in {key[1]}, {key[0]} range")
    figures["vce_drive_max_v"] = value
    for name in windows.VCE_GROUPS:
        group = {key: level for key, level in vce.items() if key[1] == name}
        figures[f"vce_mean_{name}_v"] = spectrum.worst(group, lowest=False)[1]

    # instantaneous peaks of each group, larger of the two ranges, for the safe-operating table
    for kind, groups, values in (("vce", windows.VCE_GROUPS, vectors[:count]), ("vcb", windows.VCB_GROUPS, vectors[count:])):
        for name, trace in zip(groups, values):
            peaks = {phase: windows.window_peak(t, trace, F0, start, 2 * windows.PERIODS) for phase, start in PLAN.items()}
            figures[f"{kind}_peak_{name}_v"] = spectrum.worst(peaks, lowest=False)[1]
    return figures


if __name__ == "__main__":
    windows.emit(analyse(windows.data_path("drive.txt")))
