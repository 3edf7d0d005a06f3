import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import spectrum
import windows

# first window of each pair (s), 32 input periods each
PLAN = {
    "high": {28.5e9: 14.0e-9, 30e9: 11.0e-9, 32e9: 17.1e-9},
    "low": {28.5e9: 30.2e-9, 30e9: 27.2e-9, 32e9: 33.3e-9},
}


def analyse(path):
    t, (vd, pdc, idrv, idbl) = spectrum.read_wrdata(path, 4)
    figures = {}
    drifts = {}
    spurs = {}
    for mode, plan in PLAN.items():
        rejections = {}
        for f0, start in plan.items():
            first, second, drifts[(mode, f0)] = windows.pair(t, vd, f0, start)
            tag = f"{f0 / 1e9:g}".replace(".", "p")
            figures[f"pout_{mode}_{tag}_dbm"] = first["pout_dbm"]
            rejections[f0] = min(first["rejection_dbc"], second["rejection_dbc"])
            spurs[(mode, f0)] = max(first["spur_dbm"], second["spur_dbm"])
        figures[f"pout_{mode}_dbm"] = figures[f"pout_{mode}_30_dbm"]
        figures[f"rejection_{mode}_dbc"] = spectrum.worst(rejections)[1]
        start = plan[30e9]
        figures[f"idrv_{mode}_ma"] = 1e3 * windows.window_mean(t, idrv, 30e9, start)
        figures[f"idbl_{mode}_ma"] = 1e3 * windows.window_mean(t, idbl, 30e9, start)
        figures[f"pdc_{mode}_mw"] = 1e3 * windows.window_mean(t, pdc, 30e9, start)
    figures["spur_dbm"] = spectrum.worst(spurs, lowest=False)[1]
    figures["drift_db"] = spectrum.worst(drifts, lowest=False)[1]
    return figures


if __name__ == "__main__":
    windows.emit(analyse(windows.data_path("chain.txt")))
