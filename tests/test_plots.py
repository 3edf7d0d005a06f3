import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

from plots import PlotError, read_figures, read_values, samples, worst_corner  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot"]
HEADER = "row,where,value,unit,netlist\n"


def rows(name, figures):
    return {(name, where): figure for where, figure in figures.items()}


# worst corner

def test_worst_corner_is_the_lowest_in_either_order():
    assert worst_corner(rows("pout_high", {"tt": 5.3, "ss_cold": 2.6, "ss_hot": 2.0}), "pout_high", CORNERS) == "ss_hot"
    assert worst_corner(rows("pout_high", {"tt": 2.0, "ss_cold": 2.6, "ss_hot": 5.3}), "pout_high", CORNERS) == "tt"


def test_worst_corner_ignores_other_rows_and_samples():
    values = rows("rollett_k", {"tt": 2.3, "ss_cold": 2.4, "ss_hot": 2.9})
    values.update(rows("edwards_mu", {"tt": 0.5, "ss_cold": 1.2, "ss_hot": 1.2}))
    values[("rollett_k", "tt sample 1")] = 0.1
    assert worst_corner(values, "rollett_k", CORNERS) == "tt"


def test_worst_corner_fails_without_a_corner_or_the_row():
    values = rows("pout_high", {"tt": 5.3, "ss_hot": 2.0})
    with pytest.raises(PlotError, match="ss_cold"):
        worst_corner(values, "pout_high", CORNERS)
    with pytest.raises(PlotError, match="rollett_k"):
        worst_corner(values, "rollett_k", CORNERS)


# mismatch samples

def test_samples_in_order_and_complete():
    values = rows("rejection_high", {"tt sample 1": 50.0, "tt sample 2": 42.6, "tt sample 3": 63.1})
    assert list(samples(values, "rejection_high", "tt", 3)) == [50.0, 42.6, 63.1]
    with pytest.raises(PlotError, match="tt sample 4"):
        samples(values, "rejection_high", "tt", 4)
    with pytest.raises(PlotError, match="unexpected"):
        samples(values, "rejection_high", "tt", 2)


# garbled run files

def test_values_file_is_read(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "pout_high,tt,5.2575,dBm,configured\nvce_max,tt vdd=2.6,1.29666,V,configured\n")
    assert read_values(path) == {("pout_high", "tt"): 5.2575, ("vce_max", "tt vdd=2.6"): 1.29666}


@pytest.mark.parametrize("text", [
    "row,value\npout_high,5.2\n",
    HEADER + "pout_high,tt,,dBm,configured\n",
    HEADER + "pout_high,tt,nan,dBm,configured\n",
    HEADER + "pout_high,tt,5.2\n",
    HEADER + "pout_high,tt,5.2,dBm,configured\npout_high,tt,5.3,dBm,configured\n",
])
def test_garbled_values_file_fails(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(PlotError):
        read_values(path)


def test_post_log_figures(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("band peak 5.29 dBm at 59 GHz out\npout_high_30_dbm = 5.2575\nspur_dbm = -73.89\n")
    assert read_figures(path, "post.log") == {"pout_high_30_dbm": 5.2575, "spur_dbm": -73.89}
    path.write_text("pout_high_30_dbm = 5.2575\npout_high_30_dbm = 5.3\n")
    with pytest.raises(PlotError, match="twice"):
        read_figures(path, "post.log")
    path.write_text("pout_high_30_dbm = 5.25.7\n")
    with pytest.raises(PlotError, match="not a number"):
        read_figures(path, "post.log")
