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
from test_fit import FAR, group, old_group, planted_delays, planted_sweep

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


def test_slave_split_past_falling_edge():
    # clock high 335 ps, so t_split = 335 - 200 = 135 ps of t_r = 315 ps
    # W(135 ps) = 20 ps * exp(-3) = 0.99574 ps from the sweep
    # W(315 ps) = 0.99574 ps * exp(-(315 - 135) / 60) = 0.049575 ps
    window = mtbf.direction_window(Sides(line_points(), NO_OLD), 200 * PS, 45 * PS, 40 * PS,
                                   315 * PS, clock_high=335 * PS, tau_slave=TAU_SLAVE)
    assert window.t_split == near(135 * PS)
    assert window.new == near(0.995741 * PS, rel=1e-5)
    assert window.width == near(0.049575 * PS, rel=1e-4)
    assert window.extension == "slave"


def test_slave_split_after_extension():
    # clock high 1200 ps: t_split 1000 ps lies past the sweep, so the master part is
    # extended at tau_ic 50 ps to 7.6743e-21 s, then * exp(-500 / 60) = 1.8447e-24 s
    window = mtbf.direction_window(Sides(line_points(), NO_OLD), 200 * PS, 45 * PS, 50 * PS,
                                   1500 * PS, clock_high=1200 * PS, tau_slave=TAU_SLAVE)
    assert window.extension == "tau_ic+slave"
    assert window.width == near(1.8447e-24, rel=1e-4)


def test_falling_edge_after_resolution_time_leaves_window_alone():
    window = mtbf.direction_window(Sides(line_points(), NO_OLD), 200 * PS, 45 * PS, 40 * PS,
                                   135 * PS, clock_high=400 * PS)
    assert window.t_split is None and window.extension == "swept"
    assert window.width == near(0.995741 * PS, rel=1e-5)


@pytest.mark.parametrize("clock_high", [200 * PS, 150 * PS])
def test_falling_edge_at_or_before_far_delay_fails(clock_high):
    sides = Sides(line_points(), NO_OLD)
    with pytest.raises(MtbfError, match="the clock falls .* after t_far, the master has no time"):
        mtbf.direction_window(sides, 200 * PS, 45 * PS, 40 * PS, 315 * PS, clock_high, TAU_SLAVE)


def test_falling_edge_without_slave_tau_fails():
    sides = Sides(line_points(), NO_OLD)
    with pytest.raises(MtbfError, match="needs the slave's tau_ic, not nan"):
        mtbf.direction_window(sides, 200 * PS, 45 * PS, 40 * PS, 315 * PS, 335 * PS, math.nan)


def test_line_window(planted_fit):
    rise = planted_fit.lines["rise"]
    # 20 ps * exp(-360 / 45) = 6.7093e-3 ps
    assert mtbf.line_window(rise, 360 * PS) == near(6.7093e-15, rel=1e-4)
    # split at 135 ps: 20 ps * exp(-3 - 180 / 60) = 0.049575 ps
    assert mtbf.line_window(rise, 315 * PS, 335 * PS, TAU_SLAVE) == near(
        0.049575 * PS, rel=1e-4)
    with pytest.raises(MtbfError, match="the clock falls 0 ps after t_far"):
        mtbf.line_window(rise, 315 * PS, 200 * PS, TAU_SLAVE)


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


def test_period_condition(conditions, planted_fit, planted_sides):
    # log10 MTBF = 189.000 / ln 10 - log10(27500) = 82.0822 - 4.4393 = 77.6429
    # the master's tau over the whole 9740 ps would give 89.55, 11.9 decades more
    result = mtbf.evaluate(conditions["clock_100MHz"], planted_sides, planted_fit, TAU_IC,
                           TAU_SLAVE, SETUP)
    assert result.log10_datasheet == pytest.approx(77.6429, abs=0.005)
    assert result.extension == {"rise": "tau_ic+slave", "fall": "tau_ic+slave"}


def test_period_condition_fails_without_slave_tau(conditions, planted_fit, planted_sides):
    with pytest.raises(MtbfError, match="condition clock_100MHz: rise window .* needs the "
                                        "slave's tau_ic"):
        mtbf.evaluate(conditions["clock_100MHz"], planted_sides, planted_fit, TAU_IC,
                      setup_time=SETUP)


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def other_row(conditions):
    figures = {name: MtbfFigures(-2.9 + place, -3.1 + place, "swept", "tau_ic")
               for place, name in enumerate(conditions)}
    figures["clock_100MHz"] = MtbfFigures(60.4, 60.9, "tau_ic+slave", "tau_d+slave")
    return MetaRow("sky130_fd_sc_hd__dfxtp_1", tau_ic=52.4 * PS, tau_fit=53.1 * PS,
                   tau_rise=51.7 * PS, tau_fall=53.1 * PS, tau_direction="fall", t0=31.0 * PS,
                   delta_c_rise=24.5 * PS, delta_c_fall=37.5 * PS, balance_rise=-55.0 * PS,
                   balance_fall=48.25 * PS, region_rise=5.125, region_fall=4.25,
                   floor_rise=3.2e-17, floor_fall=None, t_far_rise=231.0 * PS,
                   t_far_fall=214.5 * PS, tau_slave=70.2 * PS, mtbf=figures)


def table_rows(conditions, planted_fit):
    built = metatable.make_row("fs_tg_dff_1", TAU_IC, TAU_SLAVE, planted_fit,
                               {"rise": -41.2 * PS, "fall": 37.9 * PS},
                               conditions.values(), SETUP, planted_sweep())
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
        for name in list(MetaRow.__dataclass_fields__)[1:-2]:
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
    assert header[19:23] == ["log10_mtbf_direct_5tau[log10(s)]",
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
    assert (edge.extension_rise, edge.extension_fall) == ("slave", "slave")
    assert row.mtbf["direct_8tau"].log10_mtbf == pytest.approx(math.log10(0.108398), abs=0.004)


def test_table_row_fails_garbled_sweep(conditions, planted_fit):
    sweep = planted_sweep()
    sweep["fall_old"][3]["delay"] = "late"
    with pytest.raises(MtbfError, match="fs_tg_dff_1 sweep: fall_old point 3: delay is not a "
                                        "finite number"):
        metatable.make_row("fs_tg_dff_1", TAU_IC, TAU_SLAVE, planted_fit,
                           {"rise": -41.2 * PS, "fall": 37.9 * PS}, conditions.values(), SETUP,
                           sweep)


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
    (_edit_cell(20, "", 2), r":3: log10_mtbf_datasheet_direct_5tau\[log10\(s\)\] does not "
                            r"parse: ''"),
    (_edit_cell(21, "tau", 2), ":3: extension_rise_direct_5tau 'tau' is none of swept"),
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
                             planted_sweep(), left_out={"falling_edge_7tau"})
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
