import os
import sys

import numpy as np

import spectrum

LOAD_OHM = 100.0
PERIODS = 32

# bins on either side of a harmonic left out of the spur search (0.94 GHz each at 30 GHz)
# self-heating drift of the carrier over a window leaks into them at about -55 dBc
SKIRT_BINS = 2

# HBT groups by collector and emitter net, with core and networks at the deck's top level
# (signoff maps these names onto the extracted core only where a deck instantiates core)
CORE = "xcore."
TOP = ""
VCE_GROUPS = {
    "drv_pair_p": (CORE + "xdrv.ce_p", CORE + "xdrv.tail"),
    "drv_pair_n": (CORE + "xdrv.ce_n", CORE + "xdrv.tail"),
    "drv_cascode_p": (TOP + "da_out_p", CORE + "xdrv.ce_p"),
    "drv_cascode_n": (TOP + "da_out_n", CORE + "xdrv.ce_n"),
    "drv_tail_fixed": (CORE + "xdrv.tail", CORE + "xdrv.etf"),
    "drv_tail_switched": (CORE + "xdrv.tail", CORE + "xdrv.ets"),
    "dbl_pair": (CORE + "xdbl.cn", None),
    "dbl_cascode": (TOP + "fd_out", CORE + "xdbl.cn"),
    "bias_reference": ("iref", None),
    "bias_widlar": (CORE + "xbias.pc", CORE + "xbias.ew"),
    "bias_widlar_cascode": (CORE + "xbias.pg", CORE + "xbias.pc"),
    "bias_tail_reference": (CORE + "xbias.rt", CORE + "xbias.et"),
    "bias_vb_da": (TOP + "vb_da", CORE + "xbias.evb"),
    "bias_vb_fd": (TOP + "vb_fd", None),
}


# collector and base net of each group, for the collector-base voltage under drive
# (the pair's n side and the other cascode mirror these)
VCB_GROUPS = {
    "drv_pair_p": (CORE + "xdrv.ce_p", TOP + "da_in_p"),
    "drv_cascode_p": (TOP + "da_out_p", CORE + "cas_da"),
    "drv_tail_fixed": (CORE + "xdrv.tail", CORE + "nt"),
    "dbl_pair": (CORE + "xdbl.cn", TOP + "fd_in_p"),
    "dbl_cascode": (TOP + "fd_out", CORE + "cas_fd"),
    "bias_widlar": (CORE + "xbias.pc", TOP + "iref"),
    "bias_widlar_cascode": (CORE + "xbias.pg", TOP + "vb_da"),
}


def window_lines(t, vd, f0, t_start, periods=PERIODS):
    """Output line at 2 f0, fundamental rejection and largest non-harmonic line of one window."""
    second = spectrum.tone(t, vd, f0, t_start, periods, 2)
    first = spectrum.tone(t, vd, f0, t_start, periods, 1)
    spur, spur_hz = spectrum.largest_spur_dbm(t, vd, f0, t_start, periods, LOAD_OHM, 200e9, SKIRT_BINS)
    return {
        "pout_dbm": spectrum.dbm(second, LOAD_OHM),
        "rejection_dbc": spectrum.rejection_dbc(second, first),
        "spur_dbm": spur,
        "spur_hz": spur_hz,
    }


def window_mean(t, values, f0, t_start, periods=PERIODS):
    """Mean of a sampled quantity over whole periods, by the trapezoidal rule on the raw steps."""
    t_stop = t_start + periods / f0
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError(f"window {t_start:.6g} to {t_stop:.6g} s is not inside the data")
    inside = (t > t_start) & (t < t_stop)
    x = np.concatenate(([t_start], t[inside], [t_stop]))
    y = np.interp(x, t, values)
    return float(np.trapezoid(y, x) / (t_stop - t_start))


def vce_vectors():
    """ngspice expressions of every group's Vce, in VCE_GROUPS order."""
    lines = []
    for collector, emitter in VCE_GROUPS.values():
        lines.append(f"v({collector})" if emitter is None else f"v({collector})-v({emitter})")
    return lines


def vcb_vectors():
    """ngspice expressions of every group's Vcb, in VCB_GROUPS order."""
    return [f"v({collector})-v({base})" for collector, base in VCB_GROUPS.values()]


def peak(t, values, t_start, t_stop):
    """Largest value in [t_start, t_stop], refined by the parabola through the largest sample and its neighbours."""
    t = np.asarray(t, dtype=float)
    values = np.asarray(values, dtype=float)
    if t_start < t[0] or t_stop > t[-1] or t_stop <= t_start:
        raise ValueError(f"window {t_start:.6g} to {t_stop:.6g} s is not inside the data")
    inside = np.flatnonzero((t >= t_start) & (t <= t_stop))
    if len(inside) < 3:
        raise ValueError("fewer than three samples in the window")
    index = inside[np.argmax(values[inside])]
    if index == inside[0] or index == inside[-1]:
        return float(values[index])

    x = (t[index - 1:index + 2] - t[index]) / (t[index + 1] - t[index])
    y = values[index - 1:index + 2]
    a, b, c = np.polyfit(x, y, 2)
    if a >= 0:
        return float(values[index])
    return float(max(c - b * b / (4 * a), values[index]))


def window_peak(t, values, f0, t_start, periods=PERIODS):
    """peak() over whole periods of f0 from t_start."""
    return peak(t, values, t_start, t_start + periods / f0)


def pair(t, vd, f0, t_first):
    """Two consecutive windows at f0 from t_first, with the drift of the output line between them."""
    first = window_lines(t, vd, f0, t_first)
    second = window_lines(t, vd, f0, t_first + PERIODS / f0)
    drift = spectrum.drift_db(first["pout_dbm"], second["pout_dbm"])
    return first, second, drift


def pairs(t, vd, f0, plan):
    """pair() for every phase of {phase: first window start}, as {phase: (first, second, drift)}."""
    return {phase: pair(t, vd, f0, start) for phase, start in plan.items()}


def data_path(name):
    """File written by the deck in the run folder that signoff names in SIGNOFF_DIR."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    return os.path.join(folder, name)


def emit(figures, stream=None):
    """Print figures as 'name = value' lines, refusing a value that is not finite."""
    stream = stream or sys.stdout
    for name, value in figures.items():
        if not np.isfinite(value):
            raise ValueError(f"figure {name} is not finite: {value!r}")
        print(f"{name} = {value:.6g}", file=stream)
