from dataclasses import replace
from pathlib import Path

import pytest

from liclayout.sizing import loop, passives
from liclayout.sizing.gmid import TableError
from liclayout.sizing.loop import Limits, LoopError, Point

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/loop"
# the delay figures of the architecture's table, with which the plan drew Cff as 2 units (22 fF)
ARCHITECTURE_DELAYS = loop.read_delays(CASES / "delays_architecture.toml")
LIMITS = Limits(10e6, 40e6, 25.0, 25.0)
VTH = 4 / 18

# figures of the architecture's loop table (liclayout architecture, Loop numbers), at Vth = 0.22
ARCHITECTURE_PASSIVES = {"typical": (99.7e3, 0.499e-12, 22.1e-15), "high": (114.7e3, 0.570e-12, 26.7e-15),
                         "low": (84.8e3, 0.434e-12, 18.1e-15)}
ARCHITECTURE_TABLE = {
    # fc(eq. 10) sign-off, fc sign-off, error, fc with tc, error with tc, MiM halved sign-off, with tc
    "tt": (22.8, 21.9, 4, 21.9, 4, 39.9, 39.9),
    "ss_cold": (17.4, 16.5, 5, 14.7, 2, 29.7, 27.4),
    "ss_hot": (17.4, 16.8, 3, 20.2, 10, 30.9, 34.8),
    "ff_cold": (30.9, 28.5, 8, 25.3, 4, 49.7, 45.8),
    "ff_hot": (30.9, 29.0, 6, 34.8, 12, 51.5, 58.1),
    "ss_low_passives_cold": (30.9, 24.0, 22, 21.7, 18, 36.6, 34.4),
    "ss_low_passives_hot": (30.9, 24.6, 20, 28.7, 27, 38.4, 42.0),
    "ff_high_passives_hot": (17.4, 18.8, 8, 23.0, 3, 38.8, 45.1),
}

# MODEL CHECK
MODEL_FC_TOLERANCE = 0.5       # %, fc of the table against the event-exact model
MODEL_MEAN_TOLERANCE = 1.0     # %, mean carrier at A = 0.7 and 200 kHz


def synthetic(rc=50e-9, cff_over_c=0.0, lag=0.0, rest=0.0, corner="tt", process="tt", locked=True,
              view="sign-off", delays="T/300 K bias"):
    c = 0.5e-12
    return Point(corner, view, delays, process, locked, rc / c, c, cff_over_c * c, lag, rest)


def at_fc(frequency, **options):
    """A point without delay or zero whose carrier is frequency."""
    return synthetic(rc=1 / (4 * frequency * VTH), **options)


def at_error(error, sign=1, rc=50e-9):
    """A point whose carrier is error (a fraction) from eq. (10), late for sign 1 and early for -1."""
    span = rc * VTH
    residual = error * span / (1 - error) if sign > 0 else -error * span / (1 + error)
    return synthetic(rc=rc, rest=residual) if residual > 0 else synthetic(rc=rc, cff_over_c=-residual / rc)


# DELAYS
def test_committed_delays_name_a_source_for_every_value():
    delays = loop.read_delays()
    assert set(delays) == set(loop.PARTS)
    for part in delays.values():
        assert list(part) == ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
        assert all(delay.source for delay in part.values())
    assert delays["ota_lag"]["ss_cold"].ns == 1.67
    assert delays["ota_lag_t_over_r"]["ss_cold"].ns == 1.89


@pytest.mark.parametrize("case", ["delays_no_source.toml", "delays_empty_source.toml", "delays_missing_corner.toml",
                                  "delays_unknown_corner.toml", "delays_unknown_part.toml",
                                  "delays_missing_part.toml", "delays_bad_number.toml", "delays_negative.toml",
                                  "delays_garbled.toml", "no_such_delays.toml"])
def test_broken_delays_fail(case):
    with pytest.raises(TableError):
        loop.read_delays(CASES / case)


def test_good_delays_case_reads():
    assert loop.read_delays(CASES / "delays_good.toml")["dac"]["ff_hot"].ns == 0.1


# CORNERS
def test_table_holds_the_locked_corners_and_the_crossings():
    known = loop.places()
    assert list(known) == ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", *loop.CROSSING_NAMES]
    assert {name: place.delays for name, place in known.items() if not place.locked} == {
        "ss_low_passives_cold": "ss_cold", "ss_low_passives_hot": "ss_hot", "ff_high_passives_hot": "ff_hot"}
    assert loop.passive_corner(known["ss_low_passives_hot"].corner) == "low"
    assert loop.passive_corner(known["tt"].corner) == "typical"


@pytest.mark.parametrize("case", ["crossings_missing.toml", "crossings_unmatched.toml", "no_such_crossings.toml"])
def test_broken_crossings_fail(case):
    with pytest.raises(TableError):
        loop.places(crossings=CASES / case)


@pytest.mark.parametrize("name, view, delay_set", [("warm", "sign-off", "T/R bias"), ("tt", "silicon", "T/R bias"),
                                                   ("tt", "sign-off", "no bias")])
def test_unknown_corner_view_or_delay_set_fails(name, view, delay_set):
    with pytest.raises(LoopError):
        loop.point(name, view, delay_set)


def test_mixed_passive_corner_fails():
    corner = loop.places()["ss_cold"].corner
    with pytest.raises(LoopError):
        loop.passive_corner(replace(corner, cap="low"))


# LIMITS
def test_limits_come_from_the_specification():
    assert loop.read_limits() == LIMITS


@pytest.mark.parametrize("case", ["limits_no_fc_theory.toml", "limits_fc_in_hz.toml", "no_such_limits.toml"])
def test_broken_limits_fail(case):
    with pytest.raises(TableError):
        loop.read_limits(CASES / case)


# ONE POINT BY HAND
def test_typical_point_by_hand():
    table = passives.read_table()[("typical", 27.0)]
    item = loop.point("tt", "sign-off", "T/300 K bias", delays=ARCHITECTURE_DELAYS, cff_units=2)
    delay = (1.40 + 1.05 + 0.20) * 1e-9
    rc, tau_z = table.r * table.c, table.r * table.cff
    assert item.delay == pytest.approx(delay, rel=1e-12)
    assert item.fc_eq10 == pytest.approx(1 / (4 * rc * VTH), rel=1e-12)
    assert item.fc == pytest.approx(1 / (4 * (rc * VTH + delay - tau_z)), rel=1e-12)
    assert item.fmean_eq24 == pytest.approx((1 - 0.245) / (4 * rc * VTH), rel=1e-12)
    halved = 1 / (4 * (rc / 2 * VTH + 1.25 * 1.40e-9 + 1.25e-9 - tau_z))
    assert item.fc_halved == pytest.approx(halved, rel=1e-12)
    assert item.step == pytest.approx(2 * 0.5 * table.cff / table.c, rel=1e-12)
    assert item.window == pytest.approx(2 * 0.5 * VTH, rel=1e-12)


def test_crossing_point_by_hand():
    table = passives.read_table()
    item = loop.point("ss_low_passives_hot", "declared tc", "T/R bias", delays=ARCHITECTURE_DELAYS, cff_units=2)
    r = table[("low", 27.0)].r * 0.78
    assert item.r == pytest.approx(r, rel=1e-12)
    assert item.c == table[("low", 125.0)].c
    assert item.tau_z == pytest.approx(r * table[("low", 125.0)].cff, rel=1e-12)
    assert item.delay == pytest.approx((1.63 + 1.55 + 0.40) * 1e-9, rel=1e-12)
    signed = loop.point("ss_low_passives_hot", "sign-off", "T/R bias", delays=ARCHITECTURE_DELAYS, cff_units=2)
    assert signed.r == table[("low", 125.0)].r


def test_declared_factors_follow_the_model_coefficient():
    tc1, tc2 = -1.47e-3 - 5e-7 * 2000, 2.7e-6
    for temp, factor in loop.DECLARED.items():
        assert factor == pytest.approx(1 + tc1 * (temp - 25) + tc2 * (temp - 25) ** 2, abs=0.005)


def test_string_ratio_sets_the_threshold():
    assert loop.VTH == pytest.approx(0.2222, abs=5e-5)
    assert 2 * loop.VFS * loop.VTH == pytest.approx(0.2222, abs=5e-5)


def test_carrier_without_span_fails():
    with pytest.raises(LoopError):
        loop.carrier(10e-9, VTH, 1e-9, 1e-9 + 10e-9 * VTH)


@pytest.mark.parametrize("name", ARCHITECTURE_TABLE)
def test_table_reproduces_the_architecture(name):
    # the architecture's R, C, Cff, Vth = 0.22 and the T/R lags, within the rounding of its table
    place = loop.places()[name]
    delays = ARCHITECTURE_DELAYS
    r, c, cff = ARCHITECTURE_PASSIVES[loop.passive_corner(place.corner)]
    lag = delays["ota_lag_t_over_r"][place.delays].ns * 1e-9
    rest = (delays["schmitt"][place.delays].ns + delays["dac"][place.delays].ns) * 1e-9
    signed = Point(name, "sign-off", "T/R bias", place.corner.process, place.locked, r, c, cff, lag, rest, vth=0.22)
    declared = replace(signed, view="declared tc", r=r * loop.DECLARED[place.corner.temp])
    fc10, fc, error, fc_tc, error_tc, halved, halved_tc = ARCHITECTURE_TABLE[name]
    assert signed.fc_eq10 / 1e6 == pytest.approx(fc10, abs=0.15)
    assert signed.fc / 1e6 == pytest.approx(fc, abs=0.15)
    assert signed.eq10_error == pytest.approx(error, abs=0.55)
    assert declared.fc / 1e6 == pytest.approx(fc_tc, abs=0.15)
    assert declared.eq10_error == pytest.approx(error_tc, abs=0.55)
    assert signed.fc_halved / 1e6 == pytest.approx(halved, abs=0.15)
    assert declared.fc_halved / 1e6 == pytest.approx(halved_tc, abs=0.15)


# ROWS, EACH JUST INSIDE AND JUST OUTSIDE ITS LIMIT
@pytest.mark.parametrize("frequency, misses", [(10.001e6, 0), (9.999e6, 1), (39.999e6, 0), (40.001e6, 1)])
def test_fc_row(frequency, misses):
    assert len(loop.fc_row([at_fc(frequency)], LIMITS)) == misses


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("error, misses", [(0.2499, 0), (0.2501, 1)])
def test_eq10_row(error, misses, sign):
    item = at_error(error, sign)
    assert item.eq10_error == pytest.approx(100 * error, rel=1e-9)
    assert len(loop.eq10_row([item], LIMITS)) == misses


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("error, misses", [(0.2499, 0), (0.2501, 1)])
def test_eq24_row(error, misses, sign):
    item = at_error(error, sign)
    assert item.eq24_error == pytest.approx(100 * error, rel=1e-9)
    assert len(loop.eq24_row([item], LIMITS)) == misses


def test_each_agreement_row_reads_its_own_limit():
    item = at_error(0.22)
    assert loop.eq10_row([item], replace(LIMITS, eq24_max=20.0)) == []
    assert len(loop.eq24_row([item], replace(LIMITS, eq24_max=20.0))) == 1
    assert len(loop.eq10_row([item], replace(LIMITS, eq10_max=20.0))) == 1
    assert loop.eq24_row([item], replace(LIMITS, eq10_max=20.0)) == []


@pytest.mark.parametrize("frequency, misses", [(40.001e6, 0), (39.999e6, 1), (40e6, 1)])
def test_halved_row(frequency, misses):
    # without delay and zero, halving C doubles fc
    item = at_fc(frequency / 2, corner="ff_hot", process="ff")
    assert item.fc_halved == pytest.approx(frequency, rel=1e-12)
    assert len(loop.halved_row([item], LIMITS)) == misses


def test_halved_row_holds_only_the_locked_ff_corners():
    slow = at_fc(10e6, corner="ss_hot", process="ss")
    crossing = at_fc(10e6, corner="ff_high_passives_hot", process="ff", locked=False)
    assert loop.halved_row([slow, crossing, at_fc(30e6, corner="ff_cold", process="ff")], LIMITS) == []
    assert [miss.where for miss in loop.halved_row([slow, crossing], LIMITS)] == ["table"]


def test_halved_lag_grows_by_a_quarter():
    item = synthetic(lag=2e-9, rest=1e-9, cff_over_c=0.02)
    expected = 1 / (4 * (25e-9 * VTH + 2.5e-9 + 1e-9 - 1e-9))
    assert item.fc_halved == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("ratio, misses", [(0.9999, 0), (1.0, 1), (1.0001, 1)])
def test_step_row(ratio, misses):
    item = synthetic(cff_over_c=ratio * VTH, rest=50e-9 * VTH)
    assert item.step / item.window == pytest.approx(ratio, rel=1e-12)
    assert len(loop.step_row([item], LIMITS)) == misses


@pytest.mark.parametrize("row", loop.ROWS.values())
def test_row_without_points_fails(row):
    assert len(row([], LIMITS)) == 1


@pytest.mark.parametrize("order", [1, -1])
def test_rows_find_a_miss_in_either_order(order):
    good, bad = at_fc(20e6, corner="ff_cold", process="ff"), at_fc(45e6, corner="ff_hot", process="ff")
    found = loop.fc_row([good, bad][::order], LIMITS)
    assert [miss.where for miss in found] == ["ff_hot, sign-off, T/300 K bias"]
    low = at_fc(15e6, corner="ff_cold", process="ff")
    found = loop.halved_row([low, bad][::order], LIMITS)
    assert [miss.where for miss in found] == ["ff_cold, sign-off, T/300 K bias"]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_the_extreme_in_either_order(order):
    slow, fast = at_fc(15e6, corner="ss_cold"), at_fc(35e6, corner="ff_hot")
    items = [slow, fast][::order]
    assert loop.worst(items, lambda item: item.fc) is fast
    assert loop.worst(items, lambda item: item.fc, greatest=False) is slow
    early, late = at_error(0.1, -1), replace(at_error(0.2), corner="ss_hot")
    assert loop.worst([early, late][::order], lambda item: item.eq10_error) is late


def test_worst_of_nothing_fails():
    with pytest.raises(LoopError):
        loop.worst([], lambda item: item.fc)


# THE REAL TABLE
REAL_MISSES = {
    ("T/300 K bias", "sign-off", "fc_theory"): "26.7 % from eq. (10) at ss_low_passives_cold in the sign-off view with the T/300 K lags, "
        "over 25 % (listed miss loop_crossing_eq10)",
    ("T/300 K bias", "sign-off", "fmean_theory"): "26.7 % from eq. (24) at ss_low_passives_cold in the sign-off view with the T/300 K lags, "
        "over 25 % (listed miss loop_crossing_eq10)",
    ("T/300 K bias", "declared tc", "fc_theory"): "29.9 % from eq. (10) at ss_low_passives_hot in the declared coefficient with the T/300 K lags, "
        "over 25 % (listed miss loop_crossing_eq10)",
    ("T/300 K bias", "declared tc", "fmean_theory"): "29.9 % from eq. (24) at ss_low_passives_hot in the declared coefficient with the T/300 K lags, "
        "over 25 % (listed miss loop_crossing_eq10)",
    ("T/R bias", "sign-off", "fc_theory"): "28.1 % from eq. (10) at ss_low_passives_cold in the sign-off view with the T/R lags, "
        "over 25 % (listed miss loop_crossing_eq10)",
    ("T/R bias", "sign-off", "fmean_theory"): "28.1 % from eq. (24) at ss_low_passives_cold in the sign-off view with the T/R lags, "
        "over 25 % (listed miss loop_crossing_eq10)",
    ("T/R bias", "declared tc", "fc_theory"): "32.7 % from eq. (10) at ss_low_passives_hot in the declared coefficient with the T/R lags, "
        "over 25 % (listed miss loop_crossing_eq10)",
    ("T/R bias", "declared tc", "fmean_theory"): "32.7 % from eq. (24) at ss_low_passives_hot in the declared coefficient with the T/R lags, "
        "over 25 % (listed miss loop_crossing_eq10)",
}


def real_cases():
    for delay_set in loop.DELAY_SETS:
        for view in loop.VIEWS:
            for row in loop.ROWS:
                reason = REAL_MISSES.get((delay_set, view, row))
                marks = [pytest.mark.xfail(strict=True, reason=reason)] if reason else []
                yield pytest.param(delay_set, view, row, marks=marks, id=f"{delay_set}-{view}-{row}")


def test_every_listed_miss_is_pending_and_back():
    pending = (ROOT / "signoff/pending").read_text().splitlines()
    keys = {line.split()[0] for line in pending if line.startswith("liclayout:miss:loop_")}
    named = {f"liclayout:miss:{reason.rsplit('listed miss ', 1)[1].rstrip(')')}" for reason in REAL_MISSES.values()}
    assert keys == named


@pytest.fixture(scope="module")
def real_points():
    return loop.points()


@pytest.mark.parametrize("delay_set, view, row", list(real_cases()))
def test_real_table_holds_every_row(real_points, delay_set, view, row):
    items = [item for item in real_points if item.delays == delay_set and item.view == view]
    assert len(items) == 8
    assert [str(miss) for miss in loop.ROWS[row](items, loop.read_limits())] == []


# FEEDFORWARD CAPACITOR
def test_drawn_cff_is_the_one_chosen_from_the_delays():
    best, errors = loop.choose_cff()
    assert best == loop.CFF_UNITS
    assert errors[best] == min(errors.values())


@pytest.mark.parametrize("order", [1, -1])
def test_cff_choice_takes_the_least_greatest_error_in_either_order(order):
    delays = loop.read_delays(CASES / "delays_good.toml")
    choices = list(range(1, 7))[::order]
    best, errors = loop.choose_cff(delays=delays, choices=choices)
    assert errors[best] == min(errors.values())
    assert best == loop.choose_cff(delays=delays, choices=choices[::-1])[0]


def test_cff_choice_with_no_carrier_anywhere_fails():
    delays = loop.read_delays(CASES / "delays_good.toml")
    with pytest.raises(LoopError):
        loop.choose_cff(delays=delays, choices=[200])
    with pytest.raises(LoopError):
        loop.choose_cff(delays=delays, choices=[])


# COMMAND LINE
def test_command_passes_on_delays_that_meet_every_row(capsys):
    assert loop.main(["--delays", str(CASES / "delays_good.toml"), "--cff", "2"]) == 0
    assert "0 misses" in capsys.readouterr().out


def test_command_fails_on_a_miss_unless_told_to_report(capsys):
    slow = ["--delays", str(CASES / "delays_slow_schmitt.toml"), "--cff", "2"]
    assert loop.main(slow) == 1
    assert "- fc_theory: tt, sign-off, T/300 K bias" in capsys.readouterr().out
    assert loop.main(slow + ["--report"]) == 0


@pytest.mark.parametrize("option", [["--delays", str(CASES / "delays_no_source.toml")],
                                    ["--passives", str(CASES / "passives_garbled.csv")],
                                    ["--report", "--delays", str(CASES / "no_such_delays.toml")]])
def test_command_fails_on_broken_input(option, capsys):
    assert loop.main(option) == 1
    assert capsys.readouterr().err.startswith("loop: ")


# SECOND METHOD: THE EVENT-EXACT MODEL
@pytest.mark.parametrize("name", loop.MODEL_CORNERS)
@pytest.mark.parametrize("view", loop.VIEWS)
@pytest.mark.parametrize("delay_set", loop.DELAY_SETS)
def test_model_gives_the_table_carrier(name, view, delay_set):
    item = loop.point(name, view, delay_set)
    simulated = loop.simulated_carrier(item)
    assert 100 * abs(simulated / item.fc - 1) <= MODEL_FC_TOLERANCE


def test_model_check_catches_a_wrong_sign_of_the_zero():
    item = loop.point("tt", "sign-off", "T/R bias")
    flipped = replace(item, cff=-item.cff)
    simulated = loop.simulated_carrier(item)
    assert 100 * abs(simulated / flipped.fc - 1) > 10 * MODEL_FC_TOLERANCE
    assert 100 * abs(simulated / (2 * item.fc) - 1) > 10 * MODEL_FC_TOLERANCE


@pytest.mark.parametrize("view", loop.VIEWS)
def test_model_gives_the_halved_carrier(view):
    item = loop.point("ff_hot", view, "T/R bias")
    assert 100 * abs(loop.simulated_carrier(item, halved=True) / item.fc_halved - 1) <= MODEL_FC_TOLERANCE


@pytest.mark.parametrize("name, view", [("tt", "sign-off"), ("ss_low_passives_hot", "declared tc")])
def test_model_gives_the_table_mean_carrier(name, view):
    item = loop.point(name, view, "T/R bias")
    assert 100 * abs(loop.simulated_mean_carrier(item) / item.fmean - 1) <= MODEL_MEAN_TOLERANCE
