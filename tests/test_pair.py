import re

import klayout.db as db
import pytest

from liclayout.layout import tech
from liclayout.layout.pair import draw_pair, unit_rows
from liclayout.layout.tech import RuleError
from lvtn_checks import check_lvtn

WIRING = [("poly", "licon"), ("licon", "li"), ("li", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2")]


def region(cell, layer):
    return db.Region(cell.top.begin_shapes_rec(tech.layer_index(cell.layout, layer)))


def label_point(cell, name):
    for metal in ("met1", "met2"):
        for shape in cell.top.shapes(tech.layer_index(cell.layout, f"{metal}_label")).each():
            if shape.is_text() and shape.text.string == name:
                return metal, shape.text.trans.disp
    raise AssertionError(f"no label {name}")


def net(cell, name):
    """Wiring shapes joined to a port label, layer by layer, stopping at diffusion and tap."""
    layers = {layer: region(cell, layer).merged() for pair in WIRING for layer in pair}
    metal, point = label_point(cell, name)
    probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    found = {layer: db.Region() for layer in layers}
    found[metal] = layers[metal].interacting(probe)
    while True:
        before = sum(found[layer].count() for layer in found)
        for lower, upper in WIRING:
            found[upper] = layers[upper].interacting(found[lower]) + found[upper]
            found[lower] = layers[lower].interacting(found[upper]) + found[lower]
            found[upper].merge()
            found[lower].merge()
        if sum(found[layer].count() for layer in found) == before:
            return found


def gates(cell, poly):
    return (region(cell, "diff") & poly).merged()


def centroid(shapes):
    area = x = y = 0
    for polygon in shapes.each():
        box = polygon.bbox()
        area += polygon.area()
        x += polygon.area() * box.center().x
        y += polygon.area() * box.center().y
    return x / area, y / area


def um2(shapes):
    return shapes.area() * tech.DBU ** 2


# PARAMETER CHECKS
@pytest.mark.parametrize("kwargs, words", [
    ({"w": 0.415}, "below the kit's minimum"),
    ({"l": 0.145}, "below the kit's minimum"),
    ({"w": 100.005}, "above the 100.0 um"),
    ({"l": 100.005}, "above the 100.0 um"),
    ({"l": 0.152}, "off the 0.005 um manufacturing grid"),
    ({"w": 2.001}, "off the 0.005 um manufacturing grid"),
    ({"fingers": 0}, "fingers must be 1 or more"),
    ({"fingers": 2}, "cannot be drawn common-centroid"),
    ({"fingers": 3}, "cannot be drawn common-centroid"),
    ({"fingers": 6}, "cannot be drawn common-centroid"),
    ({"fingers": 4.0}, "fingers must be a whole number"),
    ({"fingers": True}, "fingers must be a whole number"),
    ({"dummies": 0}, "dummies must be 1 or more"),
    ({"dummies": 1.0}, "dummies must be a whole number"),
    ({"dummies": None}, "dummies must be a whole number"),
    ({"kit": "nokit"}, "unknown kit 'nokit'"),
    ({"polarity": "nmos"}, "polarity must be nfet or pfet"),
    ({"w": float("nan")}, "must be a number"),
    ({"l": "0.5"}, "must be a number"),
])
def test_bad_parameters_rejected(kwargs, words):
    args = {"polarity": "nfet", "w": 2.0, "l": 0.5, "fingers": 4, "dummies": 1}
    args.update(kwargs)
    with pytest.raises(RuleError, match=re.escape(words)):
        draw_pair(**args)


@pytest.mark.parametrize("polarity", ["nfet", "pfet"])
def test_limit_sizes_draw(polarity):
    small = draw_pair(polarity, 0.42, 0.15, 4, 1)
    assert small.devices[0].params == {"w": 1.68, "l": 0.15, "nf": 4}
    large = draw_pair(polarity, 100.0, 100.0, 4, 1)
    assert large.devices[0].params == {"w": 400.0, "l": 100.0, "nf": 4}


def test_name_follows_mos():
    assert draw_pair("pfet", 2.0, 0.5, 4, 1).name == "lic_ppair_01v8_w2p0_l0p5_nf4_dm1"
    assert draw_pair("nfet", 0.42, 0.15, 8, 2).name == "lic_npair_01v8_w0p42_l0p15_nf8_dm2"


# UNIT ORDER
@pytest.mark.parametrize("fingers", [4, 8, 12, 16])
def test_rows_are_complements_with_equal_counts(fingers):
    upper, lower = unit_rows(fingers)
    assert len(upper) == len(lower) == fingers // 2
    assert upper.count("A") == upper.count("B") == fingers // 4
    assert lower == ["B" if side == "A" else "A" for side in upper]
    positions = {side: [index for index, unit in enumerate(upper + lower) if unit == side]
                 for side in "AB"}
    assert sum(index % len(upper) for index in positions["A"]) == \
        sum(index % len(upper) for index in positions["B"])


@pytest.mark.parametrize("fingers", [4, 8, 12])
def test_every_row_ends_on_both_sides(fingers):
    for row in unit_rows(fingers):
        assert sorted([row[0], row[-1]]) == ["A", "B"]
        assert all(first != second for first, second in zip(row, row[1:]))


# GEOMETRY
@pytest.mark.parametrize("polarity", ["nfet", "pfet"])
@pytest.mark.parametrize("w, l, fingers, dummies", [(2.0, 0.5, 4, 1), (0.42, 0.15, 8, 2), (1.0, 0.15, 12, 1)])
def test_gates_share_the_centroid(polarity, w, l, fingers, dummies):
    cell = draw_pair(polarity, w, l, fingers, dummies)
    side_a = gates(cell, net(cell, "G1")["poly"])
    side_b = gates(cell, net(cell, "G2")["poly"])
    assert side_a.count() == side_b.count() == fingers
    assert um2(side_a) == pytest.approx(um2(side_b))
    step = tech.to_dbu(tech.GRID)
    (ax, ay), (bx, by) = centroid(side_a), centroid(side_b)
    assert abs(ax - bx) < step and abs(ay - by) < step


@pytest.mark.parametrize("polarity", ["nfet", "pfet"])
@pytest.mark.parametrize("fingers, dummies", [(4, 1), (8, 2), (4, 3)])
def test_dummy_gates_tied_to_body(polarity, fingers, dummies):
    cell = draw_pair(polarity, 1.0, 0.15, fingers, dummies)
    every = gates(cell, region(cell, "poly"))
    assert every.count() == 2 * fingers + 4 * dummies
    body = net(cell, "B")
    dummy = gates(cell, body["poly"])
    assert dummy.count() == 4 * dummies
    assert (dummy & gates(cell, net(cell, "G1")["poly"])).is_empty()
    assert (body["li"] & region(cell, "tap")).area() > 0

    # DUMMIES AT THE ENDS OF EACH ROW
    for row in region(cell, "diff").merged().each():
        in_row = dummy & db.Region(row)
        left = sorted(gate.bbox().left for gate in (every & db.Region(row)).each())
        assert sorted(gate.bbox().left for gate in in_row.each()) == left[:dummies] + left[-dummies:]


@pytest.mark.parametrize("polarity", ["nfet", "pfet"])
@pytest.mark.parametrize("w, l, fingers, dummies", [(2.0, 0.5, 4, 1), (4.0, 1.0, 8, 2), (0.42, 0.15, 12, 1)])
def test_drain_wiring_equal(polarity, w, l, fingers, dummies):
    cell = draw_pair(polarity, w, l, fingers, dummies)
    first, second = net(cell, "D1"), net(cell, "D2")
    for layer in ("met1", "met2", "li"):
        assert um2(first[layer]) == pytest.approx(um2(second[layer]), abs=1e-6), layer
    for layer in ("via", "mcon", "licon"):
        assert first[layer].count() == second[layer].count(), layer
    assert first["via"].count() == fingers // 2 + 2
    assert (first["met1"] & second["met1"]).is_empty()


def test_gate_wiring_equal():
    cell = draw_pair("nfet", 2.0, 0.5, 8, 1)
    first, second = net(cell, "G1"), net(cell, "G2")
    for layer in ("met1", "met2", "li", "poly"):
        assert um2(first[layer]) == pytest.approx(um2(second[layer]), abs=1e-6), layer
    assert first["via"].count() == second["via"].count() == 4 + 2


def test_drains_reach_their_own_stripes():
    cell = draw_pair("nfet", 2.0, 0.5, 4, 1)
    diff = region(cell, "diff")
    for name in ("D1", "D2"):
        stripes = net(cell, name)["licon"] & diff
        assert stripes.count() > 0
    every = {name: net(cell, name)["met2"] for name in ("D1", "D2", "S", "G1", "G2")}
    for name, shapes in every.items():
        for other, rest in every.items():
            if other != name:
                assert (shapes & rest).is_empty(), (name, other)


def test_pfet_well_and_taps():
    for polarity in ("nfet", "pfet"):
        cell = draw_pair(polarity, 2.0, 0.5, 4, 1)
        diff, tap = region(cell, "diff"), region(cell, "tap")
        assert tap.merged().count() == 1
        tap_implant = "psdm" if polarity == "nfet" else "nsdm"
        assert (tap - region(cell, tap_implant)).is_empty()
        if polarity == "pfet":
            well = region(cell, "nwell")
            assert (diff - well).is_empty() and (tap - well).is_empty()
        else:
            assert region(cell, "nwell").is_empty()


def test_everything_on_grid():
    cell = draw_pair("pfet", 0.42, 0.155, 4, 1)
    step = tech.to_dbu(tech.GRID)
    for layer in tech.LAYERS:
        for polygon in region(cell, layer).each():
            for point in polygon.each_point_hull():
                assert point.x % step == 0 and point.y % step == 0, (layer, point)


def test_pins_on_metal_in_top_cell():
    cell = draw_pair("nfet", 2.0, 0.5, 4, 1)
    names = []
    for metal in ("met1", "met2"):
        labels = cell.top.shapes(tech.layer_index(cell.layout, f"{metal}_label"))
        names += [shape.text.string for shape in labels.each() if shape.is_text()]
    assert sorted(names) == ["B", "D1", "D2", "G1", "G2", "S"]
    for port in cell.ports:
        x0, y0, x1, y1 = (tech.to_dbu(value) for value in port.box)
        assert (db.Region(db.Box(x0, y0, x1, y1)) - region(cell, port.layer)).is_empty(), port.name


# SPICE
def test_spice_devices_and_ports():
    cell = draw_pair("pfet", 2.0, 0.5, 8, 2)
    lines = cell.spice().splitlines()
    assert lines[0] == f".subckt {cell.name} D1 D2 G1 G2 S B"
    assert lines[1:4] == [
        "XM1 D1 G1 S B sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=8",
        "XM2 D2 G2 S B sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=8",
        "XM3 S B S B sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=8",
    ]
    assert lines[-1] == ".ends"


def test_write_one_gds_and_one_spice(tmp_path):
    cell = draw_pair("nfet", 2.0, 0.5, 4, 1)
    gds, spice = cell.write(tmp_path / "gds", tmp_path / "spice")
    layout = db.Layout()
    layout.read(str(gds))
    assert [layout.cell(index).name for index in layout.each_top_cell()] == [cell.name]
    assert spice.read_text().count(".subckt") == 1


# LOW VT
@pytest.mark.parametrize("kwargs, words", [
    ({"polarity": "pfet", "l": 0.345}, "l = 0.345 um is below the kit's minimum of 0.35 um"),
    ({"polarity": "nfet", "l": 0.145}, "l = 0.145 um is below the kit's minimum of 0.15 um"),
    ({"w": 0.415}, "w = 0.415 um is below the kit's minimum of 0.42 um"),
    ({"w": 100.005}, "above the 100.0 um"),
    ({"fingers": 6}, "cannot be drawn common-centroid"),
    ({"kit": "nokit"}, "unknown kit 'nokit'"),
    ({"vt": "hvt"}, "vt must be one of std, lvt, not 'hvt'"),
    ({"vt": 1}, "vt must be one of std, lvt, not 1"),
])
def test_bad_lvt_parameters_rejected(kwargs, words):
    args = {"polarity": "pfet", "w": 4.0, "l": 0.5, "fingers": 8, "dummies": 2, "vt": "lvt"}
    args.update(kwargs)
    with pytest.raises(RuleError, match=re.escape(words)):
        draw_pair(**args)


@pytest.mark.parametrize("polarity, l_min", [("nfet", 0.15), ("pfet", 0.35)])
def test_lvt_limit_sizes_draw(polarity, l_min):
    cell = draw_pair(polarity, 0.42, l_min, 4, 1, vt="lvt")
    assert cell.devices[0].params == {"w": 1.68, "l": l_min, "nf": 4}


def test_lvt_name_follows_mos():
    assert draw_pair("nfet", 4.0, 0.5, 8, 2, vt="lvt").name == "lic_npair_01v8_lvt_w4p0_l0p5_nf8_dm2"
    assert draw_pair("pfet", 4.0, 0.5, 8, 2, vt="lvt").name == "lic_ppair_01v8_lvt_w4p0_l0p5_nf8_dm2"


@pytest.mark.parametrize("polarity", ["nfet", "pfet"])
@pytest.mark.parametrize("w, l, fingers, dummies", [(4.0, 0.5, 8, 2), (0.42, 0.35, 4, 1)])
def test_lvtn_encloses_every_gate_and_dummy(polarity, w, l, fingers, dummies):
    cell = draw_pair(polarity, w, l, fingers, dummies, vt="lvt")
    every = gates(cell, region(cell, "poly"))
    assert every.count() == 2 * fingers + 4 * dummies
    check_lvtn(cell, polarity, every, 2)


@pytest.mark.parametrize("polarity", ["nfet", "pfet"])
def test_lvt_gates_share_the_centroid(polarity):
    cell = draw_pair(polarity, 4.0, 0.5, 8, 2, vt="lvt")
    side_a = gates(cell, net(cell, "G1")["poly"])
    side_b = gates(cell, net(cell, "G2")["poly"])
    assert side_a.count() == side_b.count() == 8
    step = tech.to_dbu(tech.GRID)
    (ax, ay), (bx, by) = centroid(side_a), centroid(side_b)
    assert abs(ax - bx) < step and abs(ay - by) < step


def test_lvt_spice_devices_and_ports():
    cell = draw_pair("nfet", 4.0, 0.5, 8, 2, vt="lvt")
    assert cell.spice().splitlines() == [
        f".subckt {cell.name} D1 D2 G1 G2 S B",
        "XM1 D1 G1 S B sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=8",
        "XM2 D2 G2 S B sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=8",
        "XM3 S B S B sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=8",
        ".ends",
    ]


def test_lvt_pins_on_metal_in_top_cell():
    cell = draw_pair("pfet", 4.0, 0.5, 8, 2, vt="lvt")
    assert sorted(port.name for port in cell.ports) == ["B", "D1", "D2", "G1", "G2", "S"]
    for port in cell.ports:
        assert label_point(cell, port.name)[0] == port.layer
        x0, y0, x1, y1 = (tech.to_dbu(value) for value in port.box)
        assert (db.Region(db.Box(x0, y0, x1, y1)) - region(cell, port.layer)).is_empty(), port.name


@pytest.mark.parametrize("polarity", ["nfet", "pfet"])
def test_std_pair_has_no_lvtn(polarity):
    cell = draw_pair(polarity, 4.0, 0.5, 8, 2)
    assert cell.layout.find_layer(*tech.LAYERS["lvtn"]) is None
    assert "_lvt" not in cell.spice()
