import math

import numpy as np

FLOOR_DBM = -200.0
LIMIT_DBC = 200.0
POINTS_PER_PERIOD = 64
MIN_RAW_PER_PERIOD = 8


def read_groups(path, count, width):
    """Read wrdata output made of `count` groups of `width` columns, each group led by the same sweep column.

    Returns the sweep (time or frequency) and the remaining columns as an array shaped
    (rows, count, width - 1). Blank lines are skipped. A missing file raises
    FileNotFoundError, every other defect raises ValueError.
    """
    columns = count * width
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            tokens = line.split()
            if not tokens:
                continue
            if len(tokens) != columns:
                raise ValueError(f"{path}:{number}: {len(tokens)} columns, expected {columns}")
            row = []
            for token in tokens:
                try:
                    value = float(token)
                except ValueError:
                    raise ValueError(f"{path}:{number}: non-numeric token {token!r}") from None
                if not math.isfinite(value):
                    raise ValueError(f"{path}:{number}: value {token!r} is not finite")
                row.append(value)
            rows.append(row)
    if not rows:
        raise ValueError(f"{path}: no data")

    table = np.array(rows).reshape(len(rows), count, width)
    sweep = table[:, 0, 0]
    for group in range(1, count):
        differs = table[:, group, 0] != sweep
        if differs.any():
            row = int(np.argmax(differs)) + 1
            raise ValueError(f"{path}: sweep column of vector {group + 1} differs from vector 1 in data row {row}")
    steps = np.diff(sweep)
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 2
        raise ValueError(f"{path}: sweep not strictly increasing at data row {row}")
    return sweep, table[:, :, 1:]


def read_wrdata(path, count):
    """Read `wrdata FILE v1 ... vN` transient output with N = count vectors. Returns (t, [v1, ..., vN])."""
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise ValueError(f"vector count must be a positive integer, got {count!r}")
    t, data = read_groups(path, count, 2)
    return t, [data[:, index, 0].copy() for index in range(count)]


def resample_window(t, v, f0, t_start, periods, f_top):
    """Resample v linearly onto a uniform grid over [t_start, t_start + periods/f0).

    The grid holds at least POINTS_PER_PERIOD points per period of f_top and twice the raw
    sample count. Raises ValueError if the window leaves the data, if periods is not a
    positive integer, if f0 <= 0, or if the raw data holds fewer than MIN_RAW_PER_PERIOD
    samples per period of f_top inside the window.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError("t and v must be 1-D arrays of equal length")
    if not (math.isfinite(f0) and f0 > 0):
        raise ValueError(f"f0 must be positive, got {f0!r}")
    if isinstance(periods, bool) or not float(periods).is_integer() or periods < 1:
        raise ValueError(f"periods must be an integer of at least 1, got {periods!r}")
    if not (math.isfinite(f_top) and f_top > 0):
        raise ValueError(f"highest frequency must be positive, got {f_top!r}")

    span = int(periods) / f0
    t_stop = t_start + span
    slack = 1e-9 * span
    if t_start < t[0] - slack or t_stop > t[-1] + slack:
        raise ValueError(
            f"window {t_start:.6g} to {t_stop:.6g} s is not inside the data ({t[0]:.6g} to {t[-1]:.6g} s)"
        )

    cycles = f_top * span
    inside = int(np.count_nonzero((t >= t_start) & (t <= t_stop)))
    if inside < MIN_RAW_PER_PERIOD * cycles:
        raise ValueError(
            f"{inside} raw samples for {cycles:.6g} periods at {f_top:.6g} Hz, "
            f"at least {MIN_RAW_PER_PERIOD} per period are needed (lower the transient step)"
        )

    points = max(POINTS_PER_PERIOD * math.ceil(cycles), 2 * inside)
    grid = t_start + span * np.arange(points) / points
    return grid, np.interp(grid, t, v)


def tone(t, v, f0, t_start, periods, harmonic=1):
    """Complex peak amplitude of the line at harmonic*f0 over a window of `periods` periods of f0.

    For v = A cos(2 pi f t + phi) the result is A exp(j phi), with the phase taken against
    t = 0. Linear interpolation of the raw samples attenuates a line by about
    (pi f dt)^2 / 3 relative, which is 0.45 dB at the minimum of 8 samples per period and
    below 0.1 dB from 20 samples per period.
    """
    if isinstance(harmonic, bool) or not float(harmonic).is_integer() or harmonic < 1:
        raise ValueError(f"harmonic must be a positive integer, got {harmonic!r}")
    frequency = int(harmonic) * f0
    grid, samples = resample_window(t, v, f0, t_start, periods, frequency)
    return complex(2 * np.mean(samples * np.exp(-2j * np.pi * frequency * grid)))


def dbm(v_peak, r):
    """Power in dBm of a sinusoid of peak amplitude |v_peak| across r, never below FLOOR_DBM."""
    if not (math.isfinite(r) and r > 0):
        raise ValueError(f"resistance must be positive, got {r!r}")
    magnitude = abs(v_peak)
    if not math.isfinite(magnitude):
        raise ValueError(f"amplitude is not finite: {v_peak!r}")
    if magnitude == 0:
        return FLOOR_DBM
    return max(FLOOR_DBM, 20 * math.log10(magnitude) - 10 * math.log10(2 * r) + 30)


def rejection_dbc(v_wanted, v_unwanted):
    """Ratio of the wanted to the unwanted line in dB, held within +-LIMIT_DBC.

    A zero wanted line gives -LIMIT_DBC, so a dead output always fails a rejection limit.
    """
    wanted = abs(v_wanted)
    unwanted = abs(v_unwanted)
    if not (math.isfinite(wanted) and math.isfinite(unwanted)):
        raise ValueError(f"amplitudes are not finite: {v_wanted!r}, {v_unwanted!r}")
    if wanted == 0:
        return -LIMIT_DBC
    if unwanted == 0:
        return LIMIT_DBC
    ratio = 20 * (math.log10(wanted) - math.log10(unwanted))
    return min(LIMIT_DBC, max(-LIMIT_DBC, ratio))


def largest_spur_dbm(t, v, f0, t_start, periods, r, f_max, guard=0):
    """Largest non-harmonic line in the window as (dBm across r, bin frequency), searched over 0 < f <= f_max.

    Bins within `guard` bins of a harmonic are left out as its skirt, so a spur closer
    than that to a harmonic is not seen.

    The window is resampled uniformly and transformed with a rectangular window, which puts
    bins at k/T with T = periods/f0. Harmonics of f0 fall exactly on bins that are multiples
    of `periods` and are skipped, so at least 2 periods are needed. A spur between two bins
    can read up to 3.9 dB low (scalloping of the rectangular window). A circuit that is
    still settling leaks harmonic energy into the neighbouring bins, which then reads as a
    spur, so the window must start after the output has settled.
    """
    if not (math.isfinite(f_max) and f_max > 0):
        raise ValueError(f"f_max must be positive, got {f_max!r}")
    grid, samples = resample_window(t, v, f0, t_start, periods, f_max)
    periods = int(periods)
    span = periods / f0

    amplitude = 2 * np.abs(np.fft.rfft(samples)) / len(samples)
    top = math.floor(f_max * span * (1 + 1e-12))
    bins = np.arange(1, top + 1)
    offset = np.minimum(bins % periods, periods - bins % periods)
    bins = bins[offset > guard]
    if bins.size == 0:
        raise ValueError(f"no bin between harmonics up to {f_max:.6g} Hz with {periods} period(s)")

    peak = int(bins[np.argmax(amplitude[bins])])
    return dbm(amplitude[peak], r), peak / span


def worst(values, lowest=True):
    """Worst entry of {label: figure} as (label, figure). lowest=True picks the minimum, lowest=False the maximum."""
    if not values:
        raise ValueError("no values to compare")
    for key, value in values.items():
        if math.isnan(value):
            raise ValueError(f"value of {key!r} is NaN")
    pick = min if lowest else max
    key = pick(values, key=values.get)
    return key, values[key]


def drift_db(a_dbm, b_dbm):
    """Magnitude of the difference between two levels in dB."""
    return abs(a_dbm - b_dbm)


def largest_line_dbm(t, v, t_start, span, r, f_max):
    """Largest line of any frequency 0 < f <= f_max in [t_start, t_start + span), as (dBm across r, frequency).

    Meant for an undriven output, where every line is unwanted. The rectangular window puts
    bins at k/span, and a line between bins can read up to 3.9 dB low.
    """
    if not (math.isfinite(span) and span > 0):
        raise ValueError(f"span must be positive, got {span!r}")
    if not (math.isfinite(f_max) and f_max > 0):
        raise ValueError(f"f_max must be positive, got {f_max!r}")
    grid, samples = resample_window(t, v, 1 / span, t_start, 1, f_max)
    amplitude = 2 * np.abs(np.fft.rfft(samples)) / len(samples)
    top = min(math.floor(f_max * span * (1 + 1e-12)), len(amplitude) - 1)
    if top < 1:
        raise ValueError(f"no bin up to {f_max:.6g} Hz in a span of {span:.6g} s")
    peak = 1 + int(np.argmax(amplitude[1:top + 1]))
    return dbm(amplitude[peak], r), peak / span
