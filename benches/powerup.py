import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import spectrum
import windows

F0 = 30e9

# first window of each pair (s), 15 ns or more after the last bias event
PLAN = {"low_first": 20.0e-9, "high": 37.6e-9, "low_return": 55.1e-9}


def analyse(path):
    count = len(windows.VCE_GROUPS)
    t, vectors = spectrum.read_wrdata(path, count + 1)
    vd = vectors[0]
    figures = {}
    drifts = {}
    vce = {}
    for phase, (first, second, drift) in windows.pairs(t, vd, F0, PLAN).items():
        drifts[phase] = drift
        start = PLAN[phase]
        figures[f"pout_{phase}_dbm"] = first["pout_dbm"]
        figures[f"rejection_{phase}_dbc"] = min(first["rejection_dbc"], second["rejection_dbc"])
        for name, values in zip(windows.VCE_GROUPS, vectors[1:]):
            vce[(phase, name)] = windows.window_mean(t, values, F0, start, 2 * windows.PERIODS)
    figures["return_error_db"] = abs(figures["pout_low_return_dbm"] - figures["pout_low_first_dbm"])
    figures["drift_db"] = spectrum.worst(drifts, lowest=False)[1]
    key, value = spectrum.worst(vce, lowest=False)
    print(f"powerup largest cycle-averaged Vce under drive: {value:.4f} V in {key[1]}, {key[0]}")
    figures["vce_drive_max_v"] = value
    return figures


if __name__ == "__main__":
    windows.emit(analyse(windows.data_path("powerup.txt")))
