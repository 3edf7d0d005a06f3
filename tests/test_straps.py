from pathlib import Path

import pytest

import straps

CASE = (Path(__file__).parent / "cases" / "core_extracted_small.spice").read_text()


def lines(text):
    return [line.split() for line in text.splitlines()]


def test_straps_move_the_feed_behind_the_inductor():
    text = straps.insert_straps(CASE, {"da": 25e-12, "fd": 40e-12})
    rows = lines(text)
    assert [".subckt", "core_strap"] == rows[1][:2]
    assert ["X2", "vcas_da", "strap_da", "gnd", "rppd"] == rows[3][:5]
    assert ["X3", "vcas_fd", "strap_fd", "gnd", "rppd"] == rows[4][:5]
    assert ["X4", "strap_fd", "cdfd", "cap_cmim"] == rows[5][:4]
    assert ["X1", "da_out_p", "cas_da"] == rows[2][:3]
    assert ["X5", "fd_out", "cas_fd"] == rows[6][:3]
    assert ["C1", "cas_fd", "gnd", "3.1f"] == rows[7]
    assert ["lstrap_da", "cas_da", "strap_da", "2.5e-11"] in rows
    assert ["lstrap_fd", "cas_fd", "strap_fd", "4e-11"] in rows
    assert rows[-1] == [".ends"]


def test_zero_strap_is_a_short():
    rows = lines(straps.insert_straps(CASE, {"da": 0.0, "fd": 25e-12}))
    assert ["vstrap_da", "cas_da", "strap_da", "0"] in rows
    assert not any(row and row[0] == "lstrap_da" for row in rows)


def test_negative_strap_fails():
    with pytest.raises(ValueError):
        straps.insert_straps(CASE, {"da": -1e-12, "fd": 25e-12})


def test_missing_feed_fails():
    with pytest.raises(ValueError):
        straps.insert_straps(CASE.replace("X3 vcas_fd cas_fd", "X3 vcas_fd other"), {"da": 25e-12, "fd": 25e-12})


def test_doubled_feed_fails():
    doubled = CASE.replace("C1 cas_fd", "X6 vcas_da cas_da gnd rppd l=2u w=1u\nC1 cas_fd")
    with pytest.raises(ValueError):
        straps.insert_straps(doubled, {"da": 25e-12, "fd": 25e-12})


def test_netlist_without_core_fails():
    with pytest.raises(ValueError):
        straps.insert_straps(CASE.replace(".subckt core ", ".subckt other "), {"da": 25e-12, "fd": 25e-12})
