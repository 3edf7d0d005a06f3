from pathlib import Path

import numpy as np
import pytest

import oneport

CASE = (Path(__file__).parent / "cases" / "core_extracted_small.spice").read_text()
BAND = np.arange(1e9, 200.01e9, 0.1e9)
SWEEP = np.arange(0, 200.01e9, 0.1e9)


def tank(f, r, l=0.2e-9, f0=60e9):
    """Parallel R, L and C, resonant at f0."""
    w = 2 * np.pi * np.asarray(f, dtype=float)
    c = 1 / ((2 * np.pi * f0) ** 2 * l)
    return 1 / (1 / r + 1j * w * c + 1 / (1j * w * l))


def tank_behind(f, r_series, r_tank):
    """A resistor in series with a parallel tank, so that DC reads r_series and 60 GHz r_series + r_tank."""
    w = 2 * np.pi * np.asarray(f, dtype=float)
    l = 0.2e-9
    c = 1 / ((2 * np.pi * 60e9) ** 2 * l)
    admittance = 1 / r_tank + 1j * w * c + np.divide(1, 1j * w * l, out=np.full(len(w), np.inf + 0j), where=w > 0)
    return r_series + np.divide(1, admittance, out=np.zeros(len(w), dtype=complex), where=np.isfinite(admittance))


def write_impedance(path, f, z):
    np.savetxt(path, np.column_stack([f, z.real, z.imag]), fmt="%.12e")


# crossings

@pytest.mark.parametrize("r", [150.0, -150.0])
def test_parallel_tank_reads_its_resistance(r):
    (frequency, real), = oneport.crossings(BAND, tank(BAND, r))
    assert frequency == pytest.approx(60e9, rel=1e-3)
    assert real == pytest.approx(r, rel=0.01)


@pytest.mark.parametrize("r", [20.0, -20.0])
def test_series_rlc_reads_its_resistance(r):
    w = 2 * np.pi * BAND
    z = r + 1j * w * 0.5e-9 + 1 / (1j * w * 14.07e-15)
    (frequency, real), = oneport.crossings(BAND, z)
    assert frequency == pytest.approx(1 / (2 * np.pi * np.sqrt(0.5e-9 * 14.07e-15)), rel=1e-3)
    assert real == pytest.approx(r, rel=1e-9)


@pytest.mark.parametrize("slope", [1.0, -1.0])
def test_smallest_crossing_in_either_order(slope):
    real = 100 + slope * (BAND - 100e9) / 2e9
    z = real + 1j * np.cos(2 * np.pi * BAND / 80e9)
    assert [round(point / 1e9) for point, _ in oneport.crossings(BAND, z)] == [20, 60, 100, 140, 180]
    frequency, value = oneport.smallest_crossing(BAND, z)
    assert frequency == pytest.approx(20e9 if slope > 0 else 180e9, rel=1e-3)
    assert value == pytest.approx(60.0, abs=0.1)


def test_zero_sample_counts_once():
    f = np.array([0.0, 1e9, 2e9, 3e9])
    z = np.array([5 + 0j, 4 + 1j, 3 + 0j, 2 - 1j])
    assert oneport.crossings(f, z) == [(0.0, 5.0), (2e9, 3.0)]


def test_no_crossing_cannot_be_judged():
    with pytest.raises(ValueError):
        oneport.smallest_crossing(BAND, 10 - 1j / BAND)


@pytest.mark.parametrize("f, z", [
    (np.array([2e9, 1e9]), np.array([1 + 1j, 1 - 1j])),
    (np.array([1e9, 2e9]), np.array([1 + 1j, np.nan])),
    (np.array([1e9, 2e9, 3e9]), np.array([1 + 1j, 1 - 1j])),
    (np.array([1e9]), np.array([1 + 1j])),
])
def test_garbled_sweep_fails(f, z):
    with pytest.raises(ValueError):
        oneport.crossings(f, z)


# analyse

def paths_for(tmp_path, impedances):
    paths = {}
    for (node, phase), z in impedances.items():
        path = tmp_path / f"{node}_{phase}.txt"
        write_impedance(path, SWEEP, z)
        paths[(node, phase)] = path
    return paths


@pytest.mark.parametrize("weak", ["high", "low"])
def test_analyse_takes_the_weaker_range(tmp_path, weak):
    strong = "low" if weak == "high" else "high"
    impedances = {
        ("fd_out", weak): tank_behind(SWEEP, 10.0, -150.0),
        ("fd_out", strong): tank_behind(SWEEP, 10.0, 150.0),
        ("cas_fd", weak): tank_behind(SWEEP, 300.0, 40.0),
        ("cas_fd", strong): tank_behind(SWEEP, 600.0, 40.0),
    }
    figures = oneport.analyse(paths_for(tmp_path, impedances))
    assert figures[f"fd_out_{weak}_ohm"] == pytest.approx(-140.0, rel=0.01)
    assert figures[f"fd_out_{strong}_ohm"] == pytest.approx(10.0, rel=1e-6)
    assert figures["fd_out_ohm"] == pytest.approx(-140.0, rel=0.01)
    assert figures["cas_fd_ohm"] == pytest.approx(300.0, rel=1e-6)


def test_analyse_needs_the_whole_sweep(tmp_path):
    impedances = {(node, phase): tank_behind(SWEEP, 10.0, 150.0) for node in oneport.NODES for phase in oneport.RANGES}
    paths = paths_for(tmp_path, impedances)
    write_impedance(paths[("cas_fd", "low")], SWEEP[:1000], impedances[("cas_fd", "low")][:1000])
    with pytest.raises(ValueError):
        oneport.analyse(paths)
    write_impedance(paths[("cas_fd", "low")], SWEEP[1:], impedances[("cas_fd", "low")][1:])
    with pytest.raises(ValueError):
        oneport.analyse(paths)


def test_analyse_garbled_or_missing_file_fails(tmp_path):
    impedances = {(node, phase): tank_behind(SWEEP, 10.0, 150.0) for node in oneport.NODES for phase in oneport.RANGES}
    paths = paths_for(tmp_path, impedances)
    text = paths[("fd_out", "high")].read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    paths[("fd_out", "high")].write_text("\n".join(text) + "\n")
    with pytest.raises(ValueError):
        oneport.analyse(paths)
    paths[("fd_out", "high")] = tmp_path / "absent.txt"
    with pytest.raises(FileNotFoundError):
        oneport.analyse(paths)


# expose

def test_expose_appends_the_inner_net():
    rows = [line.split() for line in oneport.expose(CASE, ("cas_fd",), "core_probe").splitlines()]
    assert rows[1][:2] == [".subckt", "core_probe"]
    assert rows[1][-2:] == ["fd_out", "cas_fd"]
    assert rows[2:] == [line.split() for line in CASE.splitlines()[2:]]


def test_expose_follows_a_continued_header():
    continued = CASE.replace(" vb_fd fd_out\n", "\n+ vb_fd fd_out\n")
    rows = oneport.expose(continued, ("cas_fd",), "core_probe").splitlines()
    assert rows[2].split() == ["+", "vb_fd", "fd_out", "cas_fd"]


@pytest.mark.parametrize("node", ["fd_out", "nowhere"])
def test_expose_refuses_a_port_or_an_absent_net(node):
    with pytest.raises(ValueError):
        oneport.expose(CASE, (node,), "core_probe")


def test_expose_needs_the_core():
    with pytest.raises(ValueError):
        oneport.expose(CASE.replace(".subckt core ", ".subckt other "), ("cas_fd",), "core_probe")
