import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))

import results


@pytest.mark.parametrize("order", [1, -1])
def test_worst_follows_the_bound(order):
    entries = [("tt", 5.2), ("ss_hot", 1.9), ("ff_cold", 7.1)][::order]
    assert results.worst({"min": -4}, entries) == ("ss_hot", 1.9)
    assert results.worst({"max": 10}, entries) == ("ff_cold", 7.1)


def test_table_of_a_small_run(tmp_path):
    config = tmp_path / "small.toml"
    config.write_text('[[spec]]\nname = "gain"\nfigure = "ac.gain_db"\nmin = 20\nunit = "dB"\n'
                      '[[spec]]\nname = "noise"\nfigure = "ac.noise"\nmax = 3\n')
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\ngain,tt,25,dB,x\ngain,ss,19,dB,x\nnoise,tt,2,,x\nnoise,ss,2.5,,x\n")
    lines = results.table(str(config), str(values))
    text = "\n".join(lines)
    assert "   * - gain\n     - at least 20 dB\n     - 25\n     - 19\n     - ss\n     - missed" in text
    assert "   * - noise\n     - at most 3\n     - 2\n     - 2.5\n     - ss\n     - met" in text


def test_missing_row_or_garbled_table_fails(tmp_path):
    config = tmp_path / "small.toml"
    config.write_text('[[spec]]\nname = "gain"\nfigure = "ac.gain_db"\nmin = 20\n')
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nother,tt,25,dB,x\n")
    with pytest.raises(ValueError):
        results.table(str(config), str(values))
    values.write_text("a,b\n1,2\n")
    with pytest.raises(ValueError):
        results.table(str(config), str(values))


def test_markdown_rows_follow_the_table(tmp_path):
    config = tmp_path / "small.toml"
    config.write_text('[[spec]]\nname = "gain"\nfigure = "ac.gain_db"\nmin = 20\nunit = "dB"\n')
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\ngain,ss,19,dB,x\ngain,tt,25,dB,x\n")
    assert results.markdown(str(config), str(values))[-1] == "| gain | at least 20 dB | 25 | 19 | ss | missed |"
