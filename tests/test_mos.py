import re

import klayout.db as db
import pytest

from liclayout.layout import RuleError, draw_mos, tech
from liclayout.layout.library import MOS_SIZES


def region(cell, layer):
    return db.Region(cell.top.begin_shapes_rec(tech.layer_index(cell.layout, layer)))


def um2(region_):
    return region_.area() * tech.DBU ** 2


# PARAMETER CHECKS
@pytest.mark.parametrize("kwargs, words", [
    ({"w": 0.415}, "below the kit's minimum"),
    ({"w": 0.0}, "below the kit's minimum"),
    ({"l": 0.145}, "below the kit's minimum"),
    ({"w": 100.005}, "above the 100.0 um"),
    ({"l": 100.005}, "above the 100.0 um"),
    ({"l": 0.152}, "off the 0.005 um manufacturing grid"),
    ({"w": 1.001}, "off the 0.005 um manufacturing grid"),
    ({"fingers": 0}, "fingers must be 1 or more"),
    ({"fingers": 2.0}, "whole number"),
    ({"kit": "nokit"}, "unknown kit 'nokit'"),
    ({"polarity": "nmos"}, "polarity must be nfet or pfet"),
    ({"w": float("nan")}, "must be a number"),
    ({"l": "0.15"}, "must be a number"),
])
def test_bad_parameters_rejected(kwargs, words):
    args = {"polarity": "nfet", "w": 1.0, "l": 0.15, "fingers": 2}
    args.update(kwargs)
    with pytest.raises(RuleError, match=re.escape(words)):
        draw_mos(**args)


@pytest.mark.parametrize("polarity", ["nfet", "pfet"])
def test_limit_sizes_draw(polarity):
    cell = draw_mos(polarity, 0.42, 0.15, 1)
    assert cell.devices[0].params == {"w": 0.42, "l": 0.15, "nf": 1}
    cell = draw_mos(polarity, 100.0, 100.0, 1)
    assert cell.devices[0].params == {"w": 100.0, "l": 100.0, "nf": 1}


# GEOMETRY
@pytest.mark.parametrize("polarity", ["nfet", "pfet"])
@pytest.mark.parametrize("w, l, fingers", MOS_SIZES + [(0.42, 0.15, 3)])
def test_gates_contacts_and_tap(polarity, w, l, fingers):
    cell = draw_mos(polarity, w, l, fingers)
    diff, poly = region(cell, "diff"), region(cell, "poly")
    licon = region(cell, "licon")

    gates = (diff & poly).merged()
    assert gates.count() == fingers

    stripes = (diff - poly).merged()
    assert stripes.count() == fingers + 1
    for stripe in stripes.each():
        assert (licon & db.Region(stripe)).merged().count() >= 1

    tap = region(cell, "tap")
    assert tap.count() == 1
    assert (licon & tap).merged().count() >= 1
    tap_implant = "psdm" if polarity == "nfet" else "nsdm"
    assert region(cell, tap_implant).covering(tap).count() == 1
    if polarity == "pfet":
        well = region(cell, "nwell")
        assert (diff - well).is_empty() and (tap - well).is_empty()
    else:
        assert region(cell, "nwell").is_empty()


def test_gate_area_by_hand():
    # eight fingers of 5 um by 1 um: 8 * 5 * 1 = 40 um2
    cell = draw_mos("nfet", 5.0, 1.0, 8)
    gates = region(cell, "diff") & region(cell, "poly")
    assert um2(gates) == pytest.approx(40.0, abs=1e-6)


def test_everything_on_grid():
    cell = draw_mos("pfet", 2.0, 0.5, 4)
    step = tech.to_dbu(tech.GRID)
    for layer in tech.LAYERS:
        for polygon in region(cell, layer).each():
            for point in polygon.each_point_hull():
                assert point.x % step == 0 and point.y % step == 0, (layer, point)


def test_pins_on_metal_in_top_cell():
    cell = draw_mos("nfet", 1.0, 0.15, 1)
    labels = cell.top.shapes(tech.layer_index(cell.layout, "met1_label"))
    names = sorted(shape.text.string for shape in labels.each() if shape.is_text())
    assert names == ["B", "D", "G", "S"]
    met1 = region(cell, "met1")
    for port in cell.ports:
        x0, y0, x1, y1 = (tech.to_dbu(value) for value in port.box)
        assert (db.Region(db.Box(x0, y0, x1, y1)) - met1).is_empty(), port.name


# SPICE
def test_spice_ports_in_order_and_no_m():
    cell = draw_mos("pfet", 2.0, 0.5, 4)
    text = cell.spice()
    lines = text.splitlines()
    assert lines[0] == f".subckt {cell.name} D G S B"
    assert lines[1] == "XM1 D G S B sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=4"
    assert lines[-1] == ".ends"
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)


def test_write_one_gds_and_one_spice(tmp_path):
    cell = draw_mos("nfet", 1.0, 0.15, 1)
    gds, spice = cell.write(tmp_path / "gds", tmp_path / "spice")
    assert sorted(path.name for path in (tmp_path / "gds").iterdir()) == [gds.name]
    assert sorted(path.name for path in (tmp_path / "spice").iterdir()) == [spice.name]
    layout = db.Layout()
    layout.read(str(gds))
    assert [layout.cell(index).name for index in layout.each_top_cell()] == [cell.name]
    assert spice.read_text().count(".subckt") == 1
