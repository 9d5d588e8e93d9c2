from .dnwell import draw_dnwell_nfet
from .mim import draw_mim_array
from .mirror import draw_mirror
from .mos import draw_mos
from .pair import draw_pair
from .pnp import draw_pnp_array
from .ringed import draw_ringed_nfet
from .xhigh_po import draw_xhigh_po_array

MOS_SIZES = [
    # w per finger, l, fingers
    (1.0, 0.15, 1),
    (2.0, 0.5, 4),
    (5.0, 1.0, 8),
    (0.42, 0.15, 2),
]

PAIR_SIZES = [
    # w per finger, l, fingers a side, dummies at each end
    (2.0, 0.5, 4, 1),
    (4.0, 1.0, 8, 2),
    (0.42, 0.15, 4, 1),
]

MIRROR_SIZES = [
    # w per finger, l, reference units, output units, dummies at each end
    (2.0, 1.0, 1, (1, 2, 4), 1),
    (4.0, 0.5, 2, (2, 4, 8), 2),
    (0.42, 0.15, 1, (1, 1), 1),
]

# LOW-VT SIZES for the OTA and the comparators
LVT_MOS_SIZES = {
    # w per finger, l, fingers
    "nfet": [(1.0, 0.15, 2), (2.0, 0.5, 4)],
    "pfet": [(1.0, 0.35, 2), (2.0, 0.5, 4)],
}

LVT_PAIR_SIZES = [
    # w per finger, l, fingers a side, dummies at each end
    (4.0, 0.5, 8, 2),        # OTA input pair, W/L = 64 a side
]

LVT_MIRROR_SIZES = {
    # w per finger, l, reference units, output units, dummies at each end
    "pfet": [(2.0, 0.5, 2, (2, 4), 1)],
}

MIM_SIZES = [
    # unit w, unit l, rows, columns
    (7.75, 7.75, 2, 2),      # integrator C, 0.5 pF
    (2.2, 2.2, 1, 2),        # feedforward Cff, 22 fF
]

XHIGH_PO_SIZES = [
    # w, body length, segments, dummies at each end
    (1.41, 9.64, 7, 1),      # Rin and Rfb, 100 kOhm
    (0.69, 3.965, 4, 2),     # 50 kOhm
]

PNP_SIZES = [
    # core rows, core columns
    (3, 3),                  # 1:8
    (5, 5),                  # 1:24
]


# A guard ring alone holds no device, and sign-off refuses an analog schematic without one, so each
# ring is signed off around an nfet primitive of these sizes.
RINGED_SIZES = [
    # w per finger, l, fingers
    (1.0, 0.15, 1),
    (5.0, 1.0, 8),
]

DNWELL_SIZES = [
    # w per finger, l, fingers
    (1.0, 0.15, 1),
    (2.0, 0.5, 4),
]


def kinds():
    """Every primitive cell in sign-off, by the symbol that draws it."""
    cells = {}
    for polarity in ("nfet", "pfet"):
        cells[polarity] = [draw_mos(polarity, w, l, fingers) for w, l, fingers in MOS_SIZES]
        cells[f"{polarity[0]}pair"] = [draw_pair(polarity, *size) for size in PAIR_SIZES]
        for size in MIRROR_SIZES:
            mirror = draw_mirror(polarity, *size)
            cells.setdefault(f"{polarity[0]}mirror_{len(size[3])}out", []).append(mirror)
    cells["mim"] = [draw_mim_array(*size) for size in MIM_SIZES]
    cells["xhigh_po"] = [draw_xhigh_po_array(*size) for size in XHIGH_PO_SIZES]
    cells["pnp"] = [draw_pnp_array(*size) for size in PNP_SIZES]
    for ring in ("ptap", "nwell"):
        cells[f"nfet_{ring}_ring"] = [draw_ringed_nfet(ring, *size) for size in RINGED_SIZES]
    cells["dnwell_nfet"] = [draw_dnwell_nfet(*size) for size in DNWELL_SIZES]
    for polarity in ("nfet", "pfet"):
        cells[f"{polarity}_lvt"] = [draw_mos(polarity, *size, vt="lvt") for size in LVT_MOS_SIZES[polarity]]
    for polarity in ("nfet", "pfet"):
        cells[f"{polarity[0]}pair_lvt"] = [draw_pair(polarity, *size, vt="lvt") for size in LVT_PAIR_SIZES]
    for polarity, sizes in LVT_MIRROR_SIZES.items():
        for size in sizes:
            mirror = draw_mirror(polarity, *size, vt="lvt")
            cells.setdefault(f"{polarity[0]}mirror_lvt_{len(size[3])}out", []).append(mirror)
    return cells


def primitives():
    return [cell for group in kinds().values() for cell in group]
