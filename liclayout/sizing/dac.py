import argparse
import math
from dataclasses import dataclass, fields, replace

from ..layout.mim import unit_capacitance
from ..layout.mos import MosParams
from . import gmid, ron

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
VREFP = 1.4
VREFN = 0.4
VCM = 0.9
FULL_SCALE = (VREFP - VREFN) / 2
RESISTOR = 100e3
SUPPLY_ENDS = (1.62, 1.98)
L_MIN = 0.15
GRID = 0.05                  # um, driver widths are rounded up to it
W_MIN = 0.42
SWITCH_FINGER = ron.WIDTH    # um, the finger of the on-resistance tables

# LOAD ON D, as the DAC bench and the loop place it
C_FF = 2 * unit_capacitance(2.2, 2.2)
C_RFB_END = 0.5 * 0.106e-15 * (1.41 - 0.056) * (67.48 + 2.08)   # half the xhigh_po body to substrate, kit model
C_D_WIRING = 10e-15

# KIT NUMBERS, zero bias, from the continuous models at tt
OVERLAP = 0.245e-15          # F/um, cgdo of nfet_01v8 and pfet_01v8
SD_LENGTH = 0.29             # um, drain diffusion of the MOS generator
JUNCTION_N = 1.35e-15        # F/um2, nsd to p-well
JUNCTION_P = 0.74e-15        # F/um2, psd to n-well
SIDEWALL = 0.24e-15          # F/um, gate-edge sidewall

# OUTPUT BUFFER
C_OUT = 100e-15              # stand-in for the user's logic on OUT
L_INPUT_P = (0.15, 0.5, 1.0, 2.0)   # lengths of the pfet_01v8 tables


@dataclass(frozen=True)
class Targets:
    ron_max: float = 1000.0          # ohm, each switch
    offset_max_mv: float = 1.0       # Vfs dRon / 2R
    margin: float = 0.75             # share of the offset bound the hand figures may use at the locked corners
    # stage delays at tt, by the hand model of stage(), with drain junctions
    open_n: float = 27.1e-12         # Q rising to GN falling
    sense_n: float = 32.2e-12        # GN falling to GNB rising
    close_p: float = 43.3e-12        # GNB rising to GP falling
    open_p: float = 56.6e-12         # Q falling to GP rising
    sense_p: float = 12.2e-12        # GP rising to GPB falling
    close_n: float = 69.4e-12        # GPB falling to GN rising
    # output buffer
    leak_max: float = 0.1e-6         # A from VDDD with A high at 1.62 V and VDDD at 1.98 V, ff_hot
    # stage delays at tt by the same hand model, set for equal rise and fall delays in the bench
    first_fall: float = 82.8e-12     # A rising to M falling
    first_rise: float = 182.0e-12    # A falling to M rising
    last_fall: float = 140.7e-12     # M rising to OUT falling
    last_rise: float = 318.3e-12     # M falling to OUT rising


@dataclass(frozen=True)
class Sizes:
    # switches, fingers of SWITCH_FINGER
    switch_p_fingers: int = 10
    switch_n_fingers: int = 3
    # gate of the PMOS switch: NAND of Q and GNB
    break_p: float = 4.25        # Q pull-up of GP
    make_n: float = 3.25         # each of the two series pull-downs of GP
    # gate of the NMOS switch: NOR of Q and GPB
    break_n: float = 1.5         # Q pull-down of GN
    make_p: float = 4.0          # each of the two series pull-ups of GN
    # inverters that sense the switch gates, the other device at W_MIN
    sense_n: float = 2.5         # GNB pull-up, senses GN falling
    sense_p: float = 2.0         # GPB pull-down, senses GP rising
    # output buffer
    input_n: float = 0.5
    input_p: float = 2.5
    input_p_l: float = 0.5
    output_n: float = 3.0
    output_p: float = 4.0


# DEVICE NUMBERS FROM THE TABLES
def on_current(device, corner, w, vdd):
    """Saturation current of a device of width w at |vgs| = vdd, from the gm/Id table, whose |vds| is VDD/2."""
    return gmid.at_vgs(device, corner.name, L_MIN, vdd).id_per_w * w


def gate_capacitance(device, corner, w, l=L_MIN):
    return gmid.at_vgs(device, corner.name, l, corner.vdd / 2).cgg_per_w * w


def drain_capacitance(polarity, w, junctions):
    junction = (JUNCTION_N if polarity == "n" else JUNCTION_P) * SD_LENGTH * w + SIDEWALL * w
    return OVERLAP * w + (junction if junctions else 0.0)


def stage(capacitance, current, vdd):
    # Twice the step-input delay C VDD / 2 I, because each stage is driven by the ramp of the one before.
    return capacitance * vdd / current


def switch_resistances(sizes, corner, vdda):
    p = ron.ron_w("pfet_01v8", corner.name, VREFP) / (sizes.switch_p_fingers * SWITCH_FINGER)
    n = ron.ron_w("nfet_01v8_lvt", corner.name, vdda - VREFN) / (sizes.switch_n_fingers * SWITCH_FINGER)
    return p, n


def turn_on(device, corner, vgs_final):
    """|vgs| at which the switch reaches twice its final on-resistance."""
    rows = ron.table(device, corner.name)
    target = 2 * ron.ron_w(device, corner.name, vgs_final)
    for low, high in zip(rows, rows[1:]):
        if low.ron_w >= target >= high.ron_w:
            share = (1 / target - 1 / low.ron_w) / (1 / high.ron_w - 1 / low.ron_w)
            return low.vgs + share * (high.vgs - low.vgs)
    raise ValueError(f"{device} at {corner.name} never reaches {target:.0f} ohm um in its table")


# PREDICTIONS
def dac_loads(sizes, corner, junctions):
    cg = lambda device, w: gate_capacitance(device, corner, w)
    cd = lambda polarity, w: drain_capacitance(polarity, w, junctions)
    w_p = sizes.switch_p_fingers * SWITCH_FINGER
    w_n = sizes.switch_n_fingers * SWITCH_FINGER
    return {
        "gp": cg("pfet_01v8", w_p) + cg("nfet_01v8_lvt", sizes.sense_p) + cg("pfet_01v8", W_MIN)
              + cd("p", sizes.break_p + W_MIN) + cd("n", sizes.make_n),
        "gn": cg("nfet_01v8_lvt", w_n) + cg("pfet_01v8", sizes.sense_n) + cg("nfet_01v8_lvt", W_MIN)
              + cd("n", sizes.break_n + W_MIN) + cd("p", sizes.make_p),
        "gnb": cg("nfet_01v8_lvt", sizes.make_n) + cg("pfet_01v8", W_MIN) + cd("p", sizes.sense_n) + cd("n", W_MIN),
        "gpb": cg("pfet_01v8", sizes.make_p) + cg("nfet_01v8_lvt", W_MIN) + cd("n", sizes.sense_p) + cd("p", W_MIN),
        "d": C_FF + C_RFB_END + C_D_WIRING + cd("p", w_p) + cd("n", w_n),
        "q": cg("pfet_01v8", sizes.break_p) + cg("nfet_01v8_lvt", sizes.make_n)
             + cg("nfet_01v8_lvt", sizes.break_n) + cg("pfet_01v8", sizes.make_p),
    }


def predict_switches(sizes, corner, vdda):
    ron_p, ron_n = switch_resistances(sizes, corner, vdda)
    return {
        "ron_p_ohm": ron_p,
        "ron_n_ohm": ron_n,
        "ron_mismatch_ohm": ron_p - ron_n,
        "offset_mv": 1e3 * FULL_SCALE * (ron_p - ron_n) / (2 * RESISTOR),
    }


def predict_dac(sizes, corner, junctions=False):
    vdda = corner.vdd
    loads = dac_loads(sizes, corner, junctions)
    current_n = lambda w: on_current("nfet_01v8_lvt", corner, w, vdda)
    current_p = lambda w: on_current("pfet_01v8", corner, w, vdda)
    ron_p, ron_n = switch_resistances(sizes, corner, vdda)

    # Q RISES: the NMOS switch opens, then the PMOS switch closes
    open_n = stage(loads["gn"], current_n(sizes.break_n), vdda)
    sense_n = stage(loads["gnb"], current_p(sizes.sense_n), vdda)
    close_p = stage(loads["gp"], current_n(sizes.make_n) / 2, vdda)
    # after its midpoint the gate ramps on at about half a swing per stage delay, and D starts to move
    # once the switch is within twice its final on-resistance
    on_p = VREFP - turn_on("pfet_01v8", corner, VREFP)
    ramp_p = close_p * (vdda / 2 - on_p) / (vdda / 2)
    switch_p = ramp_p + math.log(2) * ron_p * loads["d"]
    rise = open_n + sense_n + close_p + switch_p

    # Q FALLS: the PMOS switch opens, then the NMOS switch closes
    open_p = stage(loads["gp"], current_p(sizes.break_p), vdda)
    sense_p = stage(loads["gpb"], current_n(sizes.sense_p), vdda)
    close_n = stage(loads["gn"], current_p(sizes.make_p) / 2, vdda)
    on_n = VREFN + turn_on("nfet_01v8_lvt", corner, vdda - VREFN)
    ramp_n = close_n * (on_n - vdda / 2) / (vdda / 2)
    switch_n = ramp_n + math.log(2) * ron_n * loads["d"]
    fall = open_p + sense_p + close_n + switch_n

    switched = loads["gp"] + loads["gn"] + loads["gnb"] + loads["gpb"]
    return {
        **predict_switches(sizes, corner, vdda),
        "delay_rise_ns": rise * 1e9,
        "delay_fall_ns": fall * 1e9,
        "delay_ns": max(rise, fall) * 1e9,
        "skew_ps": abs(rise - fall) * 1e12,
        "dead_rise_ps": (sense_n + close_p) * 1e12,
        "dead_fall_ps": (sense_p + close_n) * 1e12,
        "q_load_ff": loads["q"] * 1e15,
        "d_load_ff": loads["d"] * 1e15,
        "vdda_charge_fc": switched * vdda * 1e15,
    }


def outbuf_loads(sizes, corner, junctions):
    cg = lambda device, w, l=L_MIN: gate_capacitance(device, corner, w, l)
    cd = lambda polarity, w: drain_capacitance(polarity, w, junctions)
    return {
        "a": cg("nfet_01v8", sizes.input_n) + cg("pfet_01v8", sizes.input_p, sizes.input_p_l),
        "m": cg("nfet_01v8", sizes.output_n) + cg("pfet_01v8", sizes.output_p) + cd("n", sizes.input_n)
             + cd("p", sizes.input_p),
        "out": C_OUT + cd("n", sizes.output_n) + cd("p", sizes.output_p),
    }


def predict_outbuf(sizes, corner, junctions=False):
    vddd = corner.vdd
    loads = outbuf_loads(sizes, corner, junctions)
    input_p = gmid.at_vgs("pfet_01v8", corner.name, sizes.input_p_l, vddd).id_per_w * sizes.input_p
    first_fall = stage(loads["m"], on_current("nfet_01v8", corner, sizes.input_n, vddd), vddd)
    first_rise = stage(loads["m"], input_p, vddd)
    last_fall = stage(loads["out"], on_current("nfet_01v8", corner, sizes.output_n, vddd), vddd)
    last_rise = stage(loads["out"], on_current("pfet_01v8", corner, sizes.output_p, vddd), vddd)
    rise, fall = first_fall + last_rise, first_rise + last_fall
    return {
        "delay_rise_ns": rise * 1e9,
        "delay_fall_ns": fall * 1e9,
        "skew_ps": abs(rise - fall) * 1e12,
        "a_load_ff": loads["a"] * 1e15,
        "leak_na": input_leak(sizes, corner) * 1e9,
    }


def input_leak(sizes, corner, vdda=SUPPLY_ENDS[0], vddd=SUPPLY_ENDS[1]):
    """VDDD current of the first stage with A held at VDDA, the far end of both ranges."""
    rows = gmid.curve("pfet_01v8", corner.name, sizes.input_p_l)
    vsg = vddd - vdda
    below = [row for row in rows if row.vgs <= vsg]
    row = below[-1] if below else rows[0]
    return row.id_per_w * sizes.input_p


# DERIVATION
def snap(width):
    return max(W_MIN, round(math.ceil(width / GRID - 1e-9) * GRID, 3))


def switch_fingers(targets, corners):
    """The fewest fingers that hold Ron and the Ron offset at both supply ends, with the margin at the locked ones."""
    bound = 2 * RESISTOR * targets.offset_max_mv * 1e-3 / FULL_SCALE
    best = None
    for n_fingers in range(1, 13):
        for p_fingers in range(1, 41):
            trial = Sizes(switch_p_fingers=p_fingers, switch_n_fingers=n_fingers)
            ends = [switch_resistances(trial, corner, vdda) for corner in corners for vdda in SUPPLY_ENDS]
            locked = [switch_resistances(trial, corner, corner.vdd) for corner in corners]
            if (all(max(p, n) <= targets.ron_max * targets.margin for p, n in ends)
                    and all(abs(p - n) <= bound for p, n in ends)
                    and all(abs(p - n) <= targets.margin * bound for p, n in locked)):
                area = p_fingers + n_fingers
                if best is None or area < best[0]:
                    best = (area, p_fingers, n_fingers)
    if best is None:
        raise ValueError("no switch of up to 40 and 12 fingers holds the Ron and offset bounds")
    return best[1], best[2]


def derive(targets=Targets()):
    """Sizes from the targets: the switches from the on-resistance tables, then each driver for its stage delay at tt."""
    corners = list(gmid.corners().values())
    tt = gmid.corners()["tt"]
    vdd = tt.vdd
    p_fingers, n_fingers = switch_fingers(targets, corners)
    sizes = replace(Sizes(), switch_p_fingers=p_fingers, switch_n_fingers=n_fingers)

    # DRIVERS: each sized for its stage delay with the loads of the others, repeated until the widths
    # settle, and only then rounded, because rounding inside the loop can leave it swinging between two grid points
    per_n = on_current("nfet_01v8_lvt", tt, 1.0, vdd)
    per_p = on_current("pfet_01v8", tt, 1.0, vdd)
    width = lambda capacitance, per, delay, stack=1: stack * stage(capacitance, per, vdd) / delay
    drivers = ("break_n", "break_p", "make_n", "make_p", "sense_n", "sense_p")
    for _ in range(200):
        loads = dac_loads(sizes, tt, junctions=True)
        updated = replace(
            sizes,
            break_n=width(loads["gn"], per_n, targets.open_n),
            break_p=width(loads["gp"], per_p, targets.open_p),
            make_n=width(loads["gp"], per_n, targets.close_p, 2),
            make_p=width(loads["gn"], per_p, targets.close_n, 2),
            sense_n=width(loads["gnb"], per_p, targets.sense_n),
            sense_p=width(loads["gpb"], per_n, targets.sense_p),
        )
        moved = max(abs(getattr(updated, name) / getattr(sizes, name) - 1) for name in drivers)
        sizes = updated
        if moved < 1e-6:
            break
        if max(getattr(sizes, name) for name in drivers) > 100:
            raise ValueError("the drivers grow without bound: the stage delays are shorter than their own loads allow")
    else:
        raise ValueError("the driver sizes did not settle in 200 passes")
    sizes = replace(sizes, **{name: snap(getattr(sizes, name)) for name in drivers})

    # OUTPUT BUFFER: the input pfet long enough to stay off with A at the low end of VDDA and VDDD at
    # the high end, then each device for its stage delay with the loads of the others
    ff_hot = gmid.corners()["ff_hot"]
    for length in L_INPUT_P:
        sizes = replace(sizes, input_p_l=length)
        if input_leak(sizes, ff_hot) <= targets.leak_max:
            break
    else:
        raise ValueError("no tabled input pfet length keeps the VDDD leakage under the target")
    per_n = on_current("nfet_01v8", tt, 1.0, vdd)
    per_p = on_current("pfet_01v8", tt, 1.0, vdd)
    per_input_p = gmid.at_vgs("pfet_01v8", "tt", sizes.input_p_l, vdd).id_per_w
    stages = ("input_n", "input_p", "output_n", "output_p")
    for _ in range(200):
        loads = outbuf_loads(sizes, tt, junctions=True)
        updated = replace(
            sizes,
            input_n=width(loads["m"], per_n, targets.first_fall),
            input_p=width(loads["m"], per_input_p, targets.first_rise),
            output_n=width(loads["out"], per_n, targets.last_fall),
            output_p=width(loads["out"], per_p, targets.last_rise),
        )
        moved = max(abs(getattr(updated, name) / getattr(sizes, name) - 1) for name in stages)
        sizes = updated
        if moved < 1e-6:
            break
    else:
        raise ValueError("the output buffer sizes did not settle in 200 passes")
    sizes = replace(sizes, **{name: snap(getattr(sizes, name)) for name in stages})
    return sizes


def drawn_cells(sizes):
    """Cell of each sized instance of xschem/dac.sch and xschem/outbuf.sch."""
    mos = lambda polarity, w, fingers=1, vt="std", l=L_MIN: MosParams(polarity, w, l, fingers, vt=vt).name
    return {
        "dac": {
            "XSP": mos("pfet", SWITCH_FINGER, sizes.switch_p_fingers),
            "XSN": mos("nfet", SWITCH_FINGER, sizes.switch_n_fingers, "lvt"),
            "XPB": mos("pfet", sizes.break_p),
            "XPK": mos("pfet", W_MIN),
            "XPM1": mos("nfet", sizes.make_n, vt="lvt"),
            "XPM2": mos("nfet", sizes.make_n, vt="lvt"),
            "XNB": mos("nfet", sizes.break_n, vt="lvt"),
            "XNK": mos("nfet", W_MIN, vt="lvt"),
            "XNM1": mos("pfet", sizes.make_p),
            "XNM2": mos("pfet", sizes.make_p),
            "XGNP": mos("pfet", sizes.sense_n),
            "XGNN": mos("nfet", W_MIN, vt="lvt"),
            "XGPN": mos("nfet", sizes.sense_p, vt="lvt"),
            "XGPP": mos("pfet", W_MIN),
        },
        "outbuf": {
            "XIN": mos("nfet", sizes.input_n),
            "XIP": mos("pfet", sizes.input_p, l=sizes.input_p_l),
            "XON": mos("nfet", sizes.output_n),
            "XOP": mos("pfet", sizes.output_p),
        },
    }


# REPORT
def table(rows, names):
    width = max(len(name) for name in names)
    lines = [f"{'figure':{width}s} " + " ".join(f"{name:>9s}" for name in CORNERS)]
    for name in names:
        lines.append(f"{name:{width}s} " + " ".join(f"{rows[corner][name]:9.3f}" for corner in CORNERS))
    return lines


def report(sizes):
    corners = gmid.corners()
    lines = ["DAC at the corner's own VDDA"]
    own = {name: predict_dac(sizes, corners[name]) for name in CORNERS}
    lines += table(own, list(own["tt"]))
    lines.append("")
    lines.append("DAC delays with the drain junctions that the schematic leaves out")
    lines += table({name: predict_dac(sizes, corners[name], junctions=True) for name in CORNERS},
                   ["delay_rise_ns", "delay_fall_ns", "dead_rise_ps", "dead_fall_ps"])
    for vdda in SUPPLY_ENDS:
        lines.append("")
        lines.append(f"DAC switches with VDDA at {vdda:g} V")
        lines += table({name: predict_switches(sizes, corners[name], vdda) for name in CORNERS},
                       ["ron_p_ohm", "ron_n_ohm", "ron_mismatch_ohm", "offset_mv"])
    lines.append("")
    lines.append("output buffer at the corner's own VDDD")
    out = {name: predict_outbuf(sizes, corners[name]) for name in CORNERS}
    lines += table(out, list(out["tt"]))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m liclayout.sizing.dac")
    parser.add_argument("--derive", action="store_true", help="size from the targets instead of the drawn sizes")
    args = parser.parse_args(argv)
    sizes = derive() if args.derive else Sizes()
    print(", ".join(f"{field.name}={getattr(sizes, field.name)}" for field in fields(sizes)))
    print(report(sizes))


if __name__ == "__main__":
    main()
