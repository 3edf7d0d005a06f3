import klayout.db as db
import pytest

import density

TABLE = """path wide a 3.0
source test
cut Metal2 10.0 -1.0 10.0 3.0

path narrow b 3.0
source test
cut Metal2 10.0 9.0 10.0 12.0

path stack c 1.0
source test
via Via1 29.0 -1.0 32.0 1.0
"""


def box(cell, layout, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))


def label(cell, layout, layer, text, x, y):
    cell.shapes(layout.layer(layer[0], 25)).insert(db.DText(text, x, y))


@pytest.fixture
def gds(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("core")
    metal1 = (8, 0)
    metal2 = (10, 0)

    # a 2 um wire and a 1 um wire on metal 2
    box(cell, layout, metal2, 0.0, 0.0, 20.0, 2.0)
    label(cell, layout, metal2, "a", 1.0, 1.0)
    box(cell, layout, metal2, 0.0, 10.0, 20.0, 11.0)
    label(cell, layout, metal2, "b", 1.0, 10.5)

    # three via1 cuts between metal 1 and metal 2
    box(cell, layout, metal1, 29.5, -0.5, 31.5, 0.5)
    box(cell, layout, metal2, 29.5, -0.5, 31.5, 0.5)
    for x in (29.8, 30.41, 31.02):
        box(cell, layout, (19, 0), x, -0.095, x + 0.19, 0.095)
    label(cell, layout, metal1, "c", 29.6, 0.0)

    path = tmp_path / "core.gds"
    layout.write(str(path))
    return path


def run(gds, tmp_path, text):
    table = tmp_path / "paths.txt"
    table.write_text(text)
    return density.check(str(gds), str(table))


def by_name(results):
    return {result.path.name: result for result in results}


def test_widths_and_cuts(gds, tmp_path):
    results, errors = run(gds, tmp_path, TABLE)
    assert errors == []
    found = by_name(results)
    assert found["wide"].capacity_ma == pytest.approx(4.0)
    assert found["narrow"].capacity_ma == pytest.approx(2.0)
    assert found["stack"].capacity_ma == pytest.approx(1.2)
    assert found["wide"].margin == pytest.approx(4.0 / 3.0)


def test_half_width_fails(gds, tmp_path, capsys):
    table = tmp_path / "paths.txt"
    table.write_text(TABLE)
    assert density.main(["density.py", str(gds), str(table)]) == 1
    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith("violation")]
    assert len(lines) == 1
    assert lines[0].startswith("violation: narrow carries 3.00 mA")


def test_passing_table_exits_zero(gds, tmp_path, capsys):
    table = tmp_path / "paths.txt"
    table.write_text(TABLE.replace("path narrow b 3.0", "path narrow b 1.9"))
    assert density.main(["density.py", str(gds), str(table)]) == 0
    assert "violation" not in capsys.readouterr().out


@pytest.mark.parametrize("first, second", [("wide", "stack"), ("stack", "wide")])
@pytest.mark.parametrize("currents, tightest", [((3.0, 1.1), "stack"), ((3.9, 1.0), "wide")])
def test_tightest_path_in_either_order(gds, tmp_path, first, second, currents, tightest):
    blocks = {
        "wide": f"path wide a {currents[0]}\nsource test\ncut Metal2 10.0 -1.0 10.0 3.0\n",
        "stack": f"path stack c {currents[1]}\nsource test\nvia Via1 29.0 -1.0 32.0 1.0\n",
    }
    results, errors = run(gds, tmp_path, blocks[first] + "\n" + blocks[second])
    assert errors == []
    assert density.worst(results).path.name == tightest
    assert density.report(results)[-1].startswith(f"tightest: {tightest},")


def test_other_net_is_not_counted(gds, tmp_path):
    results, errors = run(gds, tmp_path, "path wide a 1.0\nsource test\ncut Metal2 10.0 -1.0 10.0 12.0\n")
    assert len(errors) == 1
    assert "another net (b)" in errors[0]


def test_cut_ending_inside_the_wire_fails(gds, tmp_path):
    _, errors = run(gds, tmp_path, "path wide a 1.0\nsource test\ncut Metal2 10.0 -1.0 10.0 1.0\n")
    assert any("ends inside" in error for error in errors)


def test_missing_layer_fails(gds, tmp_path, capsys):
    table = tmp_path / "paths.txt"
    table.write_text("path wide a 1.0\nsource test\ncut Metal3 10.0 -1.0 10.0 3.0\n")
    assert density.main(["density.py", str(gds), str(table)]) == 1
    assert "Metal3 (30/0) is missing" in capsys.readouterr().err


def test_missing_gds_fails(tmp_path, capsys):
    table = tmp_path / "paths.txt"
    table.write_text(TABLE)
    assert density.main(["density.py", str(tmp_path / "none.gds"), str(table)]) == 1
    assert "no such GDS" in capsys.readouterr().err


@pytest.mark.parametrize("row", [
    "cut Metal2 10.0 -1.0 10.0",
    "cut Metal2 10.0 -1.0 12.0 3.0",
    "cut Metal9 10.0 -1.0 10.0 3.0",
    "cut Metal2 10.0 -1.0 10.0 3,0",
    "via Via1 29.0 -1.0 32.0 1.0 Via2 29.0 -1.0 32.0 1.0",
    "wire Metal2 10.0 -1.0 10.0 3.0",
])
def test_garbled_row_fails(gds, tmp_path, capsys, row):
    table = tmp_path / "paths.txt"
    table.write_text(f"path wide a 1.0\nsource test\n{row}\n")
    with pytest.raises(density.TableError):
        density.read_table(table.read_text())
    assert density.main(["density.py", str(gds), str(table)]) == 1
    assert "line 3" in capsys.readouterr().err


def test_path_without_source_fails():
    with pytest.raises(density.TableError):
        density.read_table("path wide a 1.0\ncut Metal2 10.0 -1.0 10.0 3.0\n")


def fake(name, margin):
    from types import SimpleNamespace
    path = SimpleNamespace(name=name, current_ma=2.0)
    section = SimpleNamespace(kind="cut", line=7)
    return SimpleNamespace(path=path, section=section, detail="Metal1 1.00 um", capacity_ma=2.0 * margin, margin=margin)


def test_pending_rows_open_a_listed_miss_only():
    results = [fake("tail", 0.5), fake("rail", 0.8), fake("out", 1.5)]
    listed = density.pending_paths("current_density_tail   1 mA short\nother_row   text\n")
    opened, failed = density.judge(results, listed)
    assert [line.split()[1] for line in opened] == ["tail"]
    assert [line.split()[1] for line in failed] == ["rail"]


def test_stale_or_unknown_pending_rows_fail():
    results = [fake("tail", 0.5), fake("out", 1.5)]
    opened, failed = density.judge(results, {"tail", "out", "ghost"})
    assert len(opened) == 1
    assert any("current_density_out holds now" in line for line in failed)
    assert any("current_density_ghost names no path" in line for line in failed)
