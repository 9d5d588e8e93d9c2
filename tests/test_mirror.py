import re
from pathlib import Path

import klayout.db as db
import pytest

from liclayout.layout import tech
from liclayout.layout.mirror import draw_mirror, unit_order
from liclayout.layout.tech import RuleError
from lvtn_checks import check_lvtn

WIRING = [("poly", "licon"), ("licon", "li"), ("li", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2")]


def region(cell, layer):
    return db.Region(cell.top.begin_shapes_rec(tech.layer_index(cell.layout, layer)))


def labels(cell):
    found = {}
    for metal in ("met1", "met2"):
        for shape in cell.top.shapes(tech.layer_index(cell.layout, f"{metal}_label")).each():
            if shape.is_text():
                found[shape.text.string] = (metal, shape.text.trans.disp)
    return found


def net(cell, name):
    """Wiring shapes joined to a port label, layer by layer, stopping at diffusion and tap."""
    layers = {layer: region(cell, layer).merged() for pair in WIRING for layer in pair}
    metal, point = labels(cell)[name]
    probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    found = {layer: db.Region() for layer in layers}
    found[metal] = layers[metal].interacting(probe)
    while True:
        before = sum(found[layer].count() for layer in found)
        for lower, upper in WIRING:
            found[upper] = (layers[upper].interacting(found[lower]) + found[upper]).merged()
            found[lower] = (layers[lower].interacting(found[upper]) + found[lower]).merged()
        if sum(found[layer].count() for layer in found) == before:
            return found


def drain_stripes(cell, name):
    return (net(cell, name)["li"] & region(cell, "diff")).merged()


def centre_x(shapes):
    return sum(polygon.bbox().center().x for polygon in shapes.each()) / shapes.count()


# PARAMETER CHECKS
@pytest.mark.parametrize("kwargs, words", [
    ({"w": 0.415}, "below the kit's minimum"),
    ({"l": 0.145}, "below the kit's minimum"),
    ({"w": 100.005}, "above the 100.0 um"),
    ({"l": 0.152}, "off the 0.005 um manufacturing grid"),
    ({"w": 2.001}, "off the 0.005 um manufacturing grid"),
    ({"reference": 0}, "reference must be 1 or more"),
    ({"reference": 1.0}, "reference must be a whole number"),
    ({"outputs": ()}, "outputs must be a tuple"),
    ({"outputs": 4}, "outputs must be a tuple"),
    ({"outputs": "124"}, "outputs must be a tuple"),
    ({"outputs": (1, 0, 4)}, "output O2 must be 1 or more"),
    ({"outputs": (1, 2.0)}, "output O2 must be a whole number"),
    ({"outputs": (True,)}, "output O1 must be a whole number"),
    ({"dummies": 0}, "dummies must be 1 or more"),
    ({"dummies": "1"}, "dummies must be a whole number"),
    ({"kit": "nokit"}, "unknown kit 'nokit'"),
    ({"polarity": "pmos"}, "polarity must be nfet or pfet"),
    ({"l": float("nan")}, "must be a number"),
])
def test_bad_parameters_rejected(kwargs, words):
    args = {"polarity": "nfet", "w": 2.0, "l": 1.0, "reference": 1, "outputs": (1, 2, 4), "dummies": 1}
    args.update(kwargs)
    with pytest.raises(RuleError, match=re.escape(words)):
        draw_mirror(**args)


@pytest.mark.parametrize("polarity", ["nfet", "pfet"])
def test_limit_sizes_draw(polarity):
    small = draw_mirror(polarity, 0.42, 0.15, 1, (1,), 1)
    assert small.devices[0].params == {"w": 0.84, "l": 0.15, "nf": 2}
    large = draw_mirror(polarity, 100.0, 100.0, 1, [1], 1)
    assert large.devices[1].params == {"w": 200.0, "l": 100.0, "nf": 2}


def test_name_follows_mos():
    cell = draw_mirror("nfet", 2.0, 1.0, 1, (1, 2, 4), 1)
    assert cell.name == "lic_nmirror_01v8_w2p0_l1p0_r1_o1_2_4_dm1"


# UNIT ORDER
@pytest.mark.parametrize("counts", [
    {"R": 2, "O1": 2, "O2": 4, "O3": 8},
    {"R": 4, "O1": 2},
    {"R": 2, "O1": 6, "O2": 2},
])
def test_even_counts_make_a_palindrome(counts):
    order = unit_order(counts)
    assert order == order[::-1]
    assert {net: order.count(net) for net in counts} == counts


@pytest.mark.parametrize("counts", [
    {"R": 1, "O1": 1, "O2": 2, "O3": 4},
    {"R": 3, "O1": 5, "O2": 1},
    {"R": 1, "O1": 1, "O2": 1},
    {"R": 1, "O1": 4},
])
def test_odd_counts_leave_one_unit_each_in_the_middle(counts):
    order = unit_order(counts)
    assert {net: order.count(net) for net in counts} == counts
    singles = [net for net, units in counts.items() if units % 2]
    middle = len(order) // 2 - len(singles) // 2
    centre = order[middle:middle + len(singles)]
    assert sorted(centre) == sorted(singles)
    outside = order[:middle] + order[middle + len(singles):]
    assert outside == outside[::-1]


@pytest.mark.parametrize("counts, inner", [
    ({"R": 3, "O1": 1, "O2": 5}, "O1"),
    ({"R": 1, "O1": 3, "O2": 5}, "R"),
    ({"R": 5, "O1": 3, "O2": 1}, "O2"),
])
def test_fewest_units_nearest_the_centre(counts, inner):
    order = unit_order(counts)
    assert order[len(order) // 2] == inner


def test_pairs_spread_along_the_half():
    order = unit_order({"R": 1, "O1": 1, "O2": 2, "O3": 4})
    assert order == ["O3", "O2", "O3", "O1", "R", "O3", "O2", "O3"]


# GEOMETRY
@pytest.mark.parametrize("polarity", ["nfet", "pfet"])
@pytest.mark.parametrize("reference, outputs, dummies", [(1, (1, 2, 4), 1), (2, (2, 4, 8), 2), (1, (1, 1), 3)])
def test_units_per_output_and_symmetry(polarity, reference, outputs, dummies):
    cell = draw_mirror(polarity, 1.0, 0.5, reference, outputs, dummies)
    diff = region(cell, "diff").bbox()
    middle = diff.center().x
    step = tech.to_dbu(tech.GRID)
    pitch = tech.to_dbu(2 * (0.5 + 0.29))
    counts = {"R": reference}
    counts.update({f"O{index}": units for index, units in enumerate(outputs, start=1)})
    singles = sum(units % 2 for units in counts.values())
    for name, units in counts.items():
        stripes = drain_stripes(cell, name)
        assert stripes.count() == units, name
        offset = centre_x(stripes) - middle
        if units % 2:
            assert abs(offset) * units <= singles * pitch / 2 + step, name
        else:
            assert abs(offset) < step, name


@pytest.mark.parametrize("polarity", ["nfet", "pfet"])
def test_reference_is_diode_connected(polarity):
    cell = draw_mirror(polarity, 2.0, 1.0, 1, (1, 2, 4), 1)
    reference = net(cell, "R")
    active = (region(cell, "diff") & reference["poly"]).merged()
    assert active.count() == 2 * (1 + 1 + 2 + 4)
    for name in ("O1", "O2", "O3", "S"):
        assert (net(cell, name)["poly"]).is_empty(), name


@pytest.mark.parametrize("dummies", [1, 2, 3])
def test_dummy_gates_tied_to_body(dummies):
    cell = draw_mirror("pfet", 2.0, 1.0, 1, (1, 2), dummies)
    diff = region(cell, "diff")
    every = (diff & region(cell, "poly")).merged()
    assert every.count() == 2 * (1 + 1 + 2) + 2 * dummies
    body = net(cell, "B")
    dummy = (diff & body["poly"]).merged()
    assert dummy.count() == 2 * dummies
    left = sorted(gate.bbox().left for gate in every.each())
    assert sorted(gate.bbox().left for gate in dummy.each()) == left[:dummies] + left[-dummies:]


def test_pfet_well_and_tap():
    for polarity in ("nfet", "pfet"):
        cell = draw_mirror(polarity, 2.0, 1.0, 1, (1, 2, 4), 1)
        diff, tap = region(cell, "diff"), region(cell, "tap")
        if polarity == "pfet":
            well = region(cell, "nwell")
            assert (diff - well).is_empty() and (tap - well).is_empty()
        else:
            assert region(cell, "nwell").is_empty()


def test_everything_on_grid():
    cell = draw_mirror("nfet", 0.42, 0.155, 1, (1, 2), 1)
    step = tech.to_dbu(tech.GRID)
    for layer in tech.LAYERS:
        for polygon in region(cell, layer).each():
            for point in polygon.each_point_hull():
                assert point.x % step == 0 and point.y % step == 0, (layer, point)


def test_pins_on_metal_in_top_cell():
    cell = draw_mirror("nfet", 2.0, 1.0, 1, (1, 2, 4), 1)
    assert sorted(labels(cell)) == ["B", "O1", "O2", "O3", "R", "S"]
    for port in cell.ports:
        x0, y0, x1, y1 = (tech.to_dbu(value) for value in port.box)
        assert (db.Region(db.Box(x0, y0, x1, y1)) - region(cell, port.layer)).is_empty(), port.name


# SPICE
def test_spice_unit_counts():
    cell = draw_mirror("nfet", 2.0, 1.0, 1, (1, 2, 4), 1)
    lines = cell.spice().splitlines()
    assert lines[0] == f".subckt {cell.name} R O1 O2 O3 S B"
    assert lines[1:6] == [
        "XM1 R R S B sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2",
        "XM2 O1 R S B sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2",
        "XM3 O2 R S B sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4",
        "XM4 O3 R S B sky130_fd_pr__nfet_01v8 w=16 l=1 nf=8",
        "XM5 S B S B sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2",
    ]
    assert lines[-1] == ".ends"


def test_spice_follows_unit_counts_in_both_orders():
    for outputs in ((4, 1), (1, 4)):
        cell = draw_mirror("pfet", 1.0, 0.5, 2, outputs, 1)
        fingers = [int(re.search(r"nf=(\d+)", line).group(1)) for line in cell.spice().splitlines()[1:4]]
        assert fingers == [4] + [2 * units for units in outputs]


# BENCH
def test_bench_ratios_follow_the_cells():
    deck = (Path(__file__).resolve().parents[1] / "benches/primitives/mirror.sp").read_text()
    cells = re.findall(r"^X(\w+) (.+) (lic_([np])mirror_01v8(_lvt)?_w(\w+?)_l(\w+?)_r(\d+)_o([\d_]+)_dm(\d+))$",
                       deck, re.MULTILINE)
    assert len(cells) == 7
    assert [cell[2] for cell in cells if cell[4]] == ["lic_pmirror_01v8_lvt_w2p0_l0p5_r2_o2_4_dm1"]
    printed = re.findall(r'^echo "(\w+) = ', deck, re.MULTILINE)
    assert len(printed) == len(set(printed))
    for tag, nodes, name, polarity, lvt, w, l, reference, outputs, dummies in cells:
        outputs = tuple(int(units) for units in outputs.split("_"))
        params = (float(w.replace("p", ".")), float(l.replace("p", ".")), int(reference), outputs, int(dummies))
        assert draw_mirror(f"{polarity}fet", *params, vt="lvt" if lvt else "std").name == name
        assert len(nodes.split()) == len(outputs) + 3
        for index, units in enumerate(outputs, start=1):
            figure = f"{tag}_o{index}"
            ratio = re.search(rf"^let {figure}_error = 100 \* \({figure} / ([\d.]+) - 1\)$", deck, re.MULTILINE)
            assert float(ratio.group(1)) == pytest.approx(units / int(reference)), figure
            assert f"{figure}_ratio" in printed and f"{figure}_error_pct" in printed


# LOW VT
@pytest.mark.parametrize("kwargs, words", [
    ({"polarity": "pfet", "l": 0.345}, "l = 0.345 um is below the kit's minimum of 0.35 um"),
    ({"polarity": "nfet", "l": 0.145}, "l = 0.145 um is below the kit's minimum of 0.15 um"),
    ({"w": 0.415}, "w = 0.415 um is below the kit's minimum of 0.42 um"),
    ({"l": 100.005}, "above the 100.0 um"),
    ({"outputs": (2, 0)}, "output O2 must be 1 or more"),
    ({"kit": "nokit"}, "unknown kit 'nokit'"),
    ({"vt": "slvt"}, "vt must be one of std, lvt, not 'slvt'"),
    ({"vt": None}, "vt must be one of std, lvt, not None"),
])
def test_bad_lvt_parameters_rejected(kwargs, words):
    args = {"polarity": "pfet", "w": 2.0, "l": 0.5, "reference": 2, "outputs": (2, 4), "dummies": 1, "vt": "lvt"}
    args.update(kwargs)
    with pytest.raises(RuleError, match=re.escape(words)):
        draw_mirror(**args)


@pytest.mark.parametrize("polarity, l_min", [("nfet", 0.15), ("pfet", 0.35)])
def test_lvt_limit_sizes_draw(polarity, l_min):
    cell = draw_mirror(polarity, 0.42, l_min, 1, (1,), 1, vt="lvt")
    assert cell.devices[0].params == {"w": 0.84, "l": l_min, "nf": 2}


@pytest.mark.parametrize("polarity", ["nfet", "pfet"])
@pytest.mark.parametrize("reference, outputs, dummies", [(2, (2, 4), 1), (1, (1, 2, 4), 2)])
def test_lvtn_encloses_every_gate_and_dummy(polarity, reference, outputs, dummies):
    cell = draw_mirror(polarity, 2.0, 0.5, reference, outputs, dummies, vt="lvt")
    every = (region(cell, "diff") & region(cell, "poly")).merged()
    assert every.count() == 2 * (reference + sum(outputs)) + 2 * dummies
    check_lvtn(cell, polarity, every, 1)


@pytest.mark.parametrize("polarity", ["nfet", "pfet"])
def test_lvt_units_keep_their_symmetry(polarity):
    cell = draw_mirror(polarity, 2.0, 0.5, 2, (2, 4), 1, vt="lvt")
    middle = region(cell, "diff").bbox().center().x
    for name, units in (("R", 2), ("O1", 2), ("O2", 4)):
        stripes = drain_stripes(cell, name)
        assert stripes.count() == units, name
        assert abs(centre_x(stripes) - middle) < tech.to_dbu(tech.GRID), name


def test_lvt_spice_and_name():
    cell = draw_mirror("pfet", 2.0, 0.5, 2, (2, 4), 1, vt="lvt")
    assert cell.name == "lic_pmirror_01v8_lvt_w2p0_l0p5_r2_o2_4_dm1"
    assert cell.spice().splitlines() == [
        f".subckt {cell.name} R O1 O2 S B",
        "XM1 R R S B sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=4",
        "XM2 O1 R S B sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=4",
        "XM3 O2 R S B sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=8",
        "XM4 S B S B sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=2",
        ".ends",
    ]


def test_lvt_pins_on_metal_in_top_cell():
    cell = draw_mirror("pfet", 2.0, 0.5, 2, (2, 4), 1, vt="lvt")
    assert sorted(labels(cell)) == ["B", "O1", "O2", "R", "S"]
    for port in cell.ports:
        x0, y0, x1, y1 = (tech.to_dbu(value) for value in port.box)
        assert (db.Region(db.Box(x0, y0, x1, y1)) - region(cell, port.layer)).is_empty(), port.name


@pytest.mark.parametrize("polarity", ["nfet", "pfet"])
def test_std_mirror_has_no_lvtn(polarity):
    cell = draw_mirror(polarity, 2.0, 0.5, 2, (2, 4), 1)
    assert cell.layout.find_layer(*tech.LAYERS["lvtn"]) is None
    assert "_lvt" not in cell.spice()
