import math

import klayout.db as db

KIT = "sky130A"
DBU = 0.001
GRID = 0.005

# GDS LAYERS
LAYERS = {
    "dnwell": (64, 18),
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "li": (67, 20),
    "li_label": (67, 5),
    "li_pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_label": (70, 5),
    "met3_pin": (70, 16),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4_label": (71, 5),
    "met4_pin": (71, 16),
    "capm": (89, 44),
    "rpm": (86, 20),
    "urpm": (79, 20),
    "polyres": (66, 13),
    "pnp": (82, 44),
    "boundary": (235, 4),
}

# RULES (um), named as in the kit's periphery rules
RULES = {
    "difftap.1": 0.15,    # diff or tap width
    "difftap.2": 0.42,    # width of diff that forms a transistor
    "difftap.3": 0.27,    # diff or tap spacing
    "difftap.8": 0.18,    # nwell enclosure of p+ diff
    "difftap.9": 0.34,    # n+ diff to nwell spacing
    "difftap.10": 0.18,   # nwell enclosure of n+ tap
    "difftap.11": 0.13,   # p+ tap to nwell spacing
    "nwell.1": 0.84,
    "nwell.2a": 1.27,
    "poly.1a": 0.15,      # poly width, also the shortest gate
    "poly.2": 0.21,
    "poly.4": 0.075,      # poly to diff
    "poly.5": 0.055,      # poly to tap
    "poly.7": 0.25,       # diff extension past the gate
    "poly.8": 0.13,       # poly extension past diff
    "licon.1": 0.17,
    "licon.2": 0.17,
    "licon.5a": 0.04,     # diff enclosure
    "licon.5c": 0.06,     # diff enclosure, one pair of sides
    "licon.7": 0.12,      # tap enclosure, one pair of sides
    "licon.8": 0.05,      # poly enclosure
    "licon.8a": 0.08,     # poly enclosure, one pair of sides
    "licon.9": 0.10,      # npc enclosure of a poly contact
    "licon.11": 0.055,    # diff contact to gate
    "licon.14": 0.19,     # poly contact to diff
    "npc.1": 0.27,
    "li.1": 0.17,
    "li.3": 0.17,
    "li.5": 0.08,         # enclosure of licon, one pair of sides
    "li.6": 0.0561,       # area, um2
    "ct.1": 0.17,
    "ct.2": 0.19,
    "m1.1": 0.14,
    "m1.2": 0.14,
    "m1.4": 0.03,
    "m1.5": 0.06,
    "m1.6": 0.083,        # area, um2
    "via.1a": 0.15,
    "via.2": 0.17,
    "via.4a": 0.055,
    "via.5a": 0.085,
    "m2.1": 0.14,
    "m2.2": 0.14,
    "m2.4": 0.055,
    "m2.5": 0.085,
    "m2.6": 0.0676,
    "nsd.1": 0.38,
    "nsd.2": 0.38,
    "nsd.5a": 0.125,      # implant enclosure of diff or tap
    "lvtn.1a": 0.38,
    "lvtn.2": 0.38,
    "lvtn.3a": 0.18,      # to a gate outside lvtn
    "lvtn.3b": 0.235,     # to pfet source or drain, along the channel
    "lvtn.4b": 0.18,      # enclosure of the gate
    "lvtn.9": 0.38,       # to hvtp
    "lvtn.10": 0.38,      # nwell enclosure of lvtn
    "lvtn.13": 0.265,     # area, um2
    "poly.1b": 0.35,      # gate length of a pfet in lvtn
}

# DEVICE LIMITS from the kit's models
MOS_W_MIN = RULES["difftap.2"]
MOS_L_MIN = RULES["poly.1a"]
MOS_L_MAX = 100.0
MOS_W_MAX = 100.0

KIT_DEVICES = {
    "nfet": "sky130_fd_pr__nfet_01v8",
    "pfet": "sky130_fd_pr__pfet_01v8",
}

# LOW-VT DEVICES
# Limits are the outer edges of the model bins, per finger, and the bins
# tile them without a gap at every corner. Outside them ngspice finds no
# model for the device.
LVT_DEVICES = {
    "nfet": "sky130_fd_pr__nfet_01v8_lvt",
    "pfet": "sky130_fd_pr__pfet_01v8_lvt",
}
LVT_LIMITS = {
    # w min, w max, l min, l max
    "nfet": (0.42, 100.0, 0.15, 100.0),
    "pfet": (0.42, 100.0, RULES["poly.1b"], 100.0),
}
VTS = ("std", "lvt")


class RuleError(ValueError):
    """A parameter that the kit's rules or models do not allow."""


def check_kit(kit):
    if kit != KIT:
        raise RuleError(f"unknown kit '{kit}': the generators draw only {KIT}")


def check_vt(vt):
    if not isinstance(vt, str) or vt not in VTS:
        raise RuleError(f"vt must be one of {', '.join(VTS)}, not {vt!r}")


def device_model(polarity, vt="std"):
    return (LVT_DEVICES if vt == "lvt" else KIT_DEVICES)[polarity]


def check_count(name, value, low):
    if not isinstance(value, int) or isinstance(value, bool):
        raise RuleError(f"{name} must be a whole number, not {value!r}")
    if value < low:
        raise RuleError(f"{name} must be {low} or more, not {value}")


def check_length(name, value, low, high=None, ceiling=None):
    """A drawn length in um: a finite number on the grid, from low up to high."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RuleError(f"{name} must be a number in um, not {value!r}")
    if value < low - 1e-9:
        raise RuleError(f"{name} = {value} um is below the kit's minimum of {low} um")
    if high is not None and value > high + 1e-9:
        raise RuleError(f"{name} = {value} um is above {ceiling or f'the {high} um that the generator draws'}")
    if not on_grid(value):
        raise RuleError(f"{name} = {value} um is off the {GRID} um manufacturing grid")


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


def snap(value):
    """Round a length in um down onto the manufacturing grid."""
    return int(value / GRID + 1e-9) * GRID


def to_dbu(value):
    return int(round(value / DBU))


def layer_index(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(db.LayerInfo(number, datatype))
