import json
import re
from dataclasses import replace
from pathlib import Path

import pytest

from liclayout.sizing import schmitt

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests/cases/schmitt_tt_simulated.json"


def simulated(path=CASE):
    figures = json.loads(Path(path).read_text())
    missing = [name for name in ("vth_high_v", "vth_low_v", "vth_norm", "delay_rise_9_ns", "iq_ua")
               if not isinstance(figures.get(name), (int, float))]
    if missing:
        raise KeyError(f"{path} has no figure {', '.join(missing)}")
    return figures


def far(hand, measured):
    """Whether two figures of one sign differ by a factor of 2 or more."""
    if hand <= 0 or measured <= 0:
        raise ValueError(f"figures must be positive, not {hand} and {measured}")
    return not 0.5 < hand / measured < 2


# SIZES
def test_derived_sizes_are_the_drawn_sizes():
    assert schmitt.derive() == schmitt.Sizes()


def test_schematic_holds_the_derived_cells():
    text = (ROOT / "xschem/schmitt.sch").read_text()
    drawn = dict(re.findall(r"\{name=(X\w+) cell=(\S+?)\}", text))
    assert drawn == schmitt.cells(schmitt.Sizes())


# STRING
def test_string_ratio_gives_the_vth_target():
    assert schmitt.string_units(schmitt.Targets()) == (7, 4, 7)
    assert schmitt.string_units(replace(schmitt.Targets(), vth=0.25)) == (3, 2, 3)


def test_string_ratio_just_outside_its_tolerance_takes_more_units():
    # 4/18 is 1.0 % above 0.22; a tolerance of 0.9 % refuses it
    assert schmitt.string_units(replace(schmitt.Targets(), vth_tolerance=0.009)) != (7, 4, 7)


def test_string_ratio_with_no_solution_fails():
    with pytest.raises(ValueError):
        schmitt.string_units(replace(schmitt.Targets(), vth=0.001, vth_tolerance=0.0))


def test_segment_keeps_the_reference_current_under_its_limit():
    targets = schmitt.Targets()
    length = schmitt.segment_length((7, 4, 7), targets)
    assert length == 9.0
    ohms = 18 * schmitt.segment_ohms(0.69, length)
    assert 1.0 / ohms <= targets.string_current_max
    assert 1.0 / (18 * schmitt.segment_ohms(0.69, length - 1)) > targets.string_current_max


# BYPASS
def test_bypass_array_reaches_its_minimum_with_the_least_area():
    vh = 4 / 18 * 0.5
    unit, side = schmitt.bypass_array(vh)
    need = schmitt.bypass_minimum(vh)
    assert side * side * schmitt.unit_capacitance(unit, unit) >= need
    area = schmitt.array_side(unit, side) ** 2
    for other in range(2, 12):
        for count in range(1, 9):
            if count * count * schmitt.unit_capacitance(other, other) >= need:
                assert schmitt.array_side(other, count) ** 2 >= area


def test_kick_stays_under_five_percent_of_vh():
    sizes = schmitt.Sizes()
    low, high = schmitt.taps(sizes)
    assert schmitt.kick(sizes) < 0.05 * (high - low) / 2


# TAIL
def test_tail_is_the_most_that_the_current_budget_allows():
    targets = schmitt.Targets()
    units = schmitt.tail_units(targets)
    assert schmitt.quiescent(units, "ff_hot") <= targets.current_max
    assert schmitt.quiescent(units + 1, "ff_hot") > targets.current_max


def test_tail_follows_a_budget_just_inside_and_just_outside():
    edge = schmitt.quiescent(4, "ff_hot")
    assert schmitt.tail_units(replace(schmitt.Targets(), current_max=edge * 1.001)) == 4
    assert schmitt.tail_units(replace(schmitt.Targets(), current_max=edge * 0.999)) == 3


def test_pair_stays_in_moderate_inversion_at_every_corner():
    sizes = schmitt.Sizes()
    for corner in schmitt.CORNERS:
        assert schmitt.pair_gm_id(4 * sizes.pair_finger_w, sizes.tail_units, corner) >= schmitt.Targets().pair_gm_id_min


# HAND AGAINST SIMULATION AT TT
def test_hand_thresholds_match_the_extracted_bench():
    figures = simulated()
    low, high = schmitt.taps(schmitt.Sizes())
    # a swapped pair of thresholds or a doubled window fails here
    assert figures["vth_high_v"] > figures["vth_low_v"]
    assert abs(figures["vth_high_v"] - high) < 0.01 and abs(figures["vth_low_v"] - low) < 0.01
    assert not far(schmitt.vth(schmitt.Sizes()), figures["vth_norm"])


def test_hand_delay_and_current_within_a_factor_of_two_of_the_extracted_bench():
    figures = simulated()
    assert not far(schmitt.delay(schmitt.Sizes(), "tt") * 1e9, figures["delay_rise_9_ns"])
    assert not far(schmitt.quiescent(schmitt.Sizes().tail_units, "tt") * 1e6, figures["iq_ua"])


def test_factor_of_two_check_catches_just_past_each_side():
    assert not far(1.99, 1.0) and far(2.0, 1.0)
    assert not far(1.0, 1.99) and far(1.0, 2.0)


def test_factor_of_two_check_refuses_a_figure_of_the_wrong_sign():
    with pytest.raises(ValueError):
        far(-1.0, 1.0)


def test_missing_or_garbled_case_fails(tmp_path):
    figures = json.loads(CASE.read_text())
    del figures["delay_rise_9_ns"]
    path = tmp_path / "case.json"
    path.write_text(json.dumps(figures))
    with pytest.raises(KeyError):
        simulated(path)
    path.write_text("{ not json")
    with pytest.raises(ValueError):
        simulated(path)
