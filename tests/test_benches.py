import math
import re
from pathlib import Path

import numpy as np
import pytest

import band
import chain
import dcop
import drive
import powerup
import quiet
import spectrum
import strap
import windows

STEP = 0.5e-12


def write_wrdata(path, t, vectors):
    columns = []
    for values in vectors:
        columns += [t, values]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")


def amplitude_for_dbm(level):
    return math.sqrt(2 * 100.0 * 10 ** ((level - 30) / 10))


# largest_line_dbm

def test_largest_line_finds_lone_tone():
    t = np.arange(0, 4e-9, STEP)
    v = 1e-3 * np.sin(2 * np.pi * 45e9 * t)
    level, frequency = spectrum.largest_line_dbm(t, v, 0.0, 3.9e-9, 100.0, 200e9)
    assert frequency == pytest.approx(45e9, rel=0.01)
    assert level == pytest.approx(spectrum.dbm(1e-3, 100.0), abs=4.0)
    assert level > spectrum.dbm(0.5e-3, 100.0)


def test_largest_line_of_silence_is_floor():
    t = np.arange(0, 4e-9, STEP)
    level, _ = spectrum.largest_line_dbm(t, np.zeros_like(t), 0.0, 3.9e-9, 100.0, 200e9)
    assert level == spectrum.FLOOR_DBM


def test_largest_line_rejects_bad_span():
    t = np.arange(0, 4e-9, STEP)
    with pytest.raises(ValueError):
        spectrum.largest_line_dbm(t, t, 0.0, -1e-9, 100.0, 200e9)
    with pytest.raises(ValueError):
        spectrum.largest_line_dbm(t, t, 1e-9, 4e-9, 100.0, 200e9)


# window_mean

def test_window_mean_removes_whole_periods():
    t = np.sort(np.concatenate([np.arange(0, 3e-9, 0.7e-12), [1.23456e-9]]))
    v = 2.5 + 0.8 * np.sin(2 * np.pi * 30e9 * t + 0.3)
    assert windows.window_mean(t, v, 30e9, 1e-9, 32) == pytest.approx(2.5, abs=1e-4)


def test_window_mean_outside_data_fails():
    t = np.arange(0, 1e-9, STEP)
    with pytest.raises(ValueError):
        windows.window_mean(t, t, 30e9, 0.5e-9, 32)


def test_emit_refuses_non_finite(capsys):
    windows.emit({"good": 1.5})
    assert capsys.readouterr().out == "good = 1.5\n"
    with pytest.raises(ValueError):
        windows.emit({"bad": float("nan")})


def test_data_path_needs_signoff_dir(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        windows.data_path("chain.txt")


# chain

def chain_signal(t, levels, fundamentals):
    """Differential output whose 2 f0 line and fundamental step with the chain's frequency plan."""
    v = np.zeros_like(t)
    times = deck_times("chain.sp")
    ta, tb, tc, td, te = (times[name] for name in ("ta", "tb", "tc", "td", "te"))
    edges = [(0.0, ta, "high", 30e9), (ta, tb, "high", 28.5e9), (tb, tc, "high", 32e9),
             (tc, td, "low", 30e9), (td, te, "low", 28.5e9), (te, 1.0, "low", 32e9)]
    for start, stop, mode, f0 in edges:
        inside = (t >= start) & (t < stop)
        second = amplitude_for_dbm(levels[(mode, f0)])
        first = second * 10 ** (-fundamentals[(mode, f0)] / 20)
        v[inside] = second * np.cos(4 * np.pi * f0 * t[inside]) + first * np.cos(2 * np.pi * f0 * t[inside])
    return v


@pytest.mark.parametrize("worst_frequency", [28.5e9, 32e9])
def test_chain_figures(tmp_path, worst_frequency):
    times = deck_times("chain.sp")
    t = np.arange(0, times["tend"], STEP)
    levels = {(mode, f0): (2.0 if mode == "high" else -5.0) + (f0 - 30e9) / 1e10 for mode in ("high", "low") for f0 in (28.5e9, 30e9, 32e9)}
    rejections = {key: 50.0 for key in levels}
    rejections[("high", worst_frequency)] = 31.0
    rejections[("low", 30e9)] = 27.0
    vd = chain_signal(t, levels, rejections)
    high = t < times["tc"]
    pdc = np.where(high, 0.042, 0.028)
    idrv = np.where(high, 7.7e-3, 5.9e-3)
    idbl = np.where(high, 8.3e-3, 4.5e-3)
    path = tmp_path / "chain.txt"
    write_wrdata(path, t, [vd, pdc, idrv, idbl])
    figures = chain.analyse(path)
    assert figures["pout_high_dbm"] == pytest.approx(2.0, abs=0.05)
    assert figures["pout_low_dbm"] == pytest.approx(-5.0, abs=0.05)
    assert figures["pout_high_32_dbm"] == pytest.approx(2.2, abs=0.05)
    assert figures["rejection_high_dbc"] == pytest.approx(31.0, abs=0.1)
    assert figures["rejection_low_dbc"] == pytest.approx(27.0, abs=0.1)
    assert figures["pdc_high_mw"] == pytest.approx(42.0, rel=1e-3)
    assert figures["idrv_low_ma"] == pytest.approx(5.9, rel=1e-3)
    assert figures["idbl_high_ma"] == pytest.approx(8.3, rel=1e-3)
    assert figures["drift_db"] < 0.01
    assert figures["spur_dbm"] < -100


def test_chain_finds_a_spur(tmp_path):
    t = np.arange(0, deck_times("chain.sp")["tend"], STEP)
    levels = {(mode, f0): 0.0 for mode in ("high", "low") for f0 in (28.5e9, 30e9, 32e9)}
    vd = chain_signal(t, levels, {key: 60.0 for key in levels}) + 0.01 * np.sin(2 * np.pi * 83.3e9 * t)
    path = tmp_path / "chain.txt"
    write_wrdata(path, t, [vd, vd * 0, vd * 0, vd * 0])
    figures = chain.analyse(path)
    assert figures["spur_dbm"] == pytest.approx(spectrum.dbm(0.01, 100.0), abs=4.0)


def test_chain_short_file_fails(tmp_path):
    t = np.arange(0, 20e-9, STEP)
    path = tmp_path / "chain.txt"
    write_wrdata(path, t, [t * 0, t * 0, t * 0, t * 0])
    with pytest.raises(ValueError):
        chain.analyse(path)


# band

@pytest.mark.parametrize("order", [1, -1])
def test_band_ripple_in_both_orders(tmp_path, order):
    times = deck_times("band.sp")
    t = np.arange(0, times["tend"], STEP)
    steps = sorted(band.PLAN)
    levels = {f0: 0.0 for f0 in steps}
    levels[steps[0]] = 1.5 * order
    levels[steps[-1]] = -1.5 * order
    bounds = [0.0] + [times[f"s{step}"] for step in range(1, 8)] + [1.0]
    vd = np.zeros_like(t)
    for index, f0 in enumerate(steps):
        inside = (t >= bounds[index]) & (t < bounds[index + 1])
        vd[inside] = amplitude_for_dbm(levels[f0]) * np.cos(4 * np.pi * f0 * t[inside])
    path = tmp_path / "band.txt"
    write_wrdata(path, t, [vd])
    figures = band.analyse(path)
    assert figures["ripple_db"] == pytest.approx(3.0, abs=0.05)
    assert figures["pout_min_dbm"] == pytest.approx(-1.5, abs=0.05)


# powerup

def test_powerup_levels(tmp_path):
    t = np.arange(0, 38.6e-9, STEP)
    level = np.where((t > 18.2e-9) & (t < 28.4e-9), 3.0, -2.0)
    vd = amplitude_for_dbm(1.0) * 10 ** ((level - 1.0) / 20) * np.cos(4 * np.pi * 30e9 * t)
    path = tmp_path / "powerup.txt"
    write_wrdata(path, t, [vd])
    figures = powerup.analyse(path)
    assert figures["pout_high_dbm"] == pytest.approx(3.0, abs=0.05)
    assert figures["pout_low_first_dbm"] == pytest.approx(-2.0, abs=0.05)
    assert figures["return_error_db"] == pytest.approx(0.0, abs=0.01)


# drive

@pytest.mark.parametrize("hot_group, hot_range", [(0, "high"), (12, "low"), (7, "high")])
def test_drive_worst_vce_in_either_range(tmp_path, hot_group, hot_range):
    t = np.arange(0, 23.4e-9, STEP)
    high = t < 13.2e-9
    groups = [np.full_like(t, 1.0) for _ in windows.VCE_GROUPS]
    ripple = 0.3 * np.sin(2 * np.pi * 30e9 * t)
    inside = high if hot_range == "high" else ~high
    groups[hot_group] = np.where(inside, 1.35, 1.1) + ripple
    groups[3] = np.where(inside, 1.05, 1.25)
    bases = [np.full_like(t, 0.5) for _ in windows.VCB_GROUPS]
    path = tmp_path / "drive.txt"
    write_wrdata(path, t, groups + bases)
    figures = drive.analyse(path)
    assert figures["vce_drive_max_v"] == pytest.approx(1.35, abs=1e-3)


@pytest.mark.parametrize("hot_range", ["high", "low"])
def test_drive_peaks_take_the_larger_range(tmp_path, hot_range):
    t = np.arange(0, 23.4e-9, STEP)
    high = t < 13.2e-9
    inside = high if hot_range == "high" else ~high
    groups = [np.full_like(t, 1.0) for _ in windows.VCE_GROUPS]
    groups[7] = 1.2 + np.where(inside, 0.9, 0.4) * np.sin(2 * np.pi * 60e9 * t)
    bases = [np.full_like(t, 0.5) for _ in windows.VCB_GROUPS]
    bases[4] = 0.3 + np.where(inside, 1.1, 0.6) * np.cos(2 * np.pi * 60e9 * t)
    path = tmp_path / "drive.txt"
    write_wrdata(path, t, groups + bases)
    figures = drive.analyse(path)
    assert figures["vce_peak_dbl_cascode_v"] == pytest.approx(2.1, abs=0.01)
    assert figures["vcb_peak_dbl_cascode_v"] == pytest.approx(1.4, abs=0.01)
    assert figures["vce_peak_drv_pair_p_v"] == pytest.approx(1.0)


def test_drive_short_file_fails(tmp_path):
    t = np.arange(0, 20e-9, STEP)
    path = tmp_path / "drive.txt"
    write_wrdata(path, t, [np.ones_like(t)] * (len(windows.VCE_GROUPS) + len(windows.VCB_GROUPS)))
    with pytest.raises(ValueError):
        drive.analyse(path)


# quiet

def test_quiet_decay_of_a_damped_ring():
    t = np.arange(0, 10e-9, STEP)
    kick = 2e-9
    ring = np.where(t > kick, np.exp(-(t - kick) / 0.3e-9) * np.sin(2 * np.pi * 40e9 * t), 0.0)
    decay = quiet.decay_db(t, ring, kick)
    assert 60 < decay < 100
    growing = np.where(t > kick, np.exp((t - kick) / 3e-9) * np.sin(2 * np.pi * 40e9 * t), 0.0)
    assert quiet.decay_db(t, growing, kick) < 0


def test_quiet_needs_a_kick():
    t = np.arange(0, 10e-9, STEP)
    with pytest.raises(ValueError):
        quiet.decay_db(t, np.ones_like(t), 2e-9)


# dcop

@pytest.mark.parametrize("hot_phase", ["high", "low"])
def test_dcop_worst_vce_in_both_ranges(tmp_path, hot_phase):
    t = np.arange(0, 85e-9, 2e-12)
    count = len(windows.VCE_GROUPS)
    phase = np.floor(t / 17e-9)
    groups = [np.full_like(t, 1.0) for _ in range(count)]
    groups[3] = np.where(phase == (0 if hot_phase == "high" else 1), 1.42, 1.0)
    groups[7] = np.where(phase >= 3, 1.31, 1.0)
    groups[8] = np.where(phase == 4, 1.28, 1.0)
    idrv = np.choose(phase.astype(int).clip(0, 4), [8e-3, 6e-3, 6.06e-3, 4e-5, 3e-5])
    path = tmp_path / "dcop.txt"
    write_wrdata(path, t, groups + [idrv, np.full_like(t, 0.2e-3), np.full_like(t, 9e-3)])
    figures = dcop.analyse(path)
    assert figures["vce_max_v"] == pytest.approx(1.42, abs=1e-6)
    assert figures["vce_noref_max_v"] == pytest.approx(1.31, abs=1e-6)
    assert figures["vce_dc_drv_cascode_n_v"] == pytest.approx(1.42, abs=1e-6)
    assert figures["vce_dc_dbl_pair_v"] == pytest.approx(1.0, abs=1e-6)
    assert figures["idrv_low_ma"] == pytest.approx(6.0, rel=1e-6)
    assert figures["range_open_error_pct"] == pytest.approx(1.0, rel=1e-3)


def test_dcop_short_file_fails(tmp_path):
    t = np.arange(0, 40e-9, 2e-12)
    path = tmp_path / "dcop.txt"
    write_wrdata(path, t, [t * 0] * (len(windows.VCE_GROUPS) + 3))
    with pytest.raises(ValueError):
        dcop.analyse(path)


# spur skirt

def test_spur_guard_leaves_out_the_carrier_skirt():
    t = np.arange(0, 3e-9, STEP)
    f0 = 30e9
    drifting = (1 + 0.02 * t / 3e-9) * 0.5 * np.cos(4 * np.pi * f0 * t)
    plain, _ = spectrum.largest_spur_dbm(t, drifting, f0, 0.0, 32, 100.0, 200e9)
    guarded, _ = spectrum.largest_spur_dbm(t, drifting, f0, 0.0, 32, 100.0, 200e9, guard=2)
    assert guarded < plain - 6
    spur = drifting + 0.01 * np.cos(2 * np.pi * (2 * f0 + 5 * f0 / 32) * t)
    level, frequency = spectrum.largest_spur_dbm(t, spur, f0, 0.0, 32, 100.0, 200e9, guard=2)
    assert frequency == pytest.approx(2 * f0 + 5 * f0 / 32, rel=1e-6)
    assert level == pytest.approx(spectrum.dbm(0.01, 100.0), abs=0.2)


# stability

TO_MIXED = np.array([[1, -1, 0, 0], [0, 0, 1, -1], [1, 1, 0, 0], [0, 0, 1, 1]]) / math.sqrt(2)


def write_sp4(path, f, dd, cc):
    mixed = np.zeros((len(f), 4, 4), dtype=complex)
    mixed[:, :2, :2] = dd
    mixed[:, 2:, 2:] = cc
    single = TO_MIXED.T @ mixed @ TO_MIXED
    columns = []
    for row in range(4):
        for column in range(4):
            columns += [f, single[:, row, column].real, single[:, row, column].imag]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")


@pytest.mark.parametrize("weak", ["high", "low"])
def test_stability_takes_the_weaker_range(tmp_path, weak):
    f = np.linspace(1e9, 100e9, 5)
    good = np.tile(np.array([[0.2, 0.01], [3.0, 0.3]], dtype=complex), (5, 1, 1))
    poor = good.copy()
    poor[:, 0, 0] = 0.9
    poor[:, 1, 1] = 0.9
    paths = {}
    for mode in ("high", "low"):
        paths[mode] = tmp_path / f"stability_{mode}.txt"
        write_sp4(paths[mode], f, poor if mode == weak else good, good)
    import sparams
    import stability
    figures = stability.analyse(paths)
    expected_k = float(sparams.rollett_k(poor).min())
    assert figures["k_min"] == pytest.approx(expected_k, rel=1e-6)
    assert figures[f"k_min_{weak}"] == pytest.approx(expected_k, rel=1e-6)
    assert figures["mu_min"] == pytest.approx(float(sparams.mu(poor).min()), rel=1e-6)
    assert figures["k_min"] < 1 < figures[f"k_min_{'low' if weak == 'high' else 'high'}"]


# decks against the Vce table

@pytest.mark.parametrize("deck", ["dcop.sp", "drive.sp"])
def test_deck_vce_lines_follow_the_table(deck):
    text = (Path(windows.__file__).parent / deck).read_text()
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith("let vce")]
    expected = [f"let vce{index + 1} = {expression}" for index, expression in enumerate(windows.vce_vectors())]
    assert lines == expected
    vectors = " ".join(f"vce{index + 1}" for index in range(len(expected)))
    assert vectors in text


def test_drive_deck_vcb_lines_follow_the_table():
    text = (Path(windows.__file__).parent / "drive.sp").read_text()
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith("let vcb")]
    expected = [f"let vcb{index + 1} = {expression}" for index, expression in enumerate(windows.vcb_vectors())]
    assert lines == expected
    vectors = " ".join(f"vcb{index + 1}" for index in range(len(expected)))
    assert vectors + "\n" in text


# decks against the window plans

def deck_times(deck):
    """Nanosecond .param values of a deck, in seconds."""
    text = (Path(windows.__file__).parent / deck).read_text()
    times = {}
    for line in text.splitlines():
        if line.startswith(".param"):
            for name, value in re.findall(r"(\w+)=([0-9.]+)n\b", line):
                times[name] = float(value) * 1e-9
    return times


def fits(start, f0, opens, closes):
    return opens < start and start + 2 * windows.PERIODS / f0 <= closes


def test_chain_windows_fit_the_deck_plan():
    times = deck_times("chain.sp")
    edges = {"high": [1e-9, times["ta"], times["tb"], times["tc"]],
             "low": [times["tc"], times["td"], times["te"], times["tend"]]}
    for mode, plan in chain.PLAN.items():
        for index, f0 in enumerate((30e9, 28.5e9, 32e9)):
            assert fits(plan[f0], f0, edges[mode][index], edges[mode][index + 1]), (mode, f0)


def test_band_windows_fit_the_deck_plan():
    times = deck_times("band.sp")
    edges = [1e-9] + [times[f"s{step}"] for step in range(1, 8)] + [times["tend"]]
    for index, f0 in enumerate(sorted(band.PLAN)):
        periods = 2 if index == 0 else 1
        start = band.PLAN[f0]
        assert edges[index] < start and start + periods * windows.PERIODS / f0 <= edges[index + 1], f0


def deck_events(deck):
    """Stop time of the deck's transient and the nanosecond times of its range pin's steps, in seconds."""
    text = (Path(windows.__file__).parent / deck).read_text()
    stop = float(re.search(r"^tran \S+ ([0-9.]+)n", text, re.M).group(1)) * 1e-9
    pwl = re.search(r"^vrange .*pwl\((.*)\)", text, re.M).group(1)
    return stop, [float(value) * 1e-9 for value in re.findall(r"([0-9.]+)n\b", pwl)]


@pytest.mark.parametrize("deck, plan, periods", [("strap.sp", strap.PLAN, 2 * windows.PERIODS),
                                                 ("powerup.sp", powerup.PLAN, 2 * windows.PERIODS),
                                                 ("drive.sp", drive.PLAN, 2 * windows.PERIODS)])
def test_range_windows_fit_the_deck(deck, plan, periods):
    stop, events = deck_events(deck)
    assert events, deck
    for phase, start in plan.items():
        end = start + periods / 30e9
        assert end <= stop, (deck, phase)
        assert not any(start < event < end for event in events), (deck, phase)
        assert all(abs(start - event) >= 7.9e-9 for event in events if event < start), (deck, phase)


def test_fits_refuses_a_window_past_its_step():
    assert fits(16e-9, 30e9, 1e-9, 18.2e-9)
    assert not fits(16.1e-9, 30e9, 1e-9, 18.2e-9)
    assert not fits(0.5e-9, 30e9, 1e-9, 18.2e-9)


# unit widths in the core's schematic

CIRCUITS = Path(__file__).resolve().parents[1] / "circuits"
MATCHED_UNITS = (4, 8)


def npn_widths(text):
    widths = []
    for line in text.splitlines():
        tokens = line.split()
        if tokens and not line.startswith("*") and "npn13G2" in tokens:
            fields = dict(token.split("=", 1) for token in tokens if "=" in token)
            widths.append(int(fields.get("Nx", fields.get("nx", "1"))))
    return widths


def test_npn_widths_are_read():
    assert npn_widths("xq1 c b e gnd npn13G2 Nx=9\n* xq2 c b e gnd npn13G2 Nx=4\nxq3 c b e gnd npn13G2") == [9, 1]


@pytest.mark.parametrize("block", ["driver.spice", "doubler.spice", "bias.spice", "core.spice"])
def test_no_width_divides_a_matched_side(block):
    widths = npn_widths((CIRCUITS / block).read_text())
    for width in widths:
        assert not any(width > 1 and units % width == 0 for units in MATCHED_UNITS), f"{block}: Nx={width}"


def test_matched_sides_are_unit_devices():
    doubler = npn_widths((CIRCUITS / "doubler.spice").read_text())
    driver = npn_widths((CIRCUITS / "driver.spice").read_text())
    assert doubler.count(1) == 16
    assert driver.count(1) == 16
