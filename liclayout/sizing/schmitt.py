import argparse
from dataclasses import dataclass

from ..layout.mim import GAP, MARGIN, MimParams, unit_capacitance
from ..layout.mirror import MirrorParams
from ..layout.mos import MosParams
from ..layout.pair import PairParams
from ..layout.xhigh_po import XhighParams, segment_ohms
from . import gmid

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
BIAS_300K = 2.5e-6           # bias unit at 300 K, rising with T
T_REFERENCE = 300.15
VREFP = 1.4
VREFN = 0.4

# LAYOUT, wiring and cells on each node, from the extracted Schmitt trigger (Magic, c)
C_DIODE_LAYOUT = 12e-15      # N1, N2 and N3 of each comparator
C_OUT_LAYOUT = 9e-15         # O
C_DETECT_LAYOUT = 10e-15     # SB and RB
C_LATCH_LAYOUT = 25e-15      # QI, QBI, and Q or QB with the bench's 10 fF
KICK_CAPACITANCE = 20e-15    # input pair charge moved onto a tap at a decision, per volt of tail swing
TAIL_SWING = 0.2


@dataclass(frozen=True)
class Targets:
    vth: float = 0.22
    vth_tolerance: float = 0.015     # of the tap ratio, relative
    string_current_max: float = 2e-6
    kick_fraction: float = 0.05      # of Vh
    pair_l: float = 0.5
    pair_w_over_l_max: float = 16
    pair_gm_id_min: float = 14.0     # 1/V, moderate inversion at every corner
    headroom_min: float = 0.1        # tail at the lower tap, ss_cold
    current_max: float = 57e-6       # supply budget's ff_hot share of comparators and latch
    delay_tt: float = 1.05e-9
    delay_ss: float = 1.55e-9
    delay_ff: float = 0.75e-9


@dataclass(frozen=True)
class Sizes:
    string_units: tuple = (7, 4, 7)  # VREFN to the lower tap, between the taps, upper tap to VREFP
    segment_w: float = 0.69
    segment_l: float = 9.0
    bypass_unit: float = 4.0
    bypass_side: int = 5
    pair_finger_w: float = 1.0
    pair_fingers: int = 4            # a side
    pair_l: float = 0.5
    tail_units: int = 4              # of the 2.5 uA bias unit, each comparator
    pullup_units: int = 4            # O over N1, and the pull-down O over N3
    detect_units: int = 2            # detector nfet and its pfet load
    latch_w: float = 1.0
    latch_fingers: int = 2
    buffer_n_w: float = 0.84
    buffer_p_fingers: int = 2        # of 0.84 um


# DERIVATION
def string_units(targets):
    """The fewest equal units, bottom and top alike, whose middle share is Vth within tolerance."""
    for total in range(3, 61):
        for middle in range(1, total - 1):
            if (total - middle) % 2:
                continue
            if abs(middle / total - targets.vth) <= targets.vth_tolerance * targets.vth:
                side = (total - middle) // 2
                return (side, middle, side)
    raise ValueError(f"no string of up to 60 units gives Vth = {targets.vth} within {targets.vth_tolerance:.1%}")


def segment_length(units, targets, w=0.69):
    """The shortest whole-micron segment whose string draws no more than the current limit."""
    need = (VREFP - VREFN) / targets.string_current_max / sum(units)
    length = 1
    while segment_ohms(w, float(length)) < need:
        length += 1
    return float(length)


def bypass_minimum(vh):
    return KICK_CAPACITANCE * TAIL_SWING / (Targets.kick_fraction * vh)


def array_side(unit, count):
    """Side of a square MiM array with its dummy ring, as the generator draws it."""
    return (count + 2) * unit + (count + 1) * GAP + 2 * MARGIN


def bypass_array(vh):
    """The square MiM array of whole-micron units with the least area that reaches the bypass minimum."""
    need = bypass_minimum(vh)
    found = []
    for unit in range(2, 31):
        for count in range(1, 9):
            if count * count * unit_capacitance(unit, unit) >= need:
                found.append((array_side(unit, count) ** 2, float(unit), count))
                break
    return min(found)[1:]


def bias(corner):
    temperature = gmid.corners()[corner].temp + 273.15
    return BIAS_300K * temperature / T_REFERENCE


def tail_units(targets):
    """The most bias units whose quiescent current stays in the budget at ff_hot."""
    units = 1
    while quiescent(units + 1, "ff_hot") <= targets.current_max:
        units += 1
    return units


def pair_width(tail, targets):
    """The narrowest pair, four fingers a side, that stays in moderate inversion at every corner.

    A wider pair adds drain capacitance to N1 and N2, and gate load on INT, faster than it adds gm.
    """
    for finger in (0.5, 1.0, 2.0):
        width = 4 * finger
        if width / targets.pair_l > targets.pair_w_over_l_max:
            break
        if all(pair_gm_id(width, tail, corner) >= targets.pair_gm_id_min for corner in CORNERS):
            return finger
    raise ValueError("no pair within the W/L limit reaches the gm/Id target at every corner")


def derive(targets=Targets()):
    units = string_units(targets)
    vh = units[1] / sum(units) * (VREFP - VREFN) / 2
    unit, side = bypass_array(vh)
    tail = tail_units(targets)
    return Sizes(string_units=units, segment_l=segment_length(units, targets), bypass_unit=unit,
                 bypass_side=side, pair_finger_w=pair_width(tail, targets), tail_units=tail)


# PREDICTIONS
def quiescent(tail, corner):
    """Both comparators idle: each carries its tail and the N3 branch, which mirrors the whole tail."""
    return 2 * 2 * tail * bias(corner)


def pair_point(width, tail, corner):
    rows = gmid.curve("nfet_01v8_lvt", corner, 0.5)
    return gmid.interpolate(rows, "id_per_w", tail * bias(corner) / 2 / width)


def pair_gm_id(width, tail, corner):
    return pair_point(width, tail, corner).gm_over_id


def taps(sizes):
    total = sum(sizes.string_units)
    low = VREFN + (VREFP - VREFN) * sizes.string_units[0] / total
    high = VREFN + (VREFP - VREFN) * (sizes.string_units[0] + sizes.string_units[1]) / total
    return low, high


def vth(sizes):
    low, high = taps(sizes)
    return (high - low) / (VREFP - VREFN)


def tail_voltage(sizes, corner):
    """Tail drain of the lower comparator at its trip point, body effect left out."""
    low, _ = taps(sizes)
    return low - pair_point(4 * sizes.pair_finger_w, sizes.tail_units, corner).vgs


def headroom(sizes, corner):
    """Tail drain at the lower tap less the tail's saturation voltage 2/(gm/Id)."""
    tail = gmid.interpolate(gmid.curve("nfet_01v8", corner, 1.0), "id_per_w",
                            sizes.tail_units * bias(corner) / (2 * sizes.tail_units))
    return tail_voltage(sizes, corner) - 2 / tail.gm_over_id


def delay_parts(sizes, corner):
    """INT crossing a tap to Q at VDDA/2, by stage.

    N1 lags by C over its diode's gm, and the pull-down path adds the same for N3. O is a
    high-gain node whose ramp response lags by its own RC, C over the output conductance of its
    pull-up and pull-down units. The detector swings SB by half the supply with the current of
    its units, and the latch and buffer charge their nodes with the on-current of the pfet that
    pulls QI up, the two nfets in series that pull QBI down, and the buffer pfet.
    """
    vdd = gmid.corners()[corner].vdd
    half = sizes.tail_units * bias(corner) / 2
    out = sizes.pullup_units * half
    pfet = gmid.curve("pfet_01v8", corner, 0.15)
    nfet = gmid.curve("nfet_01v8", corner, 0.15)
    load = gmid.interpolate(pfet, "id_per_w", half / 0.42)
    diode = gmid.interpolate(nfet, "id_per_w", half / 0.42)
    pull_up = gmid.interpolate(pfet, "id_per_w", half / 0.42)
    pull_down = gmid.interpolate(nfet, "id_per_w", half / 0.42)
    pon = gmid.interpolate(pfet, "vgs", vdd).id_per_w
    non = gmid.interpolate(nfet, "vgs", vdd).id_per_w
    latch = sizes.latch_w * sizes.latch_fingers
    return {
        "diode": C_DIODE_LAYOUT / (load.gm_over_id * half),
        "mirror": C_DIODE_LAYOUT / (diode.gm_over_id * half),
        "output": C_OUT_LAYOUT / (out * (pull_up.gds_over_id + pull_down.gds_over_id)),
        "detect": C_DETECT_LAYOUT * vdd / 2 / (sizes.detect_units * half),
        "latch": C_LATCH_LAYOUT * vdd / 2 * (1 / (pon * latch) + 2 / (non * latch)
                                             + 1 / (pon * 0.84 * sizes.buffer_p_fingers)),
    }


def delay(sizes, corner):
    return sum(delay_parts(sizes, corner).values())


def kick(sizes):
    unit, side = sizes.bypass_unit, sizes.bypass_side
    bypass = side * side * unit_capacitance(unit, unit)
    return KICK_CAPACITANCE * TAIL_SWING / bypass


def budget(corner, targets=Targets()):
    process = gmid.corners()[corner].process
    return {"tt": targets.delay_tt, "ss": targets.delay_ss, "ff": targets.delay_ff}[process]


def report(sizes=Sizes(), targets=Targets()):
    low, high = taps(sizes)
    vh = (high - low) / 2
    lines = [
        f"string {':'.join(map(str, sizes.string_units))} of xhigh_po {sizes.segment_w} x {sizes.segment_l} um, "
        f"{sum(sizes.string_units) * segment_ohms(sizes.segment_w, sizes.segment_l) / 1e3:.0f} kOhm, "
        f"taps {low:.4f} and {high:.4f} V, Vth {vth(sizes):.4f}",
        f"bypass {sizes.bypass_side} x {sizes.bypass_side} MiM units of {sizes.bypass_unit:g} um, "
        f"{sizes.bypass_side ** 2 * unit_capacitance(sizes.bypass_unit, sizes.bypass_unit) * 1e15:.0f} fF a tap, "
        f"kick {kick(sizes) * 1e3:.2f} mV ({kick(sizes) / vh:.1%} of Vh)",
        f"pair 4 x {sizes.pair_finger_w:g}/{sizes.pair_l:g} um a side, tail {sizes.tail_units} units",
        "",
        "| corner | tail (uA) | pair gm/Id | headroom (mV) | current (uA) | delay, 9 V/us (ns) | budget (ns) |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        tail = sizes.tail_units * bias(corner)
        lines.append(f"| {corner} | {tail * 1e6:.2f} | {pair_gm_id(4 * sizes.pair_finger_w, sizes.tail_units, corner):.1f} | "
                     f"{headroom(sizes, corner) * 1e3:.0f} | {quiescent(sizes.tail_units, corner) * 1e6:.1f} | "
                     f"{delay(sizes, corner) * 1e9:.2f} | {budget(corner, targets) * 1e9:.2f} |")
    return "\n".join(lines)


def cells(sizes=Sizes()):
    """Primitive cell of each instance, as the schematic must name it."""
    def mos(polarity, w, fingers):
        return MosParams(polarity, w, 0.15, fingers).name

    low, middle, high = sizes.string_units
    found = {
        "XRB": XhighParams(sizes.segment_w, sizes.segment_l, low, 1).name,
        "XRM": XhighParams(sizes.segment_w, sizes.segment_l, middle, 1).name,
        "XRT": XhighParams(sizes.segment_w, sizes.segment_l, high, 1).name,
        "XBN": MirrorParams("nfet", 1.0, 1.0, 1, (sizes.tail_units, sizes.tail_units), 1).name,
    }
    found["XCU"] = found["XCL"] = MimParams(sizes.bypass_unit, sizes.bypass_unit, sizes.bypass_side,
                                            sizes.bypass_side).name
    for side in ("U", "L"):
        found[f"XP{side}"] = PairParams("nfet", sizes.pair_finger_w, sizes.pair_l, sizes.pair_fingers, 1,
                                        vt="lvt").name
        for name in ("XM3", "XM4", "XM6"):
            found[f"{name}{side}"] = mos("pfet", 0.42, 1)
        found[f"XM5{side}"] = mos("pfet", 0.42, sizes.pullup_units)
        found[f"XM10{side}"] = mos("pfet", 0.42, sizes.detect_units)
        found[f"XM7{side}"] = mos("nfet", 0.42, 1)
        found[f"XM8{side}"] = mos("nfet", 0.42, sizes.pullup_units)
        found[f"XM9{side}"] = mos("nfet", 0.42, sizes.detect_units)
    for name in ("XLSP", "XLQP", "XLRP", "XLBP"):
        found[name] = mos("pfet", sizes.latch_w, sizes.latch_fingers)
    for name in ("XLSN", "XLQN", "XLRN", "XLBN"):
        found[name] = mos("nfet", sizes.latch_w, sizes.latch_fingers)
    for name in ("XOQN", "XOBN"):
        found[name] = mos("nfet", sizes.buffer_n_w, 1)
    for name in ("XOQP", "XOBP"):
        found[name] = mos("pfet", 0.84, sizes.buffer_p_fingers)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m liclayout.sizing.schmitt")
    parser.add_argument("--derive", action="store_true", help="size from the targets first")
    args = parser.parse_args(argv)
    sizes = derive() if args.derive else Sizes()
    print(report(sizes))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
