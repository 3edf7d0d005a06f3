import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from phase_noise import (  # noqa: E402
    DOUBLING_DB,
    at_output,
    floor_dbc,
    floors,
    noise_density,
    output_phase_noise,
    resistor_check,
)

BOLTZMANN = 1.380649e-23
FREQUENCIES = np.linspace(28e9, 32e9, 9)
RESISTANCES = {"rppd": 1092.0, "rsil": 146.0, "rhigh": 2990.0}
DECK = ROOT / "model" / "decks" / "noise.sp"


def thermal(resistance, celsius):
    return 4 * BOLTZMANN * (celsius + 273.15) * resistance


def write_run(folder, celsius=27.0, noise_celsius=None, scale=None, high=None, low=None):
    """A run folder as the noise deck leaves it, every noise from known resistors."""
    noise_celsius = celsius if noise_celsius is None else noise_celsius
    scale = scale or {}
    (folder / "noise_temp.txt").write_text(f" 2.5 {celsius:.10e}\n")
    rows = []
    for frequency in FREQUENCIES:
        row = [frequency]
        for name in RESISTANCES:
            row += [RESISTANCES[name], -frequency * 2e-9]
        rows.append(" ".join(f"{value:.10e}" for value in row))
    (folder / "noise_resistor_z.txt").write_text("\n".join(rows) + "\n")
    for name, resistance in RESISTANCES.items():
        amplitude = math.sqrt(scale.get(name, 1.0) * thermal(resistance, noise_celsius))
        text = "".join(f"{frequency:.10e} {amplitude:.10e}\n" for frequency in FREQUENCIES)
        (folder / f"noise_{name}.txt").write_text(text)
    for name, density in (("high", high), ("low", low)):
        if density is None:
            density = np.full(len(FREQUENCIES), thermal(1000, celsius))
        text = "".join(f"{frequency:.10e} {math.sqrt(value):.10e} {math.sqrt(value) / 2:.10e}\n"
                       for frequency, value in zip(FREQUENCIES, density))
        (folder / f"noise_{name}.txt").write_text(text)


# floor from a known resistor

def test_floor_of_a_resistor_against_a_known_carrier(tmp_path):
    write_run(tmp_path)
    results = floors(tmp_path, 30e9, 1e-3)
    density, interstage, output = results["high"]
    assert density == pytest.approx(1.6576072e-17, rel=1e-6)
    assert interstage == pytest.approx(-107.805, abs=0.005)
    assert output == pytest.approx(-101.785, abs=0.005)


def test_floor_follows_the_amplitude_squared():
    assert floor_dbc(1e-17, 0.5) == pytest.approx(-170 + 6.0206, abs=1e-3)
    assert floor_dbc(1e-17, 1.0) == pytest.approx(-170.0, abs=1e-9)


def test_doubling_raises_the_phase_noise():
    assert DOUBLING_DB == pytest.approx(6.0206, abs=1e-4)
    assert at_output(-160.0) == pytest.approx(-153.9794, abs=1e-4)


def test_ranges_are_not_swapped_and_the_carrier_is_interpolated(tmp_path):
    rising = np.linspace(1e-17, 2e-17, len(FREQUENCIES))
    write_run(tmp_path, high=rising, low=4 * rising)
    results = floors(tmp_path, 30.25e9, 0.5)
    assert results["high"][0] == pytest.approx(1.5625e-17, rel=1e-6)
    assert results["low"][1] - results["high"][1] == pytest.approx(6.0206, abs=1e-3)


def test_carrier_outside_the_sweep_fails(tmp_path):
    write_run(tmp_path)
    with pytest.raises(ValueError, match="outside"):
        floors(tmp_path, 33e9, 0.5)


@pytest.mark.parametrize("density, amplitude", [(0.0, 0.5), (1e-17, 0.0), (-1e-17, 0.5)])
def test_floor_needs_positive_inputs(density, amplitude):
    with pytest.raises(ValueError):
        floor_dbc(density, amplitude)


# combination law

@pytest.mark.parametrize(
    "input_dbc, floor_output_dbc, expected",
    [
        (-120.0, -150.0, -113.978),
        (-150.0, -120.0, -119.983),
        (-130.0 - 6.0206, -130.0, -126.990),
    ],
)
def test_output_phase_noise(input_dbc, floor_output_dbc, expected):
    assert output_phase_noise(input_dbc, floor_output_dbc) == pytest.approx(expected, abs=2e-3)


def test_output_phase_noise_over_offsets():
    result = output_phase_noise([-100.0, -150.0], -140.0)
    assert result == pytest.approx([-93.979, -138.539], abs=2e-3)


# resistor check

def test_resistor_check_passes_on_thermal_noise(tmp_path):
    write_run(tmp_path, celsius=85.0)
    results = resistor_check(tmp_path)
    assert set(results) == set(RESISTANCES)
    for name, (resistance, density, ratio) in results.items():
        assert resistance == pytest.approx(RESISTANCES[name])
        assert density == pytest.approx(thermal(RESISTANCES[name], 85.0), rel=1e-6)
        assert ratio == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("name", sorted(RESISTANCES))
@pytest.mark.parametrize("factor", [0.0, 0.5, 2.0, 0.985, 1.015])
def test_resistor_check_fails_on_wrong_noise(tmp_path, name, factor):
    write_run(tmp_path, scale={name: factor})
    with pytest.raises(RuntimeError, match=name):
        resistor_check(tmp_path)


def test_resistor_check_passes_inside_the_tolerance(tmp_path):
    write_run(tmp_path, scale={"rppd": 0.995, "rsil": 1.005})
    resistor_check(tmp_path)


def test_resistor_check_uses_the_deck_temperature(tmp_path):
    write_run(tmp_path, celsius=85.0, noise_celsius=27.0)
    with pytest.raises(RuntimeError):
        resistor_check(tmp_path)


def test_floors_stop_on_a_failed_resistor_check(tmp_path):
    write_run(tmp_path, scale={"rsil": 0.0})
    with pytest.raises(RuntimeError):
        floors(tmp_path, 30e9, 0.5)


# missing and garbled files

@pytest.mark.parametrize("name", ["noise_high.txt", "noise_low.txt", "noise_rsil.txt",
                                  "noise_temp.txt", "noise_resistor_z.txt"])
def test_missing_file_fails(tmp_path, name):
    write_run(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(FileNotFoundError):
        floors(tmp_path, 30e9, 0.5)


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "no data"),
        ("2.8e10 1e-9 1e-9\n2.9e10 oops 1e-9\n", "non-numeric"),
        ("2.8e10 1e-9 1e-9\n2.9e10 1e-9\n", "columns"),
        ("2.8e10 1e-9 1e-9\n2.9e10 nan 1e-9\n", "finite"),
        ("2.9e10 1e-9 1e-9\n2.8e10 1e-9 1e-9\n", "increasing"),
        ("2.8e10 -1e-9 1e-9\n2.9e10 1e-9 1e-9\n", "negative"),
    ],
)
def test_garbled_noise_file_fails(tmp_path, text, message):
    path = tmp_path / "noise_high.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        noise_density(path)


def test_garbled_temperature_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "noise_temp.txt").write_text(" 2.5 27\n 2.6 85\n")
    with pytest.raises(ValueError, match="rows"):
        resistor_check(tmp_path)


def test_resistor_sweeps_must_agree(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "noise_rppd.txt"
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:-1]))
    with pytest.raises(ValueError, match="sweeps"):
        resistor_check(tmp_path)


# deck

def test_deck_contract():
    lines = DECK.read_text().splitlines()
    assert lines[0][:1] not in "*."
    includes = [line for line in lines if line.lower().startswith(".include")]
    assert includes == [".include $ROOT/circuits/coils.spice", ".include $ROOT/circuits/networks.spice"]
    assert ("xcore vcc 0 iref range da_in_p da_in_n vb_da da_out_p da_out_n fd_in_p fd_in_n "
            "vb_fd fd_out core") in lines
    assert "set num_threads=1" in lines
    assert "option sparse" in lines
    assert not [line for line in lines if line[:1] != "*" and "klu" in line.lower()]
