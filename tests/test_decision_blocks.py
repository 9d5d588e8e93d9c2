import re
import tomllib
from pathlib import Path

import pytest

from liclayout.checks import rings
from liclayout.layout import placer, tech

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ("schmitt", "dac", "outbuf")


@pytest.fixture(scope="module", params=BLOCKS)
def built(request, tmp_path_factory):
    return placer.build(ROOT / "xschem" / f"{request.param}.sch", tmp_path_factory.mktemp(request.param))


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    found = {}
    for name in BLOCKS:
        text = placer.netlist_schematic(ROOT / "xschem" / f"{name}.sch", tmp_path_factory.mktemp(f"{name}_net"))
        found[name] = placer.read_netlist(text, name)
    return found


def pins_on(netlist, net):
    """(instance, port, kind) of every pin on a net, ports named as the primitive cells name them."""
    found = []
    for instance in netlist.instances:
        cell = placer.names.draw(instance.cell)
        for port, connected in zip(cell.port_names(), instance.nets):
            if connected == net:
                found.append((instance.name, port, placer.names.parse(instance.cell).kind))
    return found


# LAYOUT
def test_routes_follow_the_netlist(built):
    layout, _, _ = built
    assert placer.metal_faults(layout.layout, layout.top, layout.plan.probes) == []


def test_block_sits_in_one_closed_ptap_ring(built):
    _, gds, _ = built
    layout = rings.read(gds)
    lines, closed, failed = rings.check_layout(layout, gds)
    assert (closed, failed) == (1, 0), lines


def test_ports_are_labelled_in_the_top_cell(built):
    layout, gds, _ = built
    shapes = layout.top.shapes(tech.layer_index(layout.layout, "met4_label"))
    labels = {shape.text.string for shape in shapes.each() if shape.is_text()}
    assert labels == set(placer.lookup(gds.stem).ports)


# SCHMITT TRIGGER STRUCTURE
def test_each_tap_reaches_only_its_own_comparator_gate_the_string_and_its_bypass(netlists):
    netlist = netlists["schmitt"]
    for tap, pair, gate in (("TAPU", "XPU", "G2"), ("TAPL", "XPL", "G1")):
        pins = pins_on(netlist, tap)
        gates = [(name, port) for name, port, kind in pins if kind.startswith(("npair", "ppair", "nfet", "pfet"))]
        assert gates == [(pair, gate)]
        others = {(kind, port) for name, port, kind in pins if (name, port) != (pair, gate)}
        assert others <= {("xhigh_po", "A"), ("xhigh_po", "B"), ("mim", "TOP")}


def test_int_drives_one_gate_of_each_comparator_and_nothing_else(netlists):
    pins = pins_on(netlists["schmitt"], "INT")
    assert sorted((name, port) for name, port, _ in pins) == [("XPL", "G2"), ("XPU", "G1")]


def test_no_switch_passes_a_tap_voltage(netlists):
    # a source or drain on a tap would be a switch passing it
    for tap in ("TAPU", "TAPL"):
        for name, port, kind in pins_on(netlists["schmitt"], tap):
            assert port not in ("D", "S", "D1", "D2") or not kind.startswith(("nfet", "pfet", "npair", "ppair")), name


def test_string_runs_from_vrefn_to_vrefp_through_both_taps(netlists):
    chain = [(instance.nets[0], instance.nets[1]) for instance in netlists["schmitt"].instances
             if instance.name in ("XRB", "XRM", "XRT")]
    assert sorted(chain) == sorted([("VREFN", "TAPL"), ("TAPL", "TAPU"), ("TAPU", "VREFP")])


# DAC AND BUFFER STRUCTURE
def test_vrefp_switch_sits_in_a_well_of_its_own_on_vrefp(netlists):
    netlist = netlists["dac"]
    switch = next(instance for instance in netlist.instances if instance.name == "XSP")
    assert switch.nets[1:] != [] and switch.nets[3] == "VREFP"
    others = [instance.name for instance in netlist.instances
              if placer.names.parse(instance.cell).kind.startswith("pfet") and instance.name != "XSP"]
    assert all(next(i for i in netlist.instances if i.name == name).nets[3] == "VDDA" for name in others)


def test_no_vddd_net_in_the_dac_or_the_schmitt_trigger(netlists):
    for name in ("dac", "schmitt"):
        nets = {net for instance in netlists[name].instances for net in instance.nets}
        assert "VDDD" not in nets


def test_buffer_runs_on_vddd_only_and_its_input_drives_gates_only(netlists):
    netlist = netlists["outbuf"]
    nets = {net for instance in netlist.instances for net in instance.nets}
    assert "VDDA" not in nets
    assert {port for _, port, _ in pins_on(netlist, "A")} == {"G"}


# BENCH FIGURES
@pytest.mark.parametrize("bench", BLOCKS)
def test_every_row_of_a_bench_names_a_figure_that_its_deck_prints(bench):
    config = tomllib.loads((ROOT / "signoff/asdm.toml").read_text())
    figures = {spec["figure"].split(".", 1)[1] for spec in config["spec"] if spec["figure"].startswith(f"{bench}.")}
    assert figures
    text = (ROOT / "xschem/tb" / f"tb_{bench}.sch").read_text()
    printed = set()
    for line in re.findall(r"^(?:print|echo)\s+(.+)$", text, re.MULTILINE):
        printed |= set(re.findall(r"\b(\w+)\b", line))
    assert figures <= printed, sorted(figures - printed)
