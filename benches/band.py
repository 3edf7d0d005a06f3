import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import spectrum
import windows

# input frequency and first window (s); later windows open 0.5 ns after each step
PLAN = {28.5e9 + 0.5e9 * step: (11.0e-9 if step == 0 else 13.3e-9 + 1.7e-9 * (step - 1) + 0.5e-9) for step in range(8)}


def analyse(path):
    t, (vd,) = spectrum.read_wrdata(path, 1)
    levels = {}
    for f0, start in PLAN.items():
        levels[f0] = windows.window_lines(t, vd, f0, start)["pout_dbm"]
    first, second, drift = windows.pair(t, vd, 28.5e9, PLAN[28.5e9])
    peak = spectrum.worst(levels, lowest=False)
    low = spectrum.worst(levels)
    print(f"band peak {peak[1]:.2f} dBm at {2 * peak[0] / 1e9:g} GHz out, lowest {low[1]:.2f} dBm at {2 * low[0] / 1e9:g} GHz out")
    figures = {f"pout_{2 * f0 / 1e9:g}_dbm": level for f0, level in levels.items()}
    figures["ripple_db"] = peak[1] - low[1]
    figures["pout_min_dbm"] = low[1]
    figures["drift_db"] = drift
    return figures


if __name__ == "__main__":
    windows.emit(analyse(windows.data_path("band.txt")))
