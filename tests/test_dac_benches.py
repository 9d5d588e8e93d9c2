import math
import os
import re
import subprocess

import pytest

from liclayout import benches

# Ideal stand-ins for the kit parts of the benches: 100 kOhm for the xhigh_po body, 2 fF/um2 of MiM
# plate, and level-1 transistors for the inverter that drives Q or A. No kit model is read.
KIT = """\
.subckt sky130_fd_pr__res_xhigh_po_1p41 r0 r1 sub l=1 mult=1
R1 r0 r1 {100k*l/67.48}
.ends
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1 mf=1 mult=1
C1 c0 c1 {2f*w*l}
.ends
.subckt sky130_fd_pr__nfet_01v8 d g s b l=0.15 w=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
M1 d g s b standin_n w={w*1e-6} l={l*1e-6}
.model standin_n nmos level=1 vto=0.45 kp=300u
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b l=0.15 w=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
M1 d g s b standin_p w={w*1e-6} l={l*1e-6}
.model standin_p pmos level=1 vto=-0.45 kp=120u
.ends
"""
D_LOAD = 2 * 2e-15 * 2.2 ** 2 + 10e-15       # Cff and Cwire of the bench
EDGE = 0.01                                   # V, width of the stand-ins' smooth thresholds


# BEHAVIOURAL DAC
# Q is copied by an ideal buffer and delayed by three lines of ta, tb and tc. GN is VDDA less the
# later of the a and c copies, and GP VDDA less the earlier of a and b, so that when Q rises GN falls
# at ta and GP at tb, and when Q falls GP rises at ta and GN at tc. Each switch is a conductance that
# turns on smoothly as its gate crosses VDDA/2. Swapping the roles gives an overlap instead. A
# capacitor charged from VDDA while GP is high and emptied into VSS while it is low stands for the
# drivers' supply charge.
def line(name, start, end, delay):
    return f"T{name} {start} VSS {end} VSS z0=1k td={delay}\nR{name} {end} VSS 1k"


def behavioural_dac(ta=20e-12, tb=70e-12, tc=50e-12, ron_p=400, ron_n=300, cq=10e-15, supply_c=20e-15,
                    overlap=False, stuck=False):
    gn = "v(VDDA) - v(qb)" if overlap else "v(VDDA) - max(v(qa), v(qc))"
    gp = "v(VDDA) - v(qa)" if overlap else "v(VDDA) - min(v(qa), v(qb))"
    if stuck:
        gp = "v(VDDA)"
    on = lambda control: f"1/(1 + exp(-({control})/{EDGE}))"
    return f"""\
.subckt dac Q D VREFP VREFN VDDA VSS
Cq Q VSS {cq}
Bcopy copy VSS V = v(Q)
{line("a", "copy", "qa", ta)}
{line("b", "copy", "qb", tb)}
{line("c", "copy", "qc", tc)}
Bgn gn VSS V = {gn}
Bgp gp VSS V = {gp}
Bp VREFP D I = (v(VREFP) - v(D))/{ron_p}*{on("v(VDDA)/2 - v(gp)")}
Bn D VREFN I = (v(D) - v(VREFN))/{ron_n}*{on("v(gn) - v(VDDA)/2")}
Cload load VSS {supply_c}
Bcharge VDDA load I = (v(VDDA) - v(load))/1k*{on("v(gp) - 0.6*v(VDDA)")}
Bempty load VSS I = v(load)/1k*{on("0.4*v(VDDA) - v(gp)")}
.ends
"""


def behavioural_outbuf(rise=120e-12, fall=80e-12, high_drop=0.02, low=0.01, leak=5e-9):
    pick = "min" if rise > fall else "max"
    return f"""\
.subckt outbuf A OUT VDDD VSS
Bstep step VSS V = 1/(1 + exp(-(v(A) - 0.9)/{EDGE / 2}))
{line("r", "step", "late", max(rise, fall))}
{line("f", "step", "early", min(rise, fall))}
Bout OUT VSS V = {low} + (v(VDDD) - {high_drop} - {low})*{pick}(v(late), v(early))
Ileak VDDD VSS {leak}
.ends
"""


# HARNESS
@pytest.fixture(scope="module")
def decks(tmp_path_factory):
    out = tmp_path_factory.mktemp("decks")
    schematics = [benches.SCHEMATICS / "tb_dac.sch", benches.SCHEMATICS / "tb_outbuf.sch"]
    return {path.stem: path.read_text() for path in benches.netlist(out, schematics)}


def simulate(deck, cell, folder, vdd=1.8, strict=True):
    init = folder / "init"
    init.mkdir(exist_ok=True)
    (init / ".spiceinit").write_text("set ngbehavior=hsa\nset numdgt=10\n")
    lines = deck.splitlines()
    (folder / "run.sp").write_text("\n".join([lines[0], f".param vdd={vdd}", ".temp 27", KIT, cell, *lines[1:]]) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                            env={**os.environ, "SPICE_USERINIT_DIR": str(init)})
    log = result.stdout + result.stderr
    if strict:
        assert result.returncode == 0, log[-3000:]
        assert not re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE), log[-3000:]
    found = {}
    for name, number in re.findall(r"^(\w+)\s*=\s*(\S+)\s*$", log, re.MULTILINE):
        found.setdefault(name, float(number))
    return found, log


def test_each_bench_places_its_cell_in_port_order(decks):
    expected = {"dac": "xdac q d vrefp vrefn vdda 0 dac", "outbuf": "xbuf a out vddd 0 outbuf"}
    for name, text in decks.items():
        instances = [line for line in text.splitlines() if line.lower().startswith("x") and line.endswith(name)]
        assert instances == [expected[name]], name
        assert not re.search(r"^\.subckt", text, re.MULTILINE | re.IGNORECASE), name
        assert "set num_threads=1" in text


# DAC: SWITCHES
@pytest.mark.parametrize("ron_p, ron_n", [(400, 300), (250, 600)])
def test_switch_resistances_and_their_offset(decks, tmp_path, ron_p, ron_n):
    found, _ = simulate(decks["dac"], behavioural_dac(ron_p=ron_p, ron_n=ron_n), tmp_path)
    assert found["ron_p_ohm"] == pytest.approx(ron_p, rel=1e-3)
    assert found["ron_n_ohm"] == pytest.approx(ron_n, rel=1e-3)
    assert found["ron_mismatch_ohm"] == pytest.approx(ron_p - ron_n, rel=1e-3)
    assert found["rfb_kohm"] == pytest.approx(100, rel=1e-4)
    assert found["offset_mv"] == pytest.approx(1e3 * 0.5 * (ron_p - ron_n) / 200e3, rel=2e-3)


# DAC: EDGES
def mid_swing(ron):
    return ron * D_LOAD * math.log(2)


@pytest.mark.parametrize("tb, tc", [(70e-12, 50e-12), (50e-12, 70e-12)])
def test_delays_and_dead_times_pick_the_right_edge(decks, tmp_path, tb, tc):
    found, _ = simulate(decks["dac"], behavioural_dac(tb=tb, tc=tc), tmp_path)
    rise, fall = tb + mid_swing(400), tc + mid_swing(300)
    assert found["delay_rise_ns"] == pytest.approx(1e9 * rise, abs=2e-3)
    assert found["delay_fall_ns"] == pytest.approx(1e9 * fall, abs=2e-3)
    assert found["delay_ns"] == pytest.approx(max(found["delay_rise_ns"], found["delay_fall_ns"]))
    assert found["skew_ps"] == pytest.approx(1e3 * abs(found["delay_rise_ns"] - found["delay_fall_ns"]))
    assert found["dead_rise_ps"] == pytest.approx(1e12 * (tb - 20e-12), abs=1)
    assert found["dead_fall_ps"] == pytest.approx(1e12 * (tc - 20e-12), abs=1)
    assert found["dead_ps"] == pytest.approx(30, abs=1)
    assert found["edge_rise_ps"] == pytest.approx(1e12 * 400 * D_LOAD * math.log(9), rel=0.05)
    assert found["edge_fall_ps"] == pytest.approx(1e12 * 300 * D_LOAD * math.log(9), rel=0.05)


def test_charges_from_vdda_and_into_q(decks, tmp_path):
    found, _ = simulate(decks["dac"], behavioural_dac(cq=10e-15, supply_c=20e-15), tmp_path)
    assert found["q_load_ff"] == pytest.approx(10, rel=0.02)
    assert found["vdda_charge_fc"] == pytest.approx(20e-15 * 1.8 * 1e15, rel=0.01)
    assert found["reference_charge_fc"] == pytest.approx(1e15 * D_LOAD * 1.0, rel=0.02)


# DAC: SHOOT-THROUGH
def test_break_before_make_reads_no_shoot_through(decks, tmp_path):
    found, _ = simulate(decks["dac"], behavioural_dac(), tmp_path)
    assert abs(found["shoot_rise_fc"]) < 0.02 and abs(found["shoot_fall_fc"]) < 0.02


def test_an_overlap_reads_its_shoot_through_on_the_right_edge(decks, tmp_path):
    # With the roles swapped, GP falls at ta and GN at tb when Q rises, so both switches conduct for
    # tb - ta. D climbs from VREFN to the divider with the time constant of the two in parallel.
    ta, tb = 20e-12, 70e-12
    found, _ = simulate(decks["dac"], behavioural_dac(ta=ta, tb=tb, overlap=True), tmp_path)
    current = 1.0 / (400 + 300)
    tau = 400 * 300 / 700 * D_LOAD
    overlap = tb - ta
    expected = current * (overlap - tau * (1 - math.exp(-overlap / tau)))
    assert found["shoot_rise_fc"] == pytest.approx(1e15 * expected, rel=0.05)
    assert abs(found["shoot_fall_fc"]) < 0.02
    assert found["shoot_fc"] == found["shoot_rise_fc"]


def test_a_switch_that_never_closes_voids_the_run(decks, tmp_path):
    found, log = simulate(decks["dac"], behavioural_dac(stuck=True), tmp_path, strict=False)
    assert "failed" in log
    assert "delay_rise_ns" not in found


# OUTPUT BUFFER
@pytest.mark.parametrize("rise, fall", [(120e-12, 80e-12), (80e-12, 130e-12)])
def test_buffer_delays_pick_the_slower_edge(decks, tmp_path, rise, fall):
    found, _ = simulate(decks["outbuf"], behavioural_outbuf(rise=rise, fall=fall), tmp_path)
    assert found["delay_rise_ns"] == pytest.approx(1e9 * rise, abs=2e-3)
    assert found["delay_fall_ns"] == pytest.approx(1e9 * fall, abs=2e-3)
    assert found["delay_ns"] == pytest.approx(1e9 * max(rise, fall), abs=2e-3)
    assert found["skew_ps"] == pytest.approx(1e12 * abs(rise - fall), abs=2)


@pytest.mark.parametrize("high_drop, low", [(0.02, 0.01), (0.06, 0.0)])
def test_buffer_levels_at_both_supply_orders(decks, tmp_path, high_drop, low):
    found, _ = simulate(decks["outbuf"], behavioural_outbuf(high_drop=high_drop, low=low), tmp_path)
    for suffix in ("vdda_low", "vdda_high"):
        assert found[f"high_mv_{suffix}"] == pytest.approx(1e3 * high_drop, abs=1e-3)
        assert found[f"low_mv_{suffix}"] == pytest.approx(1e3 * low, abs=1e-3)
    assert found["leak_na"] == pytest.approx(5, rel=1e-3)


def test_a_buffer_that_never_switches_voids_the_run(decks, tmp_path):
    stuck = ".subckt outbuf A OUT VDDD VSS\nRout OUT VSS 1k\n.ends\n"
    found, log = simulate(decks["outbuf"], stuck, tmp_path, strict=False)
    assert "failed" in log
    assert "delay_rise_ns" not in found
