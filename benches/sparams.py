import numpy as np

from spectrum import read_groups

LARGE = 1e9

# single-ended waves (in_p, in_n, out_p, out_n) to mixed-mode waves (d1, d2, c1, c2)
MIXED = np.array(
    [
        [1, -1, 0, 0],
        [0, 0, 1, -1],
        [1, 1, 0, 0],
        [0, 0, 1, 1],
    ]
) / np.sqrt(2)


def read_sp4(path):
    """Read `wrdata FILE S_1_1 S_1_2 ... S_4_4` from an sp analysis. Returns (f, S) with S shaped (nfreq, 4, 4).

    S[:, i, j] is the wave out of port i + 1 for a wave into port j + 1. A missing file
    raises FileNotFoundError, every other defect raises ValueError.
    """
    f, data = read_groups(path, 16, 3)
    S = (data[:, :, 0] + 1j * data[:, :, 1]).reshape(len(f), 4, 4)
    return f, S


def mixed_mode(f, S):
    """Differential and common-mode 2-ports (Sdd, Scc), each shaped (nfreq, 2, 2), of a 4-port.

    Ports are in_p, in_n, out_p, out_n with the same real reference impedance z0, which
    makes the differential reference 2 z0 and the common-mode reference z0/2. The
    differential voltage is v_p - v_n.
    """
    S = np.asarray(S, dtype=complex)
    if S.ndim != 3 or S.shape[1:] != (4, 4):
        raise ValueError(f"S must be shaped (nfreq, 4, 4), got {S.shape}")
    if len(f) != S.shape[0]:
        raise ValueError(f"{len(f)} frequencies for {S.shape[0]} S-matrices")
    mixed = MIXED @ S @ MIXED.T
    return mixed[:, :2, :2], mixed[:, 2:, 2:]


def _ratio(numerator, denominator):
    """numerator / denominator held within +-LARGE, with a zero denominator read as LARGE of the numerator's sign."""
    result = np.where(numerator < 0, -LARGE, LARGE)
    np.divide(numerator, denominator, out=result, where=denominator > 0)
    return np.clip(result, -LARGE, LARGE)


def rollett_k(S2):
    """Rollett K of 2-ports shaped (..., 2, 2).

    A unilateral 2-port (S12 S21 = 0) gives +-LARGE instead of infinity, negative when
    exactly one of |S11| and |S22| exceeds 1. K > 1 proves unconditional stability only
    together with |Delta| < 1.
    """
    S2 = np.asarray(S2, dtype=complex)
    s11, s12, s21, s22 = S2[..., 0, 0], S2[..., 0, 1], S2[..., 1, 0], S2[..., 1, 1]
    delta = s11 * s22 - s12 * s21
    numerator = 1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2
    return _ratio(numerator, 2 * abs(s12 * s21))


def mu(S2):
    """Edwards-Sinsky mu (output side) of 2-ports shaped (..., 2, 2). mu > 1 alone proves unconditional stability.

    A zero denominator (unilateral with S22 = 0) gives +-LARGE by the sign of 1 - |S11|^2.
    """
    S2 = np.asarray(S2, dtype=complex)
    s11, s12, s21, s22 = S2[..., 0, 0], S2[..., 0, 1], S2[..., 1, 0], S2[..., 1, 1]
    delta = s11 * s22 - s12 * s21
    numerator = 1 - abs(s11) ** 2
    return _ratio(numerator, abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))


def stability_summary(f, S, f_lo, f_hi):
    """Lowest K and mu of the differential and common mode over f_lo <= f <= f_hi.

    Returns a dict with k_min, k_mode, k_freq, mu_min, mu_mode and mu_freq, where a mode is
    'dd' or 'cc'. A tie goes to the differential mode and then to the lower frequency.
    """
    f = np.asarray(f, dtype=float)
    band = (f >= f_lo) & (f <= f_hi)
    if not band.any():
        raise ValueError(f"no frequency between {f_lo:.6g} and {f_hi:.6g} Hz")

    Sdd, Scc = mixed_mode(f, S)
    modes = {"dd": Sdd[band], "cc": Scc[band]}
    summary = {}
    for name, figure in (("k", rollett_k), ("mu", mu)):
        lowest = None
        for mode, S2 in modes.items():
            values = figure(S2)
            index = int(np.argmin(values))
            if lowest is None or values[index] < lowest[0]:
                lowest = (float(values[index]), mode, float(f[band][index]))
        summary[f"{name}_min"], summary[f"{name}_mode"], summary[f"{name}_freq"] = lowest
    return summary
