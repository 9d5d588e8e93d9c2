import os
import re
from pathlib import Path

import klayout.db as db
import pytest

from liclayout.layout import RuleError, draw_mos, tech
from liclayout.layout.library import LVT_MOS_SIZES, MOS_SIZES
from liclayout.layout.mos import well_around
from lvtn_checks import check_lvtn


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


# LOW VT
def lvt_args(polarity, **changes):
    args = {"polarity": polarity, "w": 1.0, "l": 0.5, "fingers": 2, "vt": "lvt"}
    args.update(changes)
    return args


@pytest.mark.parametrize("kwargs, words", [
    (lvt_args("pfet", l=0.345), "l = 0.345 um is below the kit's minimum of 0.35 um"),
    (lvt_args("nfet", l=0.145), "l = 0.145 um is below the kit's minimum of 0.15 um"),
    (lvt_args("nfet", w=0.415), "w = 0.415 um is below the kit's minimum of 0.42 um"),
    (lvt_args("pfet", w=0.415), "w = 0.415 um is below the kit's minimum of 0.42 um"),
    (lvt_args("nfet", w=100.005), "above the 100.0 um"),
    (lvt_args("pfet", l=100.005), "above the 100.0 um"),
    (lvt_args("pfet", l=0.352), "off the 0.005 um manufacturing grid"),
    (lvt_args("nfet", fingers=0), "fingers must be 1 or more"),
    (lvt_args("nfet", kit="nokit"), "unknown kit 'nokit'"),
    (lvt_args("nfet", vt="hvt"), "vt must be one of std, lvt, not 'hvt'"),
    (lvt_args("nfet", vt="LVT"), "vt must be one of std, lvt, not 'LVT'"),
    (lvt_args("pfet", vt=None), "vt must be one of std, lvt, not None"),
    (lvt_args("pfet", vt=["lvt"]), "vt must be one of std, lvt"),
])
def test_bad_lvt_parameters_rejected(kwargs, words):
    with pytest.raises(RuleError, match=re.escape(words)):
        draw_mos(**kwargs)


@pytest.mark.parametrize("polarity, l_min", [("nfet", 0.15), ("pfet", 0.35)])
def test_lvt_limit_sizes_draw(polarity, l_min):
    cell = draw_mos(polarity, 0.42, l_min, 1, vt="lvt")
    assert cell.devices[0].params == {"w": 0.42, "l": l_min, "nf": 1}
    cell = draw_mos(polarity, 100.0, 100.0, 1, vt="lvt")
    assert cell.devices[0].params == {"w": 100.0, "l": 100.0, "nf": 1}


def test_std_pfet_keeps_its_short_gate():
    assert draw_mos("pfet", 0.42, 0.15, 1).devices[0].params["l"] == 0.15


def model_bins(device):
    """(l min, l max, w min, w max) of every bin in every corner's model file of a kit device, in um."""
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / tech.KIT / "libs.ref/sky130_fd_pr/spice"
    files = sorted(root.glob(f"{device}__*.pm3.spice"))
    assert files, f"no model files for {device} in {root}"
    corners = {}
    for path in files:
        found = re.findall(r"lmin\s*=\s*(\S+)\s+lmax\s*=\s*(\S+)\s+wmin\s*=\s*(\S+)\s+wmax\s*=\s*(\S+)",
                           path.read_text())
        assert found, f"no bins in {path.name}"
        corners[path.name] = {tuple(round(float(value) * 1e6, 4) for value in bin_) for bin_ in found}
    return corners


@pytest.mark.parametrize("polarity", ["nfet", "pfet"])
def test_lvt_limits_are_the_model_bins(polarity):
    w_min, w_max, l_min, l_max = tech.LVT_LIMITS[polarity]
    for name, bins in model_bins(tech.LVT_DEVICES[polarity]).items():
        lengths = sorted({(low, high) for low, high, _, _ in bins})
        widths = sorted({(low, high) for _, _, low, high in bins})
        assert (lengths[0][0], lengths[-1][1], widths[0][0], widths[-1][1]) == (l_min, l_max, w_min, w_max), name
        # every length range with every width range, and no gap between ranges
        assert len(bins) == len(lengths) * len(widths), name
        for ranges in (lengths, widths):
            assert all(first[1] == second[0] for first, second in zip(ranges, ranges[1:])), name


def lvt_rule(name):
    return tech.to_dbu(tech.RULES[name])


@pytest.mark.parametrize("polarity", ["nfet", "pfet"])
@pytest.mark.parametrize("w, l, fingers", [(1.0, 0.35, 2), (2.0, 0.5, 4), (0.42, 0.35, 1), (5.0, 1.0, 8)])
def test_lvtn_encloses_every_gate(polarity, w, l, fingers):
    cell = draw_mos(polarity, w, l, fingers, vt="lvt")
    gates = (region(cell, "diff") & region(cell, "poly")).merged()
    assert gates.count() == fingers
    check_lvtn(cell, polarity, gates, 1)


@pytest.mark.parametrize("polarity", ["nfet", "pfet"])
def test_lvtn_check_sees_a_short_enclosure(polarity):
    # the gates moved 5 nm down sit 0.175 um inside the lvtn edge
    cell = draw_mos(polarity, 1.0, 0.5, 2, vt="lvt")
    lvtn = region(cell, "lvtn").merged()
    gates = (region(cell, "diff") & region(cell, "poly")).merged()
    shifted = gates.moved(0, -5)
    assert not lvtn.enclosing_check(shifted, lvt_rule("lvtn.4b")).is_empty()


@pytest.mark.parametrize("box, lvtn, grown", [
    ((-1.0, -1.0, 1.0, 1.0), (-0.5, 0.0, 2.0, 0.5), (-1.0, -1.0, 2.38, 1.0)),
    ((-0.5, 0.0, 3.0, 0.5), (-1.0, -1.0, 1.0, 1.0), (-1.38, -1.38, 3.0, 1.38)),
])
def test_well_grows_only_where_lvtn_needs_it(box, lvtn, grown):
    assert well_around(box, lvtn) == pytest.approx(grown)


@pytest.mark.parametrize("polarity", ["nfet", "pfet"])
def test_std_cells_have_no_lvtn(polarity):
    for w, l, fingers in MOS_SIZES:
        cell = draw_mos(polarity, w, l, fingers)
        assert cell.layout.find_layer(*tech.LAYERS["lvtn"]) is None, cell.name
        assert "_lvt" not in cell.spice()


@pytest.mark.parametrize("polarity, w, l, fingers, name, line", [
    ("nfet", 1.0, 0.15, 2, "lic_nfet_01v8_lvt_w1p0_l0p15_nf2",
     "XM1 D G S B sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=2"),
    ("pfet", 2.0, 0.5, 4, "lic_pfet_01v8_lvt_w2p0_l0p5_nf4",
     "XM1 D G S B sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=4"),
])
def test_lvt_name_and_spice(polarity, w, l, fingers, name, line):
    cell = draw_mos(polarity, w, l, fingers, vt="lvt")
    assert cell.name == name
    assert cell.spice().splitlines() == [f".subckt {name} D G S B", line, ".ends"]


def test_lvt_pins_on_metal_in_top_cell():
    cell = draw_mos("pfet", 1.0, 0.35, 2, vt="lvt")
    labels = cell.top.shapes(tech.layer_index(cell.layout, "met1_label"))
    assert sorted(shape.text.string for shape in labels.each() if shape.is_text()) == ["B", "D", "G", "S"]
    met1 = region(cell, "met1")
    for port in cell.ports:
        x0, y0, x1, y1 = (tech.to_dbu(value) for value in port.box)
        assert (db.Region(db.Box(x0, y0, x1, y1)) - met1).is_empty(), port.name


def test_lvt_library_sizes_sit_in_the_bins():
    for polarity, sizes in LVT_MOS_SIZES.items():
        w_min, w_max, l_min, l_max = tech.LVT_LIMITS[polarity]
        assert len(sizes) >= 2
        for w, l, _ in sizes:
            assert w_min <= w <= w_max and l_min <= l <= l_max
