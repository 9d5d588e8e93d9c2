import json
import re
from dataclasses import replace
from pathlib import Path

import pytest

from liclayout.sizing import gmid, ota

ROOT = Path(__file__).resolve().parents[1]
SIMULATED = json.loads((ROOT / "tests/cases/ota_tt_simulated.json").read_text())
COMPARED = ["dc_gain_db", "gbw_mhz", "pm_deg", "cx_pf", "iq_ua", "iq_out_ua"]


def linear(name, value):
    return 10 ** (value / 20) if name.endswith("_db") else value


def within_two(hand, simulated):
    """Names of the figures where hand and simulation differ by a factor of 2 or more."""
    missing = [name for name in COMPARED if name not in hand or name not in simulated]
    if missing:
        raise KeyError(f"no figure {missing}")
    far = []
    for name in COMPARED:
        ratio = linear(name, hand[name]) / linear(name, simulated[name])
        if not 0.5 < ratio < 2:
            far.append(name)
    return far


# SIZES
def test_derived_sizes_are_the_drawn_sizes():
    assert ota.derive() == ota.Sizes()


def test_schematic_holds_the_derived_cells():
    text = (ROOT / "xschem/ota.sch").read_text()
    drawn = dict(re.findall(r"\{name=(X\w+) cell=(\S+?)\}", text))
    for instance, cell in ota.drawn_cells(ota.Sizes()).items():
        assert drawn.get(instance) == cell, instance


def test_derivation_follows_the_targets():
    looser = ota.derive(replace(ota.Targets(), phase_margin=45.0))
    assert looser.miller_side < ota.Sizes().miller_side
    tighter = ota.derive(replace(ota.Targets(), phase_margin=60.0))
    assert tighter.miller_side > ota.Sizes().miller_side


def test_output_pfet_keeps_the_folding_branch_in_saturation_at_ff_hot():
    ff_hot = gmid.corners()["ff_hot"]
    sizes = ota.Sizes()
    assert ota.headroom(sizes, ff_hot) >= 0.04
    assert ota.headroom(replace(sizes, output_p_fingers=sizes.output_p_fingers + 1), ff_hot) < 0.04


# HAND AGAINST SIMULATION AT TT
# The hand gain reads the folding sources and sinks at |vds| = 0.2 V. In the extracted OTA at tt
# they sit at 0.25 and 0.18 V (ngspice op of the sign-off deck ota_ac at tt); with every gds read at
# VDD/2 the hand gain was 79.6 dB against 73.3 dB, a factor of 2.08.
@pytest.mark.parametrize("name", COMPARED)
def test_hand_analysis_is_within_a_factor_of_two_of_the_bench(name):
    hand = ota.predict(ota.Sizes(), gmid.corners()["tt"])
    assert name not in within_two(hand, SIMULATED)


@pytest.mark.parametrize("name", COMPARED)
@pytest.mark.parametrize("factor", [2.01, 0.495])
def test_a_factor_of_two_is_caught_in_both_directions(name, factor):
    hand = dict(SIMULATED)
    value = linear(name, hand[name]) * factor
    import math
    hand[name] = 20 * math.log10(value) if name.endswith("_db") else value
    assert within_two(hand, SIMULATED) == [name]
    assert within_two(SIMULATED, hand) == [name]


@pytest.mark.parametrize("factor", [1.99, 0.502])
def test_just_inside_a_factor_of_two_passes(factor):
    hand = dict(SIMULATED, gbw_mhz=SIMULATED["gbw_mhz"] * factor)
    assert within_two(hand, SIMULATED) == []


def test_a_missing_figure_fails():
    hand = dict(SIMULATED)
    del hand["cx_pf"]
    with pytest.raises(KeyError, match="cx_pf"):
        within_two(hand, SIMULATED)


# PREDICTIONS
@pytest.mark.parametrize("corner", ota.CORNERS)
def test_folding_devices_near_the_saturation_edge_have_the_larger_gds(corner):
    # the gain reads gds of the folding sources and sinks at the tables' low |vds|, which is the
    # larger one; a swap of the two columns would raise the hand gain
    found = gmid.corners()[corner]
    sizes = ota.Sizes()
    top = sizes.top_units * ota.bias(found)
    for device, current, width in (("pfet_01v8", top, 4.0 * sizes.top_units),
                                   ("nfet_01v8", top, 3.0 * sizes.mirror_fingers)):
        point = ota.point(device, found, 1.0, current, width)
        assert point.gds_over_id_low > 1.05 * point.gds_over_id


def test_quiescent_current_is_the_sum_of_the_branches():
    tt = gmid.corners()["tt"]
    sizes = ota.Sizes()
    units = 3 + sizes.tail_units + 2 * sizes.top_units + sizes.replica_feed_units + sizes.output_n_fingers
    assert ota.predict(sizes, tt)["iq_ua"] == pytest.approx(units * 2.5, rel=1e-9, abs=0)


def test_bias_rises_with_absolute_temperature():
    corners = gmid.corners()
    assert ota.bias(corners["ff_hot"]) / ota.bias(corners["ss_cold"]) == pytest.approx(398.15 / 233.15, rel=1e-9,
                                                                                       abs=0)


def test_lag_is_one_over_two_pi_crossover():
    import math
    figures = ota.predict(ota.Sizes(), gmid.corners()["tt"])
    assert figures["lag_ns"] == pytest.approx(1e3 / (2 * math.pi * figures["crossover_mhz"]), rel=1e-9, abs=0)
    assert figures["crossover_mhz"] == pytest.approx(figures["beta"] * figures["gbw_mhz"], rel=1e-9, abs=0)


def test_a_bias_above_the_table_fails():
    with pytest.raises(ValueError, match="above the table"):
        ota.point("nfet_01v8_lvt", gmid.corners()["tt"], 0.5, 1.0, 1.0)
