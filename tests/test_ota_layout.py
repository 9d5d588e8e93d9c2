import re
from collections import Counter
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from liclayout import symbols
from liclayout.checks import rings
from liclayout.layout import names, ota, placer, tech
from liclayout.layout.mim import MimParams
from liclayout.layout.mirror import MirrorParams
from liclayout.layout.mos import MosParams
from liclayout.layout.pair import PairParams
from liclayout.layout.xhigh_po import XhighParams

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "xschem" / "ota.sch"
MATCHED = ("XIN", "XIP", "XNM")


@pytest.fixture(scope="module")
def text(tmp_path_factory):
    return placer.netlist_schematic(SCHEMATIC, tmp_path_factory.mktemp("xschem"))


@pytest.fixture(scope="module")
def netlist(text):
    return placer.read_netlist(text, "ota")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return placer.build(SCHEMATIC, tmp_path_factory.mktemp("asdm"))


def region(layout, cell, layer, deep=True):
    index = tech.layer_index(layout, layer)
    if deep:
        return db.Region(cell.begin_shapes_rec(index))
    return db.Region(cell.shapes(index))


def replaced(netlist_text, old, new):
    assert old in netlist_text
    return placer.read_netlist(netlist_text.replace(old, new, 1), "ota")


# SCHEMATIC AND SYMBOL
def test_xschem_netlists_the_ports_in_order(text, netlist):
    assert re.search(r"^\.subckt ota INP INN OUT IBIAS VDDA VSS$", text, re.MULTILINE)
    assert netlist.ports == list(ota.BLOCK.ports)


def test_block_symbol_pins_follow_the_ports():
    places = symbols.pin_places((ROOT / "xschem" / "ota.sym").read_text())
    assert [name for name, _, _ in places] == list(ota.BLOCK.ports)


def test_every_instance_uses_the_symbol_of_its_cell():
    found = re.findall(r"^C \{lic_(\w+)\.sym\} \S+ \S+ \S+ \S+ \{name=(\w+) cell=(\S+)\}$",
                       SCHEMATIC.read_text(), re.MULTILINE)
    assert found
    for kind, name, cell in found:
        assert (ROOT / "xschem" / f"lic_{kind}.sym").is_file(), name
        assert names.parse(cell).kind == kind, name


def test_netlist_names_every_schematic_instance(netlist):
    found = re.findall(r"\{name=(X\w+) cell=", SCHEMATIC.read_text())
    assert sorted(instance.name for instance in netlist.instances) == sorted(found)


# THE BUILT LAYOUT
def test_one_instance_for_each_netlist_instance(built, netlist):
    result, gds, _ = built
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("ota")
    placed = Counter(layout.cell(instance.cell_index).name for instance in top.each_inst())
    rings_placed = [name for name in placed if name.startswith("lic_ptap_ring_")]
    assert len(rings_placed) == 1 and placed.pop(rings_placed[0]) == 1
    assert placed == Counter(instance.cell for instance in netlist.instances)


def test_every_port_is_labelled_on_metal_in_the_top_cell(built):
    _, gds, _ = built
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("ota")
    labels = {}
    for layer in ("met1", "met2", "met3", "met4"):
        for shape in top.shapes(tech.layer_index(layout, f"{layer}_label")).each(db.Shapes.STexts):
            labels[shape.text.string] = (layer, shape.text.trans.disp)
    assert sorted(labels) == sorted(ota.BLOCK.ports)
    for name, (layer, point) in labels.items():
        metal = region(layout, top, layer, deep=False)
        assert metal.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count() == 1, name


def test_ring_is_closed(built):
    _, gds, _ = built
    lines, closed, failed = rings.check_layout(rings.read(gds), gds)
    assert (closed, failed) == (1, 0), lines


def test_routes_follow_the_netlist(built):
    result, _, _ = built
    assert placer.metal_faults(result.layout, result.top, result.plan.probes) == []
    probed = {name for name, _, _, _ in result.plan.probes}
    pins = {f"{part.name}.{pin.port}" for part in result.plan.parts for pin in part.pins}
    assert pins <= probed and "ring.B" in probed


def test_cells_stand_apart(built):
    result, _, _ = built
    layout, top = result.layout, result.top
    boxes = [instance.bbox() for instance in top.each_inst() if not layout.cell(instance.cell_index).name.startswith("lic_ptap_ring_")]
    gap = tech.to_dbu(tech.RULES["nwell.2a"])
    for index, first in enumerate(boxes):
        for second in boxes[index + 1:]:
            assert not first.enlarged(gap, gap).overlaps(second), (first, second)


def test_spice_holds_the_block_and_each_cell_once(built, netlist):
    _, _, spice = built
    text = spice.read_text()
    subckts = re.findall(r"^\.subckt (\S+)", text, re.MULTILINE)
    assert subckts[0] == "ota"
    assert sorted(subckts[1:]) == sorted(set(instance.cell for instance in netlist.instances))
    assert text.count(".ends") == len(subckts)


def test_block_is_under_116_by_93_um(built):
    result, _, _ = built
    width, height = result.plan.size()
    assert width < 116 and height < 93, (width, height)


def test_ports_leave_on_their_sides(built):
    result, _, _ = built
    plan = result.plan
    for net, box in plan.ports.items():
        if net in ota.BLOCK.left_ports:
            assert box[2] < plan.hole_x[0], net
        else:
            assert box[0] > plan.hole_x[1], net


# FLOORPLAN
def rows_by_name(plan):
    return {part.name: part.row for part in plan.parts}


def test_folded_cascode_shares_its_channels(built):
    plan = built[0].plan
    row = rows_by_name(plan)
    assert row["XIN"] == row["XBP"] == row["XIP"] == row["XNM"]
    assert row["XPC1"] == row["XPC2"] == row["XNC1"] == row["XNC2"] == row["XIN"] + 1
    assert row["XCCP"] == row["XPC2"] + 1
    for net in ("FP1", "FP2", "FN1", "FN2", "Y1"):
        assert plan.channels[net] == (row["XIN"] + 1,), net
    for net in ("Y2", "NG", "CZ", "OUT"):
        assert plan.channels[net] == (row["XCCP"],), net


@pytest.mark.parametrize("net, longest", [
    ("FP1", 15), ("FP2", 15), ("FN1", 20),
    pytest.param("FN2", 20, marks=pytest.mark.xfail(
        strict=True, reason="listed miss liclayout:miss:ota_fn2_trunk: the drawn FN2 trunk is 24.3 um")),
    ("Y1", 25), ("Y2", 20), ("NG", 20), ("CZ", 20),
])
def test_high_impedance_nets_have_short_trunks(built, net, longest):
    plan = built[0].plan
    trunks = [trunk for trunk in plan.trunk_list if trunk.net == net]
    assert len(trunks) == 1 and net not in plan.spine
    assert (trunks[0].x1 - trunks[0].x0) * tech.DBU < longest


def test_nets_over_several_channels_rise_inside_the_core(built):
    plan = built[0].plan
    several = [net for net, channels in plan.channels.items() if len(channels) > 1]
    assert several
    for net in several:
        assert plan.core[0] < plan.spine[net] < plan.core[1], net


def test_risers_keep_clear_of_the_drops(built):
    plan = built[0].plan
    apart = tech.to_dbu(placer.WIRE + placer.SPACE["met3"])
    for net, x in plan.spine.items():
        low, high = plan.channels[net][0], plan.channels[net][-1]
        for part, access in plan.accesses:
            if access.pin.net != net and low <= access.channel <= high:
                assert abs(part.dx + access.x - x) >= apart, (net, access.pin)


def test_nets_without_a_free_column_get_a_spine_beside_the_core(netlist, monkeypatch):
    monkeypatch.setattr(placer.Floorplan, "riser", lambda self, net, channels: None)
    result = placer.draw(netlist, ota.BLOCK)
    plan = result.plan
    several = [net for net, channels in plan.channels.items() if len(channels) > 1]
    assert several
    for net in several:
        assert not plan.core[0] <= plan.spine[net] <= plan.core[1], net
    assert placer.metal_faults(result.layout, result.top, plan.probes) == []


def test_a_placement_without_a_solution_fails(built):
    plan = built[0].plan
    with pytest.raises(placer.BuildError, match="the placement in x has no solution"):
        placer.place_x(plan.rows, ota.BLOCK, weights={"FP1": -1})


def test_rows_keep_the_table_order_and_the_cell_gap(built):
    plan = built[0].plan
    gap = tech.to_dbu(placer.CELL_GAP)
    for row in plan.rows:
        orders = [ota.PLACES[part.name][1] for part in row]
        assert orders == sorted(orders)
        for before, after in zip(row, row[1:]):
            assert after.dx + after.box[0] - (before.dx + before.box[2]) >= gap


def test_pairs_prefer_mirrored_drops(built):
    plan = built[0].plan
    for part in plan.parts:
        if part.recipe.kind not in placer.PAIR_KINDS:
            continue
        pins = {pin.port: pin for pin in part.pins}
        for first, second in (("D1", "D2"), ("G1", "G2")):
            centre = part.dx + (pins[first].box[0] + pins[first].box[2] + pins[second].box[0] + pins[second].box[2]) // 4
            a, b = plan.prefer[(part.name, first)], plan.prefer[(part.name, second)]
            assert abs((a + b) - 2 * centre) <= 2 * tech.to_dbu(tech.GRID), (part.name, first)


def test_flipped_cells_are_mirrored_and_still_routed(netlist):
    table = dict(ota.PLACES)
    table["XON"] = table["XON"][:2] + ("x",)
    table["XRN"] = table["XRN"][:2] + ("y",)
    table["XIN"] = table["XIN"][:2] + ("xy",)
    result = placer.draw(netlist, replace(ota.BLOCK, places=table))
    placed = {result.layout.cell(instance.cell_index).name: instance.trans for instance in result.top.each_inst()}
    cells = {instance.name: instance.cell for instance in netlist.instances}
    assert placed[cells["XON"]].rot == db.Trans.M90.rot
    assert placed[cells["XRN"]].rot == db.Trans.M0.rot
    assert placed[cells["XIN"]].rot == db.Trans.R180.rot
    assert placer.metal_faults(result.layout, result.top, result.plan.probes) == []


def test_a_mim_cannot_be_flipped_bottom_to_top(netlist):
    table = dict(ota.PLACES)
    table["XCC"] = table["XCC"][:2] + ("y",)
    with pytest.raises(placer.BuildError, match="XCC cannot be flipped bottom to top"):
        placer.draw(netlist, replace(ota.BLOCK, places=table))


def test_an_instance_missing_from_the_table_gets_its_band_row(text):
    netlist = replaced(text, "XRN NR NR VSS VSS", "XRQ NR NR VSS VSS")
    result = placer.draw(netlist, ota.BLOCK)
    part = next(part for part in result.plan.parts if part.name == "XRQ")
    bottom = min(part.row for part in result.plan.parts if part.name in ota.PLACES and ota.PLACES[part.name][0] == 0)
    assert part.row == bottom and part is result.plan.rows[bottom][-1]
    assert placer.metal_faults(result.layout, result.top, result.plan.probes) == []


@pytest.mark.parametrize("place", [(-1, 0, ""), (0, -1, ""), ("1", 0, ""), (True, 0, ""), (0, 0, "z"),
                                   (0, 0), [0, 0, ""], (0, 0.5, "")])
def test_a_bad_table_entry_fails(netlist, place):
    table = dict(ota.PLACES)
    table["XRN"] = place
    with pytest.raises(placer.BuildError, match=re.escape(f"the placement of XRN is {place!r}, not (row, order, flip)")):
        placer.draw(netlist, replace(ota.BLOCK, places=table))


# TRACKS
def trunk(net, x0, x1):
    return placer.Trunk(net, 0, tech.to_dbu(x0), tech.to_dbu(x1))


@pytest.mark.parametrize("gap, shared", [(0.40, True), (0.395, False)])
def test_trunks_share_a_track_at_the_met4_spacing(gap, shared):
    first, second = trunk("A", 0, 5), trunk("B", 5 + gap, 9)
    for units in ([[first], [second]], [[second], [first]]):
        found = dict((item.net, track) for item, track in placer.assign_tracks(units))
        assert (found["A"] == found["B"]) is shared


def test_twin_trunks_take_neighbouring_tracks():
    long, short = trunk("L", 0, 20), trunk("S", 0, 3)
    twins = [trunk("D1", 4, 10), trunk("D2", 4, 12)]
    found = dict((item.net, track) for item, track in placer.assign_tracks([[long], [short], twins]))
    assert found["L"] == 0 and found["S"] == 1
    assert (found["D1"], found["D2"]) == (1, 2)


def test_matched_pairs_leave_alike(built):
    result, _, _ = built
    plan = result.plan
    for name in MATCHED:
        part = next(part for part in plan.parts if part.name == name)
        pins = {pin.port: pin for pin in part.pins}
        centre = part.dx + (pins["D1"].box[0] + pins["D1"].box[2]) // 2
        for left, right in (("D1", "D2"), ("G1", "G2")):
            (first, first_x), (second, second_x) = plan.drops[(name, left)], plan.drops[(name, right)]
            assert first == second, (name, left, right)
            assert first_x - centre == centre - second_x, (name, left, right)
    trunks = {trunk.net: trunk.x1 - trunk.x0 for trunk in plan.trunk_list if trunk.net in ("INP", "INN")}
    assert trunks["INP"] == trunks["INN"]


# THE METAL CHECK
def test_metal_check_finds_a_short(built):
    result, _, _ = built
    layout = result.layout.dup()
    top = layout.cell("ota")
    first, second = result.plan.ports["INP"], result.plan.ports["INN"]
    bridge = db.Box(first[0], min(first[1], second[1]), first[0] + 300, max(first[3], second[3]))
    top.shapes(tech.layer_index(layout, "met4")).insert(bridge)
    faults = placer.metal_faults(layout, top, result.plan.probes)
    assert faults == ["nets INP and INN are shorted"] or faults == ["nets INN and INP are shorted"]


def test_metal_check_finds_an_open(built):
    result, _, _ = built
    layout = result.layout.dup()
    top = layout.cell("ota")
    _, x = result.plan.drops[("XBN", "R")]
    cuts = top.shapes(tech.layer_index(layout, "via3"))
    for shape in list(cuts.each()):
        if shape.bbox().center().x == x:
            cuts.erase(shape)
    faults = placer.metal_faults(layout, top, result.plan.probes)
    assert len(faults) == 1 and faults[0].startswith("net IBIAS is open between") and "XBN.R" in faults[0]


def test_metal_check_finds_a_probe_off_metal(built):
    result, _, _ = built
    probes = result.plan.probes + [("nowhere", "VSS", "met2", (-900000, -900000, -899000, -899000))]
    assert placer.metal_faults(result.layout, result.top, probes) == ["nowhere has no met2 under it"]


def test_metal_check_refuses_a_layer_it_does_not_trace(built):
    result, _, _ = built
    probes = result.plan.probes + [("gate", "VSS", "poly", (0, 0, 10, 10))]
    assert placer.metal_faults(result.layout, result.top, probes) == ["gate is on poly, outside the routing metals"]


# OTHER SIZES
def test_other_sizes_build_from_their_names(text):
    sizes = {
        "XIN": PairParams("nfet", 2.0, 0.15, 4, 1, vt="lvt").name,
        "XIP": PairParams("pfet", 2.0, 0.35, 8, 1, vt="lvt").name,
        "XBP": MirrorParams("pfet", 1.0, 0.5, 2, (4, 4), 1, vt="lvt").name,
        "XON": MosParams("nfet", 5.0, 0.15, 2).name,
        "XCCP": MimParams(2.2, 2.2, 2, 2).name,
        "XRL": XhighParams(1.41, 10.0, 5, 2).name,
    }
    for name, cell in sizes.items():
        text = re.sub(rf"^({name} .*) \S+$", rf"\1 {cell}", text, flags=re.MULTILINE)
    netlist = placer.read_netlist(text, "ota")
    result = placer.draw(netlist, ota.BLOCK)
    placed = Counter(result.layout.cell(instance.cell_index).name for instance in result.top.each_inst())
    for cell in sizes.values():
        assert placed[cell] == 1
    assert placer.metal_faults(result.layout, result.top, result.plan.probes) == []


# NETLISTS THAT CANNOT BE DRAWN
@pytest.mark.parametrize("old, new, words", [
    (" lic_pfet_01v8_w2p0_l1p0_nf8", " lic_nand2_01v8_w2p0_l1p0_nf8",
     "XTP names cell lic_nand2_01v8_w2p0_l1p0_nf8, which cannot be drawn: 'lic_nand2_01v8_w2p0_l1p0_nf8' is not the name"),
    (" lic_pfet_01v8_w2p0_l1p0_nf8", " lic_pfet_01v8_w0p1_l1p0_nf8", "below the kit's minimum of 0.42 um"),
    ("XTP TP PB VDDA VDDA", "XTP net7 PB VDDA VDDA", "pin XTP.D is unconnected: net net7 reaches no other pin or port"),
    ("XTP TP PB VDDA VDDA", "XTP TP PB VDDA", "XTP connects 3 nets to lic_pfet_01v8_w2p0_l1p0_nf8, which has the 4 ports"),
    (".subckt ota INP INN OUT IBIAS VDDA VSS", ".subckt ota INN INP OUT IBIAS VDDA VSS",
     ".subckt ota has ports INN INP OUT IBIAS VDDA VSS, not INP INN OUT IBIAS VDDA VSS"),
    ("XTP TP PB VDDA VDDA", "XBP TP PB VDDA VDDA", "instance XBP appears twice"),
    (" lic_pfet_01v8_w2p0_l1p0_nf8", " lic_pnp_05v5_w3p4_l3p4_3x3",
     "XTP is a pnp cell (lic_pnp_05v5_w3p4_l3p4_3x3), which the ota build does not place"),
])
def test_bad_netlists_fail(text, old, new, words):
    with pytest.raises(placer.BuildError, match=re.escape(words)):
        placer.draw(replaced(text, old, new), ota.BLOCK)


def test_a_cell_kind_that_is_not_placed_fails(text):
    netlist = replaced(text, "XRN NR NR VSS VSS lic_nfet_01v8_w1p0_l0p25_nf1",
                       "XRN NR NR VSS VSS lic_nfet_01v8_w1p0_l0p15_nf1_in_ptap_ring")
    with pytest.raises(placer.BuildError, match="XRN is a nfet_ptap_ring cell .* which the ota build does not place"):
        placer.draw(netlist, ota.BLOCK)


def test_a_port_without_an_instance_fails(text):
    netlist = placer.read_netlist(text, "ota")
    netlist = placer.Netlist(netlist.name, netlist.ports, [instance for instance in netlist.instances
                                                        if "IBIAS" not in instance.nets], netlist.text)
    with pytest.raises(placer.BuildError, match="port IBIAS reaches no instance"):
        placer.draw(netlist, ota.BLOCK)


@pytest.mark.parametrize("body, words", [
    ("* nothing\n", "the netlist holds no .subckt ota"),
    (".subckt ota INP INN OUT IBIAS VDDA VSS\nXA INP INN lic_nfet_01v8_w1p0_l0p15_nf1\n", "has no .ends"),
    (".subckt ota INP INN OUT IBIAS VDDA VSS\nR1 INP INN 1k\n.ends\n", "not the element 'R1 INP INN 1k'"),
    (".subckt ota INP INN OUT IBIAS VDDA VSS\nXA lic_nfet_01v8_w1p0_l0p15_nf1\n.ends\n", "cannot read the instance line"),
])
def test_garbled_netlists_fail(body, words):
    with pytest.raises(placer.BuildError, match=re.escape(words)):
        placer.read_netlist(body, "ota")


def test_continued_lines_are_joined():
    netlist = placer.read_netlist(".subckt ota INP INN\n+ OUT IBIAS VDDA VSS\nXA OUT INP\n+ VSS VSS lic_nfet_01v8_w1p0_l0p15_nf1\n.ends\n", "ota")
    assert netlist.ports == list(ota.BLOCK.ports)
    assert netlist.instances[0].nets == ["OUT", "INP", "VSS", "VSS"]


# SCHEMATICS THAT CANNOT BE DRAWN
def test_a_pin_left_open_in_the_schematic_fails(tmp_path):
    lines = SCHEMATIC.read_text().splitlines()
    place = next(index for index, line in enumerate(lines) if "name=XRF " in line)
    label = next(index for index in range(place + 1, len(lines)) if "lab=NR}" in lines[index])
    (tmp_path / "ota.sch").write_text("\n".join(lines[:label] + lines[label + 1:]) + "\n")
    (tmp_path / "ota.sym").write_text((ROOT / "xschem" / "ota.sym").read_text())
    with pytest.raises(placer.BuildError, match=r"pin XRF\.D is unconnected"):
        placer.build(tmp_path / "ota.sch", tmp_path / "out")


def test_a_symbol_that_xschem_cannot_find_fails(tmp_path):
    text = SCHEMATIC.read_text().replace("{lic_nfet.sym}", "{lic_nothing.sym}", 1)
    (tmp_path / "ota.sch").write_text(text)
    (tmp_path / "ota.sym").write_text((ROOT / "xschem" / "ota.sym").read_text())
    with pytest.raises(placer.BuildError, match="out of the netlist"):
        placer.netlist_schematic(tmp_path / "ota.sch", tmp_path / "work")


def test_missing_xschem_fails(tmp_path):
    with pytest.raises(placer.BuildError, match="not on the PATH"):
        placer.netlist_schematic(SCHEMATIC, tmp_path, xschem="no-such-xschem")


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(placer.BuildError, match="no schematic at"):
        placer.netlist_schematic(tmp_path / "none.sch", tmp_path)


# SPACING CHECK
@pytest.mark.parametrize("gap, expected", [(140, True), (139, False)])
def test_apart_at_the_spacing(gap, expected):
    first = [("met1", (0, 0, 100, 100))]
    second = [("met1", (100 + gap, 0, 300, 100))]
    assert placer.apart(first, second) is expected
    assert placer.apart(second, first) is expected


def test_apart_ignores_other_layers():
    assert placer.apart([("met1", (0, 0, 100, 100))], [("met2", (0, 0, 100, 100))])


def test_apart_measures_corners_euclidean():
    # 99 by 99 dbu diagonally is 140 dbu, 98 by 98 is 139
    assert placer.apart([("met1", (0, 0, 100, 100))], [("met1", (199, 199, 300, 300))])
    assert not placer.apart([("met1", (0, 0, 100, 100))], [("met1", (198, 198, 300, 300))])


def test_clear_allows_touching_own_metal_and_refuses_a_notch():
    shapes = placer.Shapes()
    shapes.add("met1", (0, 0, 1000, 230))
    shapes.add("met1", (0, 370, 1000, 600))
    own = {"met1": {0}}
    assert placer.clear(shapes, [("met1", (100, 0, 360, 230))], own)                # inside its own bus
    assert placer.clear(shapes, [("met1", (100, -30, 360, 230))], own)              # sticks out below
    assert not placer.clear(shapes, [("met1", (100, 0, 360, 260))], own)            # 0.11 um from the other bus
    assert not placer.clear(shapes, [("met1", (1050, 0, 1310, 230))], own)          # a notch of 0.05 um at the end
