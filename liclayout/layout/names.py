import re
from dataclasses import dataclass

from . import tech
from .dnwell import draw_dnwell_nfet
from .mim import MimParams, draw_mim_array
from .mirror import MirrorParams, draw_mirror
from .mos import MosParams, draw_mos
from .pair import PairParams, draw_pair
from .pnp import PnpParams, draw_pnp_array
from .ringed import draw_ringed_nfet
from .xhigh_po import XhighParams, draw_xhigh_po_array

SIZE = r"(\d+p\d+)"
COUNT = r"(\d+)"
FLAVOUR = r"01v8(_lvt)?"

PATTERNS = {
    "mos": rf"lic_(nfet|pfet)_{FLAVOUR}_w{SIZE}_l{SIZE}_nf{COUNT}",
    "ringed": rf"lic_nfet_01v8_w{SIZE}_l{SIZE}_nf{COUNT}_in_(ptap|nwell)_ring",
    "dnwell": rf"lic_dnwell_nfet_01v8_w{SIZE}_l{SIZE}_nf{COUNT}",
    "pair": rf"lic_(n|p)pair_{FLAVOUR}_w{SIZE}_l{SIZE}_nf{COUNT}_dm{COUNT}",
    "mirror": rf"lic_(n|p)mirror_{FLAVOUR}_w{SIZE}_l{SIZE}_r{COUNT}_o(\d+(?:_\d+)*)_dm{COUNT}",
    "mim": rf"lic_cap_mim_m3_1_w{SIZE}_l{SIZE}_r{COUNT}_c{COUNT}",
    "xhigh_po": rf"lic_res_xhigh_po_w{SIZE}_l{SIZE}_s{COUNT}_d{COUNT}",
    "pnp": rf"lic_pnp_05v5_w{SIZE}_l{SIZE}_{COUNT}x{COUNT}",
}
POLARITY = {"n": "nfet", "p": "pfet"}


@dataclass(frozen=True)
class Recipe:
    """A generator call that draws one primitive cell."""
    name: str
    kind: str                 # symbol kind, as in library.kinds()
    generator: object
    args: tuple
    kwargs: tuple = ()        # (key, value) pairs

    def draw(self):
        return self.generator(*self.args, **dict(self.kwargs))

    def call(self):
        words = [repr(value) for value in self.args] + [f"{key}={value!r}" for key, value in self.kwargs]
        return f"{self.generator.__name__}({', '.join(words)})"


def size(text):
    whole, fraction = text.split("p")
    return float(f"{whole}.{fraction}")


def vt_of(suffix):
    return "lvt" if suffix else "std"


def parse(name, kit=tech.KIT):
    """The generator call that draws the cell called name.

    Raises ValueError for a name that no generator writes, and RuleError for sizes
    or a kit that the generator refuses.
    """
    if not isinstance(name, str):
        raise ValueError(f"a cell name must be a string, not {name!r}")
    for form, pattern in PATTERNS.items():
        match = re.fullmatch(pattern, name)
        if match:
            call, params = READERS[form](match.groups(), kit)
            break
    else:
        raise ValueError(f"{name!r} is not the name of a primitive cell that liclayout draws")
    params.validate()
    recipe = Recipe(name, *call)
    written = canonical(form, params, recipe)
    if written != name:
        raise ValueError(f"{name!r} is not written as the generator writes it: {recipe.call()} draws {written}")
    return recipe


def canonical(form, params, recipe):
    if form == "ringed":
        return f"{params.name}_in_{recipe.args[0]}_ring"
    if form == "dnwell":
        return f"lic_dnwell_{params.name[len('lic_'):]}"
    return params.name


# READERS: groups of a match to (kind, generator, args, kwargs) and the parameters to check
def read_mos(groups, kit):
    polarity, lvt, w, l, fingers = groups
    vt = vt_of(lvt)
    kind = f"{polarity}_lvt" if lvt else polarity
    params = MosParams(polarity, size(w), size(l), int(fingers), kit, vt)
    kwargs = (("kit", kit), ("vt", vt)) if lvt else (("kit", kit),)
    return (kind, draw_mos, (polarity, params.w, params.l, params.fingers), kwargs), params


def read_ringed(groups, kit):
    w, l, fingers, ring = groups
    params = MosParams("nfet", size(w), size(l), int(fingers), kit)
    return (f"nfet_{ring}_ring", draw_ringed_nfet, (ring, params.w, params.l, params.fingers),
            (("kit", kit),)), params


def read_dnwell(groups, kit):
    w, l, fingers = groups
    params = MosParams("nfet", size(w), size(l), int(fingers), kit)
    return ("dnwell_nfet", draw_dnwell_nfet, (params.w, params.l, params.fingers), (("kit", kit),)), params


def read_pair(groups, kit):
    side, lvt, w, l, fingers, dummies = groups
    vt = vt_of(lvt)
    params = PairParams(POLARITY[side], size(w), size(l), int(fingers), int(dummies), kit, vt)
    kwargs = (("kit", kit), ("vt", vt)) if lvt else (("kit", kit),)
    return (f"{side}pair_lvt" if lvt else f"{side}pair", draw_pair,
            (params.polarity, params.w, params.l, params.fingers, params.dummies), kwargs), params


def read_mirror(groups, kit):
    side, lvt, w, l, reference, outputs, dummies = groups
    vt = vt_of(lvt)
    units = tuple(int(count) for count in outputs.split("_"))
    params = MirrorParams(POLARITY[side], size(w), size(l), int(reference), units, int(dummies), kit, vt)
    kind = f"{side}mirror_lvt_{len(units)}out" if lvt else f"{side}mirror_{len(units)}out"
    kwargs = (("kit", kit), ("vt", vt)) if lvt else (("kit", kit),)
    return (kind, draw_mirror, (params.polarity, params.w, params.l, params.reference, units, params.dummies),
            kwargs), params


def read_mim(groups, kit):
    w, l, rows, columns = groups
    params = MimParams(size(w), size(l), int(rows), int(columns), kit)
    return ("mim", draw_mim_array, (params.w, params.l, params.rows, params.columns), (("kit", kit),)), params


def read_xhigh_po(groups, kit):
    w, length, segments, dummies = groups
    params = XhighParams(size(w), size(length), int(segments), int(dummies), kit)
    return ("xhigh_po", draw_xhigh_po_array, (params.w, params.length, params.segments, params.dummies),
            (("kit", kit),)), params


def read_pnp(groups, kit):
    # the emitter size is fixed, so the name's w and l are only checked by the round trip
    _, _, rows, columns = groups
    params = PnpParams(int(rows), int(columns), kit)
    return ("pnp", draw_pnp_array, (params.rows, params.columns), (("kit", kit),)), params


READERS = {
    "mos": read_mos,
    "ringed": read_ringed,
    "dnwell": read_dnwell,
    "pair": read_pair,
    "mirror": read_mirror,
    "mim": read_mim,
    "xhigh_po": read_xhigh_po,
    "pnp": read_pnp,
}


def draw(name, kit=tech.KIT):
    return parse(name, kit).draw()
