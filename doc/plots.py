import argparse
import json
import math
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
from matplotlib.ticker import FormatStrFormatter
import numpy as np

import band
import chain
import phase_noise
import sparams
import spectrum
import windows

sys.path.insert(0, os.path.join(ROOT, "doc"))

import results

LIMITS = os.path.join(ROOT, "signoff", "lodoubler.limits.toml")
RANGES = ("high", "low")
STYLE = {"high": "-", "low": "--"}
SIZE = (6.4, 4.2)
DPI = 100
METADATA = {"Description": "made by doc/plots.py from a signoff run of signoff/lodoubler.toml"}
STABILITY_BAND = (1e9, 100e9)
QUANTILES = np.linspace(0.005, 0.995, 199)
OFFSETS = np.logspace(4, 8, 161)

# assumed input profile for the phase noise example, not a measured synthesizer
INPUT_DBC_HZ = -90.0
INPUT_OFFSET_HZ = 100e3
INPUT_SLOPE_DB = -20.0

# a figure re-analysed here must match the run's own within this (dB, or plain for K and mu)
AGREEMENT = 0.01

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


class PlotError(Exception):
    pass


# reading the run

def number(text, label):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{label}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{label}: {text!r} is not finite")
    return value


def read_values(path):
    """{(row, where): value} from a signoff values.csv, read by doc/results.py."""
    try:
        return results.read_values(path)
    except ValueError as error:
        raise PlotError(str(error)) from None


def value(values, row, where):
    if (row, where) not in values:
        raise PlotError(f"spec/values.csv has no {row} at {where}")
    return values[(row, where)]


def worst_corner(values, row, corners):
    """Corner at which row is lowest. Every corner must have the row."""
    return spectrum.worst({corner: value(values, row, corner) for corner in corners})[0]


def samples(values, row, corner, count):
    """The row's mismatch samples 1 to count at corner, in sample order. A missing or extra sample fails."""
    expected = [f"{corner} sample {index}" for index in range(1, count + 1)]
    found = {where for name, where in values if name == row and where.startswith(f"{corner} sample ")}
    extra = sorted(found - set(expected))
    if extra:
        raise PlotError(f"spec/values.csv has unexpected {row} entries: {', '.join(extra)}")
    return np.array([value(values, row, where) for where in expected])


def read_figures(path, label):
    """{name: value} of the 'name = value' lines that a bench's post step prints."""
    figures = {}
    with open(path) as handle:
        for line, text in enumerate(handle, start=1):
            match = FIGURE_LINE.match(text.strip())
            if not match:
                continue
            if match[1] in figures:
                raise PlotError(f"{label}:{line}: {match[1]} appears twice")
            figures[match[1]] = number(match[2], f"{label}:{line}")
    return figures


def run_file(build, bench, corner, name):
    path = os.path.join(build, "spec", bench, corner, name)
    if not os.path.isfile(path):
        raise PlotError(f"spec/{bench}/{corner}/{name} is missing")
    return path


def agree(figure, values, row, corner, label):
    expected = value(values, row, corner)
    if abs(figure - expected) > AGREEMENT:
        raise PlotError(f"{label} gives {row} = {figure:.6g}, but spec/values.csv has {expected:.6g} at {corner}")


def lookup(data, label, keys):
    node = data
    for key in keys:
        if not isinstance(node, dict) or key not in node:
            raise PlotError(f"{label} has no {'.'.join(keys)}")
        node = node[key]
    return node


def finite(node, name):
    if isinstance(node, bool) or not isinstance(node, (int, float)):
        raise PlotError(f"{name} holds {node!r}, not a number")
    return number(node, name)


def scalar(data, label, keys):
    return finite(lookup(data, label, keys), f"{label} {'.'.join(keys)}")


def series(data, label, keys, count=None):
    """A list of numbers in a model.json, of exactly count entries when count is given."""
    name = f"{label} {'.'.join(keys)}"
    node = lookup(data, label, keys)
    if not isinstance(node, list) or not node or (count is not None and len(node) != count):
        raise PlotError(f"{name} is not a list of {count or 'some'} numbers")
    return np.array([finite(item, name) for item in node])


def read_model(build, corner):
    label = f"spec/model/{corner}/model.json"
    with open(run_file(build, "model", corner, "model.json")) as handle:
        try:
            return json.load(handle), label
        except ValueError as error:
            raise PlotError(f"{label} is not JSON ({error})") from None


# each plot's data

def power_data(build, values, corner):
    model, label = read_model(build, corner)
    inputs = series(model, label, ("band_hz",))
    lines = {mode: (2 * inputs, series(model, label, ("ranges", mode, "band_dbm"), len(inputs))) for mode in RANGES}

    # band bench, high range, re-analysed
    label = f"spec/band/{corner}/band.txt"
    try:
        t, (vd,) = spectrum.read_wrdata(run_file(build, "band", corner, "band.txt"), 1)
        band_points = {2 * f0: windows.window_lines(t, vd, f0, start)["pout_dbm"] for f0, start in band.PLAN.items()}
    except ValueError as error:
        raise PlotError(f"{label}: {error}") from None
    agree(min(band_points.values()), values, "band_pout_min", corner, label)

    # chain bench figures, both ranges
    label = f"spec/chain/{corner}/post.log"
    figures = read_figures(run_file(build, "chain", corner, "post.log"), label)
    chain_points = {}
    for mode in RANGES:
        for f0 in chain.PLAN[mode]:
            name = f"pout_{mode}_{f0 / 1e9:g}_dbm".replace(".", "p")
            if name not in figures:
                raise PlotError(f"{label} has no {name}")
            chain_points[(mode, 2 * f0)] = figures[name]
        agree(chain_points[(mode, 60e9)], values, f"pout_{mode}", corner, label)
    return {"model": lines, "band": band_points, "chain": chain_points}


def rejection_data(build, values, limits):
    model, label = read_model(build, "tt")
    data = {}
    for mode in RANGES:
        row = f"rejection_{mode}"
        ranges = ("ranges", mode)
        quantiles = series(model, label, ranges + ("rejection_quantiles_dbc",), len(QUANTILES))
        if np.any(np.diff(quantiles) < 0):
            raise PlotError(f"{label} {mode} rejection quantiles do not rise")
        data[mode] = {
            "samples": np.sort(samples(values, row, "tt", limits[row]["samples"])),
            "quantiles": quantiles,
            "mean": scalar(model, label, ranges + ("rejection_mean_dbc",)),
            "worst20": scalar(model, label, ranges + ("rejection_worst20_dbc",)),
        }
    return data


def stability_data(build, values, corner):
    curves = {}
    for mode in RANGES:
        f, s = sparams.read_sp4(run_file(build, "stability", corner, f"stability_{mode}.txt"))
        if f[0] > STABILITY_BAND[0] or f[-1] < STABILITY_BAND[1]:
            raise PlotError(f"spec/stability/{corner}/stability_{mode}.txt does not cover 1 to 100 GHz")
        inside = (f >= STABILITY_BAND[0]) & (f <= STABILITY_BAND[1])
        dd, cc = sparams.mixed_mode(f[inside], s[inside])
        k = np.minimum(sparams.rollett_k(dd), sparams.rollett_k(cc))
        mu = np.minimum(sparams.mu(dd), sparams.mu(cc))
        curves[mode] = (f[inside], k, mu)
    label = f"spec/stability/{corner}"
    agree(min(curve[1].min() for curve in curves.values()), values, "rollett_k", corner, label)
    agree(min(curve[2].min() for curve in curves.values()), values, "edwards_mu", corner, label)
    return curves


def noise_data(build):
    model, label = read_model(build, "tt")
    return {mode: scalar(model, label, ("ranges", mode, "phase_noise_floor_dbc_hz")) for mode in RANGES}


def collect(build):
    if not os.path.isdir(build):
        raise PlotError(f"no build folder {build}")
    with open(LIMITS, "rb") as handle:
        locked = tomllib.load(handle)
    corners = [corner["name"] for corner in locked["corner"]]
    limits = {spec["name"]: spec for spec in locked["spec"]}
    values_path = os.path.join(build, "spec", "values.csv")
    if not os.path.isfile(values_path):
        raise PlotError("spec/values.csv is missing")
    values = read_values(values_path)

    power_corners = sorted({"tt", worst_corner(values, "pout_high", corners)}, key=corners.index)
    stability_corners = sorted({"tt", worst_corner(values, "rollett_k", corners)}, key=corners.index)
    return {
        "limits": limits,
        "power": {corner: power_data(build, values, corner) for corner in power_corners},
        "rejection": rejection_data(build, values, limits),
        "stability": {corner: stability_data(build, values, corner) for corner in stability_corners},
        "noise": noise_data(build),
    }


# drawing

def figure():
    return plt.subplots(figsize=SIZE, dpi=DPI)


def footnote(fig, text):
    fig.text(0.01, 0.01, text, fontsize=7, color="0.35", ha="left", va="bottom")
    fig.tight_layout(rect=(0, 0.025 * (1 + text.count("\n")), 1, 1))


def save(fig, folder, name):
    fig.savefig(os.path.join(folder, name), dpi=DPI, metadata=METADATA)
    plt.close(fig)


def draw_power(data, limits, folder):
    fig, axes = figure()
    for index, (corner, curves) in enumerate(data.items()):
        color = f"C{index}"
        for mode in RANGES:
            frequency, level = curves["model"][mode]
            axes.plot(frequency / 1e9, level, STYLE[mode], color=color)
        band_frequency = sorted(curves["band"])
        axes.plot(np.array(band_frequency) / 1e9, [curves["band"][f] for f in band_frequency], "o", color=color,
                  markersize=5)
        chain_points = curves["chain"]
        axes.plot([f / 1e9 for _, f in chain_points], list(chain_points.values()), "s", color=color,
                  markerfacecolor="none", markersize=7)
        axes.plot([], [], "-", color=color, linewidth=6, label=corner)
    for mode in RANGES:
        limit = limits[f"pout_{mode}"]["min"]
        axes.axhline(limit, color="0.3", linewidth=0.8)
        axes.text(56.6, limit + 0.3, f"{mode} range limit, {limit:g} dBm", fontsize=8, color="0.3")

    # one legend entry for each corner colour and each kind of curve
    axes.plot([], [], "-", color="0.3", label="model, high range")
    axes.plot([], [], "--", color="0.3", label="model, low range")
    axes.plot([], [], "o", color="0.3", label="band bench, high range")
    axes.plot([], [], "s", color="0.3", markerfacecolor="none", label="chain bench, both ranges")

    axes.set_xlim(56.5, 64.5)
    axes.set_ylim(-18, 10)
    axes.set_xlabel("output frequency (GHz)")
    axes.set_ylabel("output power (dBm)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=3, loc="lower right")
    footnote(fig, "Lines: Python model from block runs of the extracted core. "
                  "Markers: extracted core in the band and chain benches.\n"
                  "Input 0 dBm, load 100 ohm differential.")
    save(fig, folder, "pout_frequency.png")


def draw_rejection(data, limits, folder):
    fig, axes = figure()
    for index, (mode, curves) in enumerate(data.items()):
        color = f"C{index}"
        count = len(curves["samples"])
        rank = (np.arange(1, count + 1) - 0.5) / count
        axes.plot(curves["samples"], rank, "o", color=color, markersize=5, label=f"{mode} range, {count} samples")
        axes.plot(curves["quantiles"], QUANTILES, STYLE[mode], color=color, label=f"{mode} range, model")
        for key, marker in (("mean", "D"), ("worst20", "v")):
            axes.plot(curves[key], np.interp(curves[key], curves["quantiles"], QUANTILES), marker,
                      color="black", markerfacecolor=color, markersize=7)
    axes.plot([], [], "D", color="black", markerfacecolor="white", label="model mean")
    axes.plot([], [], "v", color="black", markerfacecolor="white", label="model, median worst of 20")
    limit = limits["rejection_high"]["min"]
    axes.axvline(limit, color="0.3", linewidth=0.8, label=f"limit, {limit:g} dBc")
    axes.set_xlim(20, 90)
    axes.set_ylim(0, 1)
    axes.set_xlabel("fundamental rejection, worst of 28.5, 30 and 32 GHz in (dBc)")
    axes.set_ylabel("fraction of samples at or below")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="lower right")
    footnote(fig, "Samples: extracted core in the chain bench, mismatch at tt. "
                  "Model: Python model at tt from block runs of the extracted core.")
    save(fig, folder, "rejection.png")


def draw_stability(data, limits, folder):
    fig, (k_axes, mu_axes) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI, sharex=True)
    for index, (corner, curves) in enumerate(data.items()):
        for mode, (frequency, k, mu) in curves.items():
            style = dict(color=f"C{index}", linestyle=STYLE[mode], label=f"{corner}, {mode} range")
            k_axes.plot(frequency / 1e9, k, **style)
            mu_axes.plot(frequency / 1e9, mu, **style)
    for axes, name in ((k_axes, "Rollett K"), (mu_axes, "Edwards-Sinsky mu")):
        axes.axhline(limits["rollett_k"]["min"], color="0.3", linewidth=0.8, label="limit, 1")
        axes.set_xscale("log")
        axes.xaxis.set_major_formatter(FormatStrFormatter("%g"))
        axes.set_xlim(1, 100)
        axes.set_xlabel("frequency (GHz)")
        axes.set_ylabel(f"{name}, lower of the two modes")
        axes.grid(alpha=0.3, which="both")
    k_axes.set_yscale("log")
    k_axes.yaxis.set_major_formatter(FormatStrFormatter("%g"))
    k_axes.set_ylim(0.5, 5000)
    mu_axes.set_ylim(0.8, 2.0)
    mu_axes.legend(fontsize=7, loc="upper right")
    footnote(fig, "Extracted core in the stability bench, the driver's four-port with bias tees\n"
                  "(100 ohm differential, 25 ohm common-mode reference).")
    save(fig, folder, "stability.png")


def draw_noise(floors, folder):
    fig, axes = figure()
    source = INPUT_DBC_HZ + INPUT_SLOPE_DB * np.log10(OFFSETS / INPUT_OFFSET_HZ)
    axes.semilogx(OFFSETS, source, color="0.4",
                  label=f"input, assumed example ({INPUT_DBC_HZ:g} dBc/Hz at 100 kHz, {INPUT_SLOPE_DB:g} dB/decade)")
    for index, (mode, floor) in enumerate(floors.items()):
        color = f"C{index}"
        axes.semilogx(OFFSETS, phase_noise.output_phase_noise(source, floor), STYLE[mode], color=color,
                      label=f"output, {mode} range, estimate")
        axes.axhline(floor, color=color, linestyle=":",
                     label=f"added floor, {mode} range, estimate ({floor:.1f} dBc/Hz)")
    axes.set_xlim(OFFSETS[0], OFFSETS[-1])
    axes.set_ylim(-170, -50)
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7, loc="lower left", bbox_to_anchor=(0.0, 0.18))
    footnote(fig, "Python model at tt. Output is the input + 6.02 dB, power-summed with the floor.\n"
                  f"Floor: {phase_noise.CAVEAT} (driver of the extracted core).")
    save(fig, folder, "phase_noise.png")


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="datasheet curves from a finished signoff run of signoff/lodoubler.toml")
    parser.add_argument("build", nargs="?", default=os.path.join(ROOT, "build", "signoff", "lodoubler"),
                        help="the run's build folder (build/signoff/lodoubler)")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"), help="folder for the PNG files (doc)")
    arguments = parser.parse_args(argv)

    # read and check everything first, so that no plot is drawn from part of a run
    try:
        data = collect(arguments.build)
    except (PlotError, OSError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    draw_power(data["power"], data["limits"], arguments.out)
    draw_rejection(data["rejection"], data["limits"], arguments.out)
    draw_stability(data["stability"], data["limits"], arguments.out)
    draw_noise(data["noise"], arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
