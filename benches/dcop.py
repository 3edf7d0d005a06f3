import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import spectrum
import windows

# quiescent windows (s), the last 1 ns of each 17 ns phase
WINDOWS = {
    "high": (15.5e-9, 16.5e-9),
    "low": (32.5e-9, 33.5e-9),
    "open": (49.5e-9, 50.5e-9),
    "noref_high": (66.5e-9, 67.5e-9),
    "noref_low": (83.5e-9, 84.5e-9),
}


def mean(t, values, span):
    start, stop = span
    return windows.window_mean(t, values, 1 / (stop - start), start, 1)


def analyse(path):
    count = len(windows.VCE_GROUPS)
    t, vectors = spectrum.read_wrdata(path, count + 3)
    vce = {}
    currents = {}
    for phase, span in WINDOWS.items():
        for name, values in zip(windows.VCE_GROUPS, vectors[:count]):
            vce[(phase, name)] = mean(t, values, span)
        currents[phase] = [1e3 * mean(t, values, span) for values in vectors[count:]]

    absent = {key: value for key, value in vce.items() if key[0].startswith("noref")}
    quiescent = {key: value for key, value in vce.items() if key not in absent}
    worst_key, worst_value = spectrum.worst(quiescent, lowest=False)
    absent_key, absent_value = spectrum.worst(absent, lowest=False)
    print(f"dcop largest quiescent Vce: {worst_value:.4f} V in {worst_key[1]}, {worst_key[0]} range")
    print(f"dcop largest Vce with iref absent: {absent_value:.4f} V in {absent_key[1]}, {absent_key[0]}")

    figures = {"vce_max_v": worst_value, "vce_noref_max_v": absent_value}
    for name in windows.VCE_GROUPS:
        group = {key: value for key, value in quiescent.items() if key[1] == name}
        figures[f"vce_dc_{name}_v"] = spectrum.worst(group, lowest=False)[1]
    for phase in WINDOWS:
        idrv, idbl, isup = currents[phase]
        figures[f"idrv_{phase}_ma"] = idrv
        figures[f"idbl_{phase}_ma"] = idbl
        figures[f"isup_{phase}_ma"] = isup
    low = currents["low"][0]
    figures["range_open_error_pct"] = 100 * abs(currents["open"][0] - low) / low
    return figures


if __name__ == "__main__":
    windows.emit(analyse(windows.data_path("dcop.txt")))
