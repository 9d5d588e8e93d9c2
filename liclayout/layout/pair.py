from dataclasses import dataclass

from . import tech
from .cell import Canvas, Device
from .mos import M1_STRIPE, flavour, size_text
from .strip import VIA, Flipped, check_bins, check_device, draw_strip, via
from .tech import RuleError

PORTS = ["D1", "D2", "G1", "G2", "S", "B"]

# JUMPERS BETWEEN THE ROWS (um)
JUMPER_GAP = 0.20            # strip edge to the inner jumper
JUMPER_PITCH = 0.42
JUMPERS = [                  # net, side (-1 left, 1 right), place counted out from the strip
    ("D1", -1, 0), ("S", -1, 1), ("G1", -1, 2),
    ("D2", 1, 0), ("S", 1, 1), ("G2", 1, 2),
]


@dataclass(frozen=True)
class PairParams:
    polarity: str
    w: float
    l: float
    fingers: int              # per side
    dummies: int              # dummy gates at each end of each row
    kit: str = tech.KIT
    vt: str = "std"

    def validate(self):
        check_device(self.polarity, self.w, self.l, self.kit, self.vt)
        tech.check_count("fingers", self.fingers, 1)
        tech.check_count("dummies", self.dummies, 1)
        if self.fingers % 4:
            raise RuleError(
                f"fingers = {self.fingers} per side cannot be drawn common-centroid: each side is built "
                f"from two-finger units, half of them in each of two rows, so fingers must be a multiple of 4")
        check_bins(self.polarity, self.w, self.l, self.vt, (self.fingers, 4 * self.dummies))

    @property
    def model(self):
        return tech.device_model(self.polarity, self.vt)

    @property
    def name(self):
        return (f"lic_{self.polarity[0]}pair_{flavour(self.vt)}_w{size_text(self.w)}_l{size_text(self.l)}"
                f"_nf{self.fingers}_dm{self.dummies}")


def unit_rows(fingers):
    # Each row alternates, so every row ends on one unit of each side. ABBA
    # rows put both ends of a row on one side, and after extraction an 8
    # finger pair drawn so showed 7 uV of systematic offset against 0.2 uV.
    upper = ["AB"[index % 2] for index in range(fingers // 2)]
    lower = ["BA"[index % 2] for index in range(fingers // 2)]
    return upper, lower


def draw_pair(polarity, w, l, fingers, dummies, kit=tech.KIT, vt="std"):
    params = PairParams(polarity, w, l, fingers, dummies, kit, vt)
    params.validate()
    canvas = Canvas(params.name)
    nets = {"A": ("G1", "D1"), "B": ("G2", "D2")}
    upper_units, lower_units = unit_rows(fingers)

    # TWO ROWS ABOUT ONE TAP
    # The lower row is the upper one flipped about the shared tap, with the
    # sides exchanged and the buses in reverse order. Each side then holds
    # the row ends and the outer buses equally often. The end units load
    # their outer source contact with one finger instead of two, and in one
    # row this gives a pair of 0.42 um fingers up to 1 mV of systematic
    # offset after extraction.
    upper = draw_strip(canvas, polarity, w, l, [nets[side] for side in upper_units], dummies, "S",
                       top=["G1", "G2"], bottom=["D1", "S", "D2"], vt=vt)
    flipped = Flipped(canvas, round(upper.tap[1] + upper.tap[3], 4))
    lower = draw_strip(flipped, polarity, w, l, [nets[side] for side in lower_units],
                       dummies, "S", top=["G2", "G1"], bottom=["D2", "S", "D1"], tap=False, vt=vt)

    # JUMPERS
    # Each net joins its two buses with a met1 jumper beside the strips. D1
    # and D2 are mirror images, and so are G1 and G2.
    for net, side, place in JUMPERS:
        buses = [upper.top.get(net) or upper.bottom[net],
                 flipped.place(lower.top.get(net) or lower.bottom[net])]
        if side < 0:
            x1 = round(-JUMPER_GAP - place * JUMPER_PITCH, 4)
            x0 = round(x1 - M1_STRIPE, 4)
        else:
            x0 = round(upper.right + JUMPER_GAP + place * JUMPER_PITCH, 4)
            x1 = round(x0 + M1_STRIPE, 4)
        canvas.rect("met1", x0, min(bus[1] for bus in buses), x1, max(bus[3] for bus in buses))
        for bus in buses:
            if side < 0:
                canvas.rect("met2", x0, bus[1], bus[0] + VIA, bus[3])
            else:
                canvas.rect("met2", bus[2] - VIA, bus[1], x1, bus[3])
            via(canvas, (x0 + x1) / 2, bus)

    # PINS
    for name in ("D1", "D2", "S"):
        canvas.label(name, "met2", upper.bottom[name])
    for name in ("G1", "G2"):
        canvas.label(name, "met2", upper.top[name])
    canvas.label("B", "met1", upper.body)

    # Sign-off's LVS keeps a dummy whose gate sits on B, so the dummies
    # stand in the netlist as one off device from S to S.
    size = {"w": round(w * fingers, 4), "l": l, "nf": fingers}
    dummy = {"w": round(w * 4 * dummies, 4), "l": l, "nf": 4 * dummies}
    devices = [Device("XM", ["D1", "G1", "S", "B"], params.model, dict(size)),
               Device("XM", ["D2", "G2", "S", "B"], params.model, dict(size)),
               Device("XM", ["S", "B", "S", "B"], params.model, dummy)]
    return canvas.finish(devices, PORTS)
