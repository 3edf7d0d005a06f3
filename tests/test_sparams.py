import math
from pathlib import Path

import numpy as np
import pytest
import skrf

from sparams import mixed_mode, mu, read_sp4, rollett_k, stability_summary

CASES = Path(__file__).parent / "cases"

# mixed-mode to single-ended, rows and columns in_p, in_n, out_p, out_n
TO_MIXED = np.array([[1, -1, 0, 0], [0, 0, 1, -1], [1, 1, 0, 0], [0, 0, 1, 1]]) / math.sqrt(2)

STABLE = np.array([[0.0, 0.1], [2.0, 0.0]])
UNSTABLE = np.array([[1.2, 0.1], [2.0, 0.5]])
MARGINAL = np.array([[0.5j, 0.1], [2.0, 0.5]])


def single_ended(Sdd, Scc):
    mixed = np.zeros((len(Sdd), 4, 4), dtype=complex)
    mixed[:, :2, :2] = Sdd
    mixed[:, 2:, 2:] = Scc
    return TO_MIXED.T @ mixed @ TO_MIXED


# read_sp4

def test_read_sp4_good_file():
    f, S = read_sp4(CASES / "sp4_two.txt")
    assert f.tolist() == [1e9, 2e9]
    assert S.shape == (2, 4, 4)
    assert S[0, 2, 0] == pytest.approx(3.1 - 1j)
    assert S[0, 0, 2] == pytest.approx(1.3 - 1j)
    assert S[1, 0, 3] == pytest.approx(1.4 - 2j)
    rows, columns = np.meshgrid(np.arange(1, 5), np.arange(1, 5), indexing="ij")
    for k in range(2):
        assert np.allclose(S[k], rows + columns / 10 - (k + 1) * 1j)


def test_read_sp4_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_sp4(tmp_path / "absent.txt")


def sp4_line(frequency, value="0.1", frequencies=None):
    frequencies = frequencies or [frequency] * 16
    return " ".join(f"{f:.8e} {value} -0.2" for f in frequencies) + "\n"


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "no data"),
        (sp4_line(1e9) + sp4_line(2e9, value="x1"), "non-numeric"),
        (sp4_line(1e9) + sp4_line(2e9).rsplit(" ", 1)[0] + "\n", "columns"),
        (sp4_line(1e9) + sp4_line(2e9, frequencies=[2e9] * 15 + [3e9]), "differs"),
        (sp4_line(2e9) + sp4_line(1e9), "increasing"),
        (sp4_line(1e9) + sp4_line(1e9), "increasing"),
        (sp4_line(1e9) + sp4_line(2e9, value="nan"), "finite"),
    ],
)
def test_read_sp4_garbled(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        read_sp4(path)


# mixed mode

def test_mixed_mode_balanced_amplifier():
    Sdd = np.array([[[0.2, 0.0], [5.0, 0.0]]])
    Scc = np.array([[[-0.3, 0.0], [0.1, 0.0]]])
    S = np.zeros((1, 4, 4))
    S[0, :2, :2] = [[-0.05, -0.25], [-0.25, -0.05]]
    S[0, 2:, :2] = [[2.55, -2.45], [-2.45, 2.55]]
    assert np.allclose(single_ended(Sdd, Scc), S)

    dd, cc = mixed_mode([60e9], S)
    assert np.allclose(dd, Sdd, atol=1e-12)
    assert np.allclose(cc, Scc, atol=1e-12)


def test_mixed_mode_swapped_output_pair():
    Sdd = np.array([[[0.2, 0.0], [5.0, 0.0]]])
    Scc = np.array([[[-0.3, 0.0], [0.1, 0.0]]])
    S = single_ended(Sdd, Scc)[:, [0, 1, 3, 2]][:, :, [0, 1, 3, 2]]
    dd, cc = mixed_mode([60e9], S)
    assert dd[0, 1, 0] == pytest.approx(-5.0)
    assert cc[0, 1, 0] == pytest.approx(0.1)


def test_mixed_mode_reference_impedance():
    # 300 ohm between in_p and in_n: 300 ohm differential (100 ohm reference), open for common mode
    S = np.zeros((1, 4, 4))
    S[0, :2, :2] = [[0.75, 0.25], [0.25, 0.75]]
    dd, cc = mixed_mode([1e9], S)
    assert dd[0, 0, 0] == pytest.approx(0.5)
    assert cc[0, 0, 0] == pytest.approx(1.0)


def test_mixed_mode_matches_scikit_rf():
    rng = np.random.default_rng(3)
    S = rng.normal(size=(3, 4, 4)) + 1j * rng.normal(size=(3, 4, 4))
    network = skrf.Network(frequency=skrf.Frequency.from_f([1, 2, 3], unit="GHz"), s=S, z0=50)
    network.se2gmm(p=2)
    dd, cc = mixed_mode(network.f, S)
    assert np.allclose(network.z0[0], [100, 100, 25, 25])
    assert np.allclose(dd, network.s[:, :2, :2])
    assert np.allclose(cc, network.s[:, 2:, 2:])


def test_mixed_mode_bad_shape():
    with pytest.raises(ValueError):
        mixed_mode([1e9], np.zeros((1, 2, 2)))
    with pytest.raises(ValueError):
        mixed_mode([1e9, 2e9], np.zeros((1, 4, 4)))


# K and mu

def test_k_and_mu_stable():
    # delta = -0.2
    assert rollett_k(STABLE) == pytest.approx(1.04 / 0.4)
    assert mu(STABLE) == pytest.approx(5.0)


def test_k_and_mu_unstable():
    # delta = 0.4
    assert rollett_k(UNSTABLE) == pytest.approx(-0.53 / 0.4)
    assert mu(UNSTABLE) == pytest.approx(-0.44 / 0.22)
    assert mu(UNSTABLE) < 1


def test_k_and_mu_complex():
    # delta = -0.2 + 0.25j, delta conj(S11) = 0.125 + 0.1j
    assert rollett_k(MARGINAL) == pytest.approx(0.6025 / 0.4)
    assert mu(MARGINAL) == pytest.approx(0.75 / (math.sqrt(0.150625) + 0.2))


def test_k_and_mu_unilateral():
    isolator = np.array([[[0.0, 0.0], [1.0, 0.0]], [[0.3, 0.0], [2.0, 0.4]]])
    k = rollett_k(isolator)
    m = mu(isolator)
    assert np.all(np.isfinite(k)) and np.all(np.isfinite(m))
    assert np.all(k >= 1e6)
    assert m[0] >= 1e6
    assert m[1] == pytest.approx(1 / 0.4)


# stability_summary

FREQUENCIES = np.array([1e9, 50e9, 100e9, 150e9])


@pytest.mark.parametrize("mode", ["dd", "cc"])
@pytest.mark.parametrize("index", [0, 2])
def test_summary_finds_lowest(mode, index):
    Sdd = np.array([STABLE] * 4, dtype=complex)
    Scc = np.array([STABLE] * 4, dtype=complex)
    Sdd[3] = Scc[3] = UNSTABLE
    (Sdd if mode == "dd" else Scc)[index] = MARGINAL
    summary = stability_summary(FREQUENCIES, single_ended(Sdd, Scc), 1e9, 100e9)
    assert summary["k_min"] == pytest.approx(0.6025 / 0.4)
    assert summary["k_mode"] == mode
    assert summary["k_freq"] == FREQUENCIES[index]
    assert summary["mu_min"] == pytest.approx(0.75 / (math.sqrt(0.150625) + 0.2))
    assert summary["mu_mode"] == mode
    assert summary["mu_freq"] == FREQUENCIES[index]


def test_summary_empty_band():
    S = single_ended(np.array([STABLE] * 4), np.array([STABLE] * 4))
    with pytest.raises(ValueError, match="no frequency"):
        stability_summary(FREQUENCIES, S, 101e9, 140e9)
