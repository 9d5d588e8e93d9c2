import re

import pytest

from liclayout.layout import RuleError, names
from liclayout.layout.library import kinds, primitives
from liclayout.layout.mim import draw_mim_array
from liclayout.layout.mirror import draw_mirror
from liclayout.layout.mos import draw_mos
from liclayout.layout.pair import draw_pair
from liclayout.layout.xhigh_po import draw_xhigh_po_array

KINDS = kinds()

# CELLS OF THE OTA (kind, generator, arguments)
OTA_CELLS = [
    ("nmirror_3out", draw_mirror, ("nfet", 1.0, 1.0, 1, (1, 1, 4), 1), {}),
    ("nfet", draw_mos, ("nfet", 1.0, 1.0, 2), {}),
    ("pmirror_lvt_2out", draw_mirror, ("pfet", 2.0, 1.0, 1, (6, 6), 1), {"vt": "lvt"}),
    ("pfet_lvt", draw_mos, ("pfet", 2.0, 1.0, 8), {"vt": "lvt"}),
    ("pfet_lvt", draw_mos, ("pfet", 2.0, 1.0, 2), {"vt": "lvt"}),
    ("pfet_lvt", draw_mos, ("pfet", 1.0, 1.0, 1), {"vt": "lvt"}),
    ("nfet_lvt", draw_mos, ("nfet", 1.0, 2.0, 1), {"vt": "lvt"}),
    ("pfet_lvt", draw_mos, ("pfet", 1.0, 0.5, 1), {"vt": "lvt"}),
    ("nfet_lvt", draw_mos, ("nfet", 1.0, 0.5, 1), {"vt": "lvt"}),
    ("npair", draw_pair, ("nfet", 2.0, 1.0, 4, 1), {}),
    ("ppair_lvt", draw_pair, ("pfet", 4.0, 1.0, 4, 1), {"vt": "lvt"}),
    ("npair_lvt", draw_pair, ("nfet", 4.0, 0.5, 8, 2), {"vt": "lvt"}),
    ("ppair_lvt", draw_pair, ("pfet", 4.0, 0.5, 16, 2), {"vt": "lvt"}),
    ("pfet_lvt", draw_mos, ("pfet", 2.0, 0.5, 4), {"vt": "lvt"}),
    ("nfet_lvt", draw_mos, ("nfet", 2.0, 0.5, 2), {"vt": "lvt"}),
    ("npair", draw_pair, ("nfet", 3.0, 1.0, 4, 1), {}),
    ("nfet", draw_mos, ("nfet", 2.0, 0.15, 4), {}),
    ("pfet", draw_mos, ("pfet", 2.0, 0.15, 8), {}),
    ("pfet", draw_mos, ("pfet", 2.0, 0.15, 1), {}),
    ("xhigh_po", draw_xhigh_po_array, (0.69, 26.5, 12, 1), {}),
    ("mim", draw_mim_array, (7.75, 7.75, 1, 2), {}),
    ("mim", draw_mim_array, (7.75, 7.75, 1, 1), {}),
    ("xhigh_po", draw_xhigh_po_array, (0.69, 2.0, 1, 1), {}),
]


# ROUND TRIPS
@pytest.mark.parametrize("cell", primitives(), ids=lambda cell: cell.name)
def test_every_primitive_round_trips(cell):
    recipe = names.parse(cell.name)
    again = recipe.draw()
    assert again.name == cell.name
    assert again.port_names() == cell.port_names()
    assert again.spice() == cell.spice()
    assert cell.name in [member.name for member in KINDS[recipe.kind]]


@pytest.mark.parametrize("kind, generator, args, kwargs", OTA_CELLS, ids=lambda value: str(value))
def test_every_ota_cell_round_trips(kind, generator, args, kwargs):
    cell = generator(*args, **kwargs)
    recipe = names.parse(cell.name)
    assert recipe.kind == kind
    assert recipe.generator is generator
    assert recipe.args == args
    assert dict(recipe.kwargs) == {"kit": "sky130A", **kwargs}
    assert recipe.draw().spice() == cell.spice()


def test_every_kind_is_read():
    assert {names.parse(cells[0].name).kind for cells in KINDS.values()} == set(KINDS)


def test_call_reads_as_python():
    recipe = names.parse("lic_pmirror_01v8_lvt_w2p0_l1p0_r1_o6_6_dm1")
    assert recipe.call() == "draw_mirror('pfet', 2.0, 1.0, 1, (6, 6), 1, kit='sky130A', vt='lvt')"


# NAMES THAT NO GENERATOR WRITES
@pytest.mark.parametrize("name", [
    "",
    "lic_nfet_01v8_w1p0_l0p15",                     # fingers missing
    "lic_nfet_01v8_w1p0_l0p15_nf1_",
    "lic_nfet_01v8_w1.0_l0p15_nf1",
    "lic_nfet_01v8_w1p0_l0p15_nfx",
    "lic_nmirror_01v8_w1p0_l1p0_r1_o1__4_dm1",
    "lic_cap_mim_m3_1_w7p75_l7p75_r1",
    "LIC_NFET_01V8_W1P0_L0P15_NF1",
    "lic_nand2_01v8_w1p0_l0p15_nf1",                # unknown kind
    "lic_varactor_w1p0_l1p0",
    "lic_nfet_nokit_w1p0_l0p15_nf1",                # a kit in place of the device flavour
    "lic_nfet_01v8_hvt_w1p0_l0p15_nf1",
])
def test_garbled_or_unknown_names_fail(name):
    with pytest.raises(ValueError, match="is not the name of a primitive cell"):
        names.parse(name)


@pytest.mark.parametrize("name, drawn", [
    ("lic_nfet_01v8_w1p00_l0p15_nf1", "lic_nfet_01v8_w1p0_l0p15_nf1"),
    ("lic_nfet_01v8_w1p0_l0p15_nf01", "lic_nfet_01v8_w1p0_l0p15_nf1"),
    ("lic_pnp_05v5_w3p5_l3p4_3x3", "lic_pnp_05v5_w3p4_l3p4_3x3"),
    ("lic_res_xhigh_po_w0p690_l2p0_s1_d1", "lic_res_xhigh_po_w0p69_l2p0_s1_d1"),
])
def test_names_not_written_as_the_generator_writes_them_fail(name, drawn):
    with pytest.raises(ValueError, match=re.escape(f"draws {drawn}")):
        names.parse(name)


def test_kit_nokit_fails():
    with pytest.raises(RuleError, match="unknown kit 'nokit'"):
        names.parse("lic_nfet_01v8_w1p0_l0p15_nf1", kit="nokit")


@pytest.mark.parametrize("name, words", [
    ("lic_nfet_01v8_w0p415_l0p15_nf1", "below the kit's minimum of 0.42"),
    ("lic_pfet_01v8_lvt_w1p0_l0p345_nf1", "below the kit's minimum of 0.35"),
    ("lic_nfet_01v8_w1p0_l0p15_nf0", "fingers must be 1 or more"),
    ("lic_npair_01v8_w1p0_l0p15_nf6_dm1", "must be a multiple of 4"),
    ("lic_npair_01v8_w1p0_l0p15_nf4_dm0", "dummies must be 1 or more"),
    ("lic_nmirror_01v8_w1p0_l1p0_r1_o1_0_dm1", "output O2 must be 1 or more"),
    ("lic_cap_mim_m3_1_w1p995_l7p75_r1_c1", "below the kit's minimum of 2.0"),
    ("lic_res_xhigh_po_w0p7_l2p0_s1_d1", "not one of the kit's res_xhigh_po widths"),
    ("lic_pnp_05v5_w3p4_l3p4_4x3", "is even"),
])
def test_names_past_a_limit_fail(name, words):
    with pytest.raises(RuleError, match=re.escape(words)):
        names.parse(name)


@pytest.mark.parametrize("name", [
    "lic_nfet_01v8_w0p42_l0p15_nf1",
    "lic_pfet_01v8_lvt_w0p42_l0p35_nf1",
    "lic_npair_01v8_w0p42_l0p15_nf4_dm1",
    "lic_cap_mim_m3_1_w2p0_l2p0_r1_c1",
    "lic_res_xhigh_po_w0p35_l0p51_s1_d1",
])
def test_names_on_a_limit_parse(name):
    assert names.parse(name).draw().name == name


@pytest.mark.parametrize("value", [None, 3, b"lic_nfet_01v8_w1p0_l0p15_nf1"])
def test_a_name_must_be_text(value):
    with pytest.raises(ValueError, match="must be a string"):
        names.parse(value)
