import numpy as np

# kit statistics: every npn13G2 instance draws one area factor, sigma 10 %, whatever Nx
AREA_SIGMA = 0.10
PAIR_UNITS = 8
DRIVER_UNITS = 4
BOLTZMANN_OVER_Q = 8.617333262e-5
EMISSION = 1.018

# rank of the worst of 20 samples: its median lies at this fraction of the distribution
SAMPLES = 20
WORST_QUANTILE = 1 - 0.5 ** (1 / SAMPLES)


def thermal_voltage(temp_c):
    """n kT/q of the npn13G2 at temp_c, in volts."""
    return EMISSION * BOLTZMANN_OVER_Q * (temp_c + 273.15)


def fundamental(pair_p, pair_n, alpha, driver, area_pair_p, area_pair_n, area_driver_p, area_driver_n, vt):
    """Fundamental current phasors into a held fd_out for arrays of side area errors.

    pair_p and pair_n are the fundamental phasors of each pair side's collector current,
    alpha the fd_out current per unit of fundamental at the common node, driver the fd_out
    fundamental per volt of driver base offset. A side whose area is (1 + d) carries
    (1 + d) times the current at the same terminal voltages, and a driver side of area
    (1 + d) acts as a base offset of vt ln(1 + d).
    """
    common = np.asarray(area_pair_p) * pair_p + np.asarray(area_pair_n) * pair_n
    offset = vt * (np.log1p(area_driver_p) - np.log1p(area_driver_n))
    return alpha * common + driver * offset


def draw_areas(count, seed=1):
    """Side mean area errors of the pair and the driver, count draws each, fixed seed."""
    generator = np.random.default_rng(seed)
    pair = generator.normal(0.0, AREA_SIGMA, size=(2, count, PAIR_UNITS)).mean(axis=2)
    driver = generator.normal(0.0, AREA_SIGMA, size=(2, count, DRIVER_UNITS)).mean(axis=2)
    return pair[0], pair[1], driver[0], driver[1]


def rejection_dbc(wanted_v, fundamental_a, transimpedance):
    """Output second harmonic over output fundamental in dB for a fundamental current into fd_out."""
    unwanted = np.abs(np.asarray(fundamental_a) * transimpedance)
    if abs(wanted_v) <= 0 or np.any(unwanted <= 0):
        raise ValueError("output lines must be non-zero")
    return 20 * np.log10(abs(wanted_v) / unwanted)


def summary(values):
    """Mean and the median worst of SAMPLES draws of a rejection distribution, in dB."""
    values = np.asarray(values, dtype=float)
    if values.size < 10 * SAMPLES or not np.all(np.isfinite(values)):
        raise ValueError("too few or non-finite rejection draws")
    return float(np.mean(values)), float(np.quantile(values, WORST_QUANTILE))
