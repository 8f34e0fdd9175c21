# ==============================================================================
# test_metacheck.py : limits of the four metastability checks
# ==============================================================================

import dataclasses
import math

import pytest

from flopsettle import metacheck, mtbf
from flopsettle.fit import PS, SweepFit, SweepPoint
from flopsettle.metacheck import CheckError

CELL   = "fs_tg_dff_1"
TAU    = 45 * PS
TAU_IC = 45.3 * PS
KNEE   = {"rise": 20 * PS, "fall": 35 * PS}
FAR    = {"rise": 200 * PS, "fall": 180 * PS}

# playback offsets by direction and sweep place
PLACES = {1: 750 * PS, 3: 1 * PS}


def law(direction, delta, far=FAR):
    return far[direction] + TAU * math.log(1 + KNEE[direction] / delta)


def make_fit(errors=None, far=FAR):
    """A fit on the planted law, with playback delays off by a planted amount."""
    errors = errors or {}
    playback = {}
    for direction in ("rise", "fall"):
        playback[direction] = tuple(
            SweepPoint(direction, index, delta,
                       law(direction, delta, far) + errors.get((direction, index), 0.0))
            for index, delta in PLACES.items())
    return SweepFit(TAU, 0.0, dict(KNEE), dict(far), {"rise": (), "fall": ()}, playback,
                    {"rise": (), "fall": ()}, {})


@pytest.fixture(scope="module")
def conditions():
    return mtbf.load_conditions()


def direct_records(conditions, scale=None):
    """Direct deltas equal to the fitted windows, times a factor per (condition, direction)."""
    scale = scale or {}
    records = {}
    for condition in conditions:
        if not condition.direct:
            continue
        t_r = mtbf.direct_resolution_time(condition, TAU_IC)
        records[condition.name] = {"t_r": t_r, **{
            d: mtbf.window(KNEE[d], t_r, TAU) * scale.get((condition.name, d), 1.0)
            for d in ("rise", "fall")}}
    return records


def verdicts(rows):
    return {row.figure: row.passed for row in rows}


# ------------------------------------------------------------------------------
# Check 1: tau by two methods
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("ratio, passed", [(1.0499, True), (1.0501, False),
                                           (0.9501, True), (0.9499, False)])
def test_tau_limit(ratio, passed):
    [row] = metacheck.check_tau(CELL, TAU_IC, ratio * TAU_IC)
    assert row.passed is passed
    assert row.error == pytest.approx(abs(ratio - 1))


@pytest.mark.parametrize("tau_fit", [math.nan, None, "45e-12", -TAU])
def test_tau_fails_garbled_input(tau_fit):
    with pytest.raises(CheckError, match="tau_fit"):
        metacheck.check_tau(CELL, TAU_IC, tau_fit)


# ------------------------------------------------------------------------------
# Check 2: playback
# ------------------------------------------------------------------------------

def share_error(direction, index, share):
    """Error that is the given share of the simulated delay."""
    model = law(direction, PLACES[index])
    return model / (1 - share) - model


@pytest.mark.parametrize("share, passed", [(0.0499, True), (0.0501, False)])
def test_playback_share_limit(share, passed):
    # rise #3 at 1 ps: 200 + 45 * ln(21) = 337.0 ps, 5 % of it is 16.9 ps
    [row] = metacheck.check_playback(CELL, make_fit({("rise", 3): share_error("rise", 3, share)}))
    assert row.passed is passed
    assert row.bound > 16 * PS


@pytest.mark.parametrize("error, passed", [(1.99 * PS, True), (2.01 * PS, False)])
def test_playback_floor_limit(error, passed):
    # with t_far at 20 ps, rise #1 is at 20.9 ps, where 5 % is below 2 ps
    far = {"rise": 20 * PS, "fall": 18 * PS}
    [row] = metacheck.check_playback(CELL, make_fit({("rise", 1): error}, far))
    assert row.passed is passed
    assert row.bound == pytest.approx(2 * PS)


@pytest.mark.parametrize("rise, fall, worst", [
    (0.040, 0.030, "rise #3 (delta 1 ps)"),
    (0.030, 0.040, "fall #3 (delta 1 ps)"),
    (0.060, 0.045, "rise #3 (delta 1 ps)"),
    (0.045, 0.060, "fall #3 (delta 1 ps)"),
])
def test_playback_names_worst_point(rise, fall, worst):
    errors = {("rise", 3): share_error("rise", 3, rise), ("fall", 3): share_error("fall", 3, fall)}
    [row] = metacheck.check_playback(CELL, make_fit(errors))
    assert row.worst == worst
    assert row.passed is (max(rise, fall) <= 0.05)


def test_playback_fails_garbled_point():
    fit = make_fit()
    broken = dataclasses.replace(fit.playback["fall"][1], delay=math.nan)
    fit = dataclasses.replace(fit, playback={"rise": fit.playback["rise"],
                                             "fall": (fit.playback["fall"][0], broken)})
    with pytest.raises(CheckError, match="playback fall #3: delay is not a finite number"):
        metacheck.check_playback(CELL, fit)


def test_playback_fails_without_points():
    fit = dataclasses.replace(make_fit(), playback={"rise": make_fit().playback["rise"]})
    with pytest.raises(CheckError, match="no fall playback points"):
        metacheck.check_playback(CELL, fit)


# ------------------------------------------------------------------------------
# Check 3: MTBF against the direct window
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("decades, passed", [(0.299, True), (0.301, False),
                                             (-0.299, True), (-0.301, False)])
def test_mtbf_limit(conditions, decades, passed):
    # both deltas scaled by 10^-decades move the direct log10 MTBF up by decades
    factor = 10 ** -decades
    scale = {("direct_8tau", d): factor for d in ("rise", "fall")}
    rows = metacheck.check_mtbf(CELL, make_fit(), TAU_IC, direct_records(conditions, scale),
                                conditions)
    assert verdicts(rows) == {"log10_mtbf/direct_4tau": True, "log10_mtbf/direct_8tau": passed}
    assert rows[1].error == pytest.approx(abs(decades), abs=1e-3)


def test_mtbf_fails_missing_condition(conditions):
    records = direct_records(conditions)
    del records["direct_8tau"]
    with pytest.raises(CheckError, match="direct window direct_8tau: no record"):
        metacheck.check_mtbf(CELL, make_fit(), TAU_IC, records, conditions)


def test_mtbf_fails_stale_resolution_time(conditions):
    records = direct_records(conditions)
    records["direct_4tau"]["t_r"] = 4 * TAU_IC
    with pytest.raises(CheckError, match="direct_4tau: measured at 181.2 ps, .* asks for 180 ps"):
        metacheck.check_mtbf(CELL, make_fit(), TAU_IC, records, conditions)


# ------------------------------------------------------------------------------
# Check 4: fitted window against the direct delta
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("error, passed", [(0.0999, True), (0.1001, False),
                                           (-0.0999, True), (-0.1001, False)])
@pytest.mark.parametrize("condition, direction", [("direct_4tau", "fall"),
                                                  ("direct_8tau", "rise")])
def test_window_limit(conditions, condition, direction, error, passed):
    # a direct delta of fitted / (1 + error) is off by error of itself
    scale = {(condition, direction): 1 / (1 + error)}
    rows = metacheck.check_window(CELL, make_fit(), TAU_IC, direct_records(conditions, scale),
                                  conditions)
    expected = {f"window/{c}/{d}": True for c in ("direct_4tau", "direct_8tau")
                for d in ("rise", "fall")}
    expected[f"window/{condition}/{direction}"] = passed
    assert verdicts(rows) == expected


def test_window_fails_garbled_delta(conditions):
    records = direct_records(conditions)
    records["direct_4tau"]["fall"] = "3.1e-12"
    with pytest.raises(CheckError, match="direct window direct_4tau: fall delta is not a finite"):
        metacheck.check_window(CELL, make_fit(), TAU_IC, records, conditions)


def test_window_fails_missing_delta(conditions):
    records = direct_records(conditions)
    del records["direct_8tau"]["rise"]
    with pytest.raises(CheckError, match="direct window direct_8tau: rise delta is not a finite"):
        metacheck.check_window(CELL, make_fit(), TAU_IC, records, conditions)


# ------------------------------------------------------------------------------
# All checks
# ------------------------------------------------------------------------------

def test_all_checks_pass_on_planted_law(conditions, tmp_path):
    rows = metacheck.run_checks(CELL, TAU_IC, make_fit(), direct_records(conditions), conditions)
    assert [row.check for row in rows] == ["tau", "playback"] + ["mtbf"] * 2 + ["window"] * 4
    assert all(row.passed for row in rows), metacheck.format_rows(rows)
    lines = metacheck.write_report(tmp_path / "meta_check.tsv", rows).read_text().splitlines()
    assert len(lines) == 1 + len(rows) and lines[0].startswith("cell\tcheck\tfigure")
