import math
from pathlib import Path

import numpy as np
import pytest

from spectrum import FLOOR_DBM, dbm, drift_db, largest_spur_dbm, read_wrdata, rejection_dbc, tone, worst

CASES = Path(__file__).parent / "cases"


def jittered_time(step, count, seed=1):
    rng = np.random.default_rng(seed)
    return np.concatenate([[0.0], np.cumsum(step * rng.uniform(0.5, 1.5, count))])


def doubler_output(t):
    return 0.3 * np.cos(2 * np.pi * 60e9 * t + 0.4) + 0.01 * np.cos(2 * np.pi * 30e9 * t)


# read_wrdata

def test_read_wrdata_good_file():
    t, (first, second) = read_wrdata(CASES / "wrdata_two.txt", 2)
    assert t.tolist() == [0.0, 1e-12, 2.5e-12, 4e-12, 6e-12]
    assert first == pytest.approx([-0.05, 0.05, 0.15, 0.25, 0.35])
    assert second == pytest.approx([2.5, 2.25, 2.0, 1.75, 1.5])


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.txt", 2)


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "no data"),
        ("\n  \n", "no data"),
        ("0 1 0 2\n1e-12 1 1e-12 oops\n", "non-numeric"),
        ("0 1 0 2\n1e-12 1 1e-12\n", "columns"),
        ("0 1 0 2\n1e-12 1 1e-12 2 5\n", "columns"),
        ("0 1 0 2\n1e-12 1 2e-12 2\n", "differs"),
        ("0 1 0 2\n1e-12 1 1e-12 2\n1e-12 1 1e-12 2\n", "increasing"),
        ("0 1 0 2\n2e-12 1 2e-12 2\n1e-12 1 1e-12 2\n", "increasing"),
        ("0 1 0 2\n1e-12 nan 1e-12 2\n", "finite"),
        ("0 1 0 2\n1e-12 1 1e-12 -inf\n", "finite"),
    ],
)
def test_read_wrdata_garbled(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        read_wrdata(path, 2)


def test_read_wrdata_wrong_count():
    with pytest.raises(ValueError, match="columns"):
        read_wrdata(CASES / "wrdata_two.txt", 1)


# tone

def test_tone_second_harmonic_amplitude_and_phase():
    t = jittered_time(1e-13, 6000)
    line = tone(t, doubler_output(t), 30e9, 100e-12, 10, harmonic=2)
    assert abs(line) == pytest.approx(0.3, rel=1e-3)
    assert np.angle(line) == pytest.approx(0.4, abs=1e-2)


def test_tone_fundamental_amplitude():
    t = jittered_time(1e-13, 6000)
    line = tone(t, doubler_output(t), 30e9, 100e-12, 10)
    assert abs(line) == pytest.approx(0.01, rel=1e-3)
    assert np.angle(line) == pytest.approx(0.0, abs=1e-2)


def test_tone_sine_phase():
    t = jittered_time(1e-13, 6000)
    line = tone(t, 0.2 * np.sin(2 * np.pi * 30e9 * t), 30e9, 50e-12, 12)
    assert abs(line) == pytest.approx(0.2, rel=1e-3)
    assert np.angle(line) == pytest.approx(-np.pi / 2, abs=1e-2)


def test_tone_absent_line():
    t = jittered_time(1e-13, 6000)
    line = tone(t, doubler_output(t), 30e9, 100e-12, 10, harmonic=3)
    assert abs(line) < 1e-5


@pytest.mark.parametrize(
    "f0, t_start, periods",
    [
        (30e9, -1e-12, 10),
        (30e9, 300e-12, 10),
        (30e9, 100e-12, 0),
        (30e9, 100e-12, 2.5),
        (0.0, 100e-12, 10),
        (-30e9, 100e-12, 10),
    ],
)
def test_tone_bad_window(f0, t_start, periods):
    t = jittered_time(1e-13, 6000)
    with pytest.raises(ValueError):
        tone(t, doubler_output(t), f0, t_start, periods, harmonic=2)


def test_tone_coarse_data():
    t = jittered_time(3e-12, 200)
    with pytest.raises(ValueError, match="raw samples"):
        tone(t, doubler_output(t), 30e9, 100e-12, 10, harmonic=2)


# dbm and rejection

def test_dbm_known_level():
    assert dbm(0.4472, 100.0) == pytest.approx(0.0, abs=0.01)
    assert dbm(1.0j, 50.0) == pytest.approx(10.0, abs=0.01)


def test_dbm_zero_is_floor():
    assert dbm(0.0, 50.0) == FLOOR_DBM
    assert dbm(1e-30, 50.0) == FLOOR_DBM


@pytest.mark.parametrize("r", [0.0, -50.0, math.nan])
def test_dbm_bad_resistance(r):
    with pytest.raises(ValueError):
        dbm(0.1, r)


def test_rejection_both_orders():
    assert rejection_dbc(0.5, 0.005) == pytest.approx(40.0, abs=1e-9)
    assert rejection_dbc(0.005, 0.5) == pytest.approx(-40.0, abs=1e-9)


def test_rejection_zero_lines():
    assert rejection_dbc(0.3, 0.0) == 200.0
    assert rejection_dbc(0.0, 0.01) == -200.0
    assert rejection_dbc(0.0, 0.0) == -200.0


# largest_spur_dbm

def test_spur_clean_signal():
    t = jittered_time(1e-13, 8000)
    level, _ = largest_spur_dbm(t, doubler_output(t), 30e9, 50e-12, 20, 50.0, 200e9)
    assert level < -100.0


def test_spur_between_bins():
    t = jittered_time(1e-13, 8000)
    v = doubler_output(t) + 0.05 * np.cos(2 * np.pi * 77.3e9 * t + 1.0)
    level, frequency = largest_spur_dbm(t, v, 30e9, 50e-12, 20, 50.0, 200e9)
    assert -3.95 <= level - dbm(0.05, 50.0) <= 0.05
    assert abs(frequency - 77.3e9) <= 1.5e9


def test_spur_on_bin():
    t = jittered_time(1e-13, 8000)
    v = doubler_output(t) + 0.05 * np.cos(2 * np.pi * 76.5e9 * t)
    level, frequency = largest_spur_dbm(t, v, 30e9, 50e-12, 20, 50.0, 200e9)
    assert level == pytest.approx(dbm(0.05, 50.0), abs=0.05)
    assert frequency == pytest.approx(76.5e9)


def test_spur_needs_bins_between_harmonics():
    t = jittered_time(1e-13, 8000)
    with pytest.raises(ValueError, match="no bin"):
        largest_spur_dbm(t, doubler_output(t), 30e9, 50e-12, 1, 50.0, 200e9)


# worst and drift

def test_worst_lowest_both_orders():
    assert worst({"a": -3.0, "b": -1.0}) == ("a", -3.0)
    assert worst({"a": -1.0, "b": -3.0}) == ("b", -3.0)


def test_worst_highest_both_orders():
    assert worst({"a": -3.0, "b": -1.0}, lowest=False) == ("b", -1.0)
    assert worst({"a": -1.0, "b": -3.0}, lowest=False) == ("a", -1.0)


@pytest.mark.parametrize("values", [{}, {"a": 1.0, "b": math.nan}])
def test_worst_bad_input(values):
    with pytest.raises(ValueError):
        worst(values)


def test_drift_both_orders():
    assert drift_db(-3.0, -4.5) == pytest.approx(1.5)
    assert drift_db(-4.5, -3.0) == pytest.approx(1.5)
