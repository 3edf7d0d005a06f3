import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import spectrum
import windows

F0 = 30e9

# first window of each pair (s), 13 ns after the reference and 8 ns after a range switch
PLAN = {"low_first": 16.0e-9, "high": 26.2e-9, "low_return": 36.4e-9}


def analyse(path):
    t, (vd,) = spectrum.read_wrdata(path, 1)
    figures = {}
    drifts = {}
    for phase, (first, second, drift) in windows.pairs(t, vd, F0, PLAN).items():
        drifts[phase] = drift
        figures[f"pout_{phase}_dbm"] = first["pout_dbm"]
        figures[f"rejection_{phase}_dbc"] = min(first["rejection_dbc"], second["rejection_dbc"])
    figures["return_error_db"] = abs(figures["pout_low_return_dbm"] - figures["pout_low_first_dbm"])
    figures["drift_db"] = spectrum.worst(drifts, lowest=False)[1]
    return figures


if __name__ == "__main__":
    windows.emit(analyse(windows.data_path("powerup.txt")))
