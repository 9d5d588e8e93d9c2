from dataclasses import dataclass

from . import tech
from .cell import Canvas, Device
from .mos import flavour, size_text
from .strip import BUS, check_bins, check_device, draw_strip
from .tech import RULES, RuleError

STRAP = BUS                              # met2 from the gate bus down to the R bus
STRAP_GAP = 0.16                         # strap to the buses that it passes


@dataclass(frozen=True)
class MirrorParams:
    polarity: str
    w: float
    l: float
    reference: int            # units
    outputs: tuple            # units of each output
    dummies: int              # dummy gates at each end
    kit: str = tech.KIT
    vt: str = "std"

    def validate(self):
        check_device(self.polarity, self.w, self.l, self.kit, self.vt)
        tech.check_count("reference", self.reference, 1)
        if not isinstance(self.outputs, (tuple, list)) or not self.outputs:
            raise RuleError(f"outputs must be a tuple of unit counts, one for each output, not {self.outputs!r}")
        for index, units in enumerate(self.outputs, start=1):
            tech.check_count(f"output O{index}", units, 1)
        tech.check_count("dummies", self.dummies, 1)
        units = (self.reference, *self.outputs, self.dummies)
        check_bins(self.polarity, self.w, self.l, self.vt, [2 * count for count in units])

    @property
    def model(self):
        return tech.device_model(self.polarity, self.vt)

    @property
    def name(self):
        outputs = "_".join(str(units) for units in self.outputs)
        return (f"lic_{self.polarity[0]}mirror_{flavour(self.vt)}_w{size_text(self.w)}_l{size_text(self.l)}"
                f"_r{self.reference}_o{outputs}_dm{self.dummies}")

    @property
    def ports(self):
        return ["R"] + [f"O{index}" for index in range(1, len(self.outputs) + 1)] + ["S", "B"]


def unit_order(counts):
    """Drain net of each unit, left to right, for units per net in counts.

    Each net's units go in mirrored pairs about the centre. A net with an odd
    count has one unit left over, and the left-over units sit in the middle,
    the smallest counts nearest the centre.
    """
    singles = sorted((net for net, units in counts.items() if units % 2), key=lambda net: counts[net])
    middle = []
    for index, net in enumerate(singles):
        if index % 2:
            middle.insert(0, net)
        else:
            middle.append(net)

    # PAIRS SPREAD FROM THE MIDDLE OUT
    pairs = {net: units // 2 for net, units in counts.items()}
    half = sum(pairs.values())
    slots = []
    for order, (net, count) in enumerate(pairs.items()):
        slots += [((index + 0.5) * half / count, order, net) for index in range(count)]
    outward = [net for _, _, net in sorted(slots)]
    return outward[::-1] + middle + outward


def draw_mirror(polarity, w, l, reference, outputs, dummies, kit=tech.KIT, vt="std"):
    params = MirrorParams(polarity, w, l, reference, outputs, dummies, kit, vt)
    params.validate()
    canvas = Canvas(params.name)
    ports = params.ports
    counts = {"R": reference}
    for index, units in enumerate(outputs, start=1):
        counts[f"O{index}"] = units

    # one unit = two fingers that share a drain, source on both sides
    placed = [("R", net) for net in unit_order(counts)]
    strip = draw_strip(canvas, polarity, w, l, placed, dummies, "S",
                       top=["R"], bottom=["R", "S"] + ports[1:-2], vt=vt)

    # DIODE CONNECTION
    # The R bus is the one nearest the strip, so the strap at the left end
    # meets it without crossing another bus.
    gate_bus, drain_bus = strip.top["R"], strip.bottom["R"]
    x1 = round(-STRAP_GAP, 4)
    x0 = round(x1 - STRAP, 4)
    canvas.rect("met2", x0, drain_bus[1], x1, gate_bus[3])
    canvas.rect("met2", x0, gate_bus[1], gate_bus[0] + RULES["m2.1"], gate_bus[3])
    canvas.rect("met2", x0, drain_bus[1], drain_bus[0] + RULES["m2.1"], drain_bus[3])

    # PINS
    canvas.label("R", "met2", drain_bus)
    for name in ports[1:-2] + ["S"]:
        canvas.label(name, "met2", strip.bottom[name])
    canvas.label("B", "met1", strip.body)

    # Sign-off's LVS keeps a dummy whose gate sits on B, so the dummies
    # stand in the netlist as one off device from S to S.
    devices = []
    for net, units in counts.items():
        devices.append(Device("XM", [net, "R", "S", "B"], params.model,
                              {"w": round(w * 2 * units, 4), "l": l, "nf": 2 * units}))
    devices.append(Device("XM", ["S", "B", "S", "B"], params.model,
                          {"w": round(w * 2 * dummies, 4), "l": l, "nf": 2 * dummies}))
    return canvas.finish(devices, ports)
