import math

import numpy as np

LOAD_OHM = 100.0


def conversion_admittance(i_zero, i_cos, i_sin, amplitude):
    """Admittances A and B of I = I0 + A V + B conj(V) at fd_out, from three windows.

    i_zero is the 2f current phasor that the circuit delivers into a held fd_out, i_cos and
    i_sin the same with a test voltage of `amplitude` (V peak) as a cosine and as a sine.
    A cosine of amplitude a is the phasor a and a sine the phasor -j a, so
    a (A + B) = i_cos - I0 and -j a (A - B) = i_sin - I0.
    """
    if not amplitude > 0:
        raise ValueError(f"test amplitude must be positive, got {amplitude!r}")
    cosine = complex(i_cos) - complex(i_zero)
    sine = complex(i_sin) - complex(i_zero)
    a = (cosine + 1j * sine) / (2 * amplitude)
    b = (cosine - 1j * sine) / (2 * amplitude)
    return a, b


def solve_swing(i_zero, a, b):
    """Phasor V with I0 + A V + B conj(V) = 0, the fd_out swing when nothing holds it."""
    matrix = np.array([[a.real + b.real, b.imag - a.imag], [a.imag + b.imag, a.real - b.real]])
    if abs(np.linalg.det(matrix)) < 1e-30:
        raise ValueError("conversion admittance is singular")
    x, y = np.linalg.solve(matrix, [-i_zero.real, -i_zero.imag])
    return complex(x, y)


def swing(i_zero, amplitudes, a_values, b_values, iterations=200, tolerance=1e-6):
    """Self-consistent fd_out swing: A and B are taken at the swing's own amplitude.

    A and B are measured at rising test amplitudes and interpolated linearly between them
    (held at the end values outside). Raises ValueError if the iteration does not settle.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    a_values = np.asarray(a_values, dtype=complex)
    b_values = np.asarray(b_values, dtype=complex)
    if amplitudes.ndim != 1 or len(amplitudes) < 2 or np.any(amplitudes <= 0) or np.any(np.diff(amplitudes) <= 0):
        raise ValueError(f"test amplitudes must rise from above zero, got {amplitudes!r}")
    if a_values.shape != amplitudes.shape or b_values.shape != amplitudes.shape:
        raise ValueError("one A and one B for each test amplitude")

    def at(values, level):
        return complex(np.interp(level, amplitudes, values.real) + 1j * np.interp(level, amplitudes, values.imag))

    level = amplitudes[0]
    for _ in range(iterations):
        v = solve_swing(i_zero, at(a_values, level), at(b_values, level))
        if abs(abs(v) - level) < tolerance:
            return v
        level = 0.5 * (level + abs(v))
    raise ValueError("fd_out swing did not settle")


def power_dbm(v_peak, load_ohm=LOAD_OHM):
    """Power of a sinusoid of peak amplitude |v_peak| across load_ohm, in dBm."""
    magnitude = abs(v_peak)
    if not magnitude > 0 or not math.isfinite(magnitude):
        raise ValueError(f"output amplitude must be positive and finite, got {v_peak!r}")
    return 10 * math.log10(magnitude ** 2 / (2 * load_ohm)) + 30


def drive_exponent(i_high, i_low, v_high, v_low):
    """Slope n of ln|I2| against ln|Vd| through two points."""
    if not (abs(v_high) > 0 and abs(v_low) > 0 and abs(i_high) > 0 and abs(i_low) > 0):
        raise ValueError("drive and current must be non-zero at both points")
    if math.isclose(abs(v_high), abs(v_low), rel_tol=1e-3):
        raise ValueError("the two points have the same drive, so the slope is undefined")
    return math.log(abs(i_high) / abs(i_low)) / math.log(abs(v_high) / abs(v_low))


def current_scale(band, f_in, f0=30e9):
    """|I0(f_in)| / |I0(f0)| from the held run's three inputs, by a parabola in ln|I0|.

    band maps input frequency to (Vd, I0). Raises ValueError outside the measured inputs.
    """
    frequencies = sorted(band)
    if len(frequencies) != 3 or f0 not in band:
        raise ValueError("the held run must give three inputs, one of them f0")
    if not frequencies[0] <= f_in <= frequencies[-1]:
        raise ValueError(f"{f_in:.6g} Hz is outside the held run's inputs")
    levels = [math.log(abs(band[f][1])) for f in frequencies]
    fit = np.polyfit(np.array(frequencies) / f0, levels, 2)
    return math.exp(np.polyval(fit, f_in / f0) - np.polyval(fit, 1.0))


def output_power(block, network, f_in, f0=30e9):
    """Model output power in dBm at 2 f_in for one range.

    block holds the range's measured figures: i_zero (Norton 2f current at f0), band
    (input frequency to (Vd, I0)), amplitudes, a_values and b_values (conversion admittance
    at each test amplitude, at f0). network holds y_load(f) and transfer(f) of the output
    network alone (callables at the output frequency).

      I0(f)  = I0(f0) |I0(f)| / |I0(f0)|               measured at three inputs
      Ycore  = -A(f0) - Yload(2 f0)                     the core's part of A at fd_out
      A(f)   = -(Re Ycore + j Im Ycore f / f0) - Yload(2 f)   its susceptance is capacitive
      I0 + A V + B conj(V) = 0                          fd_out swing with nothing holding it
      Pout   = |T(2 f) V|^2 / (2 Rload)
    """
    i_zero = block["i_zero"] * current_scale(block["band"], f_in, f0)
    anchor = network["y_load"](2 * f0)
    a_values = []
    for a in block["a_values"]:
        core = -a - anchor
        a_values.append(-complex(core.real, core.imag * f_in / f0) - network["y_load"](2 * f_in))
    v = swing(i_zero, block["amplitudes"], a_values, block["b_values"])
    return power_dbm(network["transfer"](2 * f_in) * v)


def interpolator(frequencies, values):
    """Complex linear interpolation over a rising frequency grid; outside it raises."""
    frequencies = np.asarray(frequencies, dtype=float)
    values = np.asarray(values, dtype=complex)
    if frequencies.ndim != 1 or frequencies.shape != values.shape or len(frequencies) < 2:
        raise ValueError("frequencies and values must be 1-D, of equal length, at least two")
    if np.any(np.diff(frequencies) <= 0):
        raise ValueError("frequencies must rise")

    def at(f):
        if not frequencies[0] <= f <= frequencies[-1]:
            raise ValueError(f"{f:.6g} Hz is outside {frequencies[0]:.6g} to {frequencies[-1]:.6g} Hz")
        return complex(np.interp(f, frequencies, values.real) + 1j * np.interp(f, frequencies, values.imag))

    return at
