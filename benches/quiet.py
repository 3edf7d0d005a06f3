import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import spectrum
import windows

F_MAX = 200e9

# kick times (s) in each range; the output is read from 3 to 7 ns after each kick
KICKS = {
    ("high", "differential"): 16e-9,
    ("high", "supply"): 24e-9,
    ("low", "differential"): 46e-9,
    ("low", "supply"): 54e-9,
}
EARLY = (0.2e-9, 1.2e-9)
LATE = (3e-9, 4e-9)
OUTPUT = (3e-9, 7e-9)


def rms(t, values, start, stop):
    grid = np.linspace(start, stop, 4001)
    samples = np.interp(grid, t, values)
    return float(np.sqrt(np.mean((samples - samples.mean()) ** 2)))


def decay_db(t, values, kick):
    """Fall of the AC level from just after the kick to 3 ns later, in dB (positive when it decays)."""
    early = rms(t, values, kick + EARLY[0], kick + EARLY[1])
    late = rms(t, values, kick + LATE[0], kick + LATE[1])
    if early == 0:
        raise ValueError("the kick left no trace on the driver")
    if late == 0:
        return spectrum.LIMIT_DBC
    return 20 * math.log10(early / late)


def analyse(path):
    t, (vd, vin, vdrv, vcm, vfd, vcas) = spectrum.read_wrdata(path, 6)
    probes = {"differential": {"driver_in": vin, "driver_out": vdrv}, "supply": {"driver_cm": vcm, "fd_out": vfd}}
    out = {}
    decay = {}
    cm = {}
    for (mode, kind), kick in KICKS.items():
        start = kick + OUTPUT[0]
        span = OUTPUT[1] - OUTPUT[0]
        out[(mode, kind)] = spectrum.largest_line_dbm(t, vd, start, span, windows.LOAD_OHM, F_MAX)[0]
        for name, values in probes[kind].items():
            decay[(mode, kind, name)] = decay_db(t, values, kick)
        cm[(mode, kind, "driver_cm")] = spectrum.largest_line_dbm(t, vcm, start, span, 50.0, F_MAX)[0]
        cm[(mode, kind, "vcas_da")] = spectrum.largest_line_dbm(t, vcas, start, span, 50.0, F_MAX)[0]
    key, value = spectrum.worst(decay)
    print(f"quiet slowest decay: {value:.1f} dB over 3 ns at {key[2]} after the {key[1]} kick, {key[0]} range")
    return {
        "out_max_dbm": spectrum.worst(out, lowest=False)[1],
        "kick_decay_db": value,
        "driver_cm_max_dbm": spectrum.worst(cm, lowest=False)[1],
    }


if __name__ == "__main__":
    windows.emit(analyse(windows.data_path("quiet.txt")))
