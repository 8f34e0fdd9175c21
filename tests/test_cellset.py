# ==============================================================================
# test_cellset.py : latch, synchronizer and one-loop cells in the stages
# ==============================================================================

import dataclasses
import json
import math

import numpy as np
import shutil

import pytest

from flopsettle import config, engine, flow, meta, metatable, mtbf
from flopsettle.config import ConfigError
from flopsettle.engine import JobError, Outcome, Point
from flopsettle.fit import PS
from flopsettle.metatable import TableError

from conftest import ROOT
from test_fit import planted_sweep
from test_mtbf import TAU_IC, SETUP, planted_fit  # noqa: F401  (fixture)


@pytest.fixture(scope="module")
def conditions():
    return list(mtbf.load_conditions())


def cell(**changes):
    base = config.load(ROOT).cells["fs_tg_dff_1"]
    return dataclasses.replace(base, **changes)


# ------------------------------------------------------------------------------
# Cell table
# ------------------------------------------------------------------------------

def test_sample_is_the_ci_cells():
    setup = config.load(ROOT)
    assert setup.sample == ("fs_tg_dff_1", "sky130_fd_sc_hd__dfxtp_1")


def _project(tmp_path, text):
    (tmp_path / "cells").mkdir()
    shutil.copy(ROOT / "corners.toml", tmp_path)
    shutil.copy(ROOT / "cells" / "fs_tg_dff_1.spice", tmp_path / "cells")
    shutil.copy(ROOT / "cells" / "fs_sync2_1.spice", tmp_path / "cells")
    source = (ROOT / "cells" / "cells.toml").read_text()
    (tmp_path / "cells" / "cells.toml").write_text(text(source))
    return tmp_path


def test_sample_naming_an_unknown_cell_fails(tmp_path):
    root = _project(tmp_path, lambda text: text.replace('"sky130_fd_sc_hd__dfxtp_1"]',
                                                        '"fs_none_1"]', 1))
    with pytest.raises(ConfigError, match="sample names 'fs_none_1'"):
        config.load(root)


def test_missing_sample_fails(tmp_path):
    root = _project(tmp_path, lambda text: text.replace("sample = [", "# sample = [", 1))
    with pytest.raises(ConfigError, match="missing 'sample'"):
        config.load(root)


def test_hand_off_sample_is_the_own_flip_flop():
    assert config.load(ROOT).handoff_sample == ("fs_tg_dff_1",)


@pytest.mark.parametrize("names, message", [
    # a cell of the table outside the sample, and a sample cell with one loop
    ('["fs_sync2_1"]', "handoff_sample names 'fs_sync2_1', which is not a cell of the sample"),
    ('["fs_none_1"]', "handoff_sample names 'fs_none_1'"),
])
def test_hand_off_sample_outside_the_sample_fails(tmp_path, names, message):
    root = _project(tmp_path, lambda text: text.replace('handoff_sample = ["fs_tg_dff_1"]',
                                                        f"handoff_sample = {names}", 1))
    with pytest.raises(ConfigError, match=message):
        config.load(root)


def test_hand_off_sample_of_a_cell_with_one_loop_fails(tmp_path):
    root = _project(tmp_path, lambda text: text.replace(
        'sample = ["fs_tg_dff_1", "sky130_fd_sc_hd__dfxtp_1"]\nhandoff_sample = ["fs_tg_dff_1"]',
        'sample = ["fs_tg_dff_1", "fs_jam_latch_1"]\nhandoff_sample = ["fs_jam_latch_1"]', 1))
    with pytest.raises(ConfigError, match="'fs_jam_latch_1', which is not a cell of the sample "
                                          "with a slave loop"):
        config.load(root)


def test_missing_hand_off_sample_fails(tmp_path):
    root = _project(tmp_path, lambda text: text.replace("handoff_sample = [", "# x = [", 1))
    with pytest.raises(ConfigError, match="missing 'handoff_sample'"):
        config.load(root)


def test_included_netlist_comes_first(tmp_path):
    setup = config.load(_project(tmp_path, lambda text: text))
    body = config.cell_netlist(setup, setup.cells["fs_sync2_1"])
    assert body.index(".subckt fs_tg_dff_1") < body.index(".subckt fs_sync2_1")


def test_missing_included_netlist_fails(tmp_path):
    root = _project(tmp_path, lambda text: text)
    (root / "cells" / "fs_tg_dff_1.spice").unlink()
    setup = config.load(root)
    with pytest.raises(ConfigError, match="included by fs_sync2_1 not found"):
        config.cell_netlist(setup, setup.cells["fs_sync2_1"])


def test_pair_nodes_inside_an_instance(tmp_path):
    setup = config.load(_project(tmp_path, lambda text: text))
    sync = setup.cells["fs_sync2_1"]
    flow.check_nodes(setup, [sync])
    with pytest.raises(flow.StageError, match="pair node x1.m9"):
        flow.check_nodes(setup, [dataclasses.replace(sync, pair=("x1.m1", "x1.m9"))])
    with pytest.raises(flow.StageError, match="pair node x3.m1"):
        flow.check_nodes(setup, [dataclasses.replace(sync, pair=("x3.m1", "x1.m2"))])


# ------------------------------------------------------------------------------
# Timed delay
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("changes, trigger, node", [
    ({}, "v(clk) val=0.9 rise=1", "q"),
    ({"timed_delay": "CLK-q1"}, "v(clk) val=0.9 rise=1", "xdut.q1"),
    ({"timed_delay": "D-Q", "capture_edge": "fall"}, "v(d) val=0.9 cross=1", "q"),
    ({"timed_delay": "GATE-Q", "clock": "GATE", "capture_edge": "fall"},
     "v(clk) val=0.9 fall=1", "q"),
])
def test_timed_delay(changes, trigger, node):
    assert meta.timed_delay(cell(**changes), "0.9") == (trigger, node)


@pytest.mark.parametrize("timed, message", [
    ("Q-CLK", "starts at neither"),
    ("CLK", "names no end"),
    ("", "starts at neither"),
])
def test_timed_delay_garbled_fails(timed, message):
    with pytest.raises(JobError, match=message):
        meta.timed_delay(cell(timed_delay=timed), "0.9")


# ------------------------------------------------------------------------------
# Far delay
# ------------------------------------------------------------------------------

def _far(points):
    return Outcome(engine.Job("fs_sync2_1/tt_025C_1v80/far_rise", ".", ""), points, {}, 0.0, 0.0,
                   len(points))


def test_far_value_of_a_captured_point():
    point = Point("far_rise-0", "new", {"offset": 9e-10, "delay": 2.31e-10, "peak": 1.8,
                                        "delta": 9e-10})
    assert meta.far_value(_far([point])) == 2.31e-10


@pytest.mark.parametrize("points, message", [
    ([], "0 points"),
    ([Point("far_rise-0", "old", {"offset": 9e-10, "delay": 0.0, "peak": 0.1, "delta": 9e-10})],
     "did not capture"),
    ([Point("far_rise-0", "new", {"offset": 9e-10, "delay": 0.0, "peak": 1.8, "delta": 9e-10})],
     "no output crossing"),
    ([Point("far_rise-0", "new", {"offset": 9e-10, "delay": 2e-10, "peak": 1.8, "delta": 9e-10})] * 2,
     "2 points"),
])
def test_far_value_without_one_captured_point_fails(points, message):
    with pytest.raises(JobError, match=message):
        meta.far_value(_far(points))


# ------------------------------------------------------------------------------
# Conditions of a cell with one loop
# ------------------------------------------------------------------------------

def test_one_loop_keeps_the_steady_conditions(conditions):
    names = [condition.name for condition in mtbf.applicable(conditions, has_slave=False)]
    assert names == ["direct_5tau", "direct_8tau", "direct_12tau"]
    assert mtbf.applicable(conditions, has_slave=True) == conditions


def _one_loop_row(conditions, planted_fit):
    return metatable.make_row("fs_jam_latch_1", TAU_IC, None, planted_fit,
                              {"rise": -41.2 * PS, "fall": 37.9 * PS}, conditions, SETUP,
                              planted_sweep())


def test_one_loop_row_round_trip(tmp_path, conditions, planted_fit):
    row = _one_loop_row(conditions, planted_fit)
    assert row.not_applicable == {"falling_edge_7tau", "falling_edge_12tau", "clock_100MHz"}
    path = metatable.write(tmp_path / "t.tsv", "run-test", "tt_025C_1v80", [row], conditions)
    back = metatable.read(path, conditions).rows["fs_jam_latch_1"]
    assert back.tau_slave is None
    assert back.not_applicable == row.not_applicable
    assert back.mtbf["falling_edge_7tau"] is None
    assert back.mtbf["direct_8tau"].log10_mtbf == pytest.approx(row.mtbf["direct_8tau"].log10_mtbf,
                                                                abs=1e-8)


def _rewrite(path, change):
    lines = path.read_text().splitlines()
    lines[2] = change(lines[2])
    path.write_text("\n".join(lines) + "\n")


def test_not_applicable_in_some_columns_only_fails(tmp_path, conditions, planted_fit):
    row = _one_loop_row(conditions, planted_fit)
    path = metatable.write(tmp_path / "t.tsv", "run-test", "tt_025C_1v80", [row], conditions)
    _rewrite(path, lambda line: line.replace("not_applicable", "swept", 1))
    with pytest.raises(TableError, match="falling_edge_7tau is not applicable in some"):
        metatable.read(path, conditions)


def test_not_applicable_on_a_steady_condition_fails(tmp_path, conditions, planted_fit):
    row = _one_loop_row(conditions, planted_fit)
    path = metatable.write(tmp_path / "t.tsv", "run-test", "tt_025C_1v80", [row], conditions)
    header = path.read_text().splitlines()[1].split("\t")
    start = header.index("log10_mtbf_direct_5tau[log10(s)]")
    _rewrite(path, lambda line: "\t".join(
        word if not start <= number < start + 4 else "not_applicable"
        for number, word in enumerate(line.split("\t"))))
    with pytest.raises(TableError, match="direct_5tau is not applicable only"):
        metatable.read(path, conditions)


def test_not_applicable_with_a_slave_fails(tmp_path, conditions, planted_fit):
    row = _one_loop_row(conditions, planted_fit)
    path = metatable.write(tmp_path / "t.tsv", "run-test", "tt_025C_1v80", [row], conditions)
    header = path.read_text().splitlines()[1].split("\t")
    slave = header.index("tau_slave[ps]")
    _rewrite(path, lambda line: "\t".join(
        "60" if number == slave else word for number, word in enumerate(line.split("\t"))))
    with pytest.raises(TableError, match="falling_edge_7tau is not applicable only"):
        metatable.read(path, conditions)


def test_figures_on_a_not_applicable_condition_fail(tmp_path, conditions, planted_fit):
    row = _one_loop_row(conditions, planted_fit)
    mtbf_figures = dict(row.mtbf, clock_100MHz=row.mtbf["direct_8tau"])
    wrong = dataclasses.replace(row, mtbf=mtbf_figures)
    with pytest.raises(TableError, match="clock_100MHz is not applicable but has figures"):
        metatable.write(tmp_path / "t.tsv", "run-test", "tt_025C_1v80", [wrong], conditions)


# ------------------------------------------------------------------------------
# Drift of a cell without a Liberty view
# ------------------------------------------------------------------------------

from flopsettle import drift  # noqa: E402

DRIFT_CASES = ROOT / "tests" / "cases" / "drift"


@pytest.fixture(scope="module")
def drift_rows():
    baseline = drift.read_baseline(DRIFT_CASES / "baselines" / "tt_025C_1v80.tsv")
    bounds = drift.read_bounds(ROOT / "baselines" / "bounds.toml")
    first = next(iter(baseline.rows.values()))
    bare = dataclasses.replace(first, key=drift.Key("fs_bare_latch", "tt_025C_1v80", "nominal"),
                               liberty_run=None, **{name: None for name in drift.LIBERTY_NAMES})
    return bare, bounds


def test_no_view_round_trip_and_compare(tmp_path, drift_rows):
    bare, bounds = drift_rows
    path = drift.write_baseline(tmp_path / "tt_025C_1v80.tsv", [bare])
    assert path.read_text().splitlines()[2].split("\t")[7:13] == ["none"] * 6
    again = drift.read_baseline(path)
    assert again.rows["fs_bare_latch"] == bare
    result = drift.compare([bare], again, bounds)
    assert result.passed
    assert {item.figure for item in result.drifts} == {"tau_ic", "tau_fit", "t0"}


def test_no_view_on_one_side_only_fails(tmp_path, drift_rows):
    bare, bounds = drift_rows
    path = drift.write_baseline(tmp_path / "tt_025C_1v80.tsv", [bare])
    with_view = dataclasses.replace(bare, liberty_run="run-test",
                                    **{name: 230 * PS for name in drift.LIBERTY_NAMES})
    with pytest.raises(drift.DriftError, match="clock_q_rise has a value in only one"):
        drift.compare([with_view], drift.read_baseline(path), bounds)
    path = drift.write_baseline(tmp_path / "tt_025C_1v80.tsv", [with_view])
    with pytest.raises(drift.DriftError, match="clock_q_rise has a value in only one"):
        drift.compare([bare], drift.read_baseline(path), bounds)


# ------------------------------------------------------------------------------
# Side of a direction's late events
# ------------------------------------------------------------------------------

from flopsettle import fit  # noqa: E402
from test_fit import FAR, TAU, group, offsets, old_group, planted_delays  # noqa: E402


def returns_group(start, slope=TAU, count=41, far=FAR["rise"]):
    """An old side whose points from place start return late, on a line of slope."""
    points = old_group(count)
    for place in range(start, count):
        delta = points[place]["delta"]
        points[place].update(delay=float(far + slope * math.log(offsets(count, 4)[start] / delta)
                                          + 100 * PS), peak=1.0)
    return points


def flat_group(level=FAR["rise"] + 20 * PS):
    """A new side that crosses once while transparent and stays flat."""
    return [dict(point, delay=level) for point in group(planted_delays("rise"))]


def late_side(new, old):
    """The side that a direction's line is fitted to: old where the new side stops."""
    return "new" if fit.stop_offset(new, old) is None else "old"


def sides(new, old):
    both = fit.read_sides({"rise": new, "rise_old": old, "fall": group(planted_delays("fall")),
                           "fall_old": old_group()})
    return both["rise"]


def test_ordinary_sweep_is_fitted_on_its_new_side():
    new, old = sides(group(planted_delays("rise")), old_group())
    assert late_side(new, old) == "new"


def test_flat_new_side_with_returns_is_fitted_on_its_old_side():
    new, old = sides(flat_group(), returns_group(10))
    assert late_side(new, old) == "old"
    events = fit.late_events(old)
    assert [p.captured for p in events[9:11]] == [False, True]


def test_returns_just_short_of_a_region_stay_on_the_new_side():
    # 41 points, so returns from place 36 on are five and from 37 on four
    new, old = sides(flat_group(), returns_group(36))
    assert late_side(new, old) == "old"
    new, old = sides(flat_group(), returns_group(37))
    assert late_side(new, old) == "new"


def stopping_group(place, share=0.0, knee=None):
    """A new side on the planted line down to place, below which it grows by share
    of TAU per e-fold."""
    delays = planted_delays("rise", knee=knee)
    steps = np.arange(len(delays) - place) * math.log(10) / 8
    delays[place:] = delays[place] + share * TAU * steps
    return group(delays)


@pytest.mark.parametrize("share, side", [(0.49, "old"), (0.51, "new")])
def test_flat_stretch_against_half_the_returns_slope(share, side):
    # the returns grow at TAU, so the stretch stops the new side below half of it
    new, old = sides(stopping_group(40, share), returns_group(10))
    assert late_side(new, old) == side
    new, old = sides(stopping_group(40, -share), returns_group(10))
    assert late_side(new, old) == side


@pytest.mark.parametrize("place, side", [(64, "old"), (65, "new")])
def test_flat_stretch_of_two_decades(place, side):
    # 81 points at eight per decade: from place 64 the stretch spans 2 decades,
    # from 65 1.875
    new, old = sides(stopping_group(place), returns_group(10))
    assert late_side(new, old) == side
    if side == "old":
        assert fit.stop_offset(new, old) == pytest.approx(offsets()[place], rel=1e-12)


def test_flat_stretch_with_a_miss_does_not_stop_the_new_side():
    points = stopping_group(40)
    points[60].update(status="old", delay=0.0, peak=0.1)
    new, old = sides(points, returns_group(10))
    assert late_side(new, old) == "new"


@pytest.mark.parametrize("start, side", [(36, "old"), (37, "new")])
def test_returns_below_the_stop(start, side):
    # the new side stops at place 8 of 81 (1e-11 s, place 4 of the old side);
    # five returns from place 36 of 41 lie below it, four from place 37
    new, old = sides(stopping_group(8), returns_group(start))
    assert late_side(new, old) == side


def test_stopped_side_fits_the_returns_below_the_stop():
    sweep = {"rise": stopping_group(40), "rise_old": returns_group(10),
             "fall": group(planted_delays("fall")), "fall_old": old_group()}
    sides_of = fit.fitted_sides(sweep)
    assert sides_of["rise"].side == "old" and sides_of["fall"].side == "new"
    stop = offsets()[40]
    assert sides_of["rise"].stop == pytest.approx(stop, rel=1e-12)
    assert all(p.delta <= stop * (1 + 1e-9) for p in sides_of["rise"].points)
    other, points = sides_of["rise"].other
    assert other == "new" and min(p.delta for p in points) == pytest.approx(stop, rel=1e-12)


def test_new_side_growing_with_returns_on_both_sides_stays_new():
    # a flip-flop whose deepest returns move to the old side keeps its new side
    new, old = sides(group(planted_delays("rise")), returns_group(30))
    assert late_side(new, old) == "new"


def test_returns_without_a_positive_slope_stay_on_the_new_side():
    new, old = sides(flat_group(), returns_group(10, slope=-TAU / 10))
    assert late_side(new, old) == "new"


def test_old_side_region_starts_four_slopes_above_the_flat_level():
    # the new side stops at place 40 (1e-15 s) at 200 + 45 ln(20 / 1e-3) ps =
    # 645.7 ps; returns from old place 24 (1e-16 s) start at that level plus
    # 100 ps and grow at TAU, so the first return four slopes (180 ps) above
    # the flat level lies 80 ps further on, 80 / 45 e-folds below 1e-16 s
    new = stopping_group(40)
    flat = new[-1]["delay"]
    assert flat == pytest.approx(FAR["rise"] + TAU * math.log(20 * PS / 1e-15), rel=1e-12)
    sweep = {"rise": new, "rise_old": returns_group(24, far=flat),
             "fall": group(planted_delays("fall")), "fall_old": old_group()}
    sides_of = fit.fitted_sides(sweep)
    assert sides_of["rise"].old_far(FAR["rise"]) == flat
    assert sides_of["fall"].old_far(FAR["fall"]) == FAR["fall"]
    line = fit.fit_sweep(sweep, FAR).lines["rise"]
    deltas = offsets(41, 4)
    first = next(d for d in deltas if d <= 1e-16 * math.exp(-80 / 45) * (1 + 1e-9))
    assert line.top == pytest.approx(first, rel=1e-12)
    assert line.t_far == FAR["rise"]


def test_stopped_direction_keeps_the_new_side_line_above_the_stop():
    sweep = {"rise": stopping_group(40), "rise_old": returns_group(10),
             "fall": group(planted_delays("fall")), "fall_old": old_group()}
    line = fit.fit_sweep(sweep, FAR).lines["rise"]
    assert line.side == "old" and line.upper.side == "new"
    assert line.upper.tau == pytest.approx(TAU, rel=1e-6)
    assert line.upper.bottom >= line.stop
    again = fit.from_record(json.loads(json.dumps(fit.fit_sweep(sweep, FAR).record())))
    assert again.lines["rise"].upper == line.upper
    record = json.loads(json.dumps(fit.fit_sweep(sweep, FAR).record()))
    record["directions"]["rise"]["upper"] = None
    with pytest.raises(fit.FitError, match="holds a region above its stop .* and no line there"):
        fit.from_record(record)


def _stopped_record():
    sweep = {"rise": stopping_group(40), "rise_old": returns_group(10),
             "fall": group(planted_delays("fall")), "fall_old": old_group()}
    return json.loads(json.dumps(fit.fit_sweep(sweep, FAR).record()))


def _set(path, value):
    def change(record):
        *keys, last = path
        target = record["directions"]["rise"]
        for key in keys:
            target = target[key]
        target[last] = value
    return change


@pytest.mark.parametrize("change, message", [
    # a stop on a new-side line, and an old-side line without one
    (_set(["side"], "new"), "a line on the new side with stop_s"),
    (_set(["stop_s"], None), "a line on the old side with stop_s None"),
    # spans out of shape, out of order, twice the same side, or too many
    (_set(["spans", 0, "bottom_s"], 1.0), "are not a span"),
    (_set(["spans", 0, "floor_s"], 1e-30), "is not the span's bottom"),
    (_set(["spans", 0, "side"], "both"), "side 'both' is neither new nor old"),
    (lambda r: r["directions"]["rise"]["spans"].reverse(), "not the fitted old side's"),
    (lambda r: r["directions"]["rise"]["spans"][1].update(side="old"), "not the fitted old"),
    (_set(["spans"], []), "spans is not a list of one or two sides"),
    (_set(["spans", 0, "top_s"], "1e-12"), "top_s is not a finite number"),
])
def test_garbled_stop_or_span_record_fails(change, message):
    record = _stopped_record()
    change(record)
    with pytest.raises(fit.FitError, match=message):
        fit.from_record(record)


@pytest.mark.parametrize("t_r, side", [(445, "new"), (446, "old")])
def test_line_window_above_and_below_the_stop(t_r, side):
    # new side: 20 ps exp(-t_r / 45 ps), at or above the stop of 1e-15 s up to
    # t_r = 45 ln(2e4) = 445.66 ps; old side: returns from 3.162e-13 s, 100 ps
    # past t_far, so 3.162e-13 s exp(100 / 45) exp(-t_r / 45 ps)
    sweep = {"rise": stopping_group(40), "rise_old": returns_group(10),
             "fall": group(planted_delays("fall")), "fall_old": old_group()}
    line = fit.fit_sweep(sweep, FAR).lines["rise"]
    expected = {"new": 20 * PS * math.exp(-t_r / 45),
                "old": offsets(41, 4)[10] * math.exp((100 - t_r) / 45)}
    assert mtbf.line_window(line, t_r * PS) == pytest.approx(expected[side], rel=1e-5)


def test_old_side_fit_follows_its_returns():
    sweep = {"rise": flat_group(), "rise_old": returns_group(10),
             "fall": group(planted_delays("fall")), "fall_old": old_group()}
    result = fit.fit_sweep(sweep, FAR)
    assert result.lines["rise"].side == "old"
    assert result.lines["fall"].side == "new"
    assert result.lines["rise"].tau == pytest.approx(TAU, rel=1e-6)
    again = fit.from_record(json.loads(json.dumps(result.record())))
    assert again.lines["rise"].side == "old"


def test_fit_record_with_a_garbled_side_fails():
    sweep = {"rise": flat_group(), "rise_old": returns_group(10),
             "fall": group(planted_delays("fall")), "fall_old": old_group()}
    record = json.loads(json.dumps(fit.fit_sweep(sweep, FAR).record()))
    record["directions"]["rise"]["side"] = "both"
    with pytest.raises(fit.FitError, match="side 'both' is neither new nor old"):
        fit.from_record(record)
    del record["directions"]["rise"]["side"]
    with pytest.raises(fit.FitError, match="no side"):
        fit.from_record(record)


# ------------------------------------------------------------------------------
# Direct window on the old side
# ------------------------------------------------------------------------------

def _window(points, results):
    return Outcome(engine.Job("fs_jam_latch_1/tt_025C_1v80/window_rise", ".", ""), points,
                   results, 0.0, 0.0, len(points))


def window_point(key, delta, delay, status="old"):
    return Point(key, status, {"offset": -delta, "delay": delay, "peak": 1.0, "delta": delta})


def old_window(statuses=("old", "old", "old")):
    low, high = 1e-20, 1e-10
    middle = math.sqrt(low * high)
    points = [window_point("low", low, 500e-12, statuses[0]),
              window_point("high", high, 0.0, statuses[1]),
              window_point("0-1", middle, 350e-12, statuses[2])]
    return points, {"t_far": 100e-12, "time0": 200e-12, "delta0": 0.0}


def test_old_side_window_reads_returns():
    # returns on the line 100 ps + 45 ps ln(1e-10 s / delta), none above 1e-10 s;
    # the search for t_far + 200 ps must end at 1e-10 exp(-200 / 45) s
    def delay(delta):
        return 0.0 if delta >= 1e-10 else 100e-12 + 45e-12 * math.log(1e-10 / delta)

    low, high, target = 1e-20, 1e-9, 300e-12
    points = [window_point("low", low, delay(low)), window_point("high", high, delay(high))]
    lo, hi = low, high
    for halving in range(1, meta.HALVING_LIMIT + 1):
        middle = math.sqrt(lo * hi)
        points.append(window_point(f"0-{halving}", middle, delay(middle)))
        if delay(middle) > target:
            lo = middle
        else:
            hi = middle
        if hi / lo < meta.WINDOW_RATIO:
            break
    results = {"t_far": 100e-12, "time0": 200e-12, "delta0": math.sqrt(lo * hi)}
    [value] = meta.window_values(_window(points, results), "old")
    assert value["delta"] == pytest.approx(1e-10 * math.exp(-200 / 45), rel=1e-3)


@pytest.mark.parametrize("statuses, message", [
    (("new", "old", "old"), "bracket does not straddle"),
    (("old", "unresolved", "old"), "bracket does not straddle"),
    (("old", "old", "new"), "ended on the other side"),
])
def test_old_side_window_on_the_wrong_side_fails(statuses, message):
    points, results = old_window(statuses)
    with pytest.raises(JobError, match=message):
        meta.window_values(_window(points, results), "old")


def test_new_side_reader_refuses_old_points():
    points, results = old_window()
    with pytest.raises(JobError, match="bracket does not straddle"):
        meta.window_values(_window(points, results))


def test_old_side_window_against_hand_calculation():
    # returns from place 10 (delta 3.162e-13 s) on the line
    # t = 200 ps + 100 ps + 45 ps ln(3.162e-13 s / delta); the window at t_r = 360 ps
    # (target 560 ps) is 3.162e-13 s * exp(-260 / 45) = 9.80e-16 s
    new, old = sides(flat_group(), returns_group(10))
    window = mtbf.direction_window(mtbf.Sides(tuple(new), tuple(old)), FAR["rise"], TAU, TAU,
                                   360 * PS, direction="rise", side="old")
    start = offsets(41, 4)[10]
    assert window.width == pytest.approx(start * math.exp(-260 / 45), rel=2e-3)
    assert window.new == 0.0 and window.extension == "swept"

    # past the deepest return the old side is the one extended, at tau_d
    deep = mtbf.direction_window(mtbf.Sides(tuple(new), tuple(old)), FAR["rise"], TAU, TAU,
                                 2000 * PS, direction="rise", side="old")
    assert deep.extension == "tau_d"
    assert deep.width == pytest.approx(start * math.exp(-1900 / 45), rel=2e-3)


def test_window_of_an_unknown_side_fails():
    new, old = sides(flat_group(), returns_group(10))
    with pytest.raises(mtbf.MtbfError, match="side 'both' is neither"):
        mtbf.direction_window(mtbf.Sides(tuple(new), tuple(old)), FAR["rise"], TAU, TAU,
                              360 * PS, side="both")


def test_not_applicable_mtbf_round_trip(tmp_path, drift_rows):
    bare, bounds = drift_rows
    kept = {name: value for name, value in bare.log10_mtbf.items()
            if name in ("direct_5tau", "direct_8tau")}
    latch = dataclasses.replace(bare, log10_mtbf=kept,
                                not_applicable=frozenset({"falling_edge_7tau", "clock_100MHz"}))
    path = drift.write_baseline(tmp_path / "tt_025C_1v80.tsv", [latch])
    words = path.read_text().splitlines()[2].split("\t")
    assert words.count("not_applicable") == 2 and "left_out" not in words
    again = drift.read_baseline(path).rows["fs_bare_latch"]
    assert again == latch
    result = drift.compare([latch], drift.read_baseline(path), bounds)
    assert {item.condition for item in result.mtbf} == {"direct_5tau", "direct_8tau"}


# ------------------------------------------------------------------------------
# A new side that stops growing
# ------------------------------------------------------------------------------

def stalled_group(stall_place):
    """The planted rise line, with every point from stall_place on at that point's delay."""
    delays = planted_delays("rise")
    delays[stall_place:] = delays[stall_place]
    return group(delays)


@pytest.mark.parametrize("stall_place", [49, 57])
def test_flat_deepest_decades_are_cut_until_a_region_holds(stall_place):
    # 8 points a decade from 100 ps: place 49 is about 7.5e-18 s and place 57
    # about 7.5e-19 s; the region must end above the stall and follow the line
    sweep = {"rise": stalled_group(stall_place), "rise_old": old_group(),
             "fall": group(planted_delays("fall")), "fall_old": old_group()}
    line = fit.fit_sweep(sweep, FAR).lines["rise"]
    stall = offsets()[stall_place]
    assert line.bottom > stall
    assert line.floor is not None and line.floor <= offsets()[stall_place - 1] * 1.0001
    assert line.tau == pytest.approx(TAU, rel=1e-6)


def test_new_side_flat_from_its_top_fails():
    sweep = {"rise": flat_group(), "rise_old": old_group(),
             "fall": group(planted_delays("fall")), "fall_old": old_group()}
    with pytest.raises(fit.FitError, match="rise"):
        fit.fit_sweep(sweep, FAR)
