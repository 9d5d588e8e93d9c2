import math
from dataclasses import dataclass

from . import contacts, tech
from .mos import GATE_LICON_GAP, LICON, M1_STRIPE, MCON, SD, MosParams, check_model_bin, draw_implants
from .tech import RULES

# FIXED GEOMETRY (um)
VIA = RULES["via.1a"]
BUS = VIA + 2 * RULES["via.5a"]       # met2 bus around one via
BUS_PITCH = BUS + 0.16
BUS_GAP = 0.20                         # diffusion or gate strap to the nearest bus
DUMMY_GAP = 0.20                       # last bus to the dummy gate strap
TAP_GAP = 0.20                         # dummy gate strap to the body tap
POLY_HEAD = LICON + 2 * RULES["licon.8"]
STRAP_HEIGHT = LICON + 2 * RULES["licon.8a"]


@dataclass
class Strip:
    top: dict        # gate net: met2 bus box
    bottom: dict     # stripe net: met2 bus box
    tap: tuple       # in the strip's own coordinates
    body: tuple      # met1 strap over the tap, None where another strip draws the tap
    right: float


class Flipped:
    """Draws into a canvas mirrored about y = axis / 2.

    rect() takes and returns boxes in the strip's own coordinates, and
    place() maps such a box onto the canvas.
    """

    def __init__(self, canvas, axis):
        self.canvas = canvas
        self.axis = axis

    def place(self, box):
        x0, y0, x1, y1 = box
        return (x0, round(self.axis - y1, 4), x1, round(self.axis - y0, 4))

    def rect(self, layer, x0, y0, x1, y1):
        self.canvas.rect(layer, *self.place((x0, y0, x1, y1)))
        return (x0, y0, x1, y1)


def check_device(polarity, w, l, kit, vt="std"):
    MosParams(polarity, w, l, 1, kit, vt).validate_sizes()


def check_bins(polarity, w, l, vt, counts):
    """Each device of a strip by its finger count, against the model bins that ngspice refuses."""
    for count in counts:
        check_model_bin(tech.device_model(polarity, vt), l, round(w * count, 4), count)


def ceil_grid(value):
    return round(math.ceil(value / tech.GRID - 1e-6) * tech.GRID, 4)


def via(canvas, centre_x, bus):
    x0 = round(centre_x - VIA / 2, 4)
    y0 = round(bus[1] + RULES["via.5a"], 4)
    return canvas.rect("via", x0, y0, x0 + VIA, y0 + VIA)


def draw_strip(canvas, polarity, w, l, units, dummies, source, top, bottom, tap=True, vt="std"):
    """One diffusion strip of two-finger units between dummy gates.

    units holds (gate net, drain net) for each unit, left to right. The two
    gates of a unit share its drain stripe, and every unit has the source on
    both sides. Gate nets come out on met2 buses above the strip in the order
    of top, and stripe nets on met2 buses below it in the order of bottom,
    nearest first. The body tap is left out where a flipped strip shares the
    tap of another.
    """
    pitch = l + SD
    count = 2 * (dummies + len(units))
    right = round(count * pitch + SD, 4)
    gates = [None] * dummies + [gate for gate, _ in units for _ in range(2)] + [None] * dummies
    stripes = [source] * (dummies + 1)
    for _, drain in units:
        stripes += [drain, source]
    stripes += [source] * dummies

    # BUSES BELOW
    bottom_buses = {}
    for index, net in enumerate(bottom):
        y1 = round(-BUS_GAP - index * BUS_PITCH, 4)
        bottom_buses[net] = canvas.rect("met2", 0, round(y1 - BUS, 4), right, y1)
    riser_bottom = min(box[1] for box in bottom_buses.values())

    # SOURCE AND DRAIN STRIPES
    canvas.rect("diff", 0, 0, right, w)
    stripe_x = []
    riser_top = None
    for index, net in enumerate(stripes):
        centre = SD / 2 + index * pitch
        x0 = tech.snap(centre - LICON / 2 + tech.GRID / 2)
        stripe_x.append(x0)
        licons = contacts.column(canvas, "licon", x0, RULES["licon.5c"], w - RULES["licon.5c"])
        li_y0 = licons[0][1] - RULES["li.5"] - 0.005
        li_y1 = licons[-1][3] + RULES["li.5"] + 0.005
        canvas.rect("li", x0, li_y0, x0 + LICON, li_y1)
        mcons = contacts.column(canvas, "mcon", x0, li_y0, li_y1)
        riser_top = round(mcons[-1][3] + RULES["m1.5"], 4)
        m1_x0 = round(x0 + LICON / 2 - M1_STRIPE / 2, 4)
        canvas.rect("met1", m1_x0, riser_bottom, m1_x0 + M1_STRIPE, riser_top)
        via(canvas, x0 + LICON / 2, bottom_buses[net])

    # GATES
    # The gate contact is raised where the gate riser above a drain stripe
    # would come within m1.2 of that stripe's met1.
    licon_y = ceil_grid(max(w + GATE_LICON_GAP, riser_top + RULES["m1.2"] + RULES["m1.5"]))
    strap_y0 = round(licon_y - RULES["licon.8a"], 4)
    strap_y1 = round(strap_y0 + STRAP_HEIGHT, 4)
    dummy_strap_y1 = round(riser_bottom - DUMMY_GAP, 4)
    dummy_strap_y0 = round(dummy_strap_y1 - STRAP_HEIGHT, 4)
    for index, net in enumerate(gates):
        x0 = round(SD + index * pitch, 4)
        if net is None:
            canvas.rect("poly", x0, dummy_strap_y0, x0 + l, w + RULES["poly.8"])
        else:
            canvas.rect("poly", x0, -RULES["poly.8"], x0 + l, strap_y1)

    # BUSES ABOVE
    top_buses = {}
    for index, net in enumerate(top):
        y0 = round(strap_y1 + BUS_GAP + index * BUS_PITCH, 4)
        top_buses[net] = canvas.rect("met2", 0, y0, right, round(y0 + BUS, 4))
    gate_riser_top = max(box[3] for box in top_buses.values())

    # UNIT GATE STRAPS
    gate_licons = []
    for unit, (gate, _) in enumerate(units):
        first = dummies + 2 * unit
        x0 = round(SD + first * pitch, 4)
        x1 = round(x0 + 2 * l + SD, 4)
        canvas.rect("poly", x0, strap_y0, x1, strap_y1)
        licons = contacts.row(canvas, "licon", licon_y, x0 + RULES["licon.8"], x1 - RULES["licon.8"])
        gate_licons += licons
        mcon_x0 = stripe_x[first + 1]
        canvas.rect("li", min(licons[0][0], mcon_x0), licon_y - RULES["li.5"],
                    max(licons[-1][2], mcon_x0 + MCON), licon_y + LICON + RULES["li.5"])
        canvas.rect("mcon", mcon_x0, licon_y, mcon_x0 + MCON, licon_y + MCON)
        m1_x0 = round(mcon_x0 + MCON / 2 - M1_STRIPE / 2, 4)
        canvas.rect("met1", m1_x0, licon_y - RULES["m1.5"], m1_x0 + M1_STRIPE, gate_riser_top)
        via(canvas, mcon_x0 + MCON / 2, top_buses[gate])
    npc = RULES["licon.9"]
    canvas.rect("npc", gate_licons[0][0] - npc, licon_y - npc,
                gate_licons[-1][2] + npc, licon_y + LICON + npc)

    # BODY TAP
    tap_y1 = round(dummy_strap_y0 - TAP_GAP, 4)
    cut_y = round(tap_y1 - RULES["licon.5c"] - LICON, 4)
    tap_y0 = round(cut_y - RULES["licon.5c"], 4)
    dummy_licon_y = round(dummy_strap_y0 + RULES["licon.8a"], 4)
    dummy_straps = []
    for group in (range(dummies), range(count - dummies, count)):
        x0 = round(SD + group[0] * pitch, 4)
        x1 = round(SD + group[-1] * pitch + l, 4)
        widen = ceil_grid(max(0.0, POLY_HEAD - (x1 - x0)) / 2)
        dummy_straps.append((round(x0 - widen, 4), round(x1 + widen, 4)))
    tap_x0 = min(0, dummy_straps[0][0])
    tap_x1 = max(right, dummy_straps[1][1])
    tap_box = (tap_x0, tap_y0, tap_x1, tap_y1)
    body = None
    if tap:
        canvas.rect("tap", *tap_box)
        tap_licons = contacts.row(canvas, "licon", cut_y, tap_x0 + RULES["licon.7"], tap_x1 - RULES["licon.7"])
        li_x0 = tap_licons[0][0] - RULES["li.5"]
        li_x1 = tap_licons[-1][2] + RULES["li.5"]
        canvas.rect("li", li_x0, cut_y, li_x1, cut_y + LICON)
        body_mcons = contacts.row(canvas, "mcon", cut_y, li_x0, li_x1)
        body = canvas.rect("met1", body_mcons[0][0] - RULES["m1.5"], cut_y - RULES["m1.4"],
                           body_mcons[-1][2] + RULES["m1.5"], cut_y + LICON + RULES["m1.4"])

    # DUMMY GATES TO THE BODY
    # The dummy straps sit below the last bus. A bus over them would couple
    # to B alone.
    for x0, x1 in dummy_straps:
        canvas.rect("poly", x0, dummy_strap_y0, x1, dummy_strap_y1)
        licons = contacts.row(canvas, "licon", dummy_licon_y, x0 + RULES["licon.8"], x1 - RULES["licon.8"])
        canvas.rect("li", licons[0][0], cut_y, licons[-1][2], dummy_licon_y + LICON + RULES["li.5"])
        canvas.rect("npc", licons[0][0] - npc, dummy_licon_y - npc,
                    licons[-1][2] + npc, dummy_licon_y + LICON + npc)

    # IMPLANTS AND WELL
    draw_implants(canvas, polarity, vt, right, w, (tap_x0, tap_y0, tap_x1, tap_y1), (tap_x0, tap_x1),
                  tap_implant=tap)

    return Strip(top_buses, bottom_buses, tap_box, body, right)
