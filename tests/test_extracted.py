from collections import Counter
from pathlib import Path

EXTRACTED = Path(__file__).resolve().parents[1] / "build" / "extracted" / "core.spice"


def units(path):
    """npn13G2 devices of the extracted core as a count per (collector, base, emitter, nx)."""
    counts = Counter()
    for line in path.read_text().splitlines():
        tokens = line.split()
        if not tokens or tokens[0][0] not in "xX" or "npn13g2" not in (token.lower() for token in tokens):
            continue
        fields = dict(token.lower().split("=", 1) for token in tokens if "=" in token)
        counts[(tokens[1], tokens[2], tokens[3], fields.get("nx", "1"))] += 1
    return counts


def test_matched_units_stay_separate_in_the_extraction():
    counts = units(EXTRACTED)
    assert counts[("xdbl_cn", "fd_in_p", "gnd", "1")] == 8
    assert counts[("xdbl_cn", "fd_in_n", "gnd", "1")] == 8
    assert counts[("xdrv_ce_p", "da_in_p", "xdrv_tail", "1")] == 4
    assert counts[("xdrv_ce_n", "da_in_n", "xdrv_tail", "1")] == 4
    assert counts[("da_out_p", "cas_da", "xdrv_ce_p", "1")] == 4
    assert counts[("da_out_n", "cas_da", "xdrv_ce_n", "1")] == 4


def test_unit_counter_sees_a_regrouped_side(tmp_path):
    regrouped = tmp_path / "core.spice"
    regrouped.write_text("X1 xdbl_cn fd_in_p gnd gnd npn13g2 nx=8\n" + "X2 xdbl_cn fd_in_n gnd gnd npn13g2 nx=1\n" * 8)
    counts = units(regrouped)
    assert counts[("xdbl_cn", "fd_in_p", "gnd", "1")] == 0
    assert counts[("xdbl_cn", "fd_in_p", "gnd", "8")] == 1
    assert counts[("xdbl_cn", "fd_in_n", "gnd", "1")] == 8
