import json
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import numpy as np

import blocks
import phase_noise
import power
import command
import rejection
import spectrum
import windows

F0 = blocks.F0
RANGES = ("high", "low")
BAND = np.arange(28.5e9, 32.01e9, 0.5e9)
REJECTION_INPUTS = (28.5e9, 30e9, 32e9)
DRAWS = 20000
SEED = 1

# the model bench's own transistor run: first window of each range (s), 32 periods
CHAIN_PLAN = {"high": 11.0e-9, "low": 21.2e-9}


def transistor_power(path):
    """60 GHz output power of each range from the model's own chain run, with the window drift."""
    t, (vd,) = spectrum.read_wrdata(path, 1)
    figures = {}
    for mode, start in CHAIN_PLAN.items():
        first, second, drift = windows.pair(t, vd, F0, start)
        figures[mode] = (first["pout_dbm"], drift)
    return figures


def model(folder):
    """Every model figure from the block runs in folder, as a dict for model.json."""
    drive = blocks.drive_block(os.path.join(folder, "drive.txt"))
    network = blocks.output_network(os.path.join(folder, "output.txt"))
    exponent = power.drive_exponent(drive["high"]["i_zero"], drive["low"]["i_zero"], drive["high"]["vd"], drive["low"]["vd"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    vt = rejection.thermal_voltage(temp)
    areas = rejection.draw_areas(DRAWS, SEED)
    noise = phase_noise.resistor_check(folder)

    result = {"exponent": exponent, "band_hz": list(BAND), "ranges": {}}
    for mode in RANGES:
        block = drive[mode]
        band = [power.output_power(block, network, f) for f in BAND]

        # rejection at the output, worst of the three inputs for each draw
        i_one = rejection.fundamental(block["pair_p"], block["pair_n"], block["alpha"], block["driver"], *areas, vt)
        worst = None
        for f_in in REJECTION_INPUTS:
            wanted = 10 ** ((power.output_power(block, network, f_in) - 30) / 20) * np.sqrt(2 * power.LOAD_OHM)
            values = rejection.rejection_dbc(wanted, i_one, network["transimpedance"](f_in))
            worst = values if worst is None else np.minimum(worst, values)
        mean, worst_of_samples = rejection.summary(worst)

        frequency, density = phase_noise.noise_density(os.path.join(folder, f"noise_{mode}.txt"))
        floor = phase_noise.at_output(phase_noise.floor_dbc(phase_noise.density_at(frequency, density, F0), abs(block["vd"])))

        result["ranges"][mode] = {
            "pout_dbm": power.output_power(block, network, F0),
            "band_dbm": band,
            "vd_v": abs(block["vd"]),
            "band_vd_v": {f"{f / 1e9:g}": abs(vd) for f, (vd, _) in sorted(block["band"].items())},
            "band_i_zero_ma": {f"{f / 1e9:g}": 1e3 * abs(current) for f, (_, current) in sorted(block["band"].items())},
            "i_zero_ma": 1e3 * abs(block["i_zero"]),
            "rejection_mean_dbc": mean,
            "rejection_worst20_dbc": worst_of_samples,
            "rejection_quantiles_dbc": list(np.quantile(worst, np.linspace(0.005, 0.995, 199))),
            "phase_noise_floor_dbc_hz": floor,
        }
    result["resistor_check"] = {name: ratio for name, (_, _, ratio) in noise.items()}
    return result


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    with open(netlist) as handle:
        probed = command.split_pair_collectors(handle.read())
    probed_path = os.path.join(folder, "core_probed.spice")
    with open(probed_path, "w") as handle:
        handle.write(probed)

    decks = os.path.join(HERE, "decks")
    for name, core in (("transfer", netlist), ("noise", netlist), ("drive", probed_path), ("chain", netlist)):
        command.simulate(name, os.path.join(decks, f"{name}.sp"), folder, ROOT, header, core)

    result = model(folder)
    transistors = transistor_power(os.path.join(folder, "chain.txt"))
    result["transistor_dbm"] = {mode: value for mode, (value, _) in transistors.items()}
    with open(os.path.join(folder, "model.json"), "w") as handle:
        json.dump(result, handle, indent=1)

    figures = {}
    errors = []
    for mode in RANGES:
        ours = result["ranges"][mode]
        figures[f"pout_{mode}_dbm"] = ours["pout_dbm"]
        figures[f"chain_pout_{mode}_dbm"] = transistors[mode][0]
        figures[f"chain_drift_{mode}_db"] = transistors[mode][1]
        figures[f"rejection_{mode}_mean_dbc"] = ours["rejection_mean_dbc"]
        figures[f"rejection_{mode}_worst20_dbc"] = ours["rejection_worst20_dbc"]
        figures[f"pn_floor_{mode}_dbc_hz"] = ours["phase_noise_floor_dbc_hz"]
        errors.append(abs(ours["pout_dbm"] - transistors[mode][0]))
        print(f"model {mode} range: {ours['pout_dbm']:.2f} dBm against {transistors[mode][0]:.2f} dBm on transistors, "
              f"band {min(ours['band_dbm']):.2f} to {max(ours['band_dbm']):.2f} dBm, added phase noise floor "
              f"{ours['phase_noise_floor_dbc_hz']:.1f} dBc/Hz ({phase_noise.CAVEAT})")
    figures["pout_error_db"] = max(errors)
    windows.emit(figures)


if __name__ == "__main__":
    main()
