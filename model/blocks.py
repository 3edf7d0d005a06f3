import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

import power
import spectrum

F0 = 30e9
BASE_PERIODS = 16
TEST_PERIODS = 8

# window starts (s) in the drive deck's timeline; test k starts 0.5 ns after test k - 1
TEST_AMPLITUDES = (0.3, 0.8, 1.2, 1.6)
DRIVE_PLAN = {
    "high": {"base": 11.0e-9, "offset": 11.85e-9, "tests": 12.35e-9, 28.5e9: 16.95e-9, 32e9: 18.35e-9},
    "low": {"base": 26.9e-9, "offset": 27.75e-9, "tests": 28.25e-9, 28.5e9: 32.85e-9, 32e9: 34.25e-9},
}
TEST_STEP = 0.5e-9
OFFSET_V = 5e-3


def drive_block(path, plan=DRIVE_PLAN, amplitudes=TEST_AMPLITUDES, offset=OFFSET_V):
    """Per-range figures of the drive deck's output at F0.

    Returns {range: {vd, i_zero, a_values, b_values, amplitudes, pair_p, pair_n, alpha,
    driver, i_one, band}}: phasors of the interstage drive and of the currents into the held fd_out
    (2f for the Norton current, f for the fundamental), and the pair sides' fundamentals.
    Each test amplitude has a cosine window, then a sine window TEST_STEP later. band maps
    each input frequency to its (Vd, I0) phasors.
    """
    t, (vd, source, side_p, side_n, _) = spectrum.read_wrdata(path, 5)
    blocks = {}
    for mode, starts in plan.items():
        def line(values, start, harmonic, periods=TEST_PERIODS):
            begin = starts[start] if start in starts else start
            return spectrum.tone(t, values, F0, begin, periods, harmonic)

        i_zero = line(source, "base", 2, BASE_PERIODS)
        a_values, b_values = [], []
        for index, amplitude in enumerate(amplitudes):
            cosine = starts["tests"] + 2 * index * TEST_STEP
            a, b = power.conversion_admittance(i_zero, line(source, cosine, 2), line(source, cosine + TEST_STEP, 2), amplitude)
            a_values.append(a)
            b_values.append(b)

        pair_p = line(side_p, "base", 1, BASE_PERIODS)
        pair_n = line(side_n, "base", 1, BASE_PERIODS)
        i_one = line(source, "base", 1, BASE_PERIODS)
        shifted_one = line(source, "offset", 1)
        shifted_common = line(side_p, "offset", 1) + line(side_n, "offset", 1)
        common_change = shifted_common - (pair_p + pair_n)
        if abs(common_change) == 0:
            raise ValueError(f"{mode}: the driver offset left the common node unchanged")
        blocks[mode] = {
            "vd": line(vd, "base", 1, BASE_PERIODS),
            "i_zero": i_zero,
            "amplitudes": tuple(amplitudes),
            "a_values": tuple(a_values),
            "b_values": tuple(b_values),
            "pair_p": pair_p,
            "pair_n": pair_n,
            "alpha": (shifted_one - i_one) / common_change,
            "driver": (shifted_one - i_one) / offset,
            "i_one": i_one,
            "band": {F0: (line(vd, "base", 1, BASE_PERIODS), i_zero)},
        }
        for frequency in (28.5e9, 32e9):
            start = starts[frequency]
            blocks[mode]["band"][frequency] = tuple(spectrum.tone(t, values, frequency, start, BASE_PERIODS, harmonic) for values, harmonic in ((vd, 1), (source, 2)))
    return blocks


def output_network(path):
    """Output network alone at fd_out: y_load, transfer (fd_out to the load) and
    transimpedance (current into fd_out to the load), each a callable of frequency."""
    f, data = spectrum.read_groups(path, 2, 3)
    z_out = data[:, 0, 0] + 1j * data[:, 0, 1]
    z_fd = data[:, 1, 0] + 1j * data[:, 1, 1]
    if np.any(np.abs(z_fd) == 0):
        raise ValueError(f"{path}: zero impedance at fd_out")
    return {
        "y_load": power.interpolator(f, 1 / z_fd),
        "transfer": power.interpolator(f, z_out / z_fd),
        "transimpedance": power.interpolator(f, z_out),
    }
