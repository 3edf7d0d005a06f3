import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import sparams
import spectrum
import windows


def analyse(paths):
    k_values = {}
    mu_values = {}
    for mode, path in paths.items():
        f, s = sparams.read_sp4(path)
        summary = sparams.stability_summary(f, s, 1e9, 100e9)
        k_values[mode] = summary["k_min"]
        mu_values[mode] = summary["mu_min"]
        print(f"{mode} range: K lowest {summary['k_min']:.4g} ({summary['k_mode']} at {summary['k_freq'] / 1e9:.4g} GHz), "
              f"mu lowest {summary['mu_min']:.4g} ({summary['mu_mode']} at {summary['mu_freq'] / 1e9:.4g} GHz)")
    figures = {f"k_min_{mode}": value for mode, value in k_values.items()}
    figures.update({f"mu_min_{mode}": value for mode, value in mu_values.items()})
    figures["k_min"] = spectrum.worst(k_values)[1]
    figures["mu_min"] = spectrum.worst(mu_values)[1]
    return figures


if __name__ == "__main__":
    prefix = sys.argv[1] if len(sys.argv) > 1 else "stability"
    windows.emit(analyse({mode: windows.data_path(f"{prefix}_{mode}.txt") for mode in ("high", "low")}))
