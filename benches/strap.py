import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import spectrum
import windows

F0 = 30e9

# first window of each pair (s), 10 ns after the supply ramp and 8 ns after the range switch
PLAN = {"high": 11.0e-9, "low": 21.2e-9}


def analyse(path):
    t, (vd,) = spectrum.read_wrdata(path, 1)
    figures = {}
    spurs = {}
    drifts = {}
    for mode, (first, second, drift) in windows.pairs(t, vd, F0, PLAN).items():
        drifts[mode] = drift
        figures[f"pout_{mode}_dbm"] = first["pout_dbm"]
        spurs[mode] = max(first["spur_dbm"], second["spur_dbm"])
    figures["spur_dbm"] = spectrum.worst(spurs, lowest=False)[1]
    figures["drift_db"] = spectrum.worst(drifts, lowest=False)[1]
    return figures


if __name__ == "__main__":
    windows.emit(analyse(windows.data_path("strap.txt")))
