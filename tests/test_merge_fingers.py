import pytest

import merge_fingers

NETLIST = """.subckt core a b
X1 sw rng gnd gnd sg13_hv_nmos ad=1p pd=5u as=2p ps=6u w=5u l=0.45u pre_layout=0
C1 sw gnd 2f
X2 gnd rng sw gnd sg13_hv_nmos ad=3p pd=7u as=4p ps=8u w=5u l=0.45u pre_layout=0
X3 sw other gnd gnd sg13_hv_nmos ad=1p pd=5u as=1p ps=5u w=5u l=0.45u pre_layout=0
X4 sw rng gnd gnd sg13_hv_nmos ad=1p pd=5u as=1p ps=5u w=2u l=0.45u pre_layout=0
X5 c b e gnd npn13g2 nx=1
.ends
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("XM")]


def fields(tokens):
    return dict(token.split("=", 1) for token in tokens if "=" in token)


def test_parallel_fingers_become_one_device():
    merged = devices(merge_fingers.merge(NETLIST))
    assert len(merged) == 2
    first = fields(merged[0])
    assert merged[0][1:6] == ["sw", "rng", "gnd", "gnd", "sg13_hv_nmos"]
    assert float(first["w"]) == pytest.approx(12e-6)
    assert first["ng"] == "3"
    assert float(first["ad"]) == pytest.approx(5e-12)
    assert float(first["as"]) == pytest.approx(7e-12)
    assert float(first["ps"]) == pytest.approx(19e-6)
    assert first["pre_layout"] == "0"
    other = fields(merged[1])
    assert merged[1][2] == "other"
    assert other["ng"] == "1"
    assert float(other["w"]) == pytest.approx(5e-6)


def test_other_lines_keep_their_place():
    lines = merge_fingers.merge(NETLIST).splitlines()
    assert lines[0] == ".subckt core a b"
    assert lines[2] == "C1 sw gnd 2f"
    assert lines[-2] == "X5 c b e gnd npn13g2 nx=1"
    assert lines[-1] == ".ends"


def test_garbled_width_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge(NETLIST.replace("w=2u", "w=2q"))


def test_missing_length_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge(NETLIST.replace(" l=0.45u pre_layout=0\nX3", " pre_layout=0\nX3"))
