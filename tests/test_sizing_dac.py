import json
import re
from dataclasses import replace
from pathlib import Path

import pytest

from liclayout.sizing import dac, gmid

ROOT = Path(__file__).resolve().parents[1]
SIMULATED = json.loads((ROOT / "tests/cases/dac_tt_simulated.json").read_text())
COMPARED = ["ron_p_ohm", "ron_n_ohm", "offset_mv"]


def within_two(hand, simulated):
    """Names of the figures where hand and simulation differ by a factor of 2 or more, or in sign."""
    missing = [name for name in COMPARED if name not in hand or name not in simulated]
    if missing:
        raise KeyError(f"no figure {missing}")
    return [name for name in COMPARED if not 0.5 < hand[name] / simulated[name] < 2]


# SIZES
def test_derived_sizes_are_the_drawn_sizes():
    assert dac.derive() == dac.Sizes()


@pytest.mark.parametrize("block", ["dac", "outbuf"])
def test_schematic_holds_the_derived_cells(block):
    text = (ROOT / "xschem" / f"{block}.sch").read_text()
    drawn = dict(re.findall(r"\{name=(X\w+) cell=(\S+?)\}", text))
    assert drawn == dac.drawn_cells(dac.Sizes())[block]


def test_a_shorter_stage_delay_widens_its_driver():
    sizes = dac.Sizes()
    faster = dac.derive(replace(dac.Targets(), close_n=0.8 * dac.Targets().close_n))
    assert faster.make_p > sizes.make_p
    slower = dac.derive(replace(dac.Targets(), open_p=1.25 * dac.Targets().open_p))
    assert slower.break_p < sizes.break_p


def test_a_tighter_offset_bound_widens_the_switches():
    tighter = dac.derive(replace(dac.Targets(), offset_max_mv=0.5))
    sizes = dac.Sizes()
    assert tighter.switch_p_fingers + tighter.switch_n_fingers > sizes.switch_p_fingers + sizes.switch_n_fingers


def worst(sizes, ends=True):
    corners = gmid.corners().values()
    pairs = [dac.switch_resistances(sizes, corner, vdda) for corner in corners
             for vdda in (dac.SUPPLY_ENDS if ends else (corner.vdd,))]
    return max(abs(p - n) for p, n in pairs), max(max(p, n) for p, n in pairs)


def test_switches_hold_the_bounds_and_one_finger_fewer_does_not():
    targets = dac.Targets()
    bound = 2 * dac.RESISTOR * targets.offset_max_mv * 1e-3 / dac.FULL_SCALE
    sizes = dac.Sizes()
    mismatch, resistance = worst(sizes)
    assert mismatch <= bound and resistance <= targets.margin * targets.ron_max
    assert worst(sizes, ends=False)[0] <= targets.margin * bound
    for fewer in (replace(sizes, switch_p_fingers=sizes.switch_p_fingers - 1),
                  replace(sizes, switch_n_fingers=sizes.switch_n_fingers - 1)):
        mismatch, resistance = worst(fewer)
        assert (mismatch > bound or resistance > targets.margin * targets.ron_max
                or worst(fewer, ends=False)[0] > targets.margin * bound)


@pytest.mark.parametrize("targets, words", [
    (replace(dac.Targets(), offset_max_mv=0.01), "no switch"),
    (replace(dac.Targets(), open_p=2e-12), "grow without bound"),
    (replace(dac.Targets(), leak_max=1e-15), "no tabled input pfet length"),
])
def test_targets_out_of_reach_fail(targets, words):
    with pytest.raises(ValueError, match=words):
        dac.derive(targets)


def test_input_pfet_length_is_the_shortest_that_stays_off():
    ff_hot = gmid.corners()["ff_hot"]
    sizes = dac.Sizes()
    assert dac.input_leak(sizes, ff_hot) <= dac.Targets().leak_max
    shorter = max(length for length in dac.L_INPUT_P if length < sizes.input_p_l)
    assert dac.input_leak(replace(sizes, input_p_l=shorter), ff_hot) > dac.Targets().leak_max


# PREDICTIONS
def test_offset_follows_the_mismatch_in_sign_and_size():
    tt = gmid.corners()["tt"]
    figures = dac.predict_switches(dac.Sizes(), tt, tt.vdd)
    assert figures["ron_mismatch_ohm"] == pytest.approx(figures["ron_p_ohm"] - figures["ron_n_ohm"])
    assert figures["offset_mv"] == pytest.approx(1e3 * 0.5 * figures["ron_mismatch_ohm"] / 200e3)
    wider_p = dac.predict_switches(replace(dac.Sizes(), switch_p_fingers=20), tt, tt.vdd)
    assert wider_p["offset_mv"] < figures["offset_mv"]


def test_nmos_switch_weakens_at_the_low_supply_end_and_the_pmos_does_not():
    for corner in gmid.corners().values():
        low = dac.predict_switches(dac.Sizes(), corner, dac.SUPPLY_ENDS[0])
        high = dac.predict_switches(dac.Sizes(), corner, dac.SUPPLY_ENDS[1])
        assert low["ron_n_ohm"] > 1.2 * high["ron_n_ohm"]
        assert low["ron_p_ohm"] == high["ron_p_ohm"]


def test_dead_time_is_part_of_each_delay():
    for corner in gmid.corners().values():
        figures = dac.predict_dac(dac.Sizes(), corner)
        assert 0 < figures["dead_rise_ps"] < 1e3 * figures["delay_rise_ns"]
        assert 0 < figures["dead_fall_ps"] < 1e3 * figures["delay_fall_ns"]
        assert figures["delay_ns"] == max(figures["delay_rise_ns"], figures["delay_fall_ns"])


def test_junctions_slow_every_edge():
    tt = gmid.corners()["tt"]
    bare, full = dac.predict_dac(dac.Sizes(), tt), dac.predict_dac(dac.Sizes(), tt, junctions=True)
    assert full["delay_rise_ns"] > bare["delay_rise_ns"] and full["delay_fall_ns"] > bare["delay_fall_ns"]


# HAND AGAINST SIMULATION AT TT
@pytest.mark.parametrize("name", COMPARED)
def test_hand_analysis_is_within_a_factor_of_two_of_the_bench(name):
    tt = gmid.corners()["tt"]
    hand = dac.predict_switches(dac.Sizes(), tt, tt.vdd)
    assert name not in within_two(hand, SIMULATED)


@pytest.mark.parametrize("name", COMPARED)
@pytest.mark.parametrize("factor", [2.01, 0.495, -1.0])
def test_a_factor_of_two_or_a_swapped_sign_is_caught(name, factor):
    hand = dict(SIMULATED, **{name: SIMULATED[name] * factor})
    assert within_two(hand, SIMULATED) == [name]
    assert within_two(SIMULATED, hand) == [name]


@pytest.mark.parametrize("factor", [1.99, 0.502])
def test_just_inside_a_factor_of_two_passes(factor):
    hand = dict(SIMULATED, ron_n_ohm=SIMULATED["ron_n_ohm"] * factor)
    assert within_two(hand, SIMULATED) == []


def test_a_missing_figure_fails():
    hand = dict(SIMULATED)
    del hand["offset_mv"]
    with pytest.raises(KeyError, match="offset_mv"):
        within_two(hand, SIMULATED)
