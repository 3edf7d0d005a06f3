"""Added phase noise of the doubler, an estimate from .noise at the quiescent point.

The output phase noise is the input's phase noise raised by the doubling, 20 log10 2
(6.02 dB), plus an additive floor. The floor is the driver's output noise at the
interstage (T2 secondary, v(fd_in_p, fd_in_n)) from the noise deck, set against the
carrier there and carried through the doubling.

A carrier A cos(w0 t) with additive noise of one-sided density S_v (V^2/Hz) near w0
splits that noise into an in-phase and a quadrature part. Both sidebands fold onto each
part, so each has a one-sided density of 2 S_v at the offset. The quadrature part turns
the phase by n_q / A, so S_phi = 2 S_v / A^2 and L = S_phi / 2 = S_v / A^2, with A the
peak differential amplitude. The in-phase half is amplitude noise and is left out.

The floor is only an estimate. It is taken from the small-signal noise at the quiescent
point, while the driver limits under drive, and flicker noise converted up to the carrier
is not modelled.
"""

import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import spectrum

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
DOUBLING_DB = 20 * math.log10(2)
RESISTOR_TOLERANCE = 0.01
RESISTORS = ("rppd", "rsil", "rhigh")
RANGES = ("high", "low")
CAVEAT = "estimate from .noise at the quiescent point, without limiting or flicker upconversion"


def read_table(path, columns):
    """Rows of a single-scale wrdata file with exactly `columns` numbers each, as an array
    (rows, columns), through the benches' reader: the first column is the sweep and must
    rise. A missing file raises FileNotFoundError, every other defect ValueError.
    """
    sweep, data = spectrum.read_groups(path, 1, columns)
    return np.column_stack([sweep, data[:, 0, :]])


def noise_density(path, columns=3):
    """Frequency and one-sided output noise density in V^2/Hz from a wrdata file of
    frequency, onoise_spectrum (V/sqrt(Hz)) and, in the driver files, inoise_spectrum."""
    table = read_table(path, columns)
    if np.any(table[:, 1] < 0):
        raise ValueError(f"{path}: negative noise amplitude")
    return table[:, 0], table[:, 1] ** 2


def density_at(frequency, density, carrier):
    """Density at the carrier, interpolated linearly. The carrier must lie in the sweep."""
    if not frequency[0] <= carrier <= frequency[-1]:
        raise ValueError(f"carrier {carrier:.6g} Hz outside the noise sweep "
                         f"({frequency[0]:.6g} to {frequency[-1]:.6g} Hz)")
    return float(np.interp(carrier, frequency, density))


def deck_temperature(folder):
    """Deck temperature in kelvin. The op plot's scale comes first in the file and is ignored."""
    table = read_table(os.path.join(folder, "noise_temp.txt"), 2)
    if len(table) != 1:
        raise ValueError(f"{folder}: noise_temp.txt holds {len(table)} rows, expected 1")
    return table[0, 1] + KELVIN


def resistor_check(folder, tolerance=RESISTOR_TOLERANCE):
    """Compare each kit resistor's noise density with 4kT Re(Z) over the sweep.

    Z is the resistor's own impedance from the deck's AC run at the same frequencies.
    Returns {name: (Re(Z) at the sweep's middle, measured density there, ratio furthest
    from 1)} and raises RuntimeError when a ratio is off by more than `tolerance`.
    """
    temperature = deck_temperature(folder)
    impedance = read_table(os.path.join(folder, "noise_resistor_z.txt"), 1 + 2 * len(RESISTORS))
    results = {}
    failures = []
    for index, name in enumerate(RESISTORS):
        frequency, density = noise_density(os.path.join(folder, f"noise_{name}.txt"), 2)
        if len(frequency) != len(impedance) or np.any(frequency != impedance[:, 0]):
            raise ValueError(f"{folder}: noise_{name}.txt and noise_resistor_z.txt have different sweeps")
        resistance = impedance[:, 1 + 2 * index]
        if np.any(resistance <= 0):
            raise ValueError(f"{folder}: {name} has no positive resistance")
        ratio = density / (4 * BOLTZMANN * temperature * resistance)
        worst = ratio[np.argmax(np.abs(ratio - 1))]
        middle = len(frequency) // 2
        results[name] = (resistance[middle], density[middle], worst)
        if abs(worst - 1) > tolerance:
            failures.append(f"{name} at {worst:.4f} of 4kTR")
    if failures:
        raise RuntimeError("kit resistor noise off by more than "
                           f"{100 * tolerance:g} %: " + ", ".join(failures))
    return results


def floor_dbc(density, amplitude):
    """Additive floor L = S_v / A^2 in dBc/Hz, A the peak differential carrier in V."""
    if not density > 0:
        raise ValueError(f"noise density must be positive, got {density!r}")
    if not amplitude > 0:
        raise ValueError(f"carrier amplitude must be positive, got {amplitude!r}")
    return 10 * math.log10(density / amplitude ** 2)


def at_output(interstage_dbc):
    """Phase noise at the output for phase noise at the doubler's input."""
    return interstage_dbc + DOUBLING_DB


def output_phase_noise(input_dbc, floor_output_dbc):
    """Output phase noise in dBc/Hz for the input's phase noise (scalar or array over offset)
    and the floor already carried to the output."""
    input_dbc = np.asarray(input_dbc, dtype=float)
    total = 10 ** ((input_dbc + DOUBLING_DB) / 10) + 10 ** (floor_output_dbc / 10)
    result = 10 * np.log10(total)
    return float(result) if result.ndim == 0 else result


def floors(folder, carrier, amplitude):
    """{range: (S_v, floor at the interstage, floor at the output)} at the carrier, after the
    resistor check has passed."""
    resistor_check(folder)
    results = {}
    for name in RANGES:
        frequency, density = noise_density(os.path.join(folder, f"noise_{name}.txt"))
        value = density_at(frequency, density, carrier)
        interstage = floor_dbc(value, amplitude)
        results[name] = (value, interstage, at_output(interstage))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="additive phase noise floor from the noise deck's run folder")
    parser.add_argument("folder")
    parser.add_argument("--carrier", type=float, default=30e9, help="input carrier in Hz")
    parser.add_argument("--amplitude", type=float, required=True,
                        help="peak differential carrier at the interstage in V")
    arguments = parser.parse_args(argv)

    for name, (resistance, density, ratio) in resistor_check(arguments.folder).items():
        print(f"resistor check {name}: Re(Z) {resistance:.2f} ohm, {density:.4e} V^2/Hz, "
              f"worst {ratio:.5f} of 4kTR")
    for name, (density, interstage, output) in floors(arguments.folder, arguments.carrier, arguments.amplitude).items():
        print(f"{name} range at {arguments.carrier / 1e9:g} GHz, {arguments.amplitude:g} V peak "
              f"({CAVEAT}): S_v {density:.4e} V^2/Hz, floor {interstage:.2f} dBc/Hz at the "
              f"interstage, {output:.2f} dBc/Hz at the output")
    return 0


if __name__ == "__main__":
    sys.exit(main())
