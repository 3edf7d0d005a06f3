from pathlib import Path

import numpy as np
import pytest

import command
import unit
import windows

CASE = (Path(__file__).parent / "cases" / "core_doubler_small.spice").read_text()
STEP = 0.8e-12


def pulses(t, amplitude, phase):
    """Class-B half-wave pulses at 30 GHz, crest at phase (in periods)."""
    return amplitude * np.maximum(np.cos(2 * np.pi * (30e9 * t - phase)), 0.0) ** 3


def write_sides(path, t, p, n):
    np.savetxt(path, np.column_stack([t, p, t, n]), fmt="%.12e")


def windows_time():
    """Samples around the two windows only, offset so that no sample falls on a crest."""
    spans = [np.arange(start - 0.1e-9, start + 0.7e-9, STEP) + 0.37e-12 for start in unit.PLAN.values()]
    return np.concatenate(spans)


# unit_counts

def test_units_counted_on_each_side_after_the_split():
    probed = command.split_pair_collectors(CASE)
    assert unit.unit_counts(probed) == {"p": 3, "n": 3}
    assert unit.unit_counts(probed.replace("X8 xdbl_cn_n", "X8 other")) == {"p": 3, "n": 2}


def test_unit_count_refuses_a_regrouped_unit():
    regrouped = CASE.replace("X3 xdbl_cn fd_in_p gnd gnd npn13g2 nx=1", "X3 xdbl_cn fd_in_p gnd gnd npn13g2 nx=2")
    with pytest.raises(ValueError):
        unit.unit_counts(command.split_pair_collectors(regrouped))


def test_unit_count_needs_both_sides():
    with pytest.raises(ValueError):
        unit.unit_counts(CASE.replace("xdbl_cn fd_in_n", "xdbl_cn_n fd_in_n"))


# peak

def test_peak_between_samples():
    step = 1 / 30e9 / 40
    t = np.arange(0, 0.5e-9, step) + step / 2
    values = pulses(t, 20e-3, 0.0)
    assert values.max() < 0.992 * 20e-3
    assert windows.peak(t, values, 0.05e-9, 0.45e-9) == pytest.approx(20e-3, rel=2e-3)


def test_peak_at_the_window_edge_is_the_sample():
    t = np.arange(0, 1e-9, STEP)
    assert windows.peak(t, t, 0.2e-9, 0.6e-9) == pytest.approx(t[t <= 0.6e-9][-1])


def test_peak_outside_the_data_fails():
    t = np.arange(0, 1e-9, STEP)
    with pytest.raises(ValueError):
        windows.peak(t, t, 0.5e-9, 1.5e-9)


# analyse

@pytest.mark.parametrize("strong_side", ["p", "n"])
@pytest.mark.parametrize("strong_range", ["high", "low"])
def test_analyse_finds_the_largest_unit(tmp_path, strong_side, strong_range):
    t = windows_time()
    late = t > 15e-9
    scale = np.where(late == (strong_range == "low"), 1.0, 0.5)
    p = pulses(t, 24e-3 if strong_side == "p" else 16e-3, 0.0) * scale
    n = pulses(t, 24e-3 if strong_side == "n" else 16e-3, 0.5) * scale
    path = tmp_path / "unit.txt"
    write_sides(path, t, p, n)
    figures = unit.analyse(path, {"p": 8, "n": 8})
    weak_range = "low" if strong_range == "high" else "high"
    assert figures["peak_ma"] == pytest.approx(3.0, rel=3e-3)
    assert figures[f"peak_{strong_range}_ma"] == pytest.approx(3.0, rel=3e-3)
    assert figures[f"peak_{weak_range}_ma"] == pytest.approx(1.5, rel=3e-3)


def test_analyse_divides_by_each_side_count(tmp_path):
    t = windows_time()
    path = tmp_path / "unit.txt"
    write_sides(path, t, pulses(t, 24e-3, 0.0), pulses(t, 24e-3, 0.5))
    figures = unit.analyse(path, {"p": 8, "n": 4})
    assert figures["peak_ma"] == pytest.approx(6.0, rel=3e-3)


def test_analyse_short_or_garbled_file_fails(tmp_path):
    t = windows_time()
    path = tmp_path / "unit.txt"
    keep = t < 21.5e-9
    write_sides(path, t[keep], pulses(t[keep], 24e-3, 0.0), pulses(t[keep], 24e-3, 0.5))
    with pytest.raises(ValueError):
        unit.analyse(path, {"p": 8, "n": 8})
    write_sides(path, t, pulses(t, 24e-3, 0.0), pulses(t, 24e-3, 0.5))
    lines = path.read_text().splitlines()
    lines[10] = lines[10] + " 1.0"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        unit.analyse(path, {"p": 8, "n": 8})
    with pytest.raises(FileNotFoundError):
        unit.analyse(tmp_path / "absent.txt", {"p": 8, "n": 8})
