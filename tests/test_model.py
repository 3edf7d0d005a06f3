import math
import re
from pathlib import Path

import numpy as np
import pytest

import blocks
import power
import rejection
import command

CASES = Path(__file__).parent / "cases"
DECKS = Path(__file__).resolve().parents[1] / "model" / "decks"


def write_wrdata(path, t, vectors):
    columns = []
    for values in vectors:
        columns += [t, values]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")


# conversion admittance and swing

A_TRUE = complex(-0.008, -0.004)
B_TRUE = complex(0.0006, 0.0003)
I_ZERO = complex(0.006, -0.008)


def delivered(v, a=A_TRUE, b=B_TRUE):
    return I_ZERO + a * v + b * v.conjugate()


def test_conversion_admittance_recovers_a_and_b():
    amplitude = 0.4
    a, b = power.conversion_admittance(I_ZERO, delivered(amplitude + 0j), delivered(-1j * amplitude), amplitude)
    assert a == pytest.approx(A_TRUE, abs=1e-12)
    assert b == pytest.approx(B_TRUE, abs=1e-12)


def test_solve_swing_zeroes_the_delivered_current():
    v = power.solve_swing(I_ZERO, A_TRUE, B_TRUE)
    assert abs(delivered(v)) < 1e-15


def test_swing_is_the_plain_solution_when_a_and_b_stay_put():
    v = power.swing(I_ZERO, (0.3, 1.0), (A_TRUE, A_TRUE), (B_TRUE, B_TRUE))
    assert v == pytest.approx(power.solve_swing(I_ZERO, A_TRUE, B_TRUE), abs=1e-9)


def test_swing_takes_a_and_b_at_its_own_amplitude():
    # a conductance that rises with the swing: the settled swing must match its own amplitude
    a_small, a_large = complex(-0.010, 0), complex(-0.017, 0)
    v = power.swing(complex(0.010, 0), (0.3, 1.0), (a_small, a_large), (0j, 0j))
    level = abs(v)
    a = a_small + (level - 0.3) / 0.7 * (a_large - a_small)
    assert level == pytest.approx(abs(0.010 / a), rel=1e-5)
    assert 0.3 < level < 1.0


def test_swing_refuses_falling_amplitudes():
    with pytest.raises(ValueError):
        power.swing(I_ZERO, (1.0, 0.3), (A_TRUE, A_TRUE), (B_TRUE, B_TRUE))
    with pytest.raises(ValueError):
        power.swing(I_ZERO, (0.3, 1.0), (A_TRUE,), (B_TRUE, B_TRUE))


def test_power_of_one_volt_across_100_ohm():
    assert power.power_dbm(1.0) == pytest.approx(10 * math.log10(5.0), abs=1e-9)
    assert power.power_dbm(2.0) - power.power_dbm(1.0) == pytest.approx(6.0206, abs=1e-4)
    with pytest.raises(ValueError):
        power.power_dbm(0.0)


@pytest.mark.parametrize("order", [1, -1])
def test_drive_exponent_of_a_cubic_law(order):
    v = (0.46, 0.34)[::order]
    i = tuple(0.05 * x ** 3 for x in v)
    assert power.drive_exponent(i[0], i[1], v[0], v[1]) == pytest.approx(3.0, abs=1e-9)


def test_drive_exponent_needs_two_drives():
    with pytest.raises(ValueError):
        power.drive_exponent(0.01, 0.005, 0.4, 0.4)


def constant(value):
    return lambda f: complex(value)


FLAT_BAND = {28.5e9: (0.46, 0.010), 30e9: (0.46, 0.010), 32e9: (0.46, 0.010)}


def test_output_power_known_answer():
    # B = 0 and A fixed: V = -I0 / A = 1 V at fd_out, half of it at the load, 1.25 mW
    block = {
        "i_zero": complex(0.010, 0), "amplitudes": (0.3, 1.0), "a_values": (complex(-0.01, 0),) * 2,
        "b_values": (0j, 0j), "band": FLAT_BAND,
    }
    network = {"y_load": constant(0.002), "transfer": constant(0.5)}
    assert power.output_power(block, network, 30e9) == pytest.approx(10 * math.log10(1.25), abs=1e-6)


def test_output_power_follows_the_current_and_the_load():
    # I0 10 % higher at 32 GHz, the network's conductance up by 2 mS, and the core's
    # susceptance of 3 mS scaled by 32/30
    block = {
        "i_zero": complex(0.010, 0), "amplitudes": (0.3, 1.0), "a_values": (complex(-0.01, -0.003),) * 2,
        "b_values": (0j, 0j), "band": {28.5e9: (0.4, 0.0095), 30e9: (0.46, 0.010), 32e9: (0.5, 0.011)},
    }
    network = {"y_load": lambda f: complex(0.002 if f < 61e9 else 0.004), "transfer": constant(0.5)}
    core = complex(0.008, 0.003 * 32 / 30)
    expected = power.power_dbm(0.5 * 0.011 / abs(core + 0.004))
    assert power.output_power(block, network, 32e9) == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_current_scale_through_three_inputs(order):
    levels = {28.5e9: 0.008, 30e9: 0.010, 32e9: 0.011}
    band = {f: (0.4, levels[f]) for f in list(levels)[::order]}
    assert power.current_scale(band, 28.5e9) == pytest.approx(0.8)
    assert power.current_scale(band, 32e9) == pytest.approx(1.1)
    assert 1.0 < power.current_scale(band, 31e9) < 1.1
    with pytest.raises(ValueError):
        power.current_scale(band, 33e9)


def test_interpolator_refuses_outside_and_unordered_grids():
    at = power.interpolator([1.0, 2.0], [1 + 1j, 3 + 3j])
    assert at(1.5) == pytest.approx(2 + 2j)
    with pytest.raises(ValueError):
        at(2.5)
    with pytest.raises(ValueError):
        power.interpolator([2.0, 1.0], [1, 2])


# rejection

def test_fundamental_of_a_pair_area_error():
    # sides carry +1 % and -1 %: the common node keeps 2 % of one side's fundamental
    i_one = rejection.fundamental(0.008, -0.008, 1.0, 0.0, 0.01, -0.01, 0.0, 0.0, 0.026)
    assert i_one == pytest.approx(0.02 * 0.008)
    swapped = rejection.fundamental(0.008, -0.008, 1.0, 0.0, -0.01, 0.01, 0.0, 0.0, 0.026)
    assert swapped == pytest.approx(-0.02 * 0.008)


def test_fundamental_of_a_driver_area_error():
    i_one = rejection.fundamental(0.008, -0.008, 1.0, 0.03, 0.0, 0.0, 0.02, 0.0, 0.026)
    assert i_one == pytest.approx(0.03 * 0.026 * math.log(1.02))
    swapped = rejection.fundamental(0.008, -0.008, 1.0, 0.03, 0.0, 0.0, 0.0, 0.02, 0.026)
    assert swapped == pytest.approx(-i_one)


def test_rejection_known_answer():
    # 1 V of second harmonic against 1 mA into 10 ohm: 40 dB
    assert rejection.rejection_dbc(1.0, np.array([1e-3]), 10.0)[0] == pytest.approx(40.0)
    with pytest.raises(ValueError):
        rejection.rejection_dbc(1.0, np.array([0.0]), 10.0)


def test_summary_of_a_normal_distribution():
    values = np.random.default_rng(3).normal(50.0, 3.0, 200000)
    mean, worst = rejection.summary(values)
    assert mean == pytest.approx(50.0, abs=0.05)
    assert worst == pytest.approx(50.0 - 1.8236 * 3.0, abs=0.1)


def test_summary_refuses_too_few_draws():
    with pytest.raises(ValueError):
        rejection.summary(np.full(50, 40.0))


def test_draws_have_the_kit_sigma():
    pair_p, pair_n, driver_p, driver_n = rejection.draw_areas(100000, 1)
    assert np.std(pair_p) == pytest.approx(0.1 / math.sqrt(8), rel=0.02)
    assert np.std(driver_n) == pytest.approx(0.1 / math.sqrt(4), rel=0.02)


def test_thermal_voltage_at_room_temperature():
    assert rejection.thermal_voltage(27.0) == pytest.approx(1.018 * 0.025865, rel=1e-4)


# block results

def drive_file(path):
    t = np.arange(0, 34.8e-9, 0.25e-12)
    w = 2 * np.pi * 30e9
    vd = 0.46 * np.cos(w * t)
    side_p = 0.008 * np.cos(w * t) + 0.005 * np.cos(2 * w * t)
    side_n = -0.008 * np.cos(w * t) + 0.005 * np.cos(2 * w * t)
    source = np.zeros_like(t)

    def inside(start, periods):
        return (t >= start - 1e-12) & (t < start + periods / 30e9 + 1e-12)

    for mode, starts in blocks.DRIVE_PLAN.items():
        base = inside(starts["base"], blocks.BASE_PERIODS)
        source[base] = (I_ZERO * np.exp(2j * w * t[base])).real
        for index, amplitude in enumerate(blocks.TEST_AMPLITUDES):
            cosine = starts["tests"] + 2 * index * blocks.TEST_STEP
            for start, phasor in ((cosine, amplitude + 0j), (cosine + blocks.TEST_STEP, -1j * amplitude)):
                mask = inside(start, blocks.TEST_PERIODS)
                source[mask] = (delivered(phasor) * np.exp(2j * w * t[mask])).real
        for frequency in (28.5e9, 32e9):
            mask = (t >= starts[frequency] - 1e-12) & (t < starts[frequency] + blocks.BASE_PERIODS / frequency + 1e-12)
            vd[mask] = 0.5 * np.cos(2 * np.pi * frequency * t[mask])
            source[mask] = 0.011 * np.cos(4 * np.pi * frequency * t[mask])
        mask = inside(starts["offset"], blocks.TEST_PERIODS)
        source[mask] = (I_ZERO * np.exp(2j * w * t[mask])).real + 1e-4 * np.cos(w * t[mask])
        side_p[mask] += 1e-4 * np.cos(w * t[mask])
    write_wrdata(path, t, [vd, source, side_p, side_n, np.zeros_like(t)])


def test_drive_block_reads_the_planned_windows(tmp_path):
    path = tmp_path / "drive.txt"
    drive_file(path)
    result = blocks.drive_block(str(path))
    for mode in ("high", "low"):
        figures = result[mode]
        assert abs(figures["vd"]) == pytest.approx(0.46, rel=1e-3)
        assert figures["i_zero"] == pytest.approx(I_ZERO, abs=2e-5)
        for a, b in zip(figures["a_values"], figures["b_values"]):
            assert a == pytest.approx(A_TRUE, abs=1e-4)
            assert b == pytest.approx(B_TRUE, abs=1e-4)
        assert figures["alpha"] == pytest.approx(1.0, abs=0.01)
        assert figures["driver"] == pytest.approx(1e-4 / blocks.OFFSET_V, rel=0.01)
        for frequency in (28.5e9, 32e9):
            assert abs(figures["band"][frequency][0]) == pytest.approx(0.5, rel=1e-3)
            assert abs(figures["band"][frequency][1]) == pytest.approx(0.011, rel=1e-3)


def test_drive_block_fails_on_a_short_or_garbled_file(tmp_path):
    path = tmp_path / "drive.txt"
    t = np.arange(0, 12e-9, 1e-12)
    write_wrdata(path, t, [np.zeros_like(t)] * 5)
    with pytest.raises(ValueError):
        blocks.drive_block(str(path))
    path.write_text("0 1 0 1 0 1 0 1 0 x\n")
    with pytest.raises(ValueError):
        blocks.drive_block(str(path))
    with pytest.raises(FileNotFoundError):
        blocks.drive_block(str(tmp_path / "missing.txt"))


def test_drive_deck_matches_the_plan():
    text = (DECKS / "drive.sp").read_text()
    amplitude = re.search(r"^vamp amp 0 pwl\((.*)\)$", text, re.M).group(1).split()
    steps = [(float(amplitude[index][:-1]) * 1e-9, float(amplitude[index + 1])) for index in range(2, len(amplitude), 2)]
    for starts in blocks.DRIVE_PLAN.values():
        for index, level in enumerate(blocks.TEST_AMPLITUDES):
            for start in (starts["tests"] + 2 * index * blocks.TEST_STEP, starts["tests"] + (2 * index + 1) * blocks.TEST_STEP):
                before = [value for time, value in steps if time <= start - 0.15e-9]
                after = [value for time, value in steps if time <= start + blocks.TEST_PERIODS / 30e9]
                assert before[-1] == after[-1] == pytest.approx(level)
    assert f"offset={blocks.OFFSET_V * 1e3:g}m" in text


# netlist edit

def test_pair_collectors_split_through_probes():
    text = command.split_pair_collectors((CASES / "core_pair_small.spice").read_text())
    rows = [line.split() for line in text.splitlines()]
    assert ["X1", "xdbl_cn_p", "fd_in_p"] == rows[2][:3]
    assert ["X2", "xdbl_cn_n", "fd_in_n"] == rows[3][:3]
    assert ["X5", "fd_out", "cas_fd", "xdbl_cn"] == rows[6][:4]
    assert rows[-3:] == [["vprobe_p", "xdbl_cn_p", "xdbl_cn", "0"], ["vprobe_n", "xdbl_cn_n", "xdbl_cn", "0"], [".ends"]]


def test_pair_split_fails_on_unequal_sides_or_no_pair():
    text = (CASES / "core_pair_small.spice").read_text()
    with pytest.raises(ValueError):
        command.split_pair_collectors(text.replace("X4 xdbl_cn fd_in_n", "X4 xdbl_cn fd_in_p"))
    with pytest.raises(ValueError):
        command.split_pair_collectors(text.replace("xdbl_cn fd_in", "other fd_in"))
