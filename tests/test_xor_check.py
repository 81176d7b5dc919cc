"""Tests of layout/xor_check.py on small GDS files with known answers."""
import importlib.util
import pathlib

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("xor_check", ROOT / "layout" / "xor_check.py")
xor_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(xor_check)


def gds(path, dx=0, label_at=(500, 500), flat=True, extra_top=False):
    """A 1 um square on 8/0 (moved by dx dbu) with a label, in cell dco (or in a subcell)."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("dco")
    cell = top if flat else layout.create_cell("sub")
    cell.shapes(layout.layer(8, 0)).insert(db.Box(dx, 0, 1000 + dx, 1000))
    cell.shapes(layout.layer(8, 25)).insert(db.Text("vss", db.Trans(*label_at)))
    if not flat:
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    if extra_top:
        layout.create_cell("other").shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 10, 10))
    layout.write(str(path))
    return str(path)


def test_same_drawing_in_another_hierarchy_is_empty(tmp_path):
    a = gds(tmp_path / "a.gds")
    b = gds(tmp_path / "b.gds", flat=False)
    assert xor_check.compare(a, b) == ([], [], [])
    assert xor_check.main(["x", a, b]) == 0


def test_a_moved_shape_gives_its_area_and_place(tmp_path):
    a = gds(tmp_path / "a.gds")
    b = gds(tmp_path / "b.gds", dx=500)
    layers, only_a, only_b = xor_check.compare(a, b)
    assert [(la, dt, n) for la, dt, _, n, _ in layers] == [(8, 0, 2)]
    # two 0.5 x 1 um slivers: 1.0 um2 (a factor of 2 either way fails)
    assert layers[0][2] == pytest.approx(1.0, abs=1e-9)
    assert layers[0][4] == pytest.approx((0.0, 0.0, 1.5, 1.0))
    assert (only_a, only_b) == ([], [])
    assert xor_check.main(["x", a, b]) == 1


def test_a_moved_label_differs(tmp_path):
    a = gds(tmp_path / "a.gds")
    b = gds(tmp_path / "b.gds", label_at=(600, 500))
    layers, only_a, only_b = xor_check.compare(a, b)
    assert layers == []
    assert only_a == [(8, 25, "vss", 500, 500)] and only_b == [(8, 25, "vss", 600, 500)]
    assert xor_check.main(["x", a, b]) == 1


def test_missing_garbled_or_ambiguous_files_fail(tmp_path):
    a = gds(tmp_path / "a.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a gds file")
    two_tops = gds(tmp_path / "two.gds", extra_top=True)
    for other in (str(tmp_path / "missing.gds"), str(garbled), two_tops):
        with pytest.raises(xor_check.GdsError):
            xor_check.compare(a, other)
        assert xor_check.main(["x", a, other]) == 2
    assert xor_check.main(["x", a]) == 2
