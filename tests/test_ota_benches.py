import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from liclayout import benches
from liclayout.benches import BenchError

ROOT = Path(__file__).resolve().parents[1]

# Ideal stand-ins for the kit passives, at the sizes the integrator uses: 100 kOhm for l = 67.48 um
# and 2 fF/um2 of plate. The OTA is a behavioural model, so no kit model is read.
PASSIVES = """\
.subckt sky130_fd_pr__res_xhigh_po_1p41 r0 r1 sub l=1 mult=1
R1 r0 r1 {100k*l/67.48}
.ends
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1 mult=1
C1 c0 c1 {2f*w*l}
.ends
"""
RESISTOR = 100e3
CAPACITOR = 4 * 2e-15 * 7.75 ** 2
FEEDFORWARD = 2 * 2e-15 * 2.2 ** 2
COMPARATOR = 20e-15
SERVO = 1e6                # H, the inductance that the active servo stands for

# BEHAVIOURAL OTA
# Three stages: gm1 into r1 || c1, a unity stage into r3 || c3, and gm2 into r2 || c2 at OUT, all about
# a 0.9 V reference. Supply ripple enters the first stage through supply_gm, above 160 Hz.
NOMINAL = dict(gm1=2e-5, r1=5e6, c1=0.3e-12, r3=1e3, c3=0.8e-12, gm2=1e-2, r2=1e3, c2=0.2e-12,
               reference=0.9, supply_gm=2e-7, supply_r=36e3, offset=0)
NOMINAL_GAIN = 1000


def amplifier(first=None, second=None, extra="", **changes):
    values = {**NOMINAL, **changes}
    first = first or f"G1 ref first shifted INN {values['gm1']}"
    second = second or f"G2 ref OUT mid ref {values['gm2']}"
    return f"""\
.subckt ota INP INN OUT IBIAS VDDA VSS
Rbias IBIAS VSS 100k
Rsupply VDDA VSS {values['supply_r']}
Vref ref VSS {values['reference']}
Voffset shifted INP {values['offset']}
{first}
R1 first ref {values['r1']}
C1 first ref {values['c1']}
Csense VDDA sense 1n
Rsense sense VSS 1Meg
Gsupply ref first sense VSS {values['supply_gm']}
G3 ref mid first ref {1 / values['r3']}
R3 mid ref {values['r3']}
C3 mid ref {values['c3']}
{second}
R2 OUT ref {values['r2']}
C2 OUT ref {values['c2']}
{extra}
.ends
"""


def parallel(*impedances):
    return 1 / sum(1 / z for z in impedances)


def stages(frequency, values):
    """Gain from the input pair to the current of the last stage, and that stage's own impedance."""
    s = 2j * np.pi * frequency
    first = values["gm1"] * parallel(values["r1"], 1 / (s * values["c1"]))
    middle = parallel(values["r3"], 1 / (s * values["c3"])) / values["r3"]
    return first * middle * values["gm2"], parallel(values["r2"], 1 / (s * values["c2"]))


def integrator_loop(frequency, values):
    s = 2j * np.pi * frequency
    transconductance, own = stages(frequency, values)
    capacitor = parallel(1 / (s * CAPACITOR), s * SERVO)
    summing = parallel(RESISTOR, RESISTOR, 1 / (s * FEEDFORWARD))
    load = parallel(1 / (s * COMPARATOR), capacitor + summing)
    beta = summing / (summing + capacitor)
    gain = transconductance * parallel(own, load)
    return gain * beta, gain, beta


def falling_through(frequency, curve, level, last=False):
    crossings = np.where((curve[:-1] >= level) & (curve[1:] < level))[0]
    assert len(crossings), f"no crossing of {level}"
    index = crossings[-1] if last else crossings[0]
    share = (curve[index] - level) / (curve[index] - curve[index + 1])
    return frequency[index] * (frequency[index + 1] / frequency[index]) ** share


# HARNESS
@pytest.fixture(scope="module")
def decks(tmp_path_factory):
    out = tmp_path_factory.mktemp("decks")
    return {path.stem: path.read_text() for path in benches.netlist(out)}


def simulate(deck, model, folder, vdd=1.8, strict=True):
    # the same compatibility mode as signoff's runs, which read W as the total of all fingers
    init = folder / "init"
    init.mkdir(exist_ok=True)
    (init / ".spiceinit").write_text("set ngbehavior=hsa\nset numdgt=10\n")
    lines = deck.splitlines()
    (folder / "run.sp").write_text("\n".join([lines[0], f".param vdd={vdd}", ".temp 27", PASSIVES, model,
                                              *lines[1:]]) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=120,
                            env={**os.environ, "SPICE_USERINIT_DIR": str(init)})
    log = result.stdout + result.stderr
    if strict:
        assert result.returncode == 0, log[-2000:]
        assert not re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE), log[-2000:]
    found = {}
    for name, number in re.findall(r"^(\w+)\s*=\s*(\S+)\s*$", log, re.MULTILINE):
        found.setdefault(name, float(number))
    return found, log


# NETLISTS
def test_every_bench_places_the_ota_in_port_order(decks):
    ota_decks = {name: text for name, text in decks.items() if name.startswith("ota_")}
    assert sorted(ota_decks) == ["ota_ac", "ota_cm", "ota_int"]
    expected = {"ota_ac": "inp inn out ibias vdda 0", "ota_cm": "inp inn out ibias vdda 0",
                "ota_int": "inp x oa ibias vdda_ota 0"}
    for name, text in ota_decks.items():
        instances = [line for line in text.splitlines() if line.endswith(" ota")]
        assert instances == [f"xu {expected[name]} ota"], name
        assert not re.search(r"^\.subckt", text, re.MULTILINE | re.IGNORECASE), name
        assert "set num_threads=1" in text and "{vdd}" in text


def test_bias_rises_with_absolute_temperature(decks):
    for text in (text for name, text in decks.items() if name.startswith("ota_")):
        assert "Bbias vdda ibias I = 2.5u*(temper+273.15)/300.15" in text


def test_deck_name_needs_the_tb_prefix():
    with pytest.raises(BenchError, match="tb_<bench>"):
        benches.deck_name(Path("ota_ac.sch"))
    assert benches.deck_name(Path("tb_ota_ac.sch")) == "ota_ac.spice"


def sheet(*elements):
    return "\n".join(["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
                      *elements]) + "\n"


def placed_ota():
    # every pin on one net that a source drives, which satisfies xschem's check for undriven nodes
    lines = ["C {ota.sym} 0 0 0 0 {name=xu}", "C {vsource.sym} 400 0 0 0 {name=V1 value=0}",
             "C {lab_pin.sym} 400 -30 0 0 {name=lp lab=n}", "C {lab_pin.sym} 400 30 0 0 {name=lm lab=0}"]
    pins = re.findall(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", (ROOT / "xschem/ota.sym").read_text(), re.MULTILINE)
    for x1, y1, x2, y2, name in pins:
        x, y = (float(x1) + float(x2)) / 2, (float(y1) + float(y2)) / 2
        lines.append(f"C {{lab_pin.sym}} {x:g} {y:g} 0 0 {{name=l{name} lab=n}}")
    return lines


CONTROL = 'C {code_shown.sym} 0 200 0 0 {name=control only_toplevel=false value=".control\nset num_threads=1\n.endc"}'
UNKNOWN = "C {nosuchsymbol.sym} 0 0 0 0 {name=X1}"


@pytest.mark.parametrize("parts, words", [
    (("ota", "unknown", "control"), "not found"),
    (("ota",), "no control block"),
    (("control",), "no instance of ota"),
])
def test_broken_schematic_fails(tmp_path, parts, words):
    elements = {"ota": placed_ota(), "unknown": [UNKNOWN], "control": [CONTROL]}
    (tmp_path / "tb_broken.sch").write_text(sheet(*(line for part in parts for line in elements[part])))
    with pytest.raises(BenchError, match=words):
        benches.netlist(tmp_path / "out", [tmp_path / "tb_broken.sch"])


def test_no_schematic_fails(tmp_path):
    with pytest.raises(BenchError, match="no tb_"):
        benches.netlist(tmp_path / "out", [])


# OPEN-LOOP GAIN
def test_open_loop_gain_and_unity_frequency(decks, tmp_path):
    found, _ = simulate(decks["ota_ac"], amplifier(), tmp_path)
    frequency = np.logspace(1, 10, 90001)
    s = 2j * np.pi * frequency
    transconductance, own = stages(frequency, NOMINAL)
    servo = 1e9
    # OUT also feeds INN through the servo resistor, and the bench reads v(out)/v(inn)
    gain = (-transconductance + 1 / servo) / (1 / own + s * 2e-12 + 1 / servo)
    decibels = 20 * np.log10(np.abs(gain))
    assert found["dc_gain_db"] == pytest.approx(decibels[0], abs=0.02)
    assert found["ugbw_mhz"] == pytest.approx(falling_through(frequency, decibels, 0) / 1e6, rel=0.02)


@pytest.mark.parametrize("offset", [3e-3, -5e-3])
def test_offset_of_the_follower(decks, tmp_path, offset):
    found, _ = simulate(decks["ota_ac"], amplifier(offset=offset), tmp_path)
    assert found["offset_mv"] == pytest.approx(1e3 * offset * NOMINAL_GAIN / (1 + NOMINAL_GAIN), rel=1e-3)


@pytest.mark.parametrize("offset", [3e-3, -5e-3])
def test_worst_offset_over_the_three_common_modes(decks, tmp_path, offset):
    found, _ = simulate(decks["ota_int"], amplifier(offset=offset), tmp_path)
    departures = [(NOMINAL_GAIN * offset + 0.9 - level) / (1 + NOMINAL_GAIN) for level in (0.9, 1.55, 0.25)]
    assert found["offset_worst_mv"] == pytest.approx(1e3 * max(map(abs, departures)), rel=1e-3)


# LOOP GAIN
LOOP_FREQUENCY = np.logspace(4, 10, 60001)


def margins(values):
    loop, gain, beta = integrator_loop(LOOP_FREQUENCY, values)
    decibels = 20 * np.log10(np.abs(loop))
    degrees = np.degrees(np.unwrap(np.angle(loop)))
    crossover = falling_through(LOOP_FREQUENCY, decibels, 0, last=True)
    index = np.searchsorted(LOOP_FREQUENCY, crossover)
    phase180 = falling_through(LOOP_FREQUENCY, degrees, -180)
    return dict(pm_deg=180 + degrees[index], fc_loop_mhz=crossover / 1e6,
                gm_margin_db=-decibels[np.searchsorted(LOOP_FREQUENCY, phase180)],
                gbw_mhz=falling_through(LOOP_FREQUENCY, 20 * np.log10(np.abs(gain)), 0) / 1e6,
                beta=abs(beta[index]))


def test_double_injection_matches_the_hand_loop_gain(decks, tmp_path):
    found, _ = simulate(decks["ota_int"], amplifier(), tmp_path)
    expected = margins(NOMINAL)
    assert 50 < expected["pm_deg"] < 70 and 50 < expected["fc_loop_mhz"] < 150
    assert found["pm_deg"] == pytest.approx(expected["pm_deg"], abs=1)
    assert found["fc_loop_mhz"] == pytest.approx(expected["fc_loop_mhz"], rel=0.02)
    assert found["gm_margin_db"] == pytest.approx(expected["gm_margin_db"], abs=0.5)
    assert found["gbw_mhz"] == pytest.approx(expected["gbw_mhz"], rel=0.02)
    assert found["beta"] == pytest.approx(expected["beta"], rel=0.01)
    assert found["lag_ns"] == pytest.approx(1e3 / (2 * math.pi * found["fc_loop_mhz"]), rel=1e-4)
    # a linear OTA has one loop gain at every common mode
    assert found["pm_top_deg"] == pytest.approx(found["pm_deg"], abs=0.01)
    assert found["pm_bottom_deg"] == pytest.approx(found["pm_deg"], abs=0.01)


def test_a_second_amplifier_reads_its_own_margin(decks, tmp_path):
    changes = dict(gm1=1e-4, c3=0.1e-12, c2=2e-12, gm2=1, r2=10)
    found, _ = simulate(decks["ota_int"], amplifier(**changes), tmp_path)
    expected = margins({**NOMINAL, **changes})
    assert abs(expected["pm_deg"] - margins(NOMINAL)["pm_deg"]) > 5
    assert found["pm_deg"] == pytest.approx(expected["pm_deg"], abs=1)
    assert found["fc_loop_mhz"] == pytest.approx(expected["fc_loop_mhz"], rel=0.02)


def test_positive_feedback_reads_as_a_negative_margin(decks, tmp_path):
    found, _ = simulate(decks["ota_int"], amplifier(first="G1 ref first INN shifted 2e-5"), tmp_path)
    assert found["pm_deg"] == pytest.approx(margins(NOMINAL)["pm_deg"] - 180, abs=1)


def test_loop_without_phase_crossover_prints_no_margins(decks, tmp_path):
    # two poles only, so the phase never reaches -180 degrees and the gain margin cannot be read
    found, log = simulate(decks["ota_int"], amplifier(c3=1e-18, c2=1e-18, gm2=1, r2=10), tmp_path, strict=False)
    assert "failed" in log
    assert "gm_margin_db" not in found and "pm_deg" not in found


def test_supply_rejection_and_quiescent_current(decks, tmp_path):
    found, _ = simulate(decks["ota_int"], amplifier(supply_gm=2e-7, supply_r=36e3), tmp_path)
    assert found["psrr_db"] == pytest.approx(20 * math.log10(2e-5 / 2e-7), abs=0.05)
    assert found["iq_ua"] == pytest.approx(1.8 / 36e3 * 1e6, rel=1e-4)

    found, _ = simulate(decks["ota_int"], amplifier(supply_gm=2e-6, supply_r=18e3), tmp_path)
    assert found["psrr_db"] == pytest.approx(20 * math.log10(2e-5 / 2e-6), abs=0.05)
    assert found["iq_ua"] == pytest.approx(1.8 / 18e3 * 1e6, rel=1e-4)


# DAC STEPS
def edges(log):
    rows = re.findall(r"^edge (\S+) step (\S+) mV kick (\S+) mV settle (\S+) ns$", log, re.MULTILINE)
    assert len(rows) == 2, log[-2000:]
    return [tuple(float(value) for value in row) for row in rows]


def test_step_follows_charge_balance(decks, tmp_path):
    # A fast OTA, so that the resistors pass little charge while v(x) is kicked. The ramps still
    # need an input of opposite sign, which shifts v(x) by twice track_mv across the edge.
    found, log = simulate(decks["ota_int"], amplifier(gm1=2e-4, c3=0.06e-12, c2=1e-12, gm2=1, r2=10), tmp_path)
    expected = 1e3 * FEEDFORWARD / CAPACITOR - 2 * found["track_mv"] * (1 + FEEDFORWARD / CAPACITOR)
    assert found["step_mv"] == pytest.approx(expected, rel=0.02)
    (_, falling, _, _), (_, rising, _, _) = edges(log)
    assert falling > 0 > rising
    assert found["settle_ns"] < 1


def test_worst_edge_is_taken_in_either_order(decks, tmp_path):
    results = []
    for up, down in ((1e-2, 2e-3), (2e-3, 1e-2)):
        second = f"B2 ref OUT I = v(mid,ref) > 0 ? {up}*v(mid,ref) : {down}*v(mid,ref)"
        found, log = simulate(decks["ota_int"], amplifier(second=second), tmp_path)
        results.append((found, edges(log)))
    (first, first_edges), (second, second_edges) = results
    assert first_edges[0][2] < 0.8 * first_edges[1][2]
    assert second_edges[1][2] < 0.8 * second_edges[0][2]
    assert first["kick_mv"] == pytest.approx(max(row[2] for row in first_edges), rel=1e-6)
    assert first["kick_mv"] == pytest.approx(second["kick_mv"], rel=1e-3)
    assert first["settle_ns"] == pytest.approx(max(row[3] for row in first_edges), rel=1e-6)
    assert first["settle_ns"] == pytest.approx(second["settle_ns"], rel=0.02)


# COMMON-MODE AND OUTPUT SWEEPS
def windowed(low, high, slope, vdd=1.8, outside=0.03):
    shape = f"(1 + {slope}*v(INP)/{vdd})*((v(INP) > {low}) && (v(INP) < {high}) ? 1 : {outside})"
    return f"B1 ref first I = {NOMINAL['gm1']}*{shape}*(v(INP) - v(INN))"


def clamped(low, high, strength=1e-3, thermal=0.025):
    return (f"Bclamp OUT ref I = {strength * thermal}*(exp((v(OUT) - {high})/{thermal})"
            f" - exp(({low} - v(OUT))/{thermal}))")


def common_mode_rows(log):
    return [tuple(map(float, row)) for row in re.findall(r"^cm (\S+) (\S+) (\S+)$", log, re.MULTILINE)]


@pytest.mark.parametrize("low, high, slope, below, above", [
    (-0.06, 1.81, 0.5, 50, 0),
    (-0.01, 1.86, -1 / 3, 0, 50),
])
def test_common_mode_range_and_gm_spread_in_both_orders(decks, tmp_path, low, high, slope, below, above):
    found, log = simulate(decks["ota_cm"], amplifier(first=windowed(low, high, slope), r1=5e7), tmp_path)
    assert found["cm_below_rail_mv"] == below
    assert found["cm_above_rail_mv"] == above
    assert found["gm_ratio"] == pytest.approx(1.5, rel=1e-4)

    values = {**NOMINAL, "r1": 5e7}
    transconductance, own = stages(np.array([1e3, 1e6]), values)
    weakest = min(1, 1 + slope)
    assert found["cm_gain_min_db"] == pytest.approx(
        20 * math.log10(weakest * abs(transconductance[0] * parallel(own[0], 1 / (2j * math.pi * 1e3 * 0.2e-12)))),
        abs=0.01)

    # the 1 MHz reading is gm(v) Z1 Z3 gm2 Z2 with everything but gm(v) fixed
    middle = [row for row in common_mode_rows(log) if abs(row[0] - 0.9) < 1e-9][0]
    load = parallel(own[1], 1 / (2j * math.pi * 1e6 * 0.2e-12))
    assert middle[2] == pytest.approx((1 + slope * 0.5) * abs(transconductance[1] * load), rel=0.002)


def test_range_that_ends_above_vss_is_negative(decks, tmp_path):
    found, _ = simulate(decks["ota_cm"], amplifier(first=windowed(0.21, 1.835, 0.5), r1=5e7), tmp_path)
    assert found["cm_below_rail_mv"] == -250
    assert found["cm_above_rail_mv"] == 0


def dc_gain(r1, scale=1.0):
    """The model's bench gain at 1 kHz into the 0.2 pF of the bench, gm1 scaled by the window's slope."""
    values = {**NOMINAL, "r1": r1}
    transconductance, own = stages(np.array([1e3]), values)
    return scale * abs(transconductance[0] * parallel(own[0], 1 / (2j * math.pi * 1e3 * 0.2e-12)))


@pytest.mark.parametrize("edge, below", [(0.525, -550), (0.475, -500)])
def test_range_ends_where_the_dc_gain_falls_under_60_db(decks, tmp_path, edge, below):
    # gm1 rises with the input level, so the gain crosses 60 dB at edge, between two points of the grid
    low, high = 1e5, 1e8
    for _ in range(60):
        r1 = math.sqrt(low * high)
        low, high = (r1, high) if dc_gain(r1, 1 + 0.5 * edge / 1.8) < 1000 else (low, r1)
    found, _ = simulate(decks["ota_cm"], amplifier(first=windowed(-0.06, 1.835, 0.5), r1=r1), tmp_path)
    assert found["cm_below_rail_mv"] == below
    assert found["cm_above_rail_mv"] == 0


def test_range_is_empty_when_the_gain_at_mid_supply_is_under_60_db(decks, tmp_path):
    assert dc_gain(3e6, 1.25) < 1000
    found, _ = simulate(decks["ota_cm"], amplifier(first=windowed(-0.06, 1.835, 0.5), r1=3e6), tmp_path)
    assert found["cm_gain_mid_db"] < 60
    assert found["cm_below_rail_mv"] == -900
    assert found["cm_above_rail_mv"] == -900


def test_level_shift_holds_the_output_at_half_the_supply(decks, tmp_path):
    # The model rests at 0.6 V, so only the level shift can put the output at 0.81 V.
    model = amplifier(first=windowed(-0.06, 1.66, 0.5, vdd=1.62), r1=5e7, reference=0.6)
    found, log = simulate(decks["ota_cm"], model, tmp_path, vdd=1.62)
    assert found["out_hold_mv"] < 0.1
    points = sorted(row[0] for row in common_mode_rows(log))
    assert points[0] == pytest.approx(-0.1) and points[-1] == pytest.approx(1.72)
    for rail in (0.0, 1.62):
        assert min(abs(point - rail) for point in points) < 1e-9
    steps = np.diff(points)
    assert np.all(steps < 0.0501) and np.sum(steps < 0.0499) == 1
    assert found["cm_below_rail_mv"] == 50 and found["cm_above_rail_mv"] == 0


def swing(values, low, high, vdd=1.8, strength=1e-3, thermal=0.025):
    """Lowest and highest outputs on the bench's 25 mV grids with 40 dB or more, counted from mid-supply."""
    transconductance, _ = stages(np.array([1e3]), values)
    s = 2j * math.pi * 1e3

    def decibels(volts):
        clamp = strength * (math.exp((volts - high) / thermal) + math.exp((low - volts) / thermal))
        load = 1 / values["r2"] + clamp + 1 / 100e3 + s * (values["c2"] + 0.2e-12)
        return 20 * math.log10(abs(1.25 * transconductance[0] / load))

    count = math.floor(vdd / 0.05 + 1e-6)
    lowest, highest = vdd / 2, vdd / 2
    for index in range(count, -1, -1):
        if decibels(0.025 * index) < 40:
            break
        lowest = 0.025 * index
    for index in range(count, -1, -1):
        if decibels(vdd - 0.025 * index) < 40:
            break
        highest = vdd - 0.025 * index
    return 1000 * lowest, 1000 * (vdd - highest)


@pytest.mark.parametrize("low, high", [(0.25, 1.6), (0.2, 1.55)])
def test_output_swing_in_both_orders(decks, tmp_path, low, high):
    model = amplifier(first=windowed(-0.06, 1.835, 0.5), r1=5e7, extra=clamped(low, high))
    found, _ = simulate(decks["ota_cm"], model, tmp_path)
    expected = swing({**NOMINAL, "r1": 5e7}, low, high)
    assert expected[0] != expected[1]
    assert found["out_low_mv"] == pytest.approx(expected[0], abs=1e-6)
    assert found["out_high_mv"] == pytest.approx(expected[1], abs=1e-6)


# OUTPUT STAGE CURRENT
HIERARCHY = """\
.subckt half D G S B
XP D G S B sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends
.subckt ota INP INN OUT IBIAS VDDA VSS
XA OUT PG VDDA VDDA half
XB VDDA PG OUT VDDA sky130_fd_pr__pfet_01v8_lvt w=2
+ l=0.15
XC OUT Y2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XD PB PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15
XE OUT__1 PG VDDA__label4xt25 VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15
XF PG__a_10_20t3 PG VDDA__label4xt26 VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends
"""


def test_output_pfets_are_found_at_any_depth():
    found = benches.output_devices(HIERARCHY)
    assert sorted(found) == [(["xa", "xp"], "sky130_fd_pr__pfet_01v8"), (["xb"], "sky130_fd_pr__pfet_01v8_lvt"),
                             (["xe"], "sky130_fd_pr__pfet_01v8")]
    assert benches.probe("XU", ["xa", "xp"], "sky130_fd_pr__pfet_01v8") == \
        "@m.xu.xa.xp.msky130_fd_pr__pfet_01v8[id]"


@pytest.mark.parametrize("text, words", [
    (HIERARCHY.replace(".subckt ota", ".subckt amp"), "no .subckt ota"),
    (HIERARCHY.replace("IBIAS VDDA VSS\n", "IBIAS VDD VSS\n"), "no port VDDA"),
    (HIERARCHY.replace(".ends\n.subckt ota", ".subckt ota"), "opens inside"),
    (HIERARCHY.rsplit(".ends", 1)[0], "has no .ends"),
    (HIERARCHY.replace("XA OUT PG VDDA VDDA half", "XA OUT PG VDDA half"), "has 3 nodes"),
    ("+ w=2\n" + HIERARCHY, "continuation"),
    (".subckt\n" + HIERARCHY, "unreadable line"),
    (HIERARCHY + ".ends\n", ".ends with no .subckt"),
])
def test_garbled_netlist_fails(text, words):
    with pytest.raises(BenchError, match=words):
        benches.output_devices(text)


def test_netlist_without_output_pfet_finds_none():
    text = ".subckt ota INP INN OUT IBIAS VDDA VSS\nXN OUT G VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n"
    assert benches.output_devices(text) == []


# A level-1 pfet under the kit's name: 20 uA/V2 with W/L = 2/0.15 and 1.3 V of overdrive
FAKE_KIT = """\
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1 mult=1
Msky130_fd_pr__pfet_01v8 d g s b ptest w={w*1u} l={l*1u}
.model ptest pmos level=1 vto=-0.5 kp=20u lambda=0
.ends
"""
PFET_CURRENT = 0.5 * 20e-6 * (2 / 0.15) * 1.3 ** 2

OUTPUT_STAGE = """\
.subckt ota INP INN OUT IBIAS VDDA VSS
Rbias IBIAS VSS 100k
XOP OUT VSS VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15
{more}Rload OUT VSS 200
.ends
"""


def run_output_current(decks, tmp_path, more="", environment=None, cells=None):
    (tmp_path / "bench.spice").write_text(decks["ota_int"])
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n.temp 27\n" + PASSIVES + FAKE_KIT)
    (tmp_path / "cells.spice").write_text(cells or OUTPUT_STAGE.format(more=more))
    init = tmp_path / "init"
    init.mkdir(exist_ok=True)
    (init / ".spiceinit").write_text("set ngbehavior=hsa\nset numdgt=10\n")
    run = tmp_path / "run"
    run.mkdir(exist_ok=True)
    env = {**os.environ, "SPICE_USERINIT_DIR": str(init), "PYTHONPATH": str(ROOT),
           "SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
           "SIGNOFF_DIR": str(run)}
    env.update(environment or {})
    env = {name: value for name, value in env.items() if value is not None}
    return subprocess.run([sys.executable, "-m", "liclayout.benches", "iq-out", str(tmp_path / "bench.spice")],
                          cwd=ROOT, capture_output=True, text=True, timeout=120, env=env)


def test_output_current_command_sums_every_output_pfet(decks, tmp_path):
    result = run_output_current(decks, tmp_path)
    assert result.returncode == 0, result.stderr
    found = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    assert float(found["iq_out_ua"]) == pytest.approx(PFET_CURRENT * 1e6, rel=1e-3)
    assert float(found["iq_out_devices"]) == 1

    result = run_output_current(decks, tmp_path, more="XOP2 VDDA VSS OUT VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15\n")
    assert result.returncode == 0, result.stderr
    found = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    assert float(found["iq_out_ua"]) == pytest.approx(2 * PFET_CURRENT * 1e6, rel=1e-3)
    assert float(found["iq_out_devices"]) == 2


BARE = ".subckt ota INP INN OUT IBIAS VDDA VSS\nRbias IBIAS VSS 100k\nRload OUT VSS 2k\n.ends\n"


@pytest.mark.parametrize("change, words", [
    (dict(environment={"SIGNOFF_NETLIST": None}), "SIGNOFF_NETLIST not set"),
    (dict(more="XBAD OUT VSS nosuchcell\n"), "ngspice failed"),
    (dict(environment={"SIGNOFF_HEADER": "/nonexistent/header.spice"}), "ngspice failed"),
    (dict(cells=BARE), "no pfet of ota"),
])
def test_output_current_command_fails_loudly(decks, tmp_path, change, words):
    result = run_output_current(decks, tmp_path, **change)
    assert result.returncode != 0
    assert words in result.stderr
    assert "iq_out_ua" not in result.stdout
