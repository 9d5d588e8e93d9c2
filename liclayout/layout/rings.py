from dataclasses import dataclass

from . import contacts, tech
from .cell import Canvas
from .mos import size_text
from .tech import RULES, RuleError

# CROSS-SECTION (um)
CUT = RULES["licon.1"]
TAP_WIDTH = CUT + 2 * RULES["licon.7"]
STRAP_WIDTH = CUT + 2 * RULES["li.5"]   # li1 and met1, also clears m1.5
NWELL_WIDTH = max(RULES["nwell.1"], TAP_WIDTH + 2 * RULES["difftap.10"])

SIDES = ("bottom", "right", "top", "left")


@dataclass(frozen=True)
class Profile:
    """Where each layer of a ring sits, in um outward from the inside box."""
    centre: float                 # middle of the tap
    implant: str
    well: tuple = None            # inner and outer edge of the n-well band

    def bands(self):
        half_tap = TAP_WIDTH / 2
        implant = half_tap + RULES["nsd.5a"]
        bands = [
            ("tap", self.centre - half_tap, self.centre + half_tap),
            (self.implant, self.centre - implant, self.centre + implant),
            ("li", self.centre - STRAP_WIDTH / 2, self.centre + STRAP_WIDTH / 2),
            ("met1", self.centre - STRAP_WIDTH / 2, self.centre + STRAP_WIDTH / 2),
        ]
        if self.well:
            bands.append(("nwell", *self.well))
        return [(layer, round(inner, 4), round(outer, 4)) for layer, inner, outer in bands]

    @property
    def track(self):
        """Distance from the inside box to the inner edge of the cuts."""
        return round(self.centre - CUT / 2, 4)


PTAP = Profile(centre=RULES["nsd.5a"] + TAP_WIDTH / 2, implant="psdm")
NWELL = Profile(centre=NWELL_WIDTH / 2, implant="nsdm", well=(0.0, NWELL_WIDTH))


@dataclass(frozen=True)
class RingParams:
    kind: str
    width: float
    height: float
    kit: str = tech.KIT

    def validate(self, minimum):
        tech.check_kit(self.kit)
        for name, value in (("width", self.width), ("height", self.height)):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or value != value:
                raise RuleError(f"{name} must be a number in um, not {value!r}")
            if value < minimum - 1e-9:
                raise RuleError(f"{name} = {value} um is below the {minimum} um inside box "
                                f"that the {self.kind} ring's rules allow")
            if not tech.on_grid(value):
                raise RuleError(f"{name} = {value} um is off the {tech.GRID} um manufacturing grid")

    @property
    def name(self):
        return f"lic_{self.kind}_ring_w{size_text(self.width)}_h{size_text(self.height)}"


# SMALLEST INSIDE BOX
PTAP_MIN = RULES["nsd.2"]       # psdm spacing across the box
NWELL_MIN = RULES["nwell.2a"]   # nwell spacing across the box


def draw_ptap_ring(width, height, kit=tech.KIT):
    return draw_ring("ptap", PTAP, PTAP_MIN, "B", width, height, kit)


def draw_nwell_ring(width, height, kit=tech.KIT):
    return draw_ring("nwell", NWELL, NWELL_MIN, "W", width, height, kit)


def draw_ring(kind, profile, minimum, port, width, height, kit):
    params = RingParams(kind, width, height, kit)
    params.validate(minimum)
    canvas = Canvas(params.name)
    hole = (0.0, 0.0, float(width), float(height))
    for side in SIDES:
        draw_side(canvas, profile, hole, side)
    canvas.label(port, "met1", port_box(profile, hole))
    return canvas.finish([], [port])


def draw_side(canvas, profile, hole, side):
    """One side of a ring. Bottom and top run over the corners, left and right fit between."""
    x0, y0, x1, y1 = hole
    for layer, inner, outer in profile.bands():
        if side == "bottom":
            canvas.rect(layer, x0 - outer, y0 - outer, x1 + outer, y0 - inner)
        elif side == "top":
            canvas.rect(layer, x0 - outer, y1 + inner, x1 + outer, y1 + outer)
        elif side == "left":
            canvas.rect(layer, x0 - outer, y0 - inner, x0 - inner, y1 + inner)
        else:
            canvas.rect(layer, x1 + inner, y0 - inner, x1 + outer, y1 + inner)
    for layer in ("licon", "mcon"):
        draw_cuts(canvas, layer, profile.track, hole, side)


def draw_cuts(canvas, layer, track, hole, side):
    """Cuts along one side at the densest pitch. The corner cuts belong to the bottom and top rows."""
    size, space = contacts.CUTS[layer]
    x0, y0, x1, y1 = hole
    low, high = -track - size, track
    horizontal = side in ("bottom", "top")
    if horizontal:
        first, last = x0 + low, x1 + high
        across = y0 + low if side == "bottom" else y1 + high
        places = [first, last]
    else:
        first, last = y0 + low, y1 + high
        across = x0 + low if side == "left" else x1 + high
        places = []
    start, stop = first + size + space, last - space
    if stop - start + 1e-9 >= size:
        places += contacts.fit(start, stop, layer)
    for place in places:
        place = round(place, 4)
        if horizontal:
            canvas.rect(layer, place, across, place + size, across + size)
        else:
            canvas.rect(layer, across, place, across + size, place + size)


def port_box(profile, hole):
    """A square of the met1 strap in the middle of the bottom side."""
    x0, y0, x1, _ = hole
    inner = profile.centre - STRAP_WIDTH / 2
    middle = tech.snap((x0 + x1) / 2)
    return (round(middle - STRAP_WIDTH / 2, 4), round(y0 - inner - STRAP_WIDTH, 4),
            round(middle + STRAP_WIDTH / 2, 4), round(y0 - inner, 4))
