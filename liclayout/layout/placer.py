import importlib
import math
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass, field
from itertools import combinations
from pathlib import Path
from types import MappingProxyType

import klayout.db as db
import numpy as np
from scipy.optimize import linprog

from . import names, tech
from .rings import PTAP, STRAP_WIDTH, draw_ptap_ring

SYMBOLS = Path(__file__).resolve().parents[2] / "xschem"      # the primitive symbols

CUT_OF = {"met1": "via", "met2": "via2"}

# KIT RULES NOT IN TECH (um)
# Met3 and met4 keep the 0.4 um of m3.3cd and m4.5ab everywhere, because the MiM plates are
# wider than 3 um and a route may pass any of them.
SPACE = {
    "met1": 0.14,     # m1.2
    "via": 0.17,      # via.2
    "met2": 0.14,     # m2.2
    "via2": 0.20,     # via2.2
    "met3": 0.40,     # m3.3cd
    "via3": 0.20,     # via3.2
    "met4": 0.40,     # m4.5ab
}
CUTS = {"via": 0.15, "via2": 0.20, "via3": 0.20}   # via.1a, via2.1a, via3.1
VIA_M1 = ((0.085, 0.055), (0.055, 0.085))     # via.4a with via.5a on one pair of sides
VIA2_M2 = ((0.085, 0.04), (0.04, 0.085))      # via2.4 with via2.5
M3_TO_CAPM = 1.34          # capm.2b_a, 1.2 um from the capm grown by capm.3
VIA3_TO_CAPM = 0.14        # capm.5

# ROUTING GEOMETRY (um)
PAD2 = 0.38                # met2 under via and via2, over m2.4/m2.5 and via2.4/via2.5
WIRE = 0.34                # met3 drops and spines, met4 trunks: a via3 with via3.4 and m4.3
END = 0.20                 # met3 past the centre of its end via, over via3.5 and via2 with m3.4
TRUNK_END = 0.17           # met4 past the centre of its end via3, over m4.3
PITCH = WIRE + SPACE["met4"]
TRUNK_MIN = 1.0            # over m4.4a
PLATE_WIRE = 0.30          # m4.1, from a MiM top plate through the 1.2 um between plates
LANDING_DROP = 1.20        # MiM outline to the via3 that brings the top plate down, over capm.2b_a
SLACK = 0.50               # how far a jog or drop may stand beside its cell
REACH = 3.0                # how far past its cell a drop is checked against the pins of the cell
CELL_GAP = 2.00            # between cells in a row: nwell.2a, or met3 spacing beside two slacks
CLEAR = 0.60               # row outline to the nearest trunk
CHANNEL_MIN = 1.50
SIDE_GAP = 1.00            # core to the nearest spine, and spines to the ring
RING_GAP = 1.50            # ring to anything inside it, over nwell.2a
PIN_LENGTH = 1.00
JOG = 4.0                  # longest met2 jog from a met1 port to its drop
COLUMN_STEP = 0.05         # between the drop columns that a pin tries
SITE_STEP = 0.01           # between the via places on a short port
FINE_PORT = 2.0            # ports shorter than this are tried on SITE_STEP
SEARCH = 20000             # most trials when the pins of one part must be fitted together
PAD_MAX = 4 * PITCH        # most room added on each side of a crowded cell

MOS_KINDS = ("nfet", "pfet", "nfet_lvt", "pfet_lvt")
MIRRORED = {"D1": "D2", "D2": "D1", "G1": "G2", "G2": "G1"}
PAIR_KINDS = ("npair", "ppair", "npair_lvt", "ppair_lvt")
MIRROR = re.compile(r"([np])mirror(_lvt)?_\d+out")
PASSIVE_KINDS = ("mim", "xhigh_po")


class BuildError(ValueError):
    """A block description, netlist or schematic that the block build cannot draw."""


class Crowded(BuildError):
    """The pins of one part find no drop columns that keep them apart."""

    def __init__(self, part, message):
        super().__init__(message)
        self.part = part


def dbu(value):
    return tech.to_dbu(value)


SPACE_DBU = {layer: dbu(value) for layer, value in SPACE.items()}


def dbu_box(x0, y0, x1, y1):
    return (dbu(x0), dbu(y0), dbu(x1), dbu(y1))


def moved(box, dx, dy):
    return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)


# BLOCK DESCRIPTION
BANDS = ("n", "p", "passive")
FLIPS = {"": db.Trans.R0, "x": db.Trans.M90, "y": db.Trans.M0, "xy": db.Trans.R180}


@dataclass(frozen=True)
class Block:
    """What the placer must know of a block beyond its netlist."""
    top: str                                             # subcircuit and GDS cell
    ports: tuple                                         # in the order of the .subckt line
    left_ports: tuple                                    # the rest leave on the right
    ground: str                                          # net of the p-tap ring
    default_rows: dict = field(hash=False)               # band to the row of an instance the table does not name
    places: dict = field(default_factory=dict, hash=False)     # instance to (row, order in the row, flip)
    weights: dict = field(default_factory=dict, hash=False)    # net to its weight per um of span, else 1

    def __post_init__(self):
        top = self.top
        if not isinstance(top, str) or not re.fullmatch(r"[A-Za-z_]\w*", top):
            raise BuildError(f"a block's top cell must be a name of letters, digits and underscores, not {top!r}")

        def fail(message):
            raise BuildError(f"block {top}: {message}")

        ports = net_names(self.ports, "ports", fail)
        if not ports:
            fail("it has no ports")
        twice = sorted({port for port in ports if ports.count(port) > 1})
        if twice:
            fail(f"the ports {', '.join(twice)} are listed twice")
        left = net_names(self.left_ports, "left_ports", fail)
        strangers = [port for port in left if port not in ports]
        if strangers:
            fail(f"the left ports {', '.join(strangers)} are not among its ports {' '.join(ports)}")
        if self.ground not in ports:
            fail(f"the ground {self.ground!r} is not among its ports {' '.join(ports)}")

        places = mapping(self.places, "places", fail)
        for instance, place in places.items():
            if not isinstance(instance, str):
                fail(f"the placement table names the instance {instance!r}, which is not a string")
            if not (isinstance(place, tuple) and len(place) == 3 and whole(place[0]) and whole(place[1])
                    and isinstance(place[2], str) and place[2] in FLIPS):
                fail(f"the placement of {instance} is {place!r}, not (row, order, flip) with a row "
                     f"and an order from 0 and a flip of {', '.join(repr(flip) for flip in FLIPS)}")
        rows = mapping(self.default_rows, "default_rows", fail)
        if sorted(rows, key=str) != sorted(BANDS) or not all(whole(row) for row in rows.values()):
            fail(f"default_rows is {dict(rows)!r}, not a row from 0 for each of the bands {', '.join(BANDS)}")
        weights = mapping(self.weights, "weights", fail)
        for net, weight in weights.items():
            if (not isinstance(net, str) or isinstance(weight, bool) or not isinstance(weight, (int, float))
                    or not 0 <= weight < math.inf):
                fail(f"the weight of net {net!r} is {weight!r}, not a number from 0")

        for name, value in (("ports", tuple(ports)), ("left_ports", tuple(left)), ("places", places),
                            ("default_rows", rows), ("weights", weights)):
            object.__setattr__(self, name, value)


def whole(value):
    return isinstance(value, int) and not isinstance(value, bool) and value >= 0


def net_names(value, what, fail):
    if not isinstance(value, (tuple, list)) or not all(isinstance(net, str) and re.fullmatch(r"\S+", net)
                                                       for net in value):
        fail(f"{what} must be a tuple of net names, not {value!r}")
    return list(value)


def mapping(value, what, fail):
    if not isinstance(value, (dict, MappingProxyType)):
        fail(f"{what} must be a dict, not {value!r}")
    return MappingProxyType(dict(value))


# NETLIST
@dataclass
class Instance:
    name: str
    cell: str
    nets: list


@dataclass
class Netlist:
    name: str
    ports: list
    instances: list
    text: str


def read_netlist(text, top):
    """The subcircuit top of a SPICE netlist as xschem writes it."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)
    start = next((index for index, line in enumerate(lines)
                  if line.lower().startswith(".subckt ") and line.split()[1] == top), None)
    if start is None:
        raise BuildError(f"the netlist holds no .subckt {top}")
    ports = lines[start].split()[2:]
    instances, body = [], []
    for line in lines[start + 1:]:
        if line.lower().startswith(".ends"):
            break
        body.append(line)
        words = line.split()
        if not words[0].upper().startswith("X"):
            raise BuildError(f"{top} may hold only primitive cells, not the element '{line}'")
        if len(words) < 3:
            raise BuildError(f"cannot read the instance line '{line}'")
        instances.append(Instance(words[0], words[-1], words[1:-1]))
    else:
        raise BuildError(f".subckt {top} has no .ends")
    subckt = "\n".join([lines[start]] + body + [".ends"]) + "\n"
    return Netlist(top, ports, instances, subckt)


def schematic_places(path, primitives_only=False):
    """Instance name to (x, y) in an xschem schematic, for every instance or only those with a cell."""
    places = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"C \{[^}]*\} (\S+) (\S+) \S+ \S+ \{(.*)", line)
        if not match:
            continue
        name = re.search(r"\bname=(\S+?)[\s}]", match.group(3) + " ")
        if name and (not primitives_only or re.search(r"\bcell=", match.group(3))):
            places[name.group(1)] = (float(match.group(1)), float(match.group(2)))
    return places


def netlist_schematic(schematic, folder, xschem="xschem"):
    """Netlist an xschem schematic in batch, with its own folder and the primitive symbols on the library path."""
    schematic = Path(schematic).resolve()
    if shutil.which(xschem) is None:
        raise BuildError(f"{xschem} is not on the PATH, so {schematic.name} cannot be netlisted")
    if not schematic.is_file():
        raise BuildError(f"no schematic at {schematic}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = list(dict.fromkeys([schematic.parent, SYMBOLS.resolve()]))
    (folder / "xschemrc").write_text(
        "set XSCHEM_LIBRARY_PATH {}\n"
        + "".join(f"append XSCHEM_LIBRARY_PATH :{path}\n" for path in paths)
        + "append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices\n")
    output = folder / f"{schematic.stem}.xschem.spice"
    output.unlink(missing_ok=True)
    # xschem 3.4.7 may exit 10 after a good batch netlist, so the netlist itself is judged
    run = subprocess.run([xschem, "-q", "-x", "-n", "-s", "-r", "--no_x", "--rcfile", "xschemrc",
                          "--tcl", "set top_is_subckt 1", "-o", str(folder), "-N", output.name, str(schematic)],
                         cwd=folder, capture_output=True, text=True, timeout=120)
    if run.returncode not in (0, 10) or not output.is_file():
        raise BuildError(f"xschem did not netlist {schematic.name} (exit {run.returncode}): "
                         f"{(run.stderr or run.stdout).strip()[-400:]}")
    text = output.read_text()
    missing = sorted(set(schematic_places(schematic, primitives_only=True)) - set(read_instance_names(text)))
    if missing:
        raise BuildError(f"xschem left {', '.join(missing)} out of the netlist of {schematic.name}; "
                         "is a symbol missing from the library path?")
    check_pins(text, schematic)
    return text


def check_pins(text, schematic):
    """Refuse a schematic whose pins differ from the ports of its symbol.

    xschem writes the .subckt ports from the block's symbol where there is one, and its
    *.PININFO line from the schematic's pins, so a pin missing on either side passes silently.
    """
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    subckt = next((line.split()[2:] for line in lines if line.lower().startswith(".subckt ")), None)
    pininfo = next((line.split()[1:] for line in lines if line.startswith("*.PININFO")), None)
    if subckt is None or pininfo is None:
        raise BuildError(f"xschem wrote no {'.subckt' if subckt is None else '*.PININFO'} line for {schematic.name}")
    pins = [word.split(":")[0] for word in pininfo]
    absent = [port for port in subckt if port not in pins]
    if absent:
        raise BuildError(f"{', '.join(absent)} {'is a port' if len(absent) == 1 else 'are ports'} of the symbol "
                         f"but no pin of {schematic.name}")
    extra = [pin for pin in pins if pin not in subckt]
    if extra:
        raise BuildError(f"{', '.join(extra)} {'is a pin' if len(extra) == 1 else 'are pins'} of {schematic.name} "
                         "but no port of its symbol")


def read_instance_names(text):
    return [line.split()[0] for line in text.splitlines() if line[:1].upper() == "X"]


# CELLS
@dataclass
class Pin:
    instance: str
    port: str
    net: str
    layer: str
    box: tuple                       # cell coordinates, dbu


@dataclass
class Part:
    """One instance of a primitive cell and where it sits."""
    instance: Instance
    recipe: names.Recipe
    cell: object
    band: str
    order: tuple
    row: int = 0
    flip: str = ""                   # "x" mirrors the cell left to right, "y" bottom to top
    geometry: "Shapes" = None
    pins: list = field(default_factory=list)
    dx: int = 0
    dy: int = 0
    outline: tuple = None            # bbox with the access shapes, part coordinates, dbu
    pad: int = 0                     # room for drops on each side of the cell, dbu
    early: int = 0                   # planned ahead of the parts with a lower count, after it found no columns
    bare: "Shapes" = None            # the cell's own shapes, before any access

    @property
    def name(self):
        return self.instance.name

    @property
    def box(self):
        """The cell's bbox and pad in part coordinates, which are cell coordinates after the flip."""
        box = self.cell.top.bbox()
        x0, y0, x1, y1 = flipped((box.left, box.bottom, box.right, box.top), self.flip)
        return (x0 - self.pad, y0, x1 + self.pad, y1)


def flipped(box, flip):
    x0, y0, x1, y1 = box
    if "x" in flip:
        x0, x1 = -x1, -x0
    if "y" in flip:
        y0, y1 = -y1, -y0
    return (x0, y0, x1, y1)


def band_of(instance, recipe, top):
    kind = recipe.kind
    if kind in MOS_KINDS or kind in PAIR_KINDS:
        return kind[0]
    if MIRROR.fullmatch(kind):
        return kind[0]
    if kind in PASSIVE_KINDS:
        return "passive"
    raise BuildError(f"{instance.name} is a {kind} cell ({instance.cell}), which the {top} build does not place")


def draw_cells(netlist, ports):
    """Draw every cell the netlist names and check the connections. Returns {instance: (recipe, cell)}."""
    if list(netlist.ports) != list(ports):
        raise BuildError(f".subckt {netlist.name} has ports {' '.join(netlist.ports)}, not {' '.join(ports)}")
    cache, drawn, seen = {}, {}, set()
    for instance in netlist.instances:
        if instance.name in seen:
            raise BuildError(f"instance {instance.name} appears twice")
        seen.add(instance.name)
        if instance.cell not in cache:
            try:
                recipe = names.parse(instance.cell)
                cache[instance.cell] = (recipe, recipe.draw())
            except ValueError as error:
                raise BuildError(f"{instance.name} names cell {instance.cell}, which cannot be drawn: {error}") from None
        recipe, cell = cache[instance.cell]
        if len(instance.nets) != len(cell.ports):
            raise BuildError(f"{instance.name} connects {len(instance.nets)} nets to {instance.cell}, "
                             f"which has the {len(cell.ports)} ports {' '.join(cell.port_names())}")
        drawn[instance.name] = (recipe, cell)

    # EVERY NET TWICE
    pins = {}
    for instance in netlist.instances:
        for port, net in zip(drawn[instance.name][1].port_names(), instance.nets):
            pins.setdefault(net, []).append(f"{instance.name}.{port}")
    for net, where in pins.items():
        if len(where) == 1 and net not in netlist.ports:
            raise BuildError(f"pin {where[0]} is unconnected: net {net} reaches no other pin or port")
    for port in netlist.ports:
        if port not in pins:
            raise BuildError(f"port {port} reaches no instance")
    return drawn


# SHAPES FOR SPACING CHECKS
class Shapes:
    """Boxes by layer, in dbu, with the spacing checks of the routing layers."""

    def __init__(self):
        self.lists = {}
        self.arrays = {}

    def add(self, layer, box):
        self.lists.setdefault(layer, []).append(tuple(box))
        self.arrays.pop(layer, None)

    def copy(self):
        shapes = Shapes()
        shapes.lists = {layer: list(boxes) for layer, boxes in self.lists.items()}
        return shapes

    def array(self, layer):
        if layer not in self.arrays:
            self.arrays[layer] = np.array(self.lists.get(layer, []), dtype=np.int64).reshape(-1, 4)
        return self.arrays[layer]

    @classmethod
    def of_cell(cls, cell, flip=""):
        shapes = cls()
        layout = cell.layout
        for layer in list(SPACE) + ["capm"]:
            index = layout.find_layer(*tech.LAYERS[layer])
            if index is None:
                continue
            iterator = cell.top.begin_shapes_rec(index)
            while not iterator.at_end():
                box = iterator.shape().bbox().transformed(iterator.trans())
                shapes.add(layer, flipped((box.left, box.bottom, box.right, box.top), flip))
                iterator.next()
        return shapes

    def component(self, layer, box):
        """Indices of the boxes joined to box through touching boxes of one layer."""
        boxes = self.array(layer)
        if not len(boxes):
            return set()
        found, frontier = set(), [tuple(box)]
        while frontier:
            probe = frontier.pop()
            touching = np.nonzero(gaps(boxes, probe) == 0)[0]
            for index in touching:
                if index not in found:
                    found.add(int(index))
                    frontier.append(tuple(boxes[index]))
        return found


def gaps(boxes, box):
    dx = np.maximum(0, np.maximum(boxes[:, 0] - box[2], box[0] - boxes[:, 2]))
    dy = np.maximum(0, np.maximum(boxes[:, 1] - box[3], box[1] - boxes[:, 3]))
    return np.hypot(dx, dy)


def inside(box, outer):
    return outer[0] <= box[0] and outer[1] <= box[1] and box[2] <= outer[2] and box[3] <= outer[3]


def clear(shapes, new, own=None):
    """Whether the new (layer, box) pieces keep their spacing to shapes.

    own maps a layer to the indices of its boxes that the new pieces join. Those may touch
    the new pieces, but must not come closer without touching, which would leave a notch.
    """
    own = own or {}
    for layer, box in new:
        if not spaced(shapes, layer, box, own.get(layer, set())):
            return False
        capm = shapes.array("capm")
        if layer == "via3" or (layer == "met3" and not own.get("met3")):
            limit = dbu(M3_TO_CAPM if layer == "met3" else VIA3_TO_CAPM)
            if len(capm) and (gaps(capm, box) < limit).any():
                return False
    return True


def apart(first, second):
    """Whether two lists of (layer, box) pieces keep their spacing."""
    for layer, box in first:
        limit = SPACE_DBU[layer]
        for other_layer, other in second:
            if other_layer != layer:
                continue
            dx = max(0, other[0] - box[2], box[0] - other[2])
            dy = max(0, other[1] - box[3], box[1] - other[3])
            if dx * dx + dy * dy < limit * limit:
                return False
    return True


def spaced(shapes, layer, box, joined):
    boxes = shapes.array(layer)
    if not len(boxes):
        return True
    distance = gaps(boxes, box)
    near = [int(index) for index in np.nonzero(distance < SPACE_DBU[layer])[0]]
    if any(index not in joined for index in near):
        return False
    if any(inside(box, tuple(boxes[index])) for index in joined):
        return True
    return not any(distance[index] > 0 for index in near)


# ACCESS FROM A PORT TO ITS DROP
@dataclass
class Access:
    pin: Pin
    direction: int                   # 1 up, -1 down
    channel: int
    x: int                           # centre of the drop, cell coordinates
    y: int                           # where the drop starts
    shapes: list                     # (layer, box) in cell coordinates
    jog: int = 0

    def pieces(self, reach):
        return self.shapes + [self.drop(reach)]

    def drop(self, reach):
        """The met3 drop from its start to the y reach, cell coordinates."""
        half = dbu(WIRE / 2)
        if self.direction > 0:
            return ("met3", (self.x - half, self.y - dbu(END), self.x + half, reach))
        return ("met3", (self.x - half, reach, self.x + half, self.y + dbu(END)))


def centred(x, y, half_x, half_y):
    return (x - half_x, y - half_y, x + half_x, y + half_y)


class Planner:
    """Legal via stacks and drop columns for the pins of one part, in the part's coordinates."""

    def __init__(self, part, free):
        self.shapes = part.geometry
        self.free = free                 # (channel, x0, x1 in part coordinates) -> bool
        self.bbox = part.box

    def reach(self, direction):
        margin = dbu(REACH)
        return self.bbox[3] + margin if direction > 0 else self.bbox[1] - margin

    def drop_clear(self, access, own=None):
        layer, box = access.drop(self.reach(access.direction))
        if not self.free(access.channel, box[0], box[2]):
            return False
        return clear(self.shapes, [(layer, box)], own)

    def columns(self, pin, anchor=0):
        """Drop columns that the pin can reach, on a 0.05 um pitch from anchor."""
        half = dbu(WIRE / 2)
        reach = {"met1": dbu(JOG), "met4": self.bbox[2] - self.bbox[0]}.get(pin.layer, 0)
        low = max(pin.box[0] - reach, self.bbox[0] + half - dbu(SLACK))
        high = min(pin.box[2] + reach, self.bbox[2] - half + dbu(SLACK))
        step = dbu(COLUMN_STEP)
        first, last = math.ceil((low - anchor) / step), math.floor((high - anchor) / step)
        return [anchor + index * step for index in range(first, last + 1)]

    def candidates(self, pin, direction, channel, columns):
        method = {"met1": self.from_met1, "met2": self.from_met2, "met3": self.from_met3,
                  "met4": self.from_met4}.get(pin.layer)
        if method is None:
            raise BuildError(f"{pin.instance}.{pin.port} is on {pin.layer}, which the router does not reach")
        return method(pin, direction, channel, columns)

    def ys(self, pin, half):
        low, high = pin.box[1], pin.box[3]
        options = [(low + high) // 2, low + half, high - half]
        return list(dict.fromkeys(snap(value) for value in options))

    def via_sites(self, pin, xs, cut, enclosures, own, layer):
        """(x, y, shapes) of a legal cut with its pad on the port, for each x of xs where one fits."""
        sites = []
        low = max(pin.box[0] - dbu(0.1), self.bbox[0] - dbu(SLACK) + dbu(PAD2 / 2))
        high = min(pin.box[2] + dbu(0.1), self.bbox[2] + dbu(SLACK) - dbu(PAD2 / 2))
        for x in xs:
            if not low <= x <= high:
                continue
            for ex, ey in enclosures:
                found = None
                for y in self.ys(pin, cut + dbu(ey)):
                    via = centred(x, y, cut, cut)
                    pad = centred(x, y, cut + dbu(ex), cut + dbu(ey))
                    pieces = [(CUT_OF[layer], via), (layer, pad)]
                    if gaps(np.array([pad]), pin.box)[0] == 0 and clear(self.shapes, pieces, own):
                        found = (x, y, pieces)
                        break
                if found:
                    sites.append(found)
                    break
        return sites

    def from_met1(self, pin, direction, channel, columns):
        own = {"met1": self.shapes.component("met1", pin.box)}
        xs = set(columns)
        if pin.box[2] - pin.box[0] < dbu(FINE_PORT):
            step = dbu(SITE_STEP)
            xs |= set(range(math.ceil(pin.box[0] / step) * step - dbu(0.1), pin.box[2] + dbu(0.1) + 1, step))
        sites = self.via_sites(pin, sorted(xs), dbu(CUTS["via"] / 2), VIA_M1, own, "met1")
        if not sites:
            return []
        xs = np.array([site[0] for site in sites])
        half = dbu(PAD2 / 2)
        cut = dbu(CUTS["via2"] / 2)
        wire, jog = dbu(WIRE / 2), dbu(JOG)
        found = []
        for x2 in columns:
            if not self.free(channel, x2 - wire, x2 + wire):
                continue
            drops = {}
            for index in np.argsort(np.abs(xs - x2), kind="stable"):
                x, y, lower = sites[index]
                if abs(x - x2) > jog:
                    break
                bar = (min(x, x2) - half, y - half, max(x, x2) + half, y + half)
                upper = [("met2", bar), ("via2", centred(x2, y, cut, cut))]
                access = Access(pin, direction, channel, x2, y, lower + upper, abs(x2 - x))
                if not clear(self.shapes, upper):
                    continue
                if y not in drops:
                    drops[y] = self.drop_clear(access)
                if drops[y]:
                    found.append(access)
                    break
        return found

    def from_met2(self, pin, direction, channel, columns):
        own = {"met2": self.shapes.component("met2", pin.box)}
        sites = {site[0]: site for site in self.via_sites(pin, columns, dbu(CUTS["via2"] / 2), VIA2_M2, own, "met2")}
        found = []
        for x in columns:
            if x in sites:
                access = Access(pin, direction, channel, x, sites[x][1], sites[x][2])
                if self.drop_clear(access):
                    found.append(access)
        return found

    def from_met3(self, pin, direction, channel, columns):
        # the drop leaves the plate from its edge on the side of the channel
        own = {"met3": self.shapes.component("met3", pin.box)}
        start = pin.box[1] + dbu(END) if direction > 0 else pin.box[3] - dbu(END)
        half = dbu(WIRE / 2)
        found = []
        for x in columns:
            if pin.box[0] <= x - half and x + half <= pin.box[2]:
                access = Access(pin, direction, channel, x, start, [])
                if self.drop_clear(access, own):
                    found.append(access)
        return found

    def from_met4(self, pin, direction, channel, columns):
        # A MiM top plate leaves on met4 through a gap between the dummy plates around it, and
        # comes down to met3 below the cell. Magic does not stack a via4 on the plate's own via3.
        if direction > 0:
            return []
        own = {"met4": self.shapes.component("met4", pin.box)}
        half = dbu(PLATE_WIRE / 2)
        cut = dbu(CUTS["via3"] / 2)
        pad = dbu(WIRE / 2)
        landing = self.bbox[1] - dbu(LANDING_DROP)
        found = []
        for x in columns:
            for y in self.ys(pin, half):
                if x + half < pin.box[0]:
                    stub = (x - half, y - half, pin.box[0], y + half)
                elif x - half > pin.box[2]:
                    stub = (pin.box[2], y - half, x + half, y + half)
                else:
                    stub = (x - half, y - half, x + half, y + half)
                shapes = [("met4", stub), ("met4", (x - half, landing - pad, x + half, y + half)),
                          ("met4", centred(x, landing, pad, pad)), ("via3", centred(x, landing, cut, cut))]
                access = Access(pin, direction, channel, x, landing, shapes)
                if clear(self.shapes, shapes, own) and self.drop_clear(access):
                    found.append(access)
                    break
        return found


# PLACEMENT TABLE
def table_place(instance, band, block, fallback):
    """Row, order and flip of an instance, from the block's table or else at the end of its band's row."""
    if instance.name not in block.places:
        return block.default_rows[band], (1, fallback), ""
    row, order, flip = block.places[instance.name]
    return row, (0, order), flip


# PLACEMENT IN X
WIDTH_WEIGHT = 1.0         # per um of core width
MIRROR_MIN = 0.5           # centre of a pair to each of its two mirrored drops


def place_x(rows, block, weights=None, width_weight=WIDTH_WEIGHT):
    """Left edges of the parts in um, in row order, and the preferred x of every pin.

    A linear program shortens the weighted span of every net over the x at which its pins
    are reached, with the cells of a row in their order and CELL_GAP apart.
    """
    weights = block.weights if weights is None else weights
    variables = {}

    def variable(key, low=None, high=None):
        variables.setdefault(key, (len(variables), low, high))
        return variables[key][0]

    upper, upper_bound, equal, equal_bound = [], [], [], []

    def less(terms, bound):
        upper.append(terms)
        upper_bound.append(bound)

    um = tech.DBU
    width = variable("width", 0)
    spans = {}
    for row in rows:
        for before, after in zip(row, row[1:]):
            size = (before.box[2] - before.box[0]) * um
            less({variable(before.name, 0): 1, variable(after.name, 0): -1}, -size - CELL_GAP)
        for part in row:
            left = variable(part.name, 0)
            less({left: 1, width: -1}, -(part.box[2] - part.box[0]) * um)
            for pin in part.pins:
                point = variable((part.name, pin.port))
                low, high = (pin.box[0] - part.box[0]) * um, (pin.box[2] - part.box[0]) * um
                less({left: 1, point: -1}, -low)
                less({point: 1, left: -1}, high)
                span = spans.setdefault(pin.net, (variable(("net", pin.net, "low")), variable(("net", pin.net, "high"))))
                less({span[0]: 1, point: -1}, 0)
                less({point: 1, span[1]: -1}, 0)
            if part.recipe.kind in PAIR_KINDS:
                ports = {pin.port: pin for pin in part.pins}
                for first, second in (("D1", "D2"), ("G1", "G2")):
                    a, b = ports[first].box, ports[second].box
                    centre = (a[0] + a[2] + b[0] + b[2]) / 4 - part.box[0]
                    reach = (min(a[2] - a[0], b[2] - b[0]) / 2) * um
                    offset = variable((part.name, first + second), MIRROR_MIN, max(MIRROR_MIN, reach))
                    equal.append({variable((part.name, first)): 1, left: -1, offset: 1})
                    equal_bound.append(centre * um)
                    equal.append({variable((part.name, second)): 1, left: -1, offset: -1})
                    equal_bound.append(centre * um)
    for net, (low, high) in spans.items():
        if net in block.ports:
            if net in block.left_ports:
                less({low: 1}, 0)
            else:
                less({width: 1, high: -1}, 0)

    cost = np.zeros(len(variables))
    cost[width] = width_weight
    for net, (low, high) in spans.items():
        cost[high] += weights.get(net, 1)
        cost[low] -= weights.get(net, 1)
    # A slight pull to the left settles the cells that no net holds
    for row in rows:
        for part in row:
            cost[variables[part.name][0]] += 1e-3

    def matrix(lines):
        table = np.zeros((len(lines), len(variables)))
        for index, terms in enumerate(lines):
            for column, value in terms.items():
                table[index, column] = value
        return table

    bounds = [None] * len(variables)
    for index, low, high in variables.values():
        bounds[index] = (low, high)
    result = linprog(cost, A_ub=matrix(upper), b_ub=upper_bound, A_eq=matrix(equal) if equal else None,
                     b_eq=equal_bound or None, bounds=bounds, method="highs")
    if result.status != 0:
        raise BuildError(f"the placement in x has no solution: {result.message}")
    value = {key: result.x[index] for key, (index, _, _) in variables.items()}
    lefts = {part.name: value[part.name] for row in rows for part in row}
    points = {(part.name, pin.port): value[(part.name, pin.port)] for row in rows for part in row for pin in part.pins}
    return lefts, points


# CHANNELS FOR EACH NET
def channel_sets(pins_by_net, rows, ground):
    """For each net, the channels that hold its trunks, fewest first, then shortest drops."""
    chosen = {}
    for net, pins in pins_by_net.items():
        options = []
        for pin, part in pins:
            box = part.box
            up = box[3] - pin.box[3]
            down = pin.box[1] - box[1]
            allowed = {part.row + 1: up, part.row: down}
            if pin.layer in ("met3", "met4"):
                allowed = {part.row: down}
            options.append(allowed)
        if net == ground:
            options.append({0: 0})
        best = None
        for count in range(1, rows + 2):
            for subset in combinations(range(rows + 1), count):
                if all(any(channel in option for channel in subset) for option in options):
                    cost = sum(min(length for channel, length in option.items() if channel in subset)
                               for option in options)
                    if best is None or cost < best[0]:
                        best = (cost, subset)
            if best:
                break
        chosen[net] = best[1]
    return chosen


# THE LAYOUT
@dataclass
class Trunk:
    net: str
    channel: int
    x0: int
    x1: int
    track: int = 0


class Floorplan:
    """Places the parts in rows, routes every net in metal and closes a p-tap ring around them."""

    def __init__(self, netlist, drawn, block, places=None):
        self.block = block
        places = places or {}
        self.parts = []
        for index, instance in enumerate(netlist.instances):
            recipe, cell = drawn[instance.name]
            band = band_of(instance, recipe, block.top)
            row, order, flip = table_place(instance, band, block, places.get(instance.name, (index, 0.0)))
            part = Part(instance, recipe, cell, band, order, row, flip)
            if "y" in flip and any(port.layer in ("met3", "met4") for port in cell.ports):
                raise BuildError(f"{instance.name} cannot be flipped bottom to top: its pins leave only downwards")
            # The body of every nfet and the ring of every resistor tap the one substrate
            tap = "B" if band == "n" else "SUB" if recipe.kind == "xhigh_po" else None
            net = dict(zip(cell.port_names(), instance.nets)).get(tap, block.ground)
            if net != block.ground:
                raise BuildError(f"{instance.name} ties its pin {tap} to {net}, but that pin taps the substrate, "
                                 f"which the ring ties to {block.ground}")
            self.parts.append(part)
        for part in self.parts:
            part.bare = Shapes.of_cell(part.cell, part.flip)
            for port, net in zip(part.cell.ports, part.instance.nets):
                part.pins.append(Pin(part.name, port.name, net, port.layer, flipped(dbu_box(*port.box), part.flip)))
        self.restart()

    def restart(self):
        for part in self.parts:
            part.geometry = part.bare.copy()
        self.accesses = []
        self.reserved = {}

    # PLACE IN X
    def place_columns(self):
        numbers = sorted({part.row for part in self.parts})
        self.rows = [sorted((part for part in self.parts if part.row == number), key=lambda part: part.order)
                     for number in numbers]
        lefts, points = place_x(self.rows, self.block)
        for row_index, row in enumerate(self.rows):
            x = None
            for part in row:
                part.row = row_index
                left = snap(dbu(lefts[part.name]))
                x = left if x is None else max(left, x)
                part.dx = x - part.box[0]
                x += part.box[2] - part.box[0] + dbu(CELL_GAP)
        shift = min(part.dx + part.box[0] for part in self.parts)
        for part in self.parts:
            part.dx -= shift
        self.prefer = {key: snap(dbu(value)) - shift for key, value in points.items()}
        self.core = (0, max(part.dx + part.box[2] for part in self.parts))

    # PLAN EVERY PIN
    def free(self, part):
        def check(channel, x0, x1):
            return self.column_free(channel, x0 + part.dx, x1 + part.dx)
        return check

    def column_free(self, channel, x0, x1):
        space = dbu(SPACE["met3"])
        return all(x0 >= b + space or x1 <= a - space for a, b in self.reserved.get(channel, []))

    def reserve(self, channel, x):
        half = dbu(WIRE / 2)
        self.reserved.setdefault(channel, []).append((x - half, x + half))

    def plan(self):
        pins_by_net = {}
        for part in self.parts:
            for pin in part.pins:
                pins_by_net.setdefault(pin.net, []).append((pin, part))
        self.channels = channel_sets(pins_by_net, len(self.rows), self.block.ground)
        crowded = sorted(self.parts, key=lambda part: (-part.early, part.recipe.kind not in PAIR_KINDS,
                                                       -len(part.pins) / (part.box[2] - part.box[0]), part.name))
        for part in crowded:
            self.plan_part(part)

    def directions(self, part, pin):
        box = part.box
        choices = []
        for channel, direction, length in ((part.row + 1, 1, box[3] - pin.box[3]), (part.row, -1, pin.box[1] - box[1])):
            if direction > 0 and pin.layer in ("met3", "met4"):
                continue
            if channel in self.channels[pin.net]:
                choices.append((length, direction, channel))
        return [(direction, channel) for _, direction, channel in sorted(choices)]

    def options(self, part, pin, planner, anchor=0):
        """Every access of one pin, the nearer channel first, then the shortest jog and the column nearest its net."""
        found = []
        prefer = self.prefer[(part.name, pin.port)] - part.dx
        for direction, channel in self.directions(part, pin):
            accesses = planner.candidates(pin, direction, channel, planner.columns(pin, anchor))
            found += sorted(accesses, key=lambda access: (access.jog, abs(access.x - prefer)))
        return found

    def plan_part(self, part):
        planner = Planner(part, self.free(part))
        reach = {direction: planner.reach(direction) for direction in (-1, 1)}
        by_port = {pin.port: pin for pin in part.pins}
        variables, paired = [], set()
        if part.recipe.kind in PAIR_KINDS:
            # the two sides of a pair leave at mirrored places about the pair's centre
            for left, right in (("G1", "G2"), ("D1", "D2")):
                first, second = by_port[left], by_port[right]
                centre = (first.box[0] + first.box[2] + second.box[0] + second.box[2]) // 4
                lefts = self.options(part, first, planner, centre)
                rights = {}
                for access in self.options(part, second, planner, centre):
                    rights.setdefault(access.x, access)
                mirrored = []
                for access in lefts:
                    twin = rights.get(2 * centre - access.x)
                    if twin and access.x < twin.x and apart(access.pieces(reach[access.direction]),
                                                            twin.pieces(reach[twin.direction])):
                        mirrored.append((access, twin))
                if mirrored:
                    quarter = (first.box[2] - first.box[0]) // 4
                    mirrored.sort(key=lambda two: abs(centre - two[0].x - quarter))
                    variables.append((f"{left} and {right}", mirrored))
                    paired |= {left, right}
        for pin in part.pins:
            if pin.port not in paired:
                variables.append((pin.port, [(access,) for access in self.options(part, pin, planner)]))
        chosen = self.fit(part, variables, reach)
        if chosen is None:
            chosen = self.widen(part, planner, variables, paired, reach)
        for option in chosen:
            for access in option:
                self.commit(part, access, reach)

    def widen(self, part, planner, variables, paired, reach):
        """Open the other channel to the nets of the part's pins, one at a time, until they fit.

        A pin may find the columns under or over its cell taken by the row on the other side
        of the channel. Its net then gets a trunk in the channel on the other side too, and a spine.
        """
        box = part.box
        single = []
        for pin in part.pins:
            if pin.port in paired or pin.layer not in ("met1", "met2") or len(self.directions(part, pin)) > 1:
                continue
            direction, channel = self.directions(part, pin)[0]
            other = part.row if direction > 0 else part.row + 1
            length = pin.box[1] - box[1] if direction > 0 else box[3] - pin.box[3]
            single.append((length, pin.port, pin, other))
        for _, port, pin, other in sorted(single):
            self.channels[pin.net] = tuple(sorted(set(self.channels[pin.net]) | {other}))
            index = next(index for index, (name, _) in enumerate(variables) if name == port)
            variables[index] = (port, [(access,) for access in self.options(part, pin, planner)])
            chosen = self.fit(part, variables, reach)
            if chosen is not None:
                return chosen
        ports = ", ".join(port for port, _ in variables)
        raise Crowded(part, f"the pins of {part.name} ({ports}) cannot all leave the cell: "
                            "no set of drop columns keeps them apart")

    def fit(self, part, variables, reach):
        """One option per variable, all clear of each other, or None.

        A depth-first search that takes the variable with the fewest options left, and drops
        from every other variable the options that collide with each choice.
        """
        pieces = [[[piece for access in option for piece in access.pieces(reach[access.direction])]
                   for option in options] for _, options in variables]
        trials = 0

        def search(left):
            nonlocal trials
            if not left:
                return {}
            index = min(left, key=lambda key: len(left[key]))
            for choice in left[index]:
                trials += 1
                if trials > SEARCH:
                    return None
                narrowed = {}
                for other, options in left.items():
                    if other != index:
                        narrowed[other] = [option for option in options
                                           if apart(pieces[index][choice], pieces[other][option])]
                        if not narrowed[other]:
                            break
                else:
                    found = search(narrowed)
                    if found is not None:
                        found[index] = choice
                        return found
            return None

        if any(not options for _, options in variables):
            return None
        found = search({index: list(range(len(options))) for index, (_, options) in enumerate(variables)})
        if found is None:
            return None
        return [variables[index][1][found[index]] for index in range(len(variables))]

    def commit(self, part, access, reach):
        for layer, box in access.pieces(reach[access.direction]):
            part.geometry.add(layer, box)
        self.reserve(access.channel, access.x + part.dx)
        self.accesses.append((part, access))

    # SPINES, RING TIE AND TRUNKS
    def spines(self):
        """Nets with trunks in more than one channel get a met3 riser across the rows between.

        The riser stands in the free column that adds the least trunk, over the cells if need
        be. A net that finds no such column gets a spine beside the core.
        """
        self.spine = {}
        sides = {-1: [], 1: []}
        centre = sum(self.core) / 2
        for net, channels in sorted(self.channels.items(), key=lambda item: (-len(item[1]), item[0])):
            if len(channels) < 2:
                continue
            x = self.riser(net, channels)
            if x is not None:
                self.spine[net] = x
                for channel in range(channels[0], channels[-1] + 1):
                    self.reserve(channel, x)
                continue
            xs = [part.dx + access.x for part, access in self.accesses if access.pin.net == net]
            if net in self.block.ports:
                side = -1 if net in self.block.left_ports else 1
            else:
                side = -1 if np.mean(xs) < centre else 1
            sides[side].append(net)
        beside = []
        for side, nets in sides.items():
            edge = self.core[0] - dbu(SIDE_GAP) if side < 0 else self.core[1] + dbu(SIDE_GAP)
            for index, net in enumerate(nets):
                self.spine[net] = edge + side * (dbu(WIRE / 2) + index * dbu(PITCH))
                beside.append(self.spine[net])
        left = [x - dbu(WIRE / 2) - dbu(SIDE_GAP) for x in beside] + [self.core[0] - dbu(RING_GAP)]
        right = [x + dbu(WIRE / 2) + dbu(SIDE_GAP) for x in beside] + [self.core[1] + dbu(RING_GAP)]
        self.hole_x = (snap(min(left)), snap(max(right)))

    def riser(self, net, channels):
        """The x of a free met3 column from the lowest to the highest channel of a net, or None."""
        half, space = dbu(WIRE / 2), dbu(SPACE["met3"])
        step = dbu(COLUMN_STEP)
        xs = np.arange(snap(self.core[0] + half), self.core[1] - half + 1, step)
        free = np.ones(len(xs), dtype=bool)
        low, high = channels[0], channels[-1]
        for channel in range(low, high + 1):
            for a, b in self.reserved.get(channel, []):
                free &= (xs - half >= b + space) | (xs + half <= a - space)
        for part in self.parts:
            if not low <= part.row < high:
                continue
            for layer, limit in (("met3", space), ("capm", dbu(M3_TO_CAPM))):
                for box in part.geometry.array(layer):
                    free &= (xs - half >= box[2] + part.dx + limit) | (xs + half <= box[0] + part.dx - limit)
        if not free.any():
            return None
        cost = np.zeros(len(xs))
        for channel in channels:
            drops = [part.dx + access.x for part, access in self.accesses
                     if access.pin.net == net and access.channel == channel]
            if drops:
                cost += np.maximum(xs, max(drops)) - np.minimum(xs, min(drops))
        cost[~free] = np.inf
        return int(xs[int(np.argmin(cost))])

    def ring_tie(self):
        """Plan the ground tie from the bottom side of the ring up into channel 0."""
        # The ring's height is not known yet, but its bottom side is drawn the same at any height
        width = self.hole_x[1] - self.hole_x[0]
        probe = draw_ptap_ring(round(width * tech.DBU, 3), 5.0)
        strap = dbu_box(0, -PTAP.centre - STRAP_WIDTH / 2, width * tech.DBU, -PTAP.centre + STRAP_WIDTH / 2)
        ground = self.block.ground
        pin = Pin("ring", "B", ground, "met1", strap)
        part = Part(Instance("ring", probe.name, [ground]), None, probe, "ring", (0, 0))
        part.geometry = Shapes.of_cell(probe)
        part.dx, part.row = self.hole_x[0], -1
        self.ring_part = part
        planner = Planner(part, self.free(part))
        planner.bbox = (self.core[0] - part.dx + dbu(SLACK), planner.bbox[1],
                        self.core[1] - part.dx - dbu(SLACK), -dbu(PTAP.centre))
        prefer = int(np.mean([other.dx + access.x for other, access in self.accesses
                              if access.pin.net == ground and access.channel == 0] or [sum(self.core) / 2])) - part.dx
        accesses = planner.candidates(pin, 1, 0, planner.columns(pin))
        if not accesses:
            raise BuildError("no free column in channel 0 for the ground tie of the ring")
        access = min(accesses, key=lambda access: (access.jog, abs(access.x - prefer)))
        self.commit(part, access, {1: planner.reach(1)})

    def trunks(self):
        self.port_channel = {}
        for net in self.block.ports:
            channels = self.channels.get(net, ())
            if channels:
                self.port_channel[net] = channels[len(channels) // 2]
        spans = {}
        for part, access in self.accesses:
            x = part.dx + access.x
            key = (access.pin.net, access.channel)
            low, high = spans.get(key, (x, x))
            spans[key] = (min(low, x), max(high, x))
        for net, x in self.spine.items():
            for channel in self.channels[net]:
                low, high = spans.get((net, channel), (x, x))
                spans[(net, channel)] = (min(low, x), max(high, x))
        outside = dbu(PTAP.bands()[1][2] + 0.5 + PIN_LENGTH)
        self.port_ends = {}
        for net, channel in self.port_channel.items():
            low, high = spans[(net, channel)]
            if net in self.block.left_ports:
                end = self.hole_x[0] - outside
                spans[(net, channel)] = (end, high)
            else:
                end = self.hole_x[1] + outside
                spans[(net, channel)] = (low, end)
            self.port_ends[net] = end
        self.balance_trunks(spans)
        self.trunk_list = []
        for (net, channel), (low, high) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
            low, high = low - dbu(TRUNK_END), high + dbu(TRUNK_END)
            if high - low < dbu(TRUNK_MIN):
                middle = (low + high) // 2
                low, high = middle - dbu(TRUNK_MIN / 2), middle + dbu(TRUNK_MIN / 2)
            self.trunk_list.append(Trunk(net, channel, low, high))

        # TRACKS
        # The two nets of a pair's mirrored pins take neighbouring tracks, the net of the lower
        # pin the lower track, so that the pair's drops stay alike. Such twins are packed either
        # first or by their left ends, whichever needs fewer tracks.
        twins = {}
        for part in self.parts:
            if part.recipe is None or part.recipe.kind not in PAIR_KINDS:
                continue
            pins = {pin.port: pin for pin in part.pins}
            for first, second in (("D1", "D2"), ("G1", "G2")):
                low, high = sorted((pins[first], pins[second]), key=lambda pin: pin.box[1])
                if low.net != high.net and low.net not in twins and high.net not in twins:
                    twins[low.net], twins[high.net] = (low.net, high.net), (low.net, high.net)
        self.track_count = {}
        for channel in range(len(self.rows) + 1):
            trunks = {trunk.net: trunk for trunk in self.trunk_list if trunk.channel == channel}
            units = []
            for trunk in trunks.values():
                pair = twins.get(trunk.net)
                if pair and all(net in trunks for net in pair):
                    if trunk.net == pair[0]:
                        units.append([trunks[net] for net in pair])
                else:
                    units.append([trunk])
            orders = (lambda unit: (-len(unit), min(trunk.x0 for trunk in unit), unit[0].net),
                      lambda unit: (min(trunk.x0 for trunk in unit), -len(unit), unit[0].net))
            best = min((assign_tracks(sorted(units, key=order)) for order in orders),
                       key=lambda found: max((track for _, track in found), default=-1))
            for trunk, track in best:
                trunk.track = track
            self.track_count[channel] = max((track for _, track in best), default=-1) + 1

    def mirror_nets(self):
        """Pairs of nets that reach only the two sides of pair cells, each pin mirrored in the other."""
        pins = {}
        for part in self.parts:
            for pin in part.pins:
                pins.setdefault(pin.net, set()).add((part.name, pin.port, part.recipe.kind in PAIR_KINDS))
        found = []
        for net, members in sorted(pins.items()):
            if not all(paired and port in MIRRORED for _, port, paired in members):
                continue
            twin = {(name, MIRRORED[port], True) for name, port, _ in members}
            partner = next((other for other, group in pins.items() if group == twin and other != net), None)
            if partner and (partner, net) not in found:
                found.append((net, partner))
        return found

    def balance_trunks(self, spans):
        """Give mirrored nets trunks of one length, the shorter one grown at the end away from its port."""
        for first, second in self.mirror_nets():
            for channel in set(self.channels[first]) & set(self.channels[second]):
                a, b = spans.get((first, channel)), spans.get((second, channel))
                if not a or not b or a[1] - a[0] == b[1] - b[0]:
                    continue
                short = first if a[1] - a[0] < b[1] - b[0] else second
                low, high = spans[(short, channel)]
                extra = abs((a[1] - a[0]) - (b[1] - b[0]))
                if short in self.block.ports and short not in self.block.left_ports:
                    spans[(short, channel)] = (max(low - extra, self.hole_x[0]), high)
                else:
                    spans[(short, channel)] = (low, min(high + extra, self.hole_x[1]))

    def size(self):
        """Width and height in um, over the ring and the port pins."""
        outer = dbu(PTAP.bands()[1][2])
        left = min([self.hole_x[0] - outer] + [box[0] for box in self.ports.values()])
        right = max([self.hole_x[1] + outer] + [box[2] for box in self.ports.values()])
        return (right - left) * tech.DBU, (self.hole_y[1] - self.hole_y[0] + 2 * outer) * tech.DBU

    def balance_drops(self, drops):
        """Grow the shorter drop of two mirrored pair pins past its trunk, within its channel.

        Returns how far each channel fell short of the growth, in dbu, by (channel, direction).
        """
        short_by = {}
        for part in self.parts:
            if part.recipe.kind not in PAIR_KINDS:
                continue
            for left, right in (("D1", "D2"), ("G1", "G2")):
                first, second = drops.get((part.name, left)), drops.get((part.name, right))
                if not first or not second or first[0].channel != second[0].channel:
                    continue
                lengths = [item[2][3] - item[2][1] for item in (first, second)]
                short = first if lengths[0] < lengths[1] else second
                access, _, box = short
                extra = abs(lengths[0] - lengths[1])
                bottom, top = self.channel_y[access.channel]
                if access.direction > 0:
                    missing = box[3] + extra - (top - dbu(CLEAR))
                    short[2] = (box[0], box[1], box[2], max(box[3], min(box[3] + extra, top - dbu(CLEAR))))
                else:
                    missing = bottom + dbu(CLEAR) - (box[1] - extra)
                    short[2] = (box[0], min(box[1], max(box[1] - extra, bottom + dbu(CLEAR))), box[2], box[3])
                if missing > 0:
                    key = (access.channel, access.direction)
                    short_by[key] = max(short_by.get(key, 0), missing)
        return short_by

    def drop_boxes(self):
        """(access, part, met3 box of the drop) for every pin, by (instance, port)."""
        track_y = {(trunk.net, trunk.channel): trunk.y for trunk in self.trunk_list}
        drops = {}
        for part, access in self.accesses:
            y = track_y[(access.pin.net, access.channel)]
            reach = y + dbu(END) if access.direction > 0 else y - dbu(END)
            drops[(access.pin.instance, access.pin.port)] = [access, part, moved(access.drop(reach - part.dy)[1], part.dx, part.dy)]
        return drops

    # PLACE IN Y
    def place_rows(self):
        for part, access in self.accesses:
            if part.band == "ring":
                continue
            for layer, box in access.shapes:
                part.outline = grow(part.outline, box)
        for part in self.parts:
            part.outline = grow(part.outline, part.box)

        # A channel grows on the side where the mirrored drops of a pair do not fit
        extra = {}
        for _ in range(2 * len(self.rows) + 2):
            self.stack(extra)
            short_by = self.balance_drops(self.drop_boxes())
            if not short_by:
                return
            for key, missing in short_by.items():
                extra[key] = extra.get(key, 0) + snap(missing + dbu(tech.GRID) / 2)
        raise BuildError("the mirrored drops of the pairs do not fit in their channels")

    def stack(self, extra):
        """Channel and row heights from the bottom, and the y of every trunk."""
        self.channel_y, self.track_base = [], {}
        y = 0
        for channel in range(len(self.rows) + 1):
            count = self.track_count[channel]
            height = max(dbu(CHANNEL_MIN), 2 * dbu(CLEAR) + dbu(WIRE) + (count - 1) * dbu(PITCH)) if count else dbu(CHANNEL_MIN)
            below, above = extra.get((channel, -1), 0), extra.get((channel, 1), 0)
            self.channel_y.append((y, y + below + height + above))
            self.track_base[channel] = y + below + height // 2
            y += below + height + above
            if channel < len(self.rows):
                row = self.rows[channel]
                for part in row:
                    part.dy = y - part.outline[1]
                y += max(part.outline[3] - part.outline[1] for part in row)
        self.hole_y = (0, y)
        for trunk in self.trunk_list:
            count = self.track_count[trunk.channel]
            used = dbu(WIRE) + (count - 1) * dbu(PITCH)
            first = self.track_base[trunk.channel] - used // 2 + dbu(WIRE / 2)
            trunk.y = snap(first + trunk.track * dbu(PITCH))

    # DRAW
    def draw(self):
        # A part whose pins cannot all leave it is planned first on the next attempt, and
        # if it had been planned early already it is also given a pitch more room on each
        # side. The OTA's cells are wide enough that this never happens there.
        while True:
            try:
                self.place_columns()
                self.plan()
                break
            except Crowded as crowded:
                part = crowded.part
                if part.early:
                    if part.pad >= dbu(PAD_MAX):
                        raise
                    part.pad += dbu(PITCH)
                part.early = max(other.early for other in self.parts) + 1
                self.restart()
        self.spines()
        self.ring_tie()
        self.trunks()
        self.place_rows()

        layout = db.Layout()
        layout.dbu = tech.DBU
        top = layout.create_cell(self.block.top)
        made = {}
        for part in self.parts:
            if part.cell.name not in made:
                child = layout.create_cell(part.cell.name)
                child.copy_tree(part.cell.top)
                made[part.cell.name] = child
            top.insert(db.CellInstArray(made[part.cell.name].cell_index(), db.Trans(FLIPS[part.flip], part.dx, part.dy)))

        ring = draw_ptap_ring(round((self.hole_x[1] - self.hole_x[0]) * tech.DBU, 3),
                              round((self.hole_y[1] - self.hole_y[0]) * tech.DBU, 3))
        child = layout.create_cell(ring.name)
        child.copy_tree(ring.top)
        top.insert(db.CellInstArray(child.cell_index(), db.Trans(self.hole_x[0], self.hole_y[0])))
        self.ring_part.dy = self.hole_y[0]

        def rect(layer, box):
            top.shapes(tech.layer_index(layout, layer)).insert(db.Box(*box))

        # DROPS
        track_y = {(trunk.net, trunk.channel): trunk.y for trunk in self.trunk_list}
        cut = dbu(CUTS["via3"] / 2)
        drops = self.drop_boxes()
        for part, access in self.accesses:
            for layer, box in access.shapes:
                rect(layer, moved(box, part.dx, part.dy))
            rect("via3", centred(access.x + part.dx, track_y[(access.pin.net, access.channel)], cut, cut))
        self.balance_drops(drops)
        self.drops = {}
        for key, (access, part, box) in drops.items():
            rect("met3", box)
            self.drops[key] = (box[3] - box[1], box[0] + (box[2] - box[0]) // 2)

        # TRUNKS AND SPINES
        half = dbu(WIRE / 2)
        for trunk in self.trunk_list:
            rect("met4", (trunk.x0, trunk.y - half, trunk.x1, trunk.y + half))
        for net, x in self.spine.items():
            ys = [track_y[(net, channel)] for channel in self.channels[net]]
            rect("met3", (x - half, min(ys) - dbu(END), x + half, max(ys) + dbu(END)))
            for y in ys:
                rect("via3", centred(x, y, cut, cut))

        # PORTS
        self.ports = {}
        for net, end in self.port_ends.items():
            y = track_y[(net, self.port_channel[net])]
            if end < self.hole_x[0]:
                box = (end, y - half, end + dbu(PIN_LENGTH), y + half)
            else:
                box = (end - dbu(PIN_LENGTH), y - half, end, y + half)
            rect("met4_pin", box)
            text = db.Text(net, db.Trans((box[0] + box[2]) // 2, (box[1] + box[3]) // 2))
            top.shapes(tech.layer_index(layout, "met4_label")).insert(text)
            self.ports[net] = box

        # PLACES TO PROBE
        self.probes = [(f"{part.name}.{pin.port}", pin.net, pin.layer, moved(pin.box, part.dx, part.dy))
                       for part in self.parts for pin in part.pins]
        ring_port = ring.ports[0]
        self.probes.append(("ring.B", self.block.ground, ring_port.layer,
                            moved(dbu_box(*ring_port.box), self.hole_x[0], self.hole_y[0])))
        self.probes += [(f"port {net}", net, "met4", box) for net, box in self.ports.items()]
        return layout, top


def assign_tracks(units):
    """The lowest free tracks for each unit of trunks in turn, a unit on neighbouring tracks."""
    space = dbu(SPACE["met4"])
    tracks, found = [], []

    def free(track, x0, x1):
        return track >= len(tracks) or all(x1 + space <= a or b + space <= x0 for a, b in tracks[track])

    for unit in units:
        x0, x1 = min(trunk.x0 for trunk in unit), max(trunk.x1 for trunk in unit)
        track = 0
        while not all(free(track + index, x0, x1) for index in range(len(unit))):
            track += 1
        for index, trunk in enumerate(unit):
            while len(tracks) <= track + index:
                tracks.append([])
            tracks[track + index].append((trunk.x0, trunk.x1))
            found.append((trunk, track + index))
    return found


def grow(outline, box):
    if outline is None:
        return tuple(box)
    return (min(outline[0], box[0]), min(outline[1], box[1]), max(outline[2], box[2]), max(outline[3], box[3]))


def snap(value):
    step = dbu(tech.GRID)
    return int(round(value / step)) * step


# CONNECTIONS IN METAL
METALS = ("met1", "via", "met2", "via2", "met3", "via3", "met4")


def metal_faults(layout, top, probes):
    """Opens and shorts between the probes, each (name, net, layer, box in dbu), through met1 to met4.

    Every probe must sit on metal of its layer. Probes of one net must meet in one piece of
    metal, and probes of different nets in different pieces.
    """
    flat = db.Layout()
    flat.dbu = layout.dbu
    cell = flat.create_cell("flat")
    cell.copy_tree(top)
    cell.flatten(True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, cell, []))
    regions = {name: l2n.make_layer(tech.layer_index(flat, name), name) for name in METALS}

    # A via3 over capm reaches the capacitor's top plate, not the met3 under it
    capm = l2n.make_layer(tech.layer_index(flat, "capm"), "capm")
    plate_cuts = regions["via3"] & capm
    regions["via3"] = regions["via3"] - capm
    l2n.register(regions["via3"], "via3_on_met3")
    l2n.register(plate_cuts, "via3_on_capm")
    l2n.connect(plate_cuts, regions["met4"])

    for name in METALS:
        l2n.connect(regions[name])
    for lower, cut, upper in zip(METALS[0::2], METALS[1::2], METALS[2::2]):
        l2n.connect(regions[lower], regions[cut])
        l2n.connect(regions[cut], regions[upper])
    l2n.extract_netlist()

    faults, found = [], {}
    for name, net, layer, box in probes:
        if layer not in regions:
            faults.append(f"{name} is on {layer}, outside the routing metals")
            continue
        centre = db.Point((box[0] + box[2]) // 2, (box[1] + box[3]) // 2)
        piece = l2n.probe_net(regions[layer], centre)
        if piece is None:
            faults.append(f"{name} has no {layer} under it")
            continue
        found.setdefault(net, {}).setdefault(piece.cluster_id, []).append(name)
    owner = {}
    for net, pieces in sorted(found.items()):
        if len(pieces) > 1:
            groups = "; ".join(", ".join(names_) for names_ in pieces.values())
            faults.append(f"net {net} is open between {groups}")
        for piece in pieces:
            if piece in owner:
                faults.append(f"nets {owner[piece]} and {net} are shorted")
            owner[piece] = net
    return faults


# BUILD
@dataclass
class Built:
    layout: db.Layout
    top: db.Cell
    spice: str
    plan: Floorplan


def draw(netlist, block, places=None):
    """The layout and the full SPICE of a block from its xschem netlist."""
    drawn = draw_cells(netlist, block.ports)
    plan = Floorplan(netlist, drawn, block, places)
    layout, top = plan.draw()
    faults = metal_faults(layout, top, plan.probes)
    if faults:
        raise BuildError(f"the routed {block.top} does not follow its netlist: " + "; ".join(faults))
    subckts, written = [], set()
    for instance in netlist.instances:
        if instance.cell not in written:
            written.add(instance.cell)
            subckts.append(drawn[instance.name][1].spice())
    spice = f"* {netlist.name}, netlisted by xschem, with its primitive cells\n" + netlist.text + "\n" + "\n".join(subckts)
    return Built(layout, top, spice, plan)


def build(schematic, out, block=None, xschem="xschem"):
    """Netlist a schematic and write its block's GDS and SPICE, the block looked up by the schematic's name if not given."""
    schematic, out = Path(schematic), Path(out)
    block = lookup(schematic.stem) if block is None else block
    with tempfile.TemporaryDirectory() as folder:
        text = netlist_schematic(schematic, folder, xschem)
    netlist = read_netlist(text, block.top)
    built = draw(netlist, block, schematic_places(schematic))
    (out / "gds").mkdir(parents=True, exist_ok=True)
    (out / "spice").mkdir(parents=True, exist_ok=True)
    gds = out / "gds" / f"{block.top}.gds"
    spice = out / "spice" / f"{block.top}.spice"
    built.layout.write(str(gds))
    spice.write_text(built.spice)
    return built, gds, spice


# BLOCKS BY NAME
def lookup(name):
    """The description of the block called name, held as BLOCK by the module of that name in this package."""
    if not isinstance(name, str) or not re.fullmatch(r"[a-z]\w*", name):
        raise BuildError(f"no block is described under the name {name!r}")
    module_name = f"{__package__}.{name}"
    try:
        module = importlib.import_module(module_name)
    except ModuleNotFoundError as error:
        if error.name != module_name:
            raise
        raise BuildError(f"no block is described under the name {name}: there is no module {module_name}") from None
    block = getattr(module, "BLOCK", None)
    if not isinstance(block, Block):
        raise BuildError(f"no block is described under the name {name}: {module_name} holds no BLOCK")
    if block.top != name:
        raise BuildError(f"{module_name} describes the block {block.top}, not {name}")
    return block
