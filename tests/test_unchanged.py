import klayout.db as db
import pytest

from liclayout.checks import unchanged
from liclayout.layout import tech

SPICE = ".subckt blk A B\nXA A B lic_nfet_01v8_w1p0_l0p15_nf1\n.ends\n"


def write_build(folder, boxes=((0, 0, 1000, 500),), label=("A", 100, 100), layer="met1", top="blk", spice=SPICE,
                second_top=False, dbu=tech.DBU):
    layout = db.Layout()
    layout.dbu = dbu
    cell = layout.create_cell(top)
    child = layout.create_cell("child")
    for box in boxes:
        child.shapes(tech.layer_index(layout, layer)).insert(db.Box(*box))
    cell.insert(db.CellInstArray(child.cell_index(), db.Trans(2000, 0)))
    if label:
        text = db.Text(label[0], db.Trans(label[1], label[2]))
        cell.shapes(tech.layer_index(layout, "met1_label")).insert(text)
    if second_top:
        layout.create_cell("stray")
    (folder / "gds").mkdir(parents=True)
    (folder / "spice").mkdir()
    layout.write(str(folder / "gds" / "blk.gds"))
    (folder / "spice" / "blk.spice").write_text(spice)
    return folder


def compare(tmp_path, capsys, **change):
    write_build(tmp_path / "before")
    write_build(tmp_path / "after", **change)
    status = unchanged.main([str(tmp_path / "before"), str(tmp_path / "after"), "blk"])
    return status, capsys.readouterr().out.splitlines()


def test_equal_builds_pass(tmp_path, capsys):
    status, lines = compare(tmp_path, capsys)
    assert status == 0 and lines == ["blk: unchanged, 2 layers of XOR empty and the SPICE equal"]


def test_the_same_shapes_cut_otherwise_pass(tmp_path, capsys):
    status, _ = compare(tmp_path, capsys, boxes=((0, 0, 400, 500), (400, 0, 1000, 500)))
    assert status == 0


@pytest.mark.parametrize("change, words", [
    ({"boxes": ((0, 0, 1001, 500),)}, "blk.gds: layer 68/20: 1 polygons differ, 0.000500 um2"),
    ({"boxes": ((0, 0, 1000, 500), (0, 2000, 10, 2010))}, "blk.gds: layer 68/20: 1 polygons differ"),
    ({"layer": "met2"}, "blk.gds: layer 69/20: 1 polygons differ"),
    ({"label": ("A", 100, 101)}, "blk.gds: layer 68/5: 2 labels differ"),
    ({"label": ("B", 100, 100)}, "blk.gds: layer 68/5: 2 labels differ"),
    ({"label": None}, "blk.gds: layer 68/5: 1 labels differ"),
    ({"top": "other"}, "blk.gds: top cell blk against other"),
    ({"dbu": 0.0005}, "blk.gds: database unit 0.001 against 0.0005"),
    ({"spice": SPICE.replace("w1p0", "w2p0")}, "blk.spice: line 2: 'XA A B lic_nfet_01v8_w1p0_l0p15_nf1'"),
    ({"spice": SPICE + "* more\n"}, "blk.spice: 3 lines against 4"),
])
def test_a_difference_fails(tmp_path, capsys, change, words):
    status, lines = compare(tmp_path, capsys, **change)
    assert status == 1 and lines[-1] == "blk: CHANGED"
    assert any(line.startswith(words) for line in lines), lines


def test_a_difference_fails_in_both_orders(tmp_path, capsys):
    write_build(tmp_path / "small")
    write_build(tmp_path / "large", boxes=((0, 0, 1001, 500),))
    for first, second in (("small", "large"), ("large", "small")):
        assert unchanged.main([str(tmp_path / first), str(tmp_path / second), "blk"]) == 1
    capsys.readouterr()


def test_a_missing_gds_fails(tmp_path, capsys):
    write_build(tmp_path / "before")
    (tmp_path / "after").mkdir()
    assert unchanged.main([str(tmp_path / "before"), str(tmp_path / "after"), "blk"]) == 1
    assert capsys.readouterr().out.startswith("blk: no GDS at")


def test_a_missing_netlist_fails(tmp_path, capsys):
    write_build(tmp_path / "before")
    write_build(tmp_path / "after")
    (tmp_path / "after" / "spice" / "blk.spice").unlink()
    assert unchanged.main([str(tmp_path / "before"), str(tmp_path / "after"), "blk"]) == 1
    assert capsys.readouterr().out.startswith("blk: no SPICE netlist at")


def test_a_garbled_gds_fails(tmp_path, capsys):
    write_build(tmp_path / "before")
    write_build(tmp_path / "after")
    (tmp_path / "after" / "gds" / "blk.gds").write_bytes(b"\x00\x06\x00\x02garbage" * 4)
    assert unchanged.main([str(tmp_path / "before"), str(tmp_path / "after"), "blk"]) == 1
    assert capsys.readouterr().out.startswith("blk: cannot read")


def test_two_top_cells_fail(tmp_path, capsys):
    status, lines = compare(tmp_path, capsys, second_top=True)
    assert status == 1 and lines[0].endswith("has 2 top cells, not one")
