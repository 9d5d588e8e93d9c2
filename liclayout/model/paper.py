import argparse
import math
import sys
import time
from dataclasses import dataclass

import numpy as np

from . import measure, sopa, theory
from .ivp import simulate_ivp
from .loop import Filter, Input, Loop, LoopError, active, first_order, integrator, simulate
from .spectrum import sampled_spectrum, spectrum

# WORKED EXAMPLES
TAU = 5e-9
VTH = 0.1
AMPLITUDE = 0.7
TONE = 12.5e6
SETTLE_PERIODS = 1                     # input periods dropped before the window
WINDOW_PERIODS = 4                     # input periods in the spectrum window
DC_LEVELS = (0.0, 0.1, 0.5, 0.7, 0.8, 0.85, 0.88, 0.9)
DC_CARRIER_CYCLES = 60
SWEEP_AMPLITUDES = (0.1, 0.3, 0.5, 0.8, 0.9)
ROZA_TONES = (3.125e6, 6.25e6, 12.5e6, 25e6)
LEAKS = (0.2, 0.0, -0.2)               # Re{F} through positive, zero and negative
ZERO_OFFSETS = (0.05, -0.05)           # constant Re{F}, the feedforward zero

# SELF-OSCILLATING AMPLIFIER, SECOND REFERENCE
SOPA_TONE = 1e6
SOPA_INPUT = 0.5
SOPA_HOLD = 10e-9
SOPA_SETTLE = 3e-6
SOPA_WINDOW = 8e-6

# HAND REFERENCE OF THE ARCHITECTURE, HD3 SECTION
HAND = dict(a0=3000.0, rc=50e-9, fc=25e6, tone=200e3, amplitude=0.7)

# MODULATOR AT ITS TYPICAL POINT
DESIGN = dict(rc=50e-9, vth=0.22, tau_z=2.2e-9, delay=2.45e-9, a0=3000.0, tone=200e3, amplitude=0.7,
              periods=2, carrier_stop=2e-6, carrier_start=0.5e-6)

# Each listed miss is a liclayout:miss row of signoff/pending.
MISSES = {
    "model_dc_transfer_edge": "eq. (27) leaves 2 % of u - v above |v| = 0.82, and the passive "
                              "loop stops at |v| = 1 - Vth = 0.9",
    "model_sopa_eq34_printed": "eq. (34) as printed carries the factor 2 of eq. (28)",
    "model_sopa_first_order_hd3": "eq. (34) from its parts reads 3.05 dB from the simulation",
}


@dataclass
class Row:
    group: str
    quantity: str
    paper: str
    closed: float | None
    simulated: float | None
    unit: str
    error: float | None = None
    error_unit: str = ""
    limit: float | None = None         # largest error allowed, or with at_least the smallest
    at_least: bool = False
    miss: str | None = None

    @property
    def holds(self):
        if self.limit is None:
            return None
        if self.error is None or not math.isfinite(self.error):
            return False
        return abs(self.error) >= self.limit if self.at_least else abs(self.error) <= self.limit

    @property
    def status(self):
        if self.holds is None:
            return "shown"
        if self.holds:
            return "pass"
        return "miss" if self.miss in MISSES else "FAIL"


def percent(simulated, closed):
    return 100 * (simulated - closed) / closed


# RUNS
def tone_run(filter, amplitude, tone, threshold=VTH):
    period = 1 / tone
    start, stop = SETTLE_PERIODS * period, (SETTLE_PERIODS + WINDOW_PERIODS) * period
    run = simulate(Loop(filter, threshold), Input.sine(amplitude, tone), stop)
    phasors = measure.tone(run.edges, run.initial, start, stop, tone, amplitude)
    return dict(run=run, phasors=phasors,
                d3=abs(phasors[3]) / abs(phasors[1]),
                signed=measure.signed_harmonic(phasors, 3, filter, tone),
                carrier=measure.carrier(run.edges, run.initial, start, stop))


def dc_run(filter, level, threshold=VTH):
    stop = (DC_CARRIER_CYCLES + 10) / theory.omega_1(level, TAU, threshold) * 2 * math.pi
    run = simulate(Loop(filter, threshold), Input(dc=level), stop, max_interval=stop)
    if run.edges.size < DC_CARRIER_CYCLES:
        raise LoopError(f"{run.edges.size} edges at v = {level:g}, the loop stopped switching")
    start = 10 / DC_CARRIER_CYCLES * stop
    return (measure.duty(run.edges, run.initial, start, stop),
            measure.carrier(run.edges, run.initial, start, stop))


def sopa_run(forward, feedback, signal, stop):
    return simulate(Loop(forward, 0.0, feedback=feedback), signal, stop, hold=SOPA_HOLD)


# FIRST-ORDER EXAMPLE, SECTION III.A
def first_order_rows():
    rows = []
    filter = first_order(TAU)
    omega_c = theory.omega_c(TAU, VTH)
    group = "first order"

    run = simulate(Loop(filter, VTH), Input(), 200 / (omega_c / (2 * math.pi)))
    fc = measure.carrier(run.edges, run.initial, run.edges[20], run.edges[-1])
    closed = omega_c / (2 * math.pi)
    rows.append(Row(group, "fc, zero input, eq. (10)", "500 MHz", closed / 1e6, fc / 1e6, "MHz",
                    percent(fc, closed), "%", 1.0))

    result = tone_run(filter, AMPLITUDE, TONE)
    closed = theory.omega_mean(AMPLITUDE, TAU, VTH) / (2 * math.pi)
    rows.append(Row(group, "mean carrier, A = 0.7, eq. (24)", "about 377 MHz", closed / 1e6,
                    result["carrier"] / 1e6, "MHz", percent(result["carrier"], closed), "%", 3.0))

    closed = theory.d3(AMPLITUDE, filter, omega_c, 2 * math.pi * TONE)
    rows.append(Row(group, "d3, A = 0.7, 12.5 MHz, eq. (23)", "", theory.db(closed),
                    theory.db(result["d3"]), "dB", theory.db(result["d3"]) - theory.db(closed), "dB", 1.0))
    rows.append(Row(group, "signed d3, A = 0.7, 12.5 MHz, eq. (23)", "", closed, result["signed"], ""))
    printed = theory.d3_roza(AMPLITUDE, filter, result["carrier"] * 2 * math.pi, 2 * math.pi * TONE)
    for label, value in (("eq. (25) as printed", printed), ("eq. (25) / 4", printed / 4)):
        rows.append(Row(group, f"d3, A = 0.7, 12.5 MHz, {label}", "", theory.db(value), theory.db(result["d3"]),
                        "dB", theory.db(value) - theory.db(result["d3"]), "dB"))

    for level in DC_LEVELS:
        for sign in ((1,) if level == 0 else (1, -1)):
            rows += dc_rows(filter, sign * level)

    for amplitude in SWEEP_AMPLITUDES:
        sweep = tone_run(filter, amplitude, TONE)
        closed = theory.d3(amplitude, filter, omega_c, 2 * math.pi * TONE)
        rows.append(Row(group, f"d3, A = {amplitude:g}, 12.5 MHz, eq. (23)", "", theory.db(closed),
                        theory.db(sweep["d3"]), "dB", theory.db(sweep["d3"]) - theory.db(closed), "dB"))
        closed = theory.omega_mean(amplitude, TAU, VTH) / (2 * math.pi)
        rows.append(Row(group, f"mean carrier, A = {amplitude:g}, eq. (24)", "", closed / 1e6,
                        sweep["carrier"] / 1e6, "MHz", percent(sweep["carrier"], closed), "%"))
    return rows


def dc_rows(filter, level):
    group = "first order, DC"
    try:
        u, fc = dc_run(filter, level)
    except LoopError:
        # at |v| = 1 - Vth the filter output never reaches the far threshold
        return [Row(group, f"u - v at v = {level:+.2f}, eq. (27)", "", None, None, "",
                    math.inf, "%", 2.0, miss="model_dc_transfer_edge")]
    rows = []
    u27 = theory.eq27_output(level, VTH)
    u28 = theory.eq28_output(level, VTH)
    if level == 0:
        rows.append(Row(group, "u at v = 0, eq. (27)", "", 0.0, u, "", u, "", 1e-12))
    else:
        error = math.inf if u27 is None else percent(u - level, u27 - level)
        rows.append(Row(group, f"u - v at v = {level:+.2f}, eq. (27)", "",
                        None if u27 is None else u27 - level, u - level, "", error, "%", 2.0,
                        miss="model_dc_transfer_edge" if abs(level) >= 0.85 else None))
        rows.append(Row(group, f"u - v at v = {level:+.2f}, eq. (28)", "", u28 - level, u - level, "",
                        percent(u - level, u28 - level), "%"))
    closed = theory.omega_1(u, TAU, VTH) / (2 * math.pi)
    rows.append(Row(group, f"fc at v = {level:+.2f}, eq. (10) with u", "", closed / 1e6, fc / 1e6, "MHz",
                    percent(fc, closed), "%"))
    closed = theory.omega_1(level, TAU, VTH) / (2 * math.pi)
    rows.append(Row(group, f"fc at v = {level:+.2f}, eq. (15)", "", closed / 1e6, fc / 1e6, "MHz",
                    percent(fc, closed), "%"))
    return rows


# THIRD-ORDER EXAMPLE AND ROZA, SECTIONS III AND III.B
def third_order_rows():
    rows = []
    filter = active(3, TAU, (TAU, TAU))
    omega_c = theory.omega_c(TAU, VTH)
    group = "third order"

    run = simulate(Loop(filter, VTH), Input(), 200 / (omega_c / (2 * math.pi)))
    fc = measure.carrier(run.edges, run.initial, run.edges[len(run.edges) // 2], run.edges[-1])
    closed = omega_c / (2 * math.pi)
    rows.append(Row(group, "fc, zero input, eq. (10)", "500 MHz", closed / 1e6, fc / 1e6, "MHz",
                    percent(fc, closed), "%", 1.0))

    errors = []
    for tone in ROZA_TONES:
        result = tone_run(filter, AMPLITUDE, tone)
        simulated = theory.db(result["d3"])
        closed = theory.d3(AMPLITUDE, filter, omega_c, 2 * math.pi * tone)
        rows.append(Row(group, f"d3, A = 0.7, {tone / 1e6:g} MHz, eq. (23)", "", theory.db(closed), simulated,
                        "dB", simulated - theory.db(closed), "dB", 2.0 if tone == TONE else None))
        omega_mean = theory.omega_mean(AMPLITUDE, TAU, VTH)
        corrected = theory.d3_roza_corrected(AMPLITUDE, filter, omega_mean, 2 * math.pi * tone)
        errors.append(theory.db(corrected) - simulated)
        rows.append(Row(group, f"d3, A = 0.7, {tone / 1e6:g} MHz, eq. (25) / 4", "", theory.db(corrected),
                        simulated, "dB", errors[-1], "dB"))
    mean = float(np.mean(np.abs(errors)))
    rows.append(Row(group, "mean error of eq. (25) / 4 over the tones", "more than 20 dB", None, None, "",
                    mean, "dB", 20.0, at_least=True))

    rows.append(Row("Roza", "3rd harmonic of sin^3 below its coefficient, eq. (26)", "12 dB",
                    theory.roza_correction_db(), None, "dB", theory.roza_correction_db() - 12.04, "dB", 0.01))
    return rows


# IDEAL INTEGRATOR
def ideal_integrator_rows():
    rows = []
    omega_c = theory.omega_c(TAU, VTH)
    group = "Re{F} zeroed"
    signed = {}
    for leak in LEAKS:
        filter = integrator(TAU, leak)
        result = tone_run(filter, AMPLITUDE, TONE)
        signed[leak] = result["signed"]
        closed = theory.d3(AMPLITUDE, filter, omega_c, 2 * math.pi * TONE)
        name = f"1/(s tau {'-' if leak < 0 else '+'} {abs(leak):g})"
        rows.append(Row(group, f"signed d3, {name}, eq. (23)", "", closed, result["signed"], ""))
        rows.append(Row(group, f"d3 magnitude, {name}", "", None, theory.db(result["d3"]), "dB"))
    positive, zero, negative = (signed[leak] for leak in LEAKS)
    predicted = theory.d3(AMPLITUDE, integrator(TAU, LEAKS[0]), omega_c, 2 * math.pi * TONE)
    follows = np.sign(positive) == np.sign(predicted) and np.sign(negative) == -np.sign(predicted)
    rows.append(Row(group, "signed d3 follows the sign of Re{F}", "", None, None, "",
                    1.0 if follows else 0.0, "", 1.0, at_least=True))
    drop = theory.db(positive) - (theory.db(zero) if zero != 0 else -math.inf)
    rows.append(Row(group, "signed d3 at Re{F} = 0 below Re{F} > 0", "", None, None, "", drop, "dB", 30.0,
                    at_least=True))

    for tone in ROZA_TONES:
        result = tone_run(integrator(TAU, 0.0), AMPLITUDE, tone)
        rows.append(Row(group, f"d3 magnitude, 1/(s tau), {tone / 1e6:g} MHz", "", None, theory.db(result["d3"]), "dB"))

    for offset in ZERO_OFFSETS:
        filter = Filter([offset * TAU, 1.0], [TAU, 0.0])
        result = tone_run(filter, AMPLITUDE, TONE)
        closed = theory.d3(AMPLITUDE, filter, omega_c, 2 * math.pi * TONE)
        name = f"1/(s tau) {'-' if offset < 0 else '+'} {abs(offset):g}"
        rows.append(Row(group, f"d3 magnitude, {name}, eq. (23) with a constant Re{{F}}", "", theory.db(closed),
                        theory.db(result["d3"]), "dB"))
    return rows


# SELF-OSCILLATING AMPLIFIER
def sopa_rows():
    rows = []
    examples = (("zeroth order", sopa.zeroth_order(), "20 sqrt(3) pi Mrad/s", "1/(2 pi) V", "about 3.9"),
                ("first order", sopa.first_order(), "20 sqrt(3) pi Mrad/s", "1/pi V", "about 10.0"))
    for name, (forward, feedback), paper_omega, paper_amplitude, paper_gain in examples:
        group = f"SOPA {name}"
        omega = sopa.limit_cycle_frequency(forward, feedback)

        run = sopa_run(forward, feedback, Input(), SOPA_SETTLE + SOPA_WINDOW)
        rising = measure.rising_edges(run.edges, run.initial, SOPA_SETTLE, SOPA_SETTLE + SOPA_WINDOW)
        carrier = measure.carrier(run.edges, run.initial, SOPA_SETTLE, SOPA_SETTLE + SOPA_WINDOW)
        rows.append(Row(group, "omega_LC, -180 degrees of F B", paper_omega, omega / 1e6,
                        2 * math.pi * carrier / 1e6, "Mrad/s", percent(2 * math.pi * carrier, omega), "%", 5.0))

        amplitude = comparator_fundamental(run, rising, carrier)
        closed = sopa.amplitude_describing(forward, feedback, omega)
        rows.append(Row(group, "A_LC, 4 VDD abs(F B) / pi, eqs. (25) and (27)", paper_amplitude, closed, amplitude,
                        "V", percent(amplitude, closed), "%", 5.0))
        printed = sopa.amplitude_printed(forward, feedback, omega)
        rows.append(Row(group, "A_LC, eq. (28) as printed", paper_amplitude, printed, amplitude, "V",
                        percent(amplitude, printed), "%"))

        stop = SOPA_SETTLE + SOPA_WINDOW
        run = sopa_run(forward, feedback, Input.sine(SOPA_INPUT, SOPA_TONE), stop)
        phasors = measure.tone(run.edges, run.initial, SOPA_SETTLE, stop, SOPA_TONE, SOPA_INPUT)
        simulated = theory.db(abs(phasors[3]) / abs(phasors[1]))
        omega_in = 2 * math.pi * SOPA_TONE
        closed = sopa.output_amplitude(forward, feedback, omega_in, omega, SOPA_INPUT)
        rows.append(Row(group, "A_out,s at 0.5 VDD, eq. (31)", "", closed, abs(phasors[1]), "V",
                        percent(abs(phasors[1]), closed), "%"))
        rows.append(Row(group, "loop gain at omega_in, eq. (30)", paper_gain,
                        sopa.loop_gain(forward, feedback, omega_in, omega), None, ""))
        printed = theory.db(sopa.hd3(forward, feedback, omega_in, omega, SOPA_INPUT))
        rows.append(Row(group, "HD3 at 0.5 VDD, eq. (34) as printed", "", printed, simulated, "dBc",
                        printed - simulated, "dB", 3.0, miss="model_sopa_eq34_printed"))
        rebuilt = theory.db(sopa.hd3_from_parts(forward, feedback, omega_in, omega, SOPA_INPUT))
        rows.append(Row(group, "HD3 at 0.5 VDD, eq. (34) from eqs. (19), (29), (33)", "", rebuilt, simulated,
                        "dBc", rebuilt - simulated, "dB", 3.0,
                        miss="model_sopa_first_order_hd3" if name == "first order" else None))
    return rows


def comparator_fundamental(run, rising, carrier):
    """Amplitude of the comparator input at the carrier, over whole carrier periods."""
    times = np.linspace(rising[0], rising[-1], 64 * (rising.size - 1), endpoint=False)
    values = run.error(times)
    return abs(2 * np.mean(values * np.exp(-2j * math.pi * carrier * times)))


# MODULATOR AT ITS TYPICAL POINT
def design_rows():
    rows = []
    group = "design point"
    point = DESIGN
    for tau_z, delay in ((0.0, 0.0), (point["tau_z"], point["delay"])):
        filter = Filter([1.0], [point["rc"], 2 / point["a0"]])
        loop = Loop(filter, point["vth"], feedback=Filter([tau_z, 1.0], [1.0]), delay=delay)
        name = f"d = {delay * 1e9:g} ns, tau_z = {tau_z * 1e9:g} ns"

        run = simulate(loop, Input(), point["carrier_stop"])
        fc = measure.carrier(run.edges, run.initial, point["carrier_start"], point["carrier_stop"])
        closed = 1 / (4 * (point["rc"] * point["vth"] + delay - tau_z))
        rows.append(Row(group, f"fc, 1/(4 (RC Vth + d - tau_z)), {name}", "", closed / 1e6, fc / 1e6, "MHz",
                        percent(fc, closed), "%"))

        period = 1 / point["tone"]
        stop = (1 + point["periods"]) * period
        run = simulate(loop, Input.sine(point["amplitude"], point["tone"]), stop)
        phasors = measure.tone(run.edges, run.initial, period, stop, point["tone"], point["amplitude"])
        d3 = theory.d3(point["amplitude"], filter, 2 * math.pi * closed, 2 * math.pi * point["tone"])
        for order, predicted in ((3, theory.db(d3)), (5, None)):
            rows.append(Row(group, f"HD{order}, A = 0.7, 200 kHz, {name}", "", predicted,
                            theory.db(abs(phasors[order]) / abs(phasors[1])), "dBc"))
    return rows


# HAND REFERENCE AND SECOND METHOD
def hand_reference_rows():
    group = "hand reference"
    filter = Filter([1.0], [HAND["rc"], 2 / HAND["a0"]])
    omega_c = 2 * math.pi * HAND["fc"]
    mu = 2 * math.pi * HAND["tone"]
    amplitude = HAND["amplitude"]
    d3 = theory.d3(amplitude, filter, omega_c, mu)
    return [
        Row(group, "K3(0.7), eq. (21)", "-0.1907", theory.k3(amplitude), theory.k_integral(3, amplitude), "",
            theory.k3(amplitude) - theory.k_integral(3, amplitude), "", 1e-9),
        Row(group, "Re{F(omega_c)}, 1/(s RC + 2/A0)", "1.08e-5", filter(omega_c).real, None, "",
            filter(omega_c).real - 1.08e-5, "", 0.005e-5),
        Row(group, "magnitude of F(3 mu)", "5.31", abs(filter(3 * mu)), None, "", abs(filter(3 * mu)) - 5.31, "", 0.005),
        Row(group, "d3, eq. (23)", "-121 dBc", theory.db(d3), None, "dBc", theory.db(d3) + 121, "dB", 0.5),
    ]


def second_method_rows():
    group = "second method"
    rows = []
    period = 1 / TONE
    start, stop = SETTLE_PERIODS * period, (SETTLE_PERIODS + WINDOW_PERIODS) * period
    loop, signal = Loop(first_order(TAU), VTH), Input.sine(AMPLITUDE, TONE)
    began = time.perf_counter()
    exact = simulate(loop, signal, stop).edges
    exact_time = time.perf_counter() - began
    began = time.perf_counter()
    stepped = simulate_ivp(loop, signal, stop)
    stepped_time = time.perf_counter() - began

    fc_exact = measure.carrier(exact, -1.0, start, stop)
    fc_stepped = measure.carrier(stepped, -1.0, start, stop)
    rows.append(Row(group, "mean carrier, solve_ivp against event-exact", "", fc_exact / 1e6,
                    fc_stepped / 1e6, "MHz", percent(fc_stepped, fc_exact), "%", 0.01))
    d3 = {}
    for name, edges in (("exact", exact), ("stepped", stepped)):
        phasors = measure.tone(edges, -1.0, start, stop, TONE, AMPLITUDE)
        d3[name] = theory.db(abs(phasors[3]) / abs(phasors[1]))
    rows.append(Row(group, "d3, solve_ivp against event-exact", "", d3["exact"], d3["stepped"], "dB",
                    d3["stepped"] - d3["exact"], "dB", 0.01))
    frequencies = [TONE, 3 * TONE]
    edge_time = spectrum(exact, start, stop, frequencies)
    resampled = sampled_spectrum(exact, start, stop, frequencies, samples=2 ** 22)
    closed = theory.db(abs(edge_time[1] / edge_time[0]))
    sampled = theory.db(abs(resampled[1] / resampled[0]))
    rows.append(Row(group, "d3, resampled FFT against edge-time spectrum", "", closed, sampled, "dB",
                    sampled - closed, "dB", 0.05))
    rows.append(Row(group, "wall time, solve_ivp over event-exact", "", None, stepped_time / exact_time, "",
                    None))
    return rows


# TABLE
GROUPS = (first_order_rows, third_order_rows, ideal_integrator_rows, sopa_rows, hand_reference_rows,
          design_rows, second_method_rows)


def number(value, unit=""):
    if value is None:
        return ""
    if isinstance(value, float) and math.isinf(value):
        return "none"
    if value != 0 and (abs(value) < 1e-3 or abs(value) >= 1e5):
        text = f"{value:.4g}"
    else:
        text = f"{value:.4f}".rstrip("0").rstrip(".") if abs(value) < 10 else f"{value:.2f}"
    return f"{text} {unit}".strip()


def table(rows):
    header = ("group", "quantity", "paper", "closed form", "simulation", "error", "limit", "status")
    lines = [header]
    for row in rows:
        limit = "" if row.limit is None else ("at least " if row.at_least else "") + number(row.limit, row.error_unit)
        lines.append((row.group, row.quantity, row.paper, number(row.closed, row.unit),
                      number(row.simulated, row.unit), number(row.error, row.error_unit), limit,
                      row.status + (f" ({row.miss})" if row.status == "miss" else "")))
    widths = [max(len(line[index]) for line in lines) for index in range(len(header))]
    text = []
    for index, line in enumerate(lines):
        text.append("| " + " | ".join(cell.ljust(width) for cell, width in zip(line, widths)) + " |")
        if index == 0:
            text.append("|" + "|".join("-" * (width + 2) for width in widths) + "|")
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m liclayout.model.paper")
    parser.parse_args(argv)
    rows = []
    for group in GROUPS:
        rows += group()
    print(table(rows))
    failed = [row for row in rows if row.status == "FAIL"]
    missed = sorted({row.miss for row in rows if row.status == "miss"})
    print()
    print(f"{sum(row.status == 'pass' for row in rows)} pass, {len(failed)} fail, "
          f"{sum(row.status == 'miss' for row in rows)} listed misses ({', '.join(missed) or 'none'}), "
          f"{sum(row.status == 'shown' for row in rows)} shown without a limit")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
