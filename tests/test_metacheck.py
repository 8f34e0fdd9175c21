# ==============================================================================
# test_metacheck.py : limits of the metastability checks
# ==============================================================================

import dataclasses
import json
import math

import pytest

from flopsettle import fit, metacheck, mtbf
from flopsettle.fit import PS, LineFit, SweepFit, SweepPoint
from flopsettle.metacheck import CheckError

from test_fit import FAR as FIT_FAR, planted_sweep

CELL   = "fs_tg_dff_1"
TAU    = 45 * PS
TAU_IC = 45.3 * PS
KNEE   = {"rise": 20 * PS, "fall": 35 * PS}
FAR    = {"rise": 200 * PS, "fall": 180 * PS}

# playback offsets by sweep place
PLACES = {1: 15 * PS, 3: 1e-16}


def law(direction, delta, far=FAR, tau=TAU):
    return far[direction] + tau * math.log(KNEE[direction] / delta)


def make_line(direction, tau=TAU, far=FAR, errors=None, decades=5.0):
    """A line on the planted law, with playback delays off by a planted amount."""
    errors = errors or {}
    playback = tuple(SweepPoint(direction, index, delta,
                                law(direction, delta, far, tau) + errors.get((direction, index), 0))
                     for index, delta in PLACES.items())
    top = 1e-12
    fitted = (SweepPoint(direction, 0, top, law(direction, top, far, tau)),)
    return LineFit(direction, tau, 0.0, far[direction] + tau * math.log(KNEE[direction]),
                   far[direction], top, top * 10 ** -decades, None, tau, "sweep", 2,
                   (100 * PS, top * 10 ** -decades), (), fitted, (0.0,), playback)


def make_fit(errors=None, far=FAR, taus=None, decades=None):
    taus = taus or {}
    decades = decades or {}
    return SweepFit({d: make_line(d, taus.get(d, TAU), far, errors, decades.get(d, 5.0))
                     for d in ("rise", "fall")})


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

@pytest.mark.parametrize("ratio, passed", [(1.049, True), (1.051, False),
                                           (0.951, True), (0.949, False)])
def test_tau_limit(ratio, passed):
    fit = make_fit(taus={"rise": ratio * TAU_IC, "fall": 0.9 * ratio * TAU_IC})
    row = metacheck.check_tau(CELL, TAU_IC, fit)[0]
    assert (row.figure, row.worst, row.passed) == ("tau_fit/tau_ic", "tau_rise", passed)
    assert row.error == pytest.approx(abs(ratio - 1), rel=1e-9)


@pytest.mark.parametrize("rise, fall, worst, passed", [
    (1.051, 0.98, "tau_rise", False),
    (0.98, 1.051, "tau_fall", False),
    (1.03, 0.90, "tau_rise", True),
    (0.90, 1.03, "tau_fall", True),
])
def test_tau_takes_larger_direction(rise, fall, worst, passed):
    fit = make_fit(taus={"rise": rise * TAU_IC, "fall": fall * TAU_IC})
    row = metacheck.check_tau(CELL, TAU_IC, fit)[0]
    assert (row.worst, row.passed) == (worst, passed)
    assert row.error == pytest.approx(abs(max(rise, fall) - 1), rel=1e-9)


@pytest.mark.parametrize("rise, fall, smaller", [(1.0, 0.9, "tau_fall"), (0.9, 1.0, "tau_rise")])
def test_smaller_tau_is_published(tmp_path, rise, fall, smaller):
    fit = make_fit(taus={"rise": rise * TAU_IC, "fall": fall * TAU_IC})
    row = metacheck.check_tau(CELL, TAU_IC, fit)[1]
    assert (row.figure, row.worst, row.bounded) == ("tau_smaller/tau_ic", smaller, False)
    assert row.error == pytest.approx(-0.1, rel=1e-9)
    assert "-10 %" in row.value
    report = metacheck.write_report(tmp_path / "meta_check.tsv", [row]).read_text()
    assert report.splitlines()[1].endswith("\treport")


@pytest.mark.parametrize("tau_ic", [math.nan, None, "45e-12", -TAU])
def test_tau_fails_garbled_tau_ic(tau_ic):
    with pytest.raises(CheckError, match="tau_ic"):
        metacheck.check_tau(CELL, tau_ic, make_fit())


def test_tau_fails_garbled_fit():
    with pytest.raises(CheckError, match=r"fall tau is not a finite number \(nan\)"):
        metacheck.check_tau(CELL, TAU_IC, make_fit(taus={"fall": math.nan}))
    without_fall = SweepFit({"rise": make_fit().lines["rise"]})
    with pytest.raises(CheckError, match="the fit has no fall line"):
        metacheck.check_tau(CELL, TAU_IC, without_fall)
    with pytest.raises(CheckError, match="the fit has no rise line"):
        metacheck.check_tau(CELL, TAU_IC, None)


# ------------------------------------------------------------------------------
# Check 2: playback
# ------------------------------------------------------------------------------

def share_error(direction, index, share, sign=1):
    """Error that is the given share of the simulated delay, late or early."""
    model = law(direction, PLACES[index])
    return model / (1 - sign * share) - model


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("share, passed", [(0.0499, True), (0.0501, False)])
def test_playback_share_limit(share, passed, sign):
    # rise #3 at 1e-16 s: 200 + 45 * ln(2e5) = 749.3 ps, 5 % of it is 37.5 ps
    errors = {("rise", 3): share_error("rise", 3, share, sign)}
    [row] = metacheck.check_playback(CELL, make_fit(errors))
    assert (row.worst, row.passed) == ("rise #3 (delta 0.0001 ps)", passed)
    assert row.error / row.bound == pytest.approx(share / metacheck.PLAYBACK_SHARE, rel=1e-9)
    assert row.bound > metacheck.PLAYBACK_FLOOR


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("error, passed", [(1.99 * PS, True), (2.01 * PS, False)])
def test_playback_floor_limit(error, passed, sign):
    # with t_far at 10 ps, rise #1 at 15 ps is at 10 + 45 * ln(20 / 15) = 22.9 ps,
    # where 5 % is below 2 ps
    far = {"rise": 10 * PS, "fall": 8 * PS}
    [row] = metacheck.check_playback(CELL, make_fit({("rise", 1): sign * error}, far))
    assert (row.worst, row.passed) == ("rise #1 (delta 15 ps)", passed)
    assert row.bound == pytest.approx(2 * PS)
    assert row.error == pytest.approx(error)


@pytest.mark.parametrize("rise, fall, worst", [
    (0.040, 0.030, "rise #3 (delta 0.0001 ps)"),
    (0.030, 0.040, "fall #3 (delta 0.0001 ps)"),
    (0.060, 0.045, "rise #3 (delta 0.0001 ps)"),
    (0.045, 0.060, "fall #3 (delta 0.0001 ps)"),
])
def test_playback_names_worst_point(rise, fall, worst):
    errors = {("rise", 3): share_error("rise", 3, rise), ("fall", 3): share_error("fall", 3, fall)}
    [row] = metacheck.check_playback(CELL, make_fit(errors))
    assert row.worst == worst
    assert row.passed is (max(rise, fall) <= 0.05)


def test_playback_fails_garbled_point():
    fit = make_fit()
    line = fit.lines["fall"]
    broken = dataclasses.replace(line.playback[1], delay=math.nan)
    line = dataclasses.replace(line, playback=(line.playback[0], broken))
    fit = SweepFit({"rise": fit.lines["rise"], "fall": line})
    with pytest.raises(CheckError, match="playback fall #3: delay is not a finite number"):
        metacheck.check_playback(CELL, fit)


def test_playback_fails_without_points():
    fit = make_fit()
    fit = SweepFit({"rise": fit.lines["rise"],
                    "fall": dataclasses.replace(fit.lines["fall"], playback=())})
    with pytest.raises(CheckError, match="no fall playback points"):
        metacheck.check_playback(CELL, fit)


# ------------------------------------------------------------------------------
# Check 3: fit region
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("larger, own, other, passed", [
    ("rise", 3.9, 4.1, False),
    ("rise", 4.1, 3.9, True),
    ("fall", 3.9, 4.1, False),
    ("fall", 4.1, 3.9, True),
])
def test_region_of_fitted_direction(larger, own, other, passed):
    smaller = "fall" if larger == "rise" else "rise"
    fit = make_fit(taus={larger: TAU, smaller: 0.9 * TAU}, decades={larger: own, smaller: other})
    [row] = metacheck.check_region(CELL, fit)
    assert (row.figure, row.passed) == (f"region/{larger}", passed)
    assert row.error == pytest.approx(own)
    assert row.value.startswith(f"{own:.3f} decades")


def test_region_fails_garbled_line():
    fit = make_fit()
    broken = SweepFit({"rise": dataclasses.replace(fit.lines["rise"], top=math.nan),
                       "fall": fit.lines["fall"]})
    with pytest.raises(CheckError, match="rise region: top is not a finite number"):
        metacheck.check_region(CELL, broken)
    upside = SweepFit({"rise": dataclasses.replace(fit.lines["rise"], bottom=1e-11),
                       "fall": fit.lines["fall"]})
    with pytest.raises(CheckError, match="rise region: bottom 1e-11 s lies above top 1e-12 s"):
        metacheck.check_region(CELL, upside)


# ------------------------------------------------------------------------------
# Check 4: MTBF against the direct window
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
# Check 5: fitted window against the direct delta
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
# Selection and all checks
# ------------------------------------------------------------------------------

def test_fit_checks_run_alone():
    rows = metacheck.run_checks(CELL, TAU_IC, make_fit(), checks=metacheck.FIT_CHECKS)
    assert [(row.check, row.figure) for row in rows] == [
        ("tau", "tau_fit/tau_ic"), ("tau", "tau_smaller/tau_ic"), ("playback", "playback/worst"),
        ("region", "region/rise")]
    assert all(row.passed for row in rows)


@pytest.mark.parametrize("checks, message", [
    ((), r"checks \(\) are not a selection"),
    (("tau", "drift"), "checks .* are not a selection of tau, playback, region, mtbf, window"),
    ("tau", "checks 'tau' are not a selection"),
])
def test_selection_fails_unknown_check(checks, message):
    with pytest.raises(CheckError, match=message):
        metacheck.run_checks(CELL, TAU_IC, make_fit(), checks=checks)


def test_mtbf_selection_fails_without_conditions():
    with pytest.raises(CheckError, match="no MTBF conditions"):
        metacheck.run_checks(CELL, TAU_IC, make_fit(), checks=("mtbf",))


def test_fit_checks_on_written_record():
    record = json.loads(json.dumps(fit.fit_sweep(planted_sweep(), FIT_FAR).record()))
    rows = metacheck.run_checks(CELL, 45 * PS, fit.from_record(record),
                                checks=metacheck.FIT_CHECKS)
    assert all(row.passed for row in rows), metacheck.format_rows(rows)
    assert rows[-1].error > 7


def test_all_checks_pass_on_planted_law(conditions, tmp_path):
    rows = metacheck.run_checks(CELL, TAU_IC, make_fit(), direct_records(conditions), conditions)
    assert [row.check for row in rows] == (["tau"] * 2 + ["playback", "region"] + ["mtbf"] * 2 +
                                           ["window"] * 4)
    assert all(row.passed for row in rows), metacheck.format_rows(rows)
    lines = metacheck.write_report(tmp_path / "meta_check.tsv", rows).read_text().splitlines()
    assert len(lines) == 1 + len(rows) and lines[0].startswith("cell\tcheck\tfigure")
