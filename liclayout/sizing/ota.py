import argparse
import math
from dataclasses import dataclass, replace

import numpy as np

from ..layout.mim import MimParams, unit_capacitance
from ..layout.mirror import MirrorParams
from ..layout.mos import MosParams
from ..layout.pair import PairParams
from ..layout.xhigh_po import XhighParams, chain_ohms
from . import gmid

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
VCM = 0.9
BIAS_300K = 2.5e-6           # bias unit at 300 K, rising with T
T_REFERENCE = 300.15

# INTEGRATOR LOAD
C_INT = 4 * unit_capacitance(7.75, 7.75)
C_FF = 2 * unit_capacitance(2.2, 2.2)
C_COMPARATORS = 20e-15
C_X_WIRING = 20e-15

# LAYOUT, wiring and primitive cells on each node, from the extracted OTA (Magic, c and rc alike)
C_FOLD_LAYOUT = 32e-15       # each of FP1, FP2, FN1, FN2
C_Y2_LAYOUT = 50e-15
C_OUT_LAYOUT = 52e-15
C_X_LAYOUT = 36e-15          # INN, in place of the bench's wiring
C_NG_LAYOUT = 26e-15


@dataclass(frozen=True)
class Targets:
    gbw_tt: float = 220e6
    gbw_ss: float = 180e6
    gbw_ff: float = 300e6
    phase_margin: float = 55.0
    cx_max: float = 0.3e-12
    iq_tt_max: float = 70e-6
    gm_ratio_max: float = 2.0
    gain_tt_db: float = 70.0
    pair_gm_over_id: float = 23.5     # near weak inversion


@dataclass(frozen=True)
class Sizes:
    # bias units (N unit 2 x 1/1 um, P unit 2 x 2/1 um)
    tail_units: int = 4
    top_units: int = 8
    replica_feed_units: int = 1
    # input pairs, 4 um fingers
    pair_n_fingers: int = 8
    pair_n_l: float = 0.5
    pair_p_fingers: int = 16
    pair_p_l: float = 0.35
    # folded cascode
    cascode_p_fingers: int = 6     # 2 um, l 0.5
    cascode_n_fingers: int = 4     # 2 um, l 0.5
    mirror_fingers: int = 4        # 3 um, l 1
    # class-AB output, nfet gate coupled, pfet gate driven
    output_p_fingers: int = 2      # 4 um, l 0.15
    output_n_fingers: int = 14     # 1 um, l 0.25, replica one finger
    output_n_l: float = 0.25
    # compensation
    miller_side: float = 9.75      # one MiM unit
    zero_length: float = 1.5       # xhigh_po w 0.69, one body
    coupling_units: int = 2        # MiM 7.75 um


def bias(corner):
    return BIAS_300K * (corner.temp + 273.15) / T_REFERENCE


def point(device, corner, l, current, width):
    """Operating point of a device at a drain current, read from the gm/Id table."""
    lengths = sorted(gmid.DEVICES[device][2])
    if l in lengths:
        return _point(device, corner, l, current / width)
    below = max(length for length in lengths if length < l)
    above = min(length for length in lengths if length > l)
    low, high = _point(device, corner, below, current / width), _point(device, corner, above, current / width)
    share = (1 / below - 1 / l) / (1 / below - 1 / above)
    return gmid.Point(**{name: getattr(low, name) + share * (getattr(high, name) - getattr(low, name))
                         for name in gmid.Point.__dataclass_fields__})


def _point(device, corner, l, id_per_w):
    rows = sorted(gmid.curve(device, corner.name, l), key=lambda row: row.id_per_w)
    if id_per_w > rows[-1].id_per_w:
        raise ValueError(f"{id_per_w:.3g} A/um is above the table of {device} at {corner.name}, l = {l} um")
    # The pfet_01v8_lvt at ff_hot passes over 0.1 uA/um at vgs = 0, so a weak-inversion bias
    # below the table is read at its first row, where gm/id has already levelled off.
    id_per_w = max(id_per_w, rows[0].id_per_w)
    axis = np.log([row.id_per_w for row in rows])
    values = {name: float(np.interp(math.log(id_per_w), axis, [getattr(row, name) for row in rows]))
              for name in ("gm_over_id", "vgs", "gds_over_id", "cgg_per_w", "ft", "vth", "gds_over_id_low")}
    return gmid.Point(id_per_w=id_per_w, **values)


def mim(side):
    return unit_capacitance(side, side)


def predict(sizes, corner):
    unit = bias(corner)
    side = sizes.tail_units * unit / 2
    width_n = 4.0 * sizes.pair_n_fingers
    width_p = 4.0 * sizes.pair_p_fingers

    # INPUT STAGE
    pair_n = point("nfet_01v8_lvt", corner, sizes.pair_n_l, side, width_n)
    pair_p = point("pfet_01v8_lvt", corner, sizes.pair_p_l, side, width_p)
    gm_n, gm_p = pair_n.gm_over_id * side, pair_p.gm_over_id * side
    gm_in = gm_n + gm_p
    gm_n_only = point("nfet_01v8_lvt", corner, sizes.pair_n_l, 2 * side, width_n).gm_over_id * 2 * side
    gm_p_only = point("pfet_01v8_lvt", corner, sizes.pair_p_l, 2 * side, width_p).gm_over_id * 2 * side
    gm_span = [gm_n_only, gm_in, gm_p_only]

    # FOLDED CASCODE
    top = sizes.top_units * unit
    cascode = top - side
    bottom = cascode + side
    cas_p = point("pfet_01v8_lvt", corner, 0.5, cascode, 2.0 * sizes.cascode_p_fingers)
    cas_n = point("nfet_01v8_lvt", corner, 0.5, cascode, 2.0 * sizes.cascode_n_fingers)
    source_p = point("pfet_01v8", corner, 1.0, top, 4.0 * sizes.top_units)
    sink_n = point("nfet_01v8", corner, 1.0, bottom, 3.0 * sizes.mirror_fingers)
    gds = lambda p, current: p.gds_over_id * current
    gm = lambda p, current: p.gm_over_id * current
    # The folding sources and sinks sit near the edge of saturation (0.25 and 0.18 V at tt in the
    # extracted OTA), so their gds is read at the tables' low |vds|.
    gds_low = lambda p, current: p.gds_over_id_low * current
    upper = gds(cas_p, cascode) * (gds_low(source_p, top) + gds(pair_n, side)) / gm(cas_p, cascode)
    lower = gds(cas_n, cascode) * (gds_low(sink_n, bottom) + gds(pair_p, side)) / gm(cas_n, cascode)
    r_first = 1 / (upper + lower)

    # OUTPUT STAGE
    i_out = sizes.output_n_fingers * sizes.replica_feed_units * unit
    out_n = point("nfet_01v8", corner, sizes.output_n_l, i_out, 1.0 * sizes.output_n_fingers)
    out_p = point("pfet_01v8", corner, 0.15, i_out, 4.0 * sizes.output_p_fingers)
    c_gate_n = out_n.cgg_per_w * sizes.output_n_fingers
    c_gate_p = out_p.cgg_per_w * 4.0 * sizes.output_p_fingers
    c_coupling = sizes.coupling_units * mim(7.75)
    coupling = c_coupling / (c_coupling + c_gate_n + C_NG_LAYOUT)
    gm_out = gm(out_p, i_out) + coupling * gm(out_n, i_out)
    r_out = 1 / (gds(out_p, i_out) + gds(out_n, i_out))
    gain = gm_in * r_first * gm(out_p, i_out) * r_out   # the nfet gate is held at DC

    # LOOP IN THE INTEGRATOR
    c_miller = mim(sizes.miller_side)
    c_x = pair_n.cgg_per_w * width_n + pair_p.cgg_per_w * width_p + C_X_LAYOUT
    beta = C_INT / (C_INT + c_x + C_FF)
    c_load = C_INT * (c_x + C_FF) / (C_INT + c_x + C_FF) + C_COMPARATORS + C_OUT_LAYOUT
    c_first = c_gate_p + coupling * c_gate_n + C_Y2_LAYOUT
    r_zero = chain_ohms(0.69, sizes.zero_length, 1) * corner_resistance(corner)
    p2 = gm_out / (2 * math.pi * (c_load + c_first + c_load * c_first / c_miller))
    zero = 1 / (2 * math.pi * c_miller * (r_zero - 1 / gm_out)) if r_zero > 1 / gm_out else -math.inf
    p3 = 1 / (2 * math.pi * r_zero * c_first)
    fold_p = gm(cas_p, cascode) / (2 * math.pi * C_FOLD_LAYOUT)
    fold_n = gm(cas_n, cascode) / (2 * math.pi * C_FOLD_LAYOUT)

    def margin(transconductance):
        crossover = beta * transconductance / (2 * math.pi * c_miller)
        phase = 90 + math.degrees(math.atan(crossover / zero))
        for pole in (p2, p3, fold_p, fold_n):
            phase -= math.degrees(math.atan(crossover / pole))
        return phase

    # with one pair handed off, the other carries both tails and the gm moves
    gbw = gm_in / (2 * math.pi * c_miller)
    crossover = beta * gbw
    phase = margin(gm_in)
    phase_handed = min(margin(gm_n_only), margin(gm_p_only))

    # SUPPLY CURRENT (the bias input itself excluded)
    branches = 3 + sizes.tail_units + 2 * sizes.top_units + sizes.replica_feed_units
    current = branches * unit + i_out

    return {
        "bias_ua": unit * 1e6,
        "gm_in_us": gm_in * 1e6,
        "gm_ratio": max(gm_span) / min(gm_span),
        "cx_pf": c_x * 1e12,
        "beta": beta,
        "gbw_mhz": gbw / 1e6,
        "crossover_mhz": crossover / 1e6,
        "lag_ns": 1e9 / (2 * math.pi * crossover),
        "p2_mhz": p2 / 1e6,
        "fold_mhz": min(fold_p, fold_n) / 1e6,
        "pm_deg": phase,
        "pm_handed_deg": phase_handed,
        "dc_gain_db": 20 * math.log10(gain),
        "iq_ua": current * 1e6,
        "iq_out_ua": i_out * 1e6,
    }


def headroom(sizes, corner):
    """Vsg of the output pfet less the saturation voltages of the folding source and cascode."""
    unit = bias(corner)
    i_out = sizes.output_n_fingers * sizes.replica_feed_units * unit
    top = sizes.top_units * unit
    cascode = top - sizes.tail_units * unit / 2
    out_p = point("pfet_01v8", corner, 0.15, i_out, 4.0 * sizes.output_p_fingers)
    source_p = point("pfet_01v8", corner, 1.0, top, 4.0 * sizes.top_units)
    cas_p = point("pfet_01v8_lvt", corner, 0.5, cascode, 2.0 * sizes.cascode_p_fingers)
    return out_p.vgs - 2 / source_p.gm_over_id - 2 / cas_p.gm_over_id


def corner_resistance(corner):
    return {"high": 1.15, "low": 0.85}.get(corner.res, 1.0)


def gbw_target(targets, corner):
    return {"tt": targets.gbw_tt, "ss": targets.gbw_ss, "ff": targets.gbw_ff}[corner.process]


def derive(targets=Targets()):
    """Sizes from the targets, each step on the gm/Id tables at tt unless it names a corner."""
    corners = gmid.corners()
    tt = corners["tt"]
    unit = bias(tt)
    sizes = Sizes()

    # NMOS PAIR: weak inversion at 5 uA a side
    side = sizes.tail_units * unit / 2
    id_per_w = gmid.lookup("nfet_01v8_lvt", "tt", sizes.pair_n_l, targets.pair_gm_over_id).id_per_w
    sizes = replace(sizes, pair_n_fingers=max(4, 4 * round(side / id_per_w / 16.0)))

    # PMOS PAIR: smallest that holds the gm ratio at every corner. The hand model sees no
    # switch that hands over only part of a tail, which the common-mode bench showed, so it
    # keeps 30 % in reserve.
    for fingers in range(4, 65, 4):
        trial = replace(sizes, pair_p_fingers=fingers)
        if all(predict(trial, corner)["gm_ratio"] <= 0.7 * targets.gm_ratio_max for corner in corners.values()):
            sizes = trial
            break

    # FOLDING SOURCES: both tails at the top of the common-mode range, and as much again
    # for the cascodes
    sizes = replace(sizes, top_units=2 * sizes.tail_units)

    # OUTPUT PFET: the widest whose Vsg at ff_hot still leaves the folding source and the
    # cascode in saturation, with 40 mV to spare
    ff_hot = corners["ff_hot"]
    for fingers in range(8, 0, -1):
        sizes = replace(sizes, output_p_fingers=fingers)
        if headroom(sizes, ff_hot) >= 0.04:
            break

    # OUTPUT NFET AND MILLER CAPACITOR, together until neither moves. The output stage takes
    # the fewest fingers that put p2 at 2.5 times the crossover, and the Miller capacitor is the
    # smallest unit with 65 degrees by hand at every corner, because the extracted integrator
    # bench read 3 to 7 degrees under the hand figure.
    sizes = replace(sizes, output_n_fingers=8, miller_side=2.0)
    for _ in range(10):
        previous = sizes
        for fingers in range(8, 41, 2):
            sizes = replace(sizes, output_n_fingers=fingers)
            if all(predict(sizes, corner)["p2_mhz"] >= 2.5 * predict(sizes, corner)["crossover_mhz"]
                   for corner in corners.values()):
                break
        for side in np.arange(2.0, 30.0, 0.25):
            sizes = replace(sizes, miller_side=float(side))
            if all(min(predict(sizes, corner)["pm_deg"], predict(sizes, corner)["pm_handed_deg"])
                   >= targets.phase_margin + 7 for corner in corners.values()):
                break
        if sizes == previous:
            break
    return sizes


def drawn_cells(sizes):
    """Cell of each sized instance of xschem/ota.sch."""
    mos = lambda polarity, w, l, fingers, vt="std": MosParams(polarity, w, l, fingers, vt=vt).name
    pair = lambda polarity, w, l, fingers, dummies, vt="std": PairParams(polarity, w, l, fingers, dummies,
                                                                      vt=vt).name
    return {
        "XBN": MirrorParams("nfet", 1.0, 1.0, 1, (1, 1, sizes.tail_units), 1).name,
        "XBP": MirrorParams("pfet", 2.0, 1.0, 1, (sizes.top_units, sizes.top_units), 1).name,
        "XTP": mos("pfet", 2.0, 1.0, 2 * sizes.tail_units),
        "XRF": mos("pfet", 2.0, 1.0, 2 * sizes.replica_feed_units),
        "XIN": pair("nfet", 4.0, sizes.pair_n_l, sizes.pair_n_fingers, 2, "lvt"),
        "XIP": pair("pfet", 4.0, sizes.pair_p_l, sizes.pair_p_fingers, 2, "lvt"),
        "XPC1": mos("pfet", 2.0, 0.5, sizes.cascode_p_fingers, "lvt"),
        "XPC2": mos("pfet", 2.0, 0.5, sizes.cascode_p_fingers, "lvt"),
        "XNC1": mos("nfet", 2.0, 0.5, sizes.cascode_n_fingers, "lvt"),
        "XNC2": mos("nfet", 2.0, 0.5, sizes.cascode_n_fingers, "lvt"),
        "XNM": pair("nfet", 3.0, 1.0, sizes.mirror_fingers, 1),
        "XOP": mos("pfet", 4.0, 0.15, sizes.output_p_fingers),
        "XON": mos("nfet", 1.0, sizes.output_n_l, sizes.output_n_fingers),
        "XRN": mos("nfet", 1.0, sizes.output_n_l, 1),
        "XCC": MimParams(sizes.miller_side, sizes.miller_side, 1, 1).name,
        "XCCP": MimParams(7.75, 7.75, 1, sizes.coupling_units).name,
        "XRZ": XhighParams(0.69, sizes.zero_length, 1, 1).name,
    }


def report(sizes):
    corners = gmid.corners()
    names = list(predict(sizes, corners["tt"]))
    width = max(len(name) for name in names)
    lines = [f"{'figure':{width}s} " + " ".join(f"{name:>9s}" for name in CORNERS)]
    rows = {corner: predict(sizes, corners[corner]) for corner in CORNERS}
    for name in names:
        lines.append(f"{name:{width}s} " + " ".join(f"{rows[corner][name]:9.3f}" for corner in CORNERS))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m liclayout.sizing.ota")
    parser.add_argument("--derive", action="store_true", help="size from the targets instead of the drawn sizes")
    args = parser.parse_args(argv)
    sizes = derive() if args.derive else Sizes()
    print(sizes)
    print(report(sizes))


if __name__ == "__main__":
    main()
