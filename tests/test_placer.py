import dataclasses
import re
import sys
import types
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from liclayout.__main__ import main
from liclayout.checks import rings
from liclayout.layout import ota, placer, tech

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "blocks"
CHAIN_SCHEMATIC = CASES / "inverter_chain.sch"
SPLIT_SCHEMATIC = CASES / "split_supply.sch"

CHAIN = placer.Block(top="inverter_chain", ports=("A", "Y", "VDD", "VSS"), left_ports=("A", "VDD", "VSS"),
                     ground="VSS", default_rows={"n": 0, "p": 1, "passive": 2})
SPLIT = placer.Block(top="split_supply", ports=("A", "Y", "VDDA", "VDDD", "VSS"), left_ports=("A", "VDDA", "VSS"),
                     ground="VSS", default_rows={"n": 0, "p": 1, "passive": 2})
# pfets turned bottom to top, so that both rows reach the middle channel with their drains and gates
FLIPPED = {f"XN{index}": (0, index, "") for index in (1, 2, 3)} | {f"XP{index}": (1, index, "y") for index in (1, 2, 3)}


@pytest.fixture(scope="module")
def chain(tmp_path_factory):
    return placer.build(CHAIN_SCHEMATIC, tmp_path_factory.mktemp("chain"), CHAIN)


@pytest.fixture(scope="module")
def chain_netlist(tmp_path_factory):
    text = placer.netlist_schematic(CHAIN_SCHEMATIC, tmp_path_factory.mktemp("xschem"))
    return placer.read_netlist(text, CHAIN.top)


@pytest.fixture(scope="module")
def split(tmp_path_factory):
    return placer.build(SPLIT_SCHEMATIC, tmp_path_factory.mktemp("split"), SPLIT)


def flat_region(layout, top, layer):
    return db.Region(top.begin_shapes_rec(tech.layer_index(layout, layer)))


def copy_case(folder, name, drop=None, add=None, symbol=True):
    lines = (CASES / f"{name}.sch").read_text().splitlines()
    if drop:
        assert sum(drop in line for line in lines) == 1
        lines = [line for line in lines if drop not in line]
    if add:
        lines.append(add)
    (folder / f"{name}.sch").write_text("\n".join(lines) + "\n")
    if symbol:
        (folder / f"{name}.sym").write_text((CASES / f"{name}.sym").read_text())
    return folder / f"{name}.sch"


# A SECOND BLOCK THROUGH THE SHARED CODE
def test_chain_routes_follow_the_netlist(chain):
    built, _, _ = chain
    assert placer.metal_faults(built.layout, built.top, built.plan.probes) == []
    probed = {name for name, _, _, _ in built.plan.probes}
    assert {f"{part.name}.{pin.port}" for part in built.plan.parts for pin in part.pins} <= probed
    assert "ring.B" in probed


def test_chain_has_one_closed_ptap_ring(chain):
    _, gds, _ = chain
    layout = rings.read(gds)
    top = layout.cell("inverter_chain")
    placed = Counter(layout.cell(instance.cell_index).name for instance in top.each_inst())
    assert sum(count for name, count in placed.items() if name.startswith("lic_ptap_ring_")) == 1
    lines, closed, failed = rings.check_layout(layout, gds)
    assert (closed, failed) == (1, 0), lines


def test_chain_ports_are_labelled_in_the_top_cell(chain):
    _, gds, _ = chain
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("inverter_chain")
    labels = [shape.text.string for shape in top.shapes(tech.layer_index(layout, "met4_label")).each(db.Shapes.STexts)]
    assert sorted(labels) == sorted(CHAIN.ports)


def test_chain_spice_holds_the_block_and_each_cell_once(chain, chain_netlist):
    _, _, spice = chain
    subckts = re.findall(r"^\.subckt (\S+)", spice.read_text(), re.MULTILINE)
    assert subckts[0] == "inverter_chain"
    assert sorted(subckts[1:]) == sorted({instance.cell for instance in chain_netlist.instances})


def test_single_finger_cells_are_given_room(chain):
    plan = chain[0].plan
    padded = [part for part in plan.parts if part.pad]
    assert padded and all(part.pad <= tech.to_dbu(placer.PAD_MAX) for part in padded)
    for row in plan.rows:
        for before, after in zip(row, row[1:]):
            assert after.dx + after.box[0] - (before.dx + before.box[2]) >= tech.to_dbu(placer.CELL_GAP)


def test_chain_without_room_cannot_be_routed(chain_netlist, monkeypatch):
    monkeypatch.setattr(placer, "PAD_MAX", 0)
    with pytest.raises(placer.Crowded, match=r"the pins of X[NP]\d \(D, G, S, B\) cannot all leave the cell"):
        placer.draw(chain_netlist, CHAIN)


def test_chain_with_flipped_pfets(chain_netlist):
    built = placer.draw(chain_netlist, dataclasses.replace(CHAIN, places=FLIPPED))
    assert placer.metal_faults(built.layout, built.top, built.plan.probes) == []
    flips = {part.name: part.flip for part in built.plan.parts}
    assert flips == {name: place[2] for name, place in FLIPPED.items()}


def test_pfets_on_two_supplies_keep_their_own_wells(split):
    built, _, _ = split
    assert placer.metal_faults(built.layout, built.top, built.plan.probes) == []
    bodies = {part.name: part.instance.nets[3] for part in built.plan.parts if part.recipe.kind == "pfet"}
    assert bodies == {"XP1": "VDDA", "XP2": "VDDD"}
    rows = {part.name: part.row for part in built.plan.parts}
    assert rows["XP1"] == rows["XP2"]
    wells = flat_region(built.layout, built.top, "nwell").merged()
    assert wells.count() == 2
    assert wells.space_check(tech.to_dbu(tech.RULES["nwell.2a"])).is_empty()


# BLOCK DESCRIPTIONS
@pytest.mark.parametrize("change, words", [
    ({"top": ""}, "a block's top cell must be a name of letters, digits and underscores, not ''"),
    ({"top": "inverter chain"}, "not 'inverter chain'"),
    ({"top": None}, "not None"),
    ({"ports": "A Y VDD VSS"}, "ports must be a tuple of net names, not 'A Y VDD VSS'"),
    ({"ports": ("A", "Y", "VDD", "")}, "ports must be a tuple of net names"),
    ({"ports": ()}, "it has no ports"),
    ({"ports": ("A", "Y", "VSS", "A"), "left_ports": ("A",)}, "the ports A are listed twice"),
    ({"left_ports": ("A", "Q")}, "the left ports Q are not among its ports A Y VDD VSS"),
    ({"left_ports": "A"}, "left_ports must be a tuple of net names"),
    ({"ground": "GND"}, "the ground 'GND' is not among its ports"),
    ({"places": [("XN1", (0, 0, ""))]}, "places must be a dict"),
    ({"places": {1: (0, 0, "")}}, "the placement table names the instance 1, which is not a string"),
    ({"places": {"XN1": (0, -1, "")}}, "the placement of XN1 is (0, -1, ''), not (row, order, flip)"),
    ({"default_rows": {"n": 0, "p": 1}}, "default_rows is {'n': 0, 'p': 1}, not a row from 0 for each of the bands"),
    ({"default_rows": {"n": 0, "p": 1, "passive": 2, "pnp": 3}}, "default_rows is"),
    ({"default_rows": {"n": 0, "p": -1, "passive": 2}}, "default_rows is"),
    ({"default_rows": {"n": 0, "p": True, "passive": 2}}, "default_rows is"),
    ({"default_rows": {"n": 0, "p": 1.0, "passive": 2}}, "default_rows is"),
    ({"default_rows": None}, "default_rows must be a dict"),
    ({"weights": {"N1": -0.001}}, "the weight of net 'N1' is -0.001, not a number from 0"),
    ({"weights": {"N1": True}}, "the weight of net 'N1' is True"),
    ({"weights": {"N1": "4"}}, "the weight of net 'N1' is '4'"),
    ({"weights": {"N1": float("inf")}}, "the weight of net 'N1' is inf"),
    ({"weights": {"N1": float("nan")}}, "the weight of net 'N1' is nan"),
    ({"weights": {4: 1}}, "the weight of net 4 is 1"),
])
def test_a_garbled_block_description_fails(change, words):
    with pytest.raises(placer.BuildError, match=re.escape(words)):
        dataclasses.replace(CHAIN, **change)


def test_block_description_limits_are_inclusive():
    block = dataclasses.replace(CHAIN, ports=("VSS",), left_ports=(), places={"XN1": (0, 0, "xy")},
                                default_rows={"n": 0, "p": 0, "passive": 0}, weights={"N1": 0})
    assert block.ports == ("VSS",) and block.weights["N1"] == 0


def test_block_description_is_frozen_and_holds_its_own_copy():
    table = {"XN1": (0, 0, "")}
    block = dataclasses.replace(CHAIN, places=table)
    table["XN1"] = (5, 5, "")
    assert block.places["XN1"] == (0, 0, "")
    with pytest.raises(TypeError):
        block.places["XN2"] = (0, 1, "")
    with pytest.raises(dataclasses.FrozenInstanceError):
        block.ground = "VDD"
    assert isinstance(block.ports, tuple) and isinstance(ota.BLOCK.left_ports, tuple)


# BLOCKS BY NAME
def test_the_ota_is_found_by_its_name():
    assert placer.lookup("ota") is ota.BLOCK
    assert ota.BLOCK.top == "ota" and dict(ota.BLOCK.places) == ota.PLACES


@pytest.mark.parametrize("name, words", [
    ("nosuchblock", "no block is described under the name nosuchblock: there is no module liclayout.layout.nosuchblock"),
    ("tech", "no block is described under the name tech: liclayout.layout.tech holds no BLOCK"),
    ("../ota", "no block is described under the name '../ota'"),
    ("", "no block is described under the name ''"),
    ("Ota", "no block is described under the name 'Ota'"),
    (None, "no block is described under the name None"),
])
def test_an_unknown_block_name_fails(name, words):
    with pytest.raises(placer.BuildError, match=re.escape(words)):
        placer.lookup(name)


def test_a_module_that_describes_another_block_fails(monkeypatch):
    module = types.ModuleType("liclayout.layout.fakeblock")
    module.BLOCK = CHAIN
    monkeypatch.setitem(sys.modules, "liclayout.layout.fakeblock", module)
    with pytest.raises(placer.BuildError, match="liclayout.layout.fakeblock describes the block inverter_chain, not fakeblock"):
        placer.lookup("fakeblock")


def test_a_schematic_without_a_description_fails(tmp_path, capsys):
    with pytest.raises(placer.BuildError, match="no block is described under the name inverter_chain"):
        placer.build(CHAIN_SCHEMATIC, tmp_path)
    assert main(["block", "--schematic", str(CHAIN_SCHEMATIC), "--out", str(tmp_path)]) == 1
    assert "inverter_chain: no block is described under the name inverter_chain" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


# SCHEMATIC PINS AGAINST THE SYMBOL
def test_a_port_missing_from_the_schematic_fails(tmp_path):
    schematic = copy_case(tmp_path, "inverter_chain", drop="name=p2 lab=VDD")
    with pytest.raises(placer.BuildError, match="VDD is a port of the symbol but no pin of inverter_chain.sch"):
        placer.build(schematic, tmp_path / "out", CHAIN)


def test_a_port_missing_without_a_symbol_fails(tmp_path):
    schematic = copy_case(tmp_path, "inverter_chain", drop="name=p2 lab=VDD", symbol=False)
    with pytest.raises(placer.BuildError, match=re.escape(".subckt inverter_chain has ports A VSS Y, not A Y VDD VSS")):
        placer.build(schematic, tmp_path / "out", CHAIN)


def test_a_pin_missing_from_the_symbol_fails(tmp_path):
    schematic = copy_case(tmp_path, "inverter_chain", add="C {iopin.sym} 0 80 0 0 {name=p9 lab=N1}")
    with pytest.raises(placer.BuildError, match="N1 is a pin of inverter_chain.sch but no port of its symbol"):
        placer.netlist_schematic(schematic, tmp_path / "work")


@pytest.mark.parametrize("text, words", [
    (".subckt x A B\n*.PININFO A:I B:O\n", None),
    (".subckt x A\n+ B\n*.PININFO A:I\n+ B:O\n", None),
    (".subckt x A B\n*.PININFO B:O A:I\n", None),
    (".subckt x A B\n*.PININFO A:I\n", "B is a port of the symbol but no pin of x.sch"),
    (".subckt x A\n*.PININFO A:I B:O C:O\n", "B, C are pins of x.sch but no port of its symbol"),
    (".subckt x A B\n", "xschem wrote no *.PININFO line for x.sch"),
    ("*.PININFO A:I B:O\n", "xschem wrote no .subckt line for x.sch"),
    ("", "xschem wrote no .subckt line for x.sch"),
])
def test_pins_against_ports(text, words):
    if words is None:
        placer.check_pins(text, Path("x.sch"))
    else:
        with pytest.raises(placer.BuildError, match=re.escape(words)):
            placer.check_pins(text, Path("x.sch"))


# SUBSTRATE TAPS
@pytest.mark.parametrize("old, new, words", [
    ("XN2 N2 N1 VSS VSS", "XN2 N2 N1 VSS VDD", "XN2 ties its pin B to VDD, but that pin taps the substrate, which the ring ties to VSS"),
    ("XN2 N2 N1 VSS VSS lic_nfet_01v8_w1p0_l0p15_nf1", "XN2 N2 VSS N1 lic_res_xhigh_po_w0p69_l1p5_s1_d1",
     "XN2 ties its pin SUB to N1"),
])
def test_a_substrate_tap_off_the_ground_fails(chain_netlist, old, new, words):
    assert old in chain_netlist.text
    netlist = placer.read_netlist(chain_netlist.text.replace(old, new), CHAIN.top)
    with pytest.raises(placer.BuildError, match=re.escape(words)):
        placer.draw(netlist, CHAIN)


def test_a_pfet_body_off_its_source_is_drawn(chain_netlist):
    netlist = placer.read_netlist(chain_netlist.text.replace("XP2 N2 N1 VDD VDD", "XP2 N2 N1 VDD A"), CHAIN.top)
    built = placer.draw(netlist, CHAIN)
    assert placer.metal_faults(built.layout, built.top, built.plan.probes) == []
