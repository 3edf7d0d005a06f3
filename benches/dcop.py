import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import spectrum
import windows

# quiescent windows (s): high range, then low after the switch at 17 ns
WINDOWS = {"high": (15.5e-9, 16.5e-9), "low": (32.5e-9, 33.5e-9)}


def mean(t, values, span):
    start, stop = span
    return windows.window_mean(t, values, 1 / (stop - start), start, 1)


def vce_table(path):
    count = len(windows.VCE_GROUPS)
    t, vectors = spectrum.read_wrdata(path, count + 3)
    table = {}
    for mode, span in WINDOWS.items():
        for name, values in zip(windows.VCE_GROUPS, vectors[:count]):
            table[(mode, name)] = mean(t, values, span)
    currents = {mode: [mean(t, values, span) for values in vectors[count:]] for mode, span in WINDOWS.items()}
    return table, currents


def analyse(reference, absent, open_pin):
    table, currents = vce_table(reference)
    worst_key, worst_value = spectrum.worst(table, lowest=False)
    print(f"dcop largest quiescent Vce: {worst_value:.4f} V in {worst_key[1]}, {worst_key[0]} range")
    absent_table, absent_currents = vce_table(absent)
    absent_key, absent_value = spectrum.worst(absent_table, lowest=False)
    print(f"dcop largest Vce with iref absent: {absent_value:.4f} V in {absent_key[1]}, {absent_key[0]} range")

    t, (idrv_open,) = spectrum.read_wrdata(open_pin, 1)
    open_ma = 1e3 * mean(t, idrv_open, WINDOWS["high"])
    low_ma = 1e3 * currents["low"][0]

    figures = {"vce_max_v": worst_value, "vce_noref_max_v": absent_value}
    for mode in WINDOWS:
        idrv, idbl, isup = currents[mode]
        figures[f"idrv_{mode}_ma"] = 1e3 * idrv
        figures[f"idbl_{mode}_ma"] = 1e3 * idbl
        figures[f"isup_{mode}_ma"] = 1e3 * isup
        figures[f"idrv_noref_{mode}_ma"] = 1e3 * absent_currents[mode][0]
    figures["idrv_open_ma"] = open_ma
    figures["range_open_error_pct"] = 100 * abs(open_ma - low_ma) / low_ma
    return figures


if __name__ == "__main__":
    windows.emit(analyse(*(windows.data_path(name) for name in ("dcop_ref.txt", "dcop_noref.txt", "dcop_open.txt"))))
