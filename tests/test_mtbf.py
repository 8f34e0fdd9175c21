# ==============================================================================
# test_mtbf.py : conditions, windows, MTBF and the metastability table
# ==============================================================================

import dataclasses
import math
import re

import pytest

from flopsettle import fit, metatable, mtbf
from flopsettle.fit import PS, SweepPoint
from flopsettle.metatable import MetaRow, MtbfFigures, TableError
from flopsettle.mtbf import MtbfError, Sides

from conftest import CASES
from test_fit import (CLOCK_HIGH, FAR, HANDOFF, TAU_EDGE, edge_knee, group, old_group,
                      planted_delays, planted_edge_sweep, planted_sweep)

FOLDER = CASES / "mtbf"
FIT_FOLDER = CASES / "meta_fit"

TAU_IC    = 45.3 * PS           # on the 1 ps grid, 45 ps
TAU_SLAVE = 60 * PS
SETUP     = 60 * PS


@pytest.fixture(scope="module")
def conditions():
    return {condition.name: condition for condition in mtbf.load_conditions()}


@pytest.fixture(scope="module")
def planted_fit():
    return fit.fit_sweep(planted_sweep(), FAR)


@pytest.fixture(scope="module")
def planted_sides():
    return mtbf.read_sides(planted_sweep())


def make_handoff(tau_slave=TAU_SLAVE):
    """The hand-off of the planted falling-edge sweep: the clock falls at 335 ps, t_e is
    135 ps (rise) and 155 ps (fall), and past it the slave grows at 60 ps from a window
    HANDOFF times the master's."""
    assert TAU_EDGE == TAU_SLAVE
    sweep = planted_edge_sweep()
    lines = fit.fit_edge(sweep, FAR, CLOCK_HIGH, TAU_SLAVE)
    return mtbf.make_handoff(lines, CLOCK_HIGH, tau_slave, sweep)


@pytest.fixture(scope="module")
def planted_handoff():
    return make_handoff()


def points(deltas_ps, delays_ps, status="new"):
    """Sweep points in ps, where a delay of 0 keeps the old value."""
    return tuple(SweepPoint("rise", index, delta * PS, delay * PS,
                            status if delay else "old")
                 for index, (delta, delay) in enumerate(zip(deltas_ps, delays_ps)))


def line_points(tau=45.0, knee=20.0, far=200.0, deepest=1e-6):
    """New side on the line far + tau ln(knee / delta), 100 ps down to deepest, in ps.

    Above the knee the delay is held 1 ps over far.
    """
    count = int(round(8 * math.log10(100 / deepest))) + 1
    deltas = [100 * 10 ** (-place / 8) for place in range(count)]
    return points(deltas, [far + max(tau * math.log(knee / delta), 1.0) for delta in deltas])


NO_OLD = points([100, 10, 1], [0, 0, 0])


def near(value, rel=1e-6):
    """pytest.approx without its absolute tolerance of 1e-12, which is a whole picosecond."""
    return pytest.approx(value, rel=rel, abs=0)


# ------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------

def test_conditions_of_the_repository(conditions):
    assert list(conditions) == ["direct_5tau", "direct_8tau", "direct_12tau", "falling_edge_7tau",
                                "falling_edge_12tau", "clock_100MHz"]
    assert [conditions[name].resolution_tau for name in list(conditions)[:5]] == [5, 8, 12, 7, 12]
    edge = conditions["falling_edge_7tau"]
    assert (edge.master_tau, edge.direct) == (3, True)
    later = conditions["falling_edge_12tau"]
    assert (later.master_tau, later.direct) == (8, True)
    assert conditions["direct_12tau"].master_tau is None and conditions["direct_12tau"].direct
    period = conditions["clock_100MHz"]
    assert period.period and period.duty == 0.5 and period.model_only
    assert period.column == "log10_mtbf_clock_100MHz_model_only"
    assert conditions["direct_8tau"].column == "log10_mtbf_direct_8tau"


@pytest.mark.parametrize("path, message", [
    (FIT_FOLDER / "conditions_unknown_key.toml", ":9: condition direct_8tau: unknown key "
                                                 "'data_rate'"),
    (FIT_FOLDER / "conditions_direct_period.toml", ":6: condition clock_100MHz: a period "
                                                   "condition is reported from the model only"),
    (FOLDER / "conditions_missing_key.toml", ":7: condition direct_8tau: no data_hz"),
    (FOLDER / "conditions_wrong_type.toml", ":8: condition direct_8tau: clock_hz must be a "
                                            "positive number, not '100e6'"),
    (FOLDER / "conditions_text_direct.toml", ":5: condition direct_5tau: direct must be true or "
                                             "false, not 'yes'"),
    (FOLDER / "conditions_master_tau.toml", ":6: condition falling_edge_7tau: master_tau 7 is "
                                            "not below 7"),
    (FOLDER / "conditions_period_master_tau.toml", ":6: condition clock_100MHz: master_tau "
                                                   "belongs to resolution_tau only"),
])
def test_conditions_fail_bad_file(path, message):
    with pytest.raises(MtbfError, match=re.escape(str(path) + message)):
        mtbf.load_conditions(path)


def test_timing_of_each_condition(conditions):
    # tau_ic 45.3 ps lies on 45 ps, and the far delay is the larger t_far, 200 ps
    # falling edge: t_r = 7 * 45 = 315 ps, clock high 200 + 3 * 45 = 335 ps
    # period: t_r = 10000 - 200 - 60 = 9740 ps, clock high 0.5 * 10000 = 5000 ps
    expected = {"direct_5tau": (225, None), "direct_8tau": (360, None),
                "falling_edge_7tau": (315, 335), "clock_100MHz": (9740, 5000)}
    for name, (t_r, clock_high) in expected.items():
        timing = mtbf.condition_timing(conditions[name], TAU_IC, FAR, SETUP)
        assert timing.t_r == near(t_r * PS, rel=1e-12), name
        if clock_high is None:
            assert timing.clock_high is None, name
        else:
            assert timing.clock_high == near(clock_high * PS, rel=1e-12), name


def test_period_condition_fails_without_setup_time(conditions):
    with pytest.raises(MtbfError, match="a period condition needs the setup time"):
        mtbf.condition_timing(conditions["clock_100MHz"], TAU_IC, FAR)


# ------------------------------------------------------------------------------
# Interpolation in ln delta
# ------------------------------------------------------------------------------

# unequal steps in ln delta and in delay, so a wrong neighbour shows
NEW = points([100, 30, 5, 2, 0.1], [200, 260, 330, 350, 480])


@pytest.mark.parametrize("target, expected", [
    # between 30 and 5 ps: ln W = ln 30 + (300 - 260) / (330 - 260) * ln(5 / 30), W = 10.776 ps
    # (the pair 5 and 2 ps would give 19.76 ps)
    (300, 10.776144),
    # last interval, 2 and 0.1 ps: ln W = ln 2 + (400 - 350) / (480 - 350) * ln(0.1 / 2),
    # W = 0.63188 ps
    (400, 0.631879),
    # on a point
    (330, 5.0),
])
def test_new_side_interpolation(target, expected):
    log_width, swept = mtbf.new_side(NEW, target * PS, 45 * PS)
    assert swept
    assert math.exp(log_width) == near(expected * PS, rel=1e-6)


def test_new_side_skips_points_that_missed_the_new_value():
    # a point at 3 ps that kept the old value lies between 5 and 2 ps
    with_miss = NEW[:3] + points([3], [0]) + NEW[3:]
    log_width, _ = mtbf.new_side(with_miss, 340 * PS, 45 * PS)
    # between 5 and 2 ps: ln W = ln 5 + (340 - 330) / 20 * ln(2 / 5), W = 3.1623 ps
    assert math.exp(log_width) == near(3.162278 * PS, rel=1e-6)


def test_new_side_fails_target_at_sweep_top():
    with pytest.raises(MtbfError, match="delay at the sweep's top .* already reaches"):
        mtbf.new_side(NEW, 200 * PS, 45 * PS)


# late events at 3, 1 and 0.2 ps, unequal steps again
OLD = points([100, 40, 10, 3, 1, 0.2, 0.05], [0, 0, 0, 300, 360, 450, 0], "old")


@pytest.mark.parametrize("target, expected", [
    # between 3 and 1 ps: ln W = ln 3 + (340 - 300) / 60 * ln(1 / 3) = ln 3 / 3, W = 1.44225 ps
    (340, 1.442250),
    # last interval of the events, 1 and 0.2 ps: ln W = (400 - 360) / 90 * ln 0.2, W = 0.48904 ps
    (400, 0.489043),
    # the first late event is already past the target, so the window reaches its own delta
    (250, 3.0),
])
def test_old_side_late_events(target, expected):
    assert math.exp(mtbf.old_side(OLD, target * PS)) == near(expected * PS, rel=1e-6)


@pytest.mark.parametrize("old, target", [(OLD, 451), (NO_OLD, 300)])
def test_old_side_without_late_event_past_target_is_zero(old, target):
    assert mtbf.old_side(old, target * PS) == -math.inf


def test_late_events_enter_the_window():
    # target 200 + 140 = 340 ps: new side 3.16228 ps between 5 and 2 ps
    # (ln W = ln 5 + 10 / 20 * ln 0.4), old side 1.44225 ps, W = 4.60453 ps
    window = mtbf.direction_window(Sides(NEW, OLD), 200 * PS, 45 * PS, 40 * PS, 140 * PS)
    assert window.new == near(3.162278 * PS, rel=1e-6)
    assert window.old == near(1.442250 * PS, rel=1e-6)
    assert window.width == near(4.604528 * PS, rel=1e-6)
    assert window.extension == "swept"
    without = mtbf.direction_window(Sides(NEW, NO_OLD), 200 * PS, 45 * PS, 40 * PS, 140 * PS)
    assert (without.old, without.width) == (0.0, near(3.162278 * PS, rel=1e-6))


# NEW's deepest point lies at 480 ps and OLD's latest return at 450 ps
@pytest.mark.parametrize("fitted, target, held", [
    ("new", 449.9, ["new", "old"]),
    ("new", 450.0, ["new"]),
    ("old", 479.9, ["new", "old"]),
    ("old", 480.0, ["old"]),
])
def test_sides_that_hold_a_late_event(fitted, target, held):
    # the fitted side holds one at every target, because its line carries
    # the window past its deepest point
    assert mtbf.holding_sides(Sides(NEW, OLD), target * PS, fitted) == held


def test_sides_that_hold_a_late_event_fail_an_unknown_side():
    with pytest.raises(MtbfError, match="fitted side 'both' is neither new nor old"):
        mtbf.holding_sides(Sides(NEW, OLD), 300 * PS, "both")


def test_old_side_fit_takes_a_first_return_past_target_at_its_delta():
    # returns from 3 ps at 300 ps: a target of 250 ps reads the old side at
    # 3 ps, and the flat new side (delays 200 to 240 ps) holds nothing past it
    flat = points([100, 30, 5, 2, 0.1], [200, 220, 230, 240, 240])
    window = mtbf.direction_window(Sides(flat, OLD), 200 * PS, 45 * PS, 40 * PS, 50 * PS,
                                   side="old")
    assert (window.new, window.old) == (0.0, near(3 * PS, rel=1e-12))
    assert window.extension == "swept"


# ------------------------------------------------------------------------------
# Extension past the sweep and the falling edge
# ------------------------------------------------------------------------------

# the line 200 + 45 ln(20 / delta) ps, swept down to 1e-6 ps where it is at 956.506 ps

@pytest.mark.parametrize("tau_ic, word, expected", [
    # t_r 1000 ps, target 1200 ps: W = 1e-18 s * exp(-(1200 - 956.506) / 50) = 7.6743e-21 s
    (50, "tau_ic", 7.6743e-21),
    # at tau_d: W = 1e-18 s * exp(-(1200 - 956.506) / 45) = 4.4673e-21 s, which is also the
    # line's 20 ps * exp(-1000 / 45)
    (40, "tau_d", 4.4673e-21),
])
def test_extension_beyond_deepest_point(tau_ic, word, expected):
    window = mtbf.direction_window(Sides(line_points(), NO_OLD), 200 * PS, 45 * PS, tau_ic * PS,
                                   1000 * PS)
    assert window.extension == word
    assert window.width == near(expected, rel=1e-4)


def test_extension_by_tau_ic_when_tau_d_is_smaller():
    # fall direction at tau_d 40 ps with the master's tau_ic at 45 ps: the line
    # 180 + 40 ln(35 / delta) is at 180 + 40 ln(3.5e7) = 874.834 ps at 1e-6 ps
    # t_r 1000 ps: W = 1e-18 s * exp(-(1180 - 874.834) / 45) = 1.1346e-21 s
    sides = Sides(line_points(tau=40, knee=35, far=180), NO_OLD)
    window = mtbf.direction_window(sides, 180 * PS, 40 * PS, 45 * PS, 1000 * PS)
    assert window.extension == "tau_ic"
    assert window.width == near(1.1346e-21, rel=1e-4)


def test_window_at_the_hand_off_edge_is_read_from_its_sweep(planted_handoff):
    # clock high 335 ps, so the edge comes t_e = 335 - 200 = 135 ps after t_far, as
    # in the hand-off sweep, and t_r = 315 ps is read from that sweep at 515 ps:
    # w'(t_e) = 0.4 * 20 ps * exp(-135 / 45) = 0.398297 ps
    # W(315 ps) = 0.398297 ps * exp(-(315 - 135) / 60) = 0.0198300 ps,
    # 0.4 times the 0.049575 ps of the master's window carried at the slave's tau
    window = mtbf.direction_window(Sides(line_points(), NO_OLD), 200 * PS, 45 * PS, 40 * PS,
                                   315 * PS, 335 * PS, planted_handoff, "rise")
    assert window.t_split == near(135 * PS)
    assert window.target == near(515 * PS)
    assert window.width == near(0.0198300 * PS, rel=1e-5)
    assert window.extension == "edge_swept"


def test_window_past_a_later_edge_against_hand_calculation(planted_handoff, planted_fit):
    # falling_edge_12tau: clock high 200 + 8 * 45 = 560 ps, t_f = 360 ps, t_r = 540 ps,
    # with the direction's own slope tau_d = 40 ps and the master's tau_ic = 45 ps
    # W = w'(t_e) exp(-(t_f - t_e) / tau_ic) exp(-(t_r - t_f) / tau')
    #   = 0.398297 ps * exp(-225 / 45) * exp(-180 / 60) = 8 ps * exp(-11) = 1.33614e-4 ps
    # carried at tau_d in place of tau_ic it would be exp(-225 / 40 + 225 / 45) = 0.535
    # times that, and at tau' in place of tau_ic exp(-225 / 60 + 225 / 45) = 3.49 times
    window = mtbf.direction_window(Sides(line_points(), NO_OLD), 200 * PS, 40 * PS, 45 * PS,
                                   540 * PS, 560 * PS, planted_handoff, "rise")
    assert window.width == near(1.33614e-4 * PS, rel=1e-5)
    assert window.extension == "handoff"
    # the line's window is the same model, with the clock-high line's slope of 45 ps
    # standing apart from the 40 ps tau_ic given here:
    # 0.398297 ps * exp(-225 / 40) * exp(-3) = 8 ps * exp(-11.625) = 7.15185e-5 ps
    rise = planted_fit.lines["rise"]
    assert rise.tau == near(45 * PS, rel=1e-9)
    assert mtbf.line_window(rise, 540 * PS, 560 * PS, planted_handoff, 40 * PS) == near(
        7.15185e-5 * PS, rel=1e-5)


def test_hand_off_factor_of_the_planted_sweep(planted_handoff, planted_fit):
    for direction in fit.DIRECTIONS:
        assert planted_handoff.factor(direction, planted_fit.lines[direction]) == near(
            HANDOFF[direction], rel=1e-6)
    assert planted_handoff.tau_edge == near(TAU_EDGE, rel=1e-9)


def test_window_at_the_edge_extended_past_the_edge_sweep():
    # the deepest edge point, 1e-20 s, lies at 335 + 60 ln(0.398297 ps / 1e-20 s)
    # = 1385.007 ps; t_r = 1500 ps reads 1700 ps, so the window shrinks from there at
    # the slave's tau_ic of 70 ps, larger than tau' = 60 ps:
    # 1e-20 s * exp(-(1700 - 1385.007) / 70) = 1e-20 s * exp(-4.49989) = 1.11101e-22 s
    handoff = make_handoff(tau_slave=70 * PS)
    window = mtbf.direction_window(Sides(line_points(), NO_OLD), 200 * PS, 45 * PS, 45 * PS,
                                   1500 * PS, 335 * PS, handoff, "rise")
    assert window.extension == "edge_tau_slave"
    assert window.width == near(1.11101e-22, rel=1e-4)


def test_falling_edge_without_hand_off_fails():
    with pytest.raises(MtbfError, match="passes the clock's falling edge and needs the "
                                        "hand-off to the slave"):
        mtbf.direction_window(Sides(line_points(), NO_OLD), 200 * PS, 45 * PS, 40 * PS,
                              315 * PS, 335 * PS, None, "rise")


@pytest.mark.parametrize("clock_high, passed", [(335 * PS - 2e-15, False), (335 * PS, True)])
def test_edge_before_the_hand_off_sweep_fails(planted_handoff, clock_high, passed):
    args = (Sides(line_points(), NO_OLD), 200 * PS, 45 * PS, 40 * PS, 315 * PS, clock_high,
            planted_handoff, "rise")
    if passed:
        assert mtbf.direction_window(*args).extension == "edge_swept"
    else:
        with pytest.raises(MtbfError, match="before the hand-off sweep's edge at 135 ps"):
            mtbf.direction_window(*args)


def test_falling_edge_after_resolution_time_leaves_window_alone():
    window = mtbf.direction_window(Sides(line_points(), NO_OLD), 200 * PS, 45 * PS, 40 * PS,
                                   135 * PS, clock_high=400 * PS)
    assert window.t_split is None and window.extension == "swept"
    assert window.width == near(0.995741 * PS, rel=1e-5)


@pytest.mark.parametrize("clock_high", [200 * PS, 150 * PS])
def test_falling_edge_at_or_before_far_delay_fails(clock_high, planted_handoff):
    sides = Sides(line_points(), NO_OLD)
    with pytest.raises(MtbfError, match="the clock falls .* after t_far, the master has no time"):
        mtbf.direction_window(sides, 200 * PS, 45 * PS, 40 * PS, 315 * PS, clock_high,
                              planted_handoff, "rise")


def test_line_window(planted_fit, planted_handoff):
    rise = planted_fit.lines["rise"]
    # 20 ps * exp(-360 / 45) = 6.7093e-3 ps
    assert mtbf.line_window(rise, 360 * PS) == near(6.7093e-15, rel=1e-4)
    # at the hand-off edge: 0.398297 ps * exp(-(315 - 135) / 60) = 0.0198300 ps
    assert mtbf.line_window(rise, 315 * PS, 335 * PS, planted_handoff) == near(
        0.0198300 * PS, rel=1e-5)
    with pytest.raises(MtbfError, match="the clock falls 0 ps after t_far"):
        mtbf.line_window(rise, 315 * PS, 200 * PS, planted_handoff)
    with pytest.raises(MtbfError, match="tau_ic is not a finite number"):
        mtbf.line_window(rise, 540 * PS, 560 * PS, planted_handoff)


# ------------------------------------------------------------------------------
# MTBF against hand calculations
# ------------------------------------------------------------------------------

def stated_sweep():
    """Rise on tau 45 ps and delta_c 20 ps, fall on tau 40 ps and delta_c 35 ps, with late
    events on the fall direction's old side at 180 + 40 ln(10 ps / delta)."""
    fall_old = old_group()
    for place in range(16, 21):
        delta = fall_old[place]["delta"]
        fall_old[place]["delay"] = 180 * PS + 40 * PS * math.log(10 * PS / delta)
    sweep = planted_sweep(fall=group(planted_delays("fall", tau=40 * PS)))
    sweep["fall_old"] = fall_old
    return sweep


def test_mtbf_at_8tau_against_hand_calculation(conditions):
    # direct_8tau, tau_ic 45.3 ps on 45 ps, t_r = 8 * 45 = 360 ps
    # W_rise  = 20 ps * exp(-360 / 45)           = 20 * 3.35463e-4 = 6.70925e-3 ps
    # W_fall  = 35 ps * exp(-360 / 40)           = 35 * 1.23410e-4 = 4.31934e-3 ps
    # old side of fall, read between 1.778e-3 ps (525.4 ps) and 1e-3 ps (548.4 ps):
    #           10 ps * exp(-360 / 40)           = 1.23410e-3 ps
    # W_rise + W_fall = 6.70925e-3 + 4.31934e-3 + 1.23410e-3 = 1.226269e-2 ps
    # f_clk * f_data = 100e6 * 10e6 = 1e15 per s^2
    # MTBF = 2 / (1e15 * 1.226269e-14) = 0.163096 s, log10 = -0.78756
    sweep = stated_sweep()
    sweep_fit = fit.fit_sweep(sweep, FAR)
    result = mtbf.evaluate(conditions["direct_8tau"], mtbf.read_sides(sweep), sweep_fit, TAU_IC)
    assert 10 ** result.log10_mtbf == near(0.163096, rel=0.01)
    assert result.windows["fall"].old == near(1.23410e-15, rel=0.01)
    assert result.extension == {"rise": "swept", "fall": "swept"}

    # datasheet form at the larger tau, 45 ps, and T0 = (20 + 35) / 2 = 27.5 ps:
    # exp(360 / 45) / (27.5e-12 * 1e15) = 2980.96 / 27500 = 0.108398 s
    assert 10 ** result.log10_datasheet == near(0.108398, rel=0.01)


def test_datasheet_form_equals_windows_on_equal_slopes(conditions, planted_fit, planted_sides):
    # both directions at 45 ps and no late events:
    # 2 / (f f (20 + 35) ps exp(-8)) = exp(8) / (27.5 ps f f) = 0.108398 s
    result = mtbf.evaluate(conditions["direct_8tau"], planted_sides, planted_fit, TAU_IC)
    assert result.log10_mtbf == pytest.approx(result.log10_datasheet, abs=1e-6)
    assert 10 ** result.log10_mtbf == near(0.108398, rel=0.01)


def test_t0_against_two_point_solution(planted_fit):
    # The planted sweep is the line t = t_far + tau * ln(delta_c / delta) below
    # its knee, so two points fix tau and then delta_c. The two smallest offsets:
    #   delta1 = 1.33352e-8 ps, delta2 = 1.0e-8 ps, ln(delta1 / delta2) = 0.287823
    #   tau     = (t2 - t1) / ln(delta1 / delta2)
    #   delta_c = delta1 * exp((t1 - t_far) / tau)
    # rise: t1 = 1150.787 ps, t2 = 1163.739 ps, tau = 12.9520 / 0.287823 = 45.000 ps,
    #       delta_c = 1.33352e-8 * exp(950.787 / 45.000) = 20.000 ps
    # fall: t1 = 1155.969 ps, t2 = 1168.921 ps, tau = 45.000 ps,
    #       delta_c = 1.33352e-8 * exp(975.969 / 45.000) = 35.000 ps
    # T0 = (20.000 + 35.000) / 2 = 27.500 ps
    sweep = planted_sweep()
    knees = []
    for direction in fit.DIRECTIONS:
        first, second = sweep[direction][-2], sweep[direction][-1]
        tau = (second["delay"] - first["delay"]) / math.log(first["delta"] / second["delta"])
        knees.append(first["delta"] * math.exp((first["delay"] - FAR[direction]) / tau))
    assert knees[0] == near(20 * PS, rel=1e-4)
    assert knees[1] == near(35 * PS, rel=1e-4)
    assert planted_fit.t0 == near(mtbf.t0(*knees), rel=1e-6)


def test_datasheet_exponent_split_at_falling_edge():
    # period condition: t_r = 9740 ps, clock high 5000 ps, far delay 200 ps
    # exponent = 4800 / 45 + (9740 - 4800) / 60 = 106.667 + 82.333 = 189.000
    assert mtbf.datasheet_exponent(9740 * PS, 45 * PS, 4800 * PS, TAU_SLAVE) == near(189)
    assert mtbf.datasheet_exponent(4000 * PS, 45 * PS, 4800 * PS, TAU_SLAVE) == near(
        4000 / 45)


def test_period_condition(conditions, planted_fit, planted_sides, planted_handoff):
    # datasheet form, with tau' = 60 ps past the edge:
    # log10 MTBF = 189.000 / ln 10 - log10(27500) = 82.0822 - 4.4393 = 77.6429
    # the master's tau over the whole 9740 ps would give 89.55, 11.9 decades more
    result = mtbf.evaluate(conditions["clock_100MHz"], planted_sides, planted_fit, TAU_IC,
                           planted_handoff, SETUP)
    assert result.log10_datasheet == pytest.approx(77.6429, abs=0.005)
    assert result.extension == {"rise": "handoff", "fall": "handoff"}
    # rise window, carried at tau_ic = 45.3 ps between the edges:
    # 0.398297 ps * exp(-(4800 - 135) / 45.3) * exp(-(9740 - 4800) / 60)
    # = 0.398297 ps * exp(-102.9801 - 82.3333) = 0.398297 ps * exp(-185.3135)
    assert result.windows["rise"].log_width == pytest.approx(
        math.log(0.398297 * PS) - 185.3135, abs=1e-4)


def test_period_condition_fails_without_hand_off(conditions, planted_fit, planted_sides):
    with pytest.raises(MtbfError, match="condition clock_100MHz: rise window .* needs the "
                                        "hand-off to the slave"):
        mtbf.evaluate(conditions["clock_100MHz"], planted_sides, planted_fit, TAU_IC,
                      setup_time=SETUP)


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def other_row(conditions):
    figures = {name: MtbfFigures(-2.9 + place, -3.1 + place, "swept", "tau_ic")
               for place, name in enumerate(conditions)}
    figures["clock_100MHz"] = MtbfFigures(60.4, 60.9, "handoff", "handoff")
    return MetaRow("sky130_fd_sc_hd__dfxtp_1", tau_ic=52.4 * PS, tau_fit=53.1 * PS,
                   tau_rise=51.7 * PS, tau_fall=53.1 * PS, tau_direction="fall", t0=31.0 * PS,
                   delta_c_rise=24.5 * PS, delta_c_fall=37.5 * PS, balance_rise=-55.0 * PS,
                   balance_fall=48.25 * PS, region_rise=5.125, region_fall=4.25,
                   floor_rise=3.2e-17, floor_fall=None, t_far_rise=231.0 * PS,
                   t_far_fall=214.5 * PS, tau_slave=70.2 * PS, mtbf=figures,
                   tau_edge_rise=69.1 * PS, tau_edge_fall=71.4 * PS, handoff_rise=0.42,
                   handoff_fall=0.375, region_edge_rise=2.75, region_edge_fall=3.125)


def table_rows(conditions, planted_fit):
    built = metatable.make_row("fs_tg_dff_1", TAU_IC, TAU_SLAVE, planted_fit,
                               {"rise": -41.2 * PS, "fall": 37.9 * PS},
                               conditions.values(), SETUP, planted_sweep(),
                               handoff=make_handoff())
    return [built, other_row(conditions)]


def written_table(tmp_path, conditions, planted_fit):
    path = metatable.table_path(tmp_path, "tt_025C_1v80")
    metatable.write(path, "run-test", "tt_025C_1v80", table_rows(conditions, planted_fit),
                    list(conditions.values()))
    return path


def test_table_round_trip(tmp_path, conditions, planted_fit):
    path = written_table(tmp_path, conditions, planted_fit)
    table = metatable.read(path, list(conditions.values()))
    assert (table.run, table.corner) == ("run-test", "tt_025C_1v80")
    for row in table_rows(conditions, planted_fit):
        back = table.rows[row.cell]
        for name in [name for name in MetaRow.__dataclass_fields__
                     if name not in ("cell", "mtbf", "not_applicable")]:
            if isinstance(getattr(row, name), (str, type(None))):
                assert getattr(back, name) == getattr(row, name), name
            else:
                assert getattr(back, name) == near(getattr(row, name), rel=1e-9), name
        for name, figures in row.mtbf.items():
            again = back.mtbf[name]
            assert (again.extension_rise, again.extension_fall) == (figures.extension_rise,
                                                                    figures.extension_fall)
            assert again.log10_mtbf == pytest.approx(figures.log10_mtbf, abs=1e-8)
            assert again.log10_datasheet == pytest.approx(figures.log10_datasheet, abs=1e-8)
    header = path.read_text().splitlines()[1].split("\t")
    assert header[1] == "tau_ic[ps]"
    assert header[6] == "tau_direction"
    assert header[19:25] == ["tau_edge_rise[ps]", "tau_edge_fall[ps]", "handoff_rise",
                             "handoff_fall", "region_edge_rise[decades]",
                             "region_edge_fall[decades]"]
    assert header[25:29] == ["log10_mtbf_direct_5tau[log10(s)]",
                             "log10_mtbf_datasheet_direct_5tau[log10(s)]",
                             "extension_rise_direct_5tau", "extension_fall_direct_5tau"]
    assert header[-1] == "extension_fall_clock_100MHz_model_only"


def test_table_row_from_fit(conditions, planted_fit):
    row = table_rows(conditions, planted_fit)[0]
    rise, fall = planted_fit.lines["rise"], planted_fit.lines["fall"]
    assert (row.tau_rise, row.tau_fall) == (rise.tau, fall.tau)
    assert row.tau_fit == max(rise.tau, fall.tau)
    assert row.tau_direction == planted_fit.tau_direction
    assert (row.region_rise, row.region_fall) == (rise.decades, fall.decades)
    assert (row.floor_rise, row.floor_fall) == (None, None)
    edge = row.mtbf["falling_edge_7tau"]
    assert (edge.extension_rise, edge.extension_fall) == ("edge_swept", "edge_swept")
    later = row.mtbf["falling_edge_12tau"]
    assert (later.extension_rise, later.extension_fall) == ("handoff", "handoff")
    assert (row.handoff_rise, row.handoff_fall) == (near(0.4), near(0.45))
    assert (row.tau_edge_rise, row.tau_edge_fall) == (near(TAU_EDGE), near(TAU_EDGE))
    # the falling-edge region runs from 4 slave tau past the edge to 1e-20 s
    assert 5.0 < row.region_edge_rise < 6.5 and 5.0 < row.region_edge_fall < 6.5
    assert row.mtbf["direct_8tau"].log10_mtbf == pytest.approx(math.log10(0.108398), abs=0.004)


def test_table_row_fails_garbled_sweep(conditions, planted_fit):
    sweep = planted_sweep()
    sweep["fall_old"][3]["delay"] = "late"
    with pytest.raises(MtbfError, match="fs_tg_dff_1 sweep: fall_old point 3: delay is not a "
                                        "finite number"):
        metatable.make_row("fs_tg_dff_1", TAU_IC, TAU_SLAVE, planted_fit,
                           {"rise": -41.2 * PS, "fall": 37.9 * PS}, conditions.values(), SETUP,
                           sweep, handoff=make_handoff())


def test_table_write_fails_unknown_extension(tmp_path, conditions):
    row = other_row(conditions)
    figures = dict(row.mtbf, direct_5tau=MtbfFigures(-2.9, -3.1, "tau_x", "swept"))
    with pytest.raises(TableError, match="rise extension of direct_5tau 'tau_x' is none of"):
        metatable.write(tmp_path / "meta.tsv", "run-test", "tt_025C_1v80",
                        [dataclasses.replace(row, mtbf=figures)], list(conditions.values()))


def _drop_last_column(lines):
    return [lines[0]] + ["\t".join(line.split("\t")[:-1]) for line in lines[1:]]


def _add_column(lines):
    return [lines[0], lines[1] + "\tspare[ps]"] + [line + "\t1.0" for line in lines[2:]]


def _edit_cell(column, text, line=3):
    def edit(lines):
        cells = lines[line].split("\t")
        cells[column] = text
        return lines[:line] + ["\t".join(cells)] + lines[line + 1:]
    return edit


@pytest.mark.parametrize("edit, message", [
    (_drop_last_column, r":2: header differs .*missing \['extension_fall_clock_100MHz_model_only"),
    (_add_column, r":2: header differs .*extra \['spare\[ps\]'\]"),
    (_edit_cell(2, "4.5e-1x"), r":4: tau_fit\[ps\] does not parse: '4.5e-1x'"),
    (lambda lines: lines + [lines[2]], ":5: cell fs_tg_dff_1 appears twice"),
    (lambda lines: lines[1:], ":1: first line is not the table's title comment"),
    (_edit_cell(6, "up"), ":4: tau_direction 'up' is neither rise nor fall"),
    (_edit_cell(6, "rise"), ":4: tau_direction rise does not give the larger tau"),
    (_edit_cell(5, "54"), r":4: tau_fit 53\.1 ps is not the larger of tau_rise and tau_fall"),
    (_edit_cell(12, "none", 2), r":3: region_rise\[decades\] does not parse: 'none'"),
    (_edit_cell(14, "None", 2), r":3: floor_rise\[s\] does not parse: 'None'"),
    (_edit_cell(26, "", 2), r":3: log10_mtbf_datasheet_direct_5tau\[log10\(s\)\] does not "
                            r"parse: ''"),
    (_edit_cell(27, "tau", 2), ":3: extension_rise_direct_5tau 'tau' is none of swept"),
    (_edit_cell(21, "none", 2), r":3: handoff_rise is none, but the hand-off columns are none "
                                "only all together"),
    (_edit_cell(18, "none", 2), r":3: a cell with one loop has hand-off figures"),
    (_edit_cell(-1, "1.5", 3), ":4: extension_fall_clock_100MHz_model_only '1.5' is none of"),
])
def test_table_fails_garbled_file(tmp_path, conditions, planted_fit, edit, message):
    path = written_table(tmp_path, conditions, planted_fit)
    path.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")
    with pytest.raises(TableError, match=re.escape(str(path)) + message):
        metatable.read(path, list(conditions.values()))


def test_left_out_condition_round_trip(tmp_path, conditions, planted_fit):
    row = metatable.make_row("fs_tg_dff_1", TAU_IC, TAU_SLAVE, planted_fit,
                             {"rise": -41.2 * PS, "fall": 37.9 * PS}, conditions.values(), SETUP,
                             planted_sweep(), left_out={"falling_edge_7tau"},
                             handoff=make_handoff())
    assert row.mtbf["falling_edge_7tau"] is None and row.mtbf["direct_8tau"] is not None
    path = metatable.table_path(tmp_path, "tt_025C_1v80")
    metatable.write(path, "run-test", "tt_025C_1v80", [row], list(conditions.values()))
    back = metatable.read(path, list(conditions.values())).rows["fs_tg_dff_1"]
    assert back.mtbf["falling_edge_7tau"] is None
    assert back.mtbf["direct_8tau"].log10_mtbf == near(row.mtbf["direct_8tau"].log10_mtbf,
                                                       rel=1e-9)

    # a condition left out in some of its columns only does not parse
    lines = path.read_text().splitlines()
    cells = lines[2].split("\t")
    first = cells.index(metatable.LEFT_OUT)
    cells[first] = "-0.5"
    path.write_text("\n".join(lines[:2] + ["\t".join(cells)]) + "\n")
    with pytest.raises(TableError, match="falling_edge_7tau is left out in some of its columns"):
        metatable.read(path, list(conditions.values()))


@pytest.mark.parametrize("how", ["failed", "listed"])
def test_hand_off_failed_or_listed_leaves_out_the_figures_past_the_edge(tmp_path, conditions,
                                                                        planted_fit, how):
    handoff, left_out = ((mtbf.FailedHandoff("planted"), ()) if how == "failed"
                         else (make_handoff(), {mtbf.HANDOFF}))
    row = metatable.make_row("fs_tg_dff_1", TAU_IC, TAU_SLAVE, planted_fit,
                             {"rise": -41.2 * PS, "fall": 37.9 * PS}, conditions.values(), SETUP,
                             planted_sweep(), left_out=left_out, handoff=handoff)
    past = {name for name, condition in conditions.items() if condition.needs_slave}
    assert past == {"falling_edge_7tau", "falling_edge_12tau", "clock_100MHz"}
    assert {name for name, figures in row.mtbf.items() if figures is None} == past
    assert row.handoff_rise is None and row.tau_slave == TAU_SLAVE
    path = metatable.table_path(tmp_path, "tt_025C_1v80")
    metatable.write(path, "run-test", "tt_025C_1v80", [row], list(conditions.values()))
    back = metatable.read(path, list(conditions.values())).rows["fs_tg_dff_1"]
    assert back.mtbf["clock_100MHz"] is None and back.tau_edge_fall is None

    # a figure past the edge beside hand-off columns of none does not parse
    shown = dataclasses.replace(row, mtbf=dict(row.mtbf, clock_100MHz=MtbfFigures(
        56.4, 56.0, "handoff", "handoff")))
    metatable.write(path, "run-test", "tt_025C_1v80", [shown], list(conditions.values()))
    with pytest.raises(TableError, match="clock_100MHz has figures, but the cell's hand-off "
                                         "columns are none"):
        metatable.read(path, list(conditions.values()))


def test_cell_with_a_slave_needs_its_hand_off(conditions, planted_fit):
    with pytest.raises(TableError, match="has a slave tau_ic and no hand-off"):
        metatable.make_row("fs_tg_dff_1", TAU_IC, TAU_SLAVE, planted_fit,
                           {"rise": -41.2 * PS, "fall": 37.9 * PS}, conditions.values(), SETUP,
                           planted_sweep())
    with pytest.raises(TableError, match="has a hand-off and no slave tau_ic"):
        metatable.make_row("fs_tg_dff_1", TAU_IC, None, planted_fit,
                           {"rise": -41.2 * PS, "fall": 37.9 * PS}, conditions.values(), SETUP,
                           planted_sweep(), handoff=make_handoff())
