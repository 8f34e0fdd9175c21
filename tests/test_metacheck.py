# ==============================================================================
# test_metacheck.py : limits of the metastability checks
# ==============================================================================

import dataclasses
import json
import math

import pytest

from flopsettle import fit, metacheck, mtbf
from flopsettle.fit import PS, LineFit, SideSpan, SweepFit, SweepPoint
from flopsettle.metacheck import CheckError

from test_fit import CLOCK_HIGH, FAR as FIT_FAR, planted_edge_sweep, planted_sweep

CELL      = "fs_tg_dff_1"
TAU       = 45 * PS
TAU_IC    = 45.3 * PS
TAU_SLAVE = 60 * PS
KNEE      = {"rise": 20 * PS, "fall": 35 * PS}
FAR       = {"rise": 200 * PS, "fall": 180 * PS}
DIRECT    = ("direct_5tau", "direct_8tau", "direct_12tau", "falling_edge_7tau",
             "falling_edge_12tau")
STEADY    = ("direct_5tau", "direct_8tau", "direct_12tau")
SHALLOW   = ("direct_5tau", "direct_8tau", "falling_edge_7tau")

# playback offsets by sweep place
PLACES = {1: 15 * PS, 3: 1e-16}


def make_handoff(tau_slave=TAU_SLAVE, sweep=None):
    """The hand-off of the planted falling-edge sweep, with tau' = 60 ps."""
    sweep = sweep or planted_edge_sweep()
    lines = fit.fit_edge(sweep, FIT_FAR, CLOCK_HIGH, TAU_SLAVE)
    return mtbf.make_handoff(lines, CLOCK_HIGH, tau_slave, sweep)


HANDOFF = make_handoff()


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
    deepest = top * 10 ** -decades
    return LineFit(direction, tau, 0.0, far[direction] + tau * math.log(KNEE[direction]),
                   far[direction], top, deepest, None, tau, "sweep", 2,
                   (100 * PS, deepest), (), fitted, (0.0,), playback, "new", None,
                   (SideSpan("new", 100 * PS, deepest, None),))


def make_fit(errors=None, far=FAR, taus=None, decades=None):
    taus = taus or {}
    decades = decades or {}
    return SweepFit({d: make_line(d, taus.get(d, TAU), far, errors, decades.get(d, 5.0))
                     for d in ("rise", "fall")})


@pytest.fixture(scope="module")
def conditions():
    return mtbf.load_conditions()


def direct_records(conditions, scale=None):
    """Direct deltas equal to the line's windows, times a factor per (condition, direction).

    The planted sweep lies on the same line, so its windows equal these deltas.
    """
    scale = scale or {}
    lines = make_fit().lines
    records = {}
    for condition in conditions:
        if not condition.direct:
            continue
        timing = mtbf.condition_timing(condition, TAU_IC, FAR)
        records[condition.name] = {"t_r": timing.t_r, "clock_high": timing.clock_high, **{
            d: mtbf.line_window(lines[d], timing.t_r, timing.clock_high, HANDOFF, TAU_IC)
            * scale.get((condition.name, d), 1.0) for d in ("rise", "fall")}}
    return records


def run_direct(check, conditions, records, fit=None, **extra):
    fit = fit or make_fit()
    if check == "mtbf":
        return metacheck.check_mtbf(CELL, fit, TAU_IC, records, conditions, planted_sweep(),
                                    HANDOFF, **extra)
    if check == "window":
        return metacheck.check_window(CELL, fit, TAU_IC, records, conditions, HANDOFF, **extra)
    return metacheck.check_floor(CELL, fit, TAU_IC, records, conditions, HANDOFF, **extra)


def shallow(conditions):
    """The conditions whose resolution time is at most 8 tau."""
    return [condition for condition in conditions if condition.name in SHALLOW]


def verdicts(rows):
    return {row.figure: row.passed for row in rows}


def near(value, rel=1e-6):
    """pytest.approx without its absolute tolerance of 1e-12, which is a whole picosecond."""
    return pytest.approx(value, rel=rel, abs=0)


# ------------------------------------------------------------------------------
# Check 1: tau by two methods
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("ratio, passed", [(1.049, True), (1.051, False),
                                           (0.951, True), (0.949, False)])
def test_tau_limit(ratio, passed):
    fit = make_fit(taus={"rise": ratio * TAU_IC, "fall": 0.9 * ratio * TAU_IC})
    row = metacheck.check_tau(CELL, TAU_IC, fit)[0]
    assert (row.figure, row.worst, row.passed) == ("tau_fit/tau_ic", "tau_rise", passed)
    assert row.error == near(abs(ratio - 1), rel=1e-9)


@pytest.mark.parametrize("tau", [78.75 * PS, 71.25 * PS])
def test_tau_exactly_at_the_limit_passes(tau):
    # 75 ps and 5 % either side of it give a ratio of exactly 0.05 in double precision
    tau_ic = 75 * PS
    assert abs((tau - tau_ic) / tau_ic) == metacheck.TAU_LIMIT
    fit = make_fit(taus={"rise": tau, "fall": 0.9 * tau})
    row = metacheck.check_tau(CELL, tau_ic, fit)[0]
    assert (row.figure, row.worst, row.passed) == ("tau_fit/tau_ic", "tau_rise", True)
    assert row.error == row.bound == metacheck.TAU_LIMIT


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
    assert row.error == near(abs(max(rise, fall) - 1), rel=1e-9)


@pytest.mark.parametrize("rise, fall, smaller", [(1.0, 0.9, "tau_fall"), (0.9, 1.0, "tau_rise")])
def test_smaller_tau_is_published(tmp_path, rise, fall, smaller):
    fit = make_fit(taus={"rise": rise * TAU_IC, "fall": fall * TAU_IC})
    row = metacheck.check_tau(CELL, TAU_IC, fit)[1]
    assert (row.figure, row.worst, row.bounded) == ("tau_smaller/tau_ic", smaller, False)
    assert row.error == near(-0.1, rel=1e-9)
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
    assert row.error / row.bound == near(share / metacheck.PLAYBACK_SHARE, rel=1e-9)
    assert row.bound > metacheck.PLAYBACK_FLOOR


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("error, passed", [(1.99 * PS, True), (2.01 * PS, False)])
def test_playback_floor_limit(error, passed, sign):
    # with t_far at 10 ps, rise #1 at 15 ps is at 10 + 45 * ln(20 / 15) = 22.9 ps,
    # where 5 % is below 2 ps
    far = {"rise": 10 * PS, "fall": 8 * PS}
    [row] = metacheck.check_playback(CELL, make_fit({("rise", 1): sign * error}, far))
    assert (row.worst, row.passed) == ("rise #1 (delta 15 ps)", passed)
    assert row.bound == near(2 * PS)
    assert row.error == near(error)


def with_playback_delay(fit, direction, place, delay):
    """fit with the playback point at a sweep place given the delay."""
    line = fit.lines[direction]
    playback = tuple(dataclasses.replace(point, delay=delay) if point.index == place else point
                     for point in line.playback)
    return SweepFit({**fit.lines, direction: dataclasses.replace(line, playback=playback)})


@pytest.mark.parametrize("sign", [1, -1])
def test_playback_error_exactly_at_the_share_limit_passes(sign):
    # with t_far at 215 ps the line's delay at rise #3 divided by 0.95 (late) or
    # by 1.05 (early) lies exactly 5 % of itself off the line in double precision
    fit = make_fit(far={"rise": 215 * PS, "fall": FAR["fall"]})
    model = fit.lines["rise"].delay(PLACES[3])
    delay = model / (1 - sign * metacheck.PLAYBACK_SHARE)
    assert abs(delay - model) == metacheck.playback_bound(delay) > metacheck.PLAYBACK_FLOOR
    [row] = metacheck.check_playback(CELL, with_playback_delay(fit, "rise", 3, delay))
    assert (row.worst, row.passed) == ("rise #3 (delta 0.0001 ps)", True)
    assert row.error == row.bound


@pytest.mark.parametrize("sign, far", [(1, 1 * PS), (-1, 2 * PS)])
def test_playback_error_exactly_at_the_floor_passes(sign, far):
    # a difference of two delays is exactly 2 ps only below about 4 ps, so the rise
    # line is a fast one: tau 2 ps, 1.58 ps at rise #1 for the late error and
    # 2.58 ps for the early one
    fit = make_fit(far={"rise": far, "fall": 8 * PS}, taus={"rise": 2 * PS})
    model = fit.lines["rise"].delay(PLACES[1])
    delay = model + sign * metacheck.PLAYBACK_FLOOR
    assert metacheck.PLAYBACK_SHARE * delay < metacheck.PLAYBACK_FLOOR
    assert abs(delay - model) == metacheck.playback_bound(delay) == metacheck.PLAYBACK_FLOOR
    [row] = metacheck.check_playback(CELL, with_playback_delay(fit, "rise", 1, delay))
    assert (row.worst, row.passed) == ("rise #1 (delta 15 ps)", True)
    assert row.error == row.bound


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
    assert row.error == near(own)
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
# Direct records
# ------------------------------------------------------------------------------

def test_direct_records_follow_the_conditions(conditions):
    # falling edge: t_r = 7 * 45 = 315 ps, clock high 200 + 3 * 45 = 335 ps
    record = direct_records(conditions)["falling_edge_7tau"]
    assert record["t_r"] == near(315 * PS, rel=1e-12)
    assert record["clock_high"] == near(335 * PS, rel=1e-12)
    # rise, on the planted hand-off: 0.4 * 20 ps * exp(-135 / 45 - 180 / 60) = 0.0198300 ps
    assert record["rise"] == near(0.0198300 * PS, rel=1e-4)


def _drop(name, key):
    def edit(records):
        del records[name][key]
    return edit


def _set(name, key, value):
    def edit(records):
        records[name][key] = value
    return edit


@pytest.mark.parametrize("check", ["mtbf", "window", "floor"])
@pytest.mark.parametrize("edit, message", [
    (lambda records: records.pop("direct_8tau"), "direct window direct_8tau: no record"),
    (_set("direct_5tau", "fall", "3.1e-12"), r"direct_5tau: fall delta is not a finite number"),
    (_drop("direct_8tau", "rise"), r"direct_8tau: rise delta is not a finite number \(None\)"),
    (_set("direct_8tau", "rise", -1e-15), r"direct_8tau: rise delta -1e-15 is not positive"),
    (_set("direct_5tau", "t_r", math.nan), r"direct_5tau: t_r is not a finite number"),
    (_drop("falling_edge_7tau", "clock_high"), "falling_edge_7tau: no clock_high"),
    (_set("falling_edge_7tau", "clock_high", "335 ps"), "clock_high is not a finite number"),
])
def test_direct_checks_fail_garbled_record(conditions, check, edit, message):
    records = direct_records(conditions)
    edit(records)
    with pytest.raises(CheckError, match=message):
        run_direct(check, conditions, records)


@pytest.mark.parametrize("check", ["mtbf", "window", "floor"])
@pytest.mark.parametrize("edit, message", [
    # 4 * 45.3 ps instead of 5 * 45 ps
    (_set("direct_5tau", "t_r", 4 * TAU_IC), "direct_5tau: measured at t_r 181.2 ps, the "
                                             "condition asks for 225 ps"),
    (_set("direct_8tau", "t_r", 360 * PS + 1e-14), "direct_8tau: measured at t_r 360.01 ps"),
    (_set("falling_edge_7tau", "clock_high", None), "falling_edge_7tau: measured with the "
                                                    "clock high throughout, the condition asks "
                                                    "for 335 ps"),
    (_set("falling_edge_7tau", "clock_high", 336 * PS), "measured with the clock 336 ps, the "
                                                        "condition asks for 335 ps"),
    (_set("direct_8tau", "clock_high", 1e-9), "direct_8tau: measured with the clock 1000 ps, the "
                                              "condition asks for high throughout"),
])
def test_direct_checks_fail_stale_record(conditions, check, edit, message):
    records = direct_records(conditions)
    edit(records)
    with pytest.raises(CheckError, match=message):
        run_direct(check, conditions, records)


@pytest.mark.parametrize("check", ["mtbf", "window", "floor"])
def test_direct_checks_fail_without_records(conditions, check):
    with pytest.raises(CheckError, match="no direct window records"):
        run_direct(check, conditions, None)


def failed_search(records, name, error="bracket does not straddle, delay at its low end is "
                  "not above t_far + t_r (unresolved)\nsecond line"):
    """A condition whose direct search failed keeps its timing and its error."""
    records[name] = {"t_r": records[name]["t_r"], "clock_high": records[name]["clock_high"],
                     "error": error}
    return records


@pytest.mark.parametrize("name", ["falling_edge_7tau", "direct_8tau"])
def test_failed_search_fails_only_its_conditions_rows(conditions, name):
    # the planted line's floor holds the windows at up to 8 tau
    conditions = shallow(conditions)
    records = failed_search(direct_records(conditions), name)
    rows = metacheck.run_checks(CELL, TAU_IC, make_fit(), records, conditions,
                                sweep=planted_sweep(), handoff=HANDOFF)
    failed = {row.figure: row for row in rows if not row.passed}
    assert set(failed) == {f"log10_mtbf/{name}", f"window/{name}", f"floor/{name}"}
    for row in failed.values():
        assert row.value == ("no direct window: bracket does not straddle, delay at its low "
                             "end is not above t_far + t_r (unresolved)")
    # every other condition is still judged, and passes
    assert {row.figure for row in rows if row.passed} == {
        f"{check}/{other}" for check in ("log10_mtbf", "window", "floor") for other in SHALLOW
        if other != name} | {"tau_fit/tau_ic", "tau_smaller/tau_ic", "playback/worst",
                             "region/rise", "tau_edge/tau_slave", "tau_edge_smaller/tau_slave",
                             "playback_edge/worst", "region_edge/rise"}


@pytest.mark.parametrize("check", ["mtbf", "window", "floor"])
@pytest.mark.parametrize("edit, message", [
    (_set("direct_8tau", "error", ""), "the error of a failed search is ''"),
    (_set("direct_8tau", "error", 3), "the error of a failed search is 3"),
    (_set("direct_8tau", "rise", 1e-15), "a failed search holds a window"),
])
def test_garbled_failed_search_fails(conditions, check, edit, message):
    records = failed_search(direct_records(conditions), "direct_8tau")
    edit(records)
    with pytest.raises(CheckError, match=message):
        run_direct(check, conditions, records)


# ------------------------------------------------------------------------------
# Check 4: hand-off to the slave
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("share, passed", [(1.049, True), (1.051, False), (0.951, True),
                                           (0.949, False)])
def test_handoff_tau_against_the_slave(share, passed):
    # the planted tau' is 60 ps, so a slave tau_ic of 60 / share puts it share off
    rows = metacheck.check_handoff(CELL, make_handoff(tau_slave=TAU_SLAVE / share))
    [row] = [row for row in rows if row.figure == "tau_edge/tau_slave"]
    assert row.passed == passed
    assert row.error == pytest.approx(abs(share - 1), rel=1e-6)
    assert row.value.startswith("slave tau_ic ")


@pytest.mark.parametrize("larger", ["rise", "fall"])
@pytest.mark.parametrize("own, other, passed", [(1.9, 2.5, False), (1.99, 2.5, False),
                                              (2.01, 1.5, True)])
def test_handoff_region_of_the_larger_tau(larger, own, other, passed):
    lines = dict(HANDOFF.lines)
    smaller = next(d for d in fit.DIRECTIONS if d != larger)
    for direction, decades, tau in ((larger, own, 61 * PS), (smaller, other, 59 * PS)):
        line = lines[direction]
        lines[direction] = dataclasses.replace(line, tau=tau, bottom=line.top * 10 ** -decades)
    rows = metacheck.check_handoff(CELL, dataclasses.replace(HANDOFF, lines=lines))
    [row] = [row for row in rows if row.figure.startswith("region_edge/")]
    assert (row.figure, row.passed, row.bound) == (f"region_edge/{larger}", passed, 2.0)
    assert row.error == pytest.approx(own, rel=1e-9)


def test_handoff_playback_is_checked():
    line = HANDOFF.lines["fall"]
    point = line.playback[0]
    # 35 ps added to a point on the line at 604.6 ps is past 5% of the 639.6 ps measured
    moved = dataclasses.replace(point, delay=point.delay + 35 * PS)
    lines = dict(HANDOFF.lines, fall=dataclasses.replace(line, playback=(moved,) + line.playback[1:]))
    rows = metacheck.check_handoff(CELL, dataclasses.replace(HANDOFF, lines=lines))
    [row] = [row for row in rows if row.figure == "playback_edge/worst"]
    assert not row.passed and row.check == "handoff"


def test_cell_with_one_loop_has_no_handoff_rows():
    assert metacheck.check_handoff(CELL, None) == []


def test_handoff_fails_garbled_lines():
    with pytest.raises(CheckError, match="hand-off: no falling-edge lines"):
        metacheck.check_handoff(CELL, dataclasses.replace(HANDOFF, lines=None))


# ------------------------------------------------------------------------------
# Check 5: MTBF from the windows against the direct deltas
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("decades, passed", [(0.29, True), (0.31, False),
                                             (-0.29, True), (-0.31, False)])
@pytest.mark.parametrize("condition", ["direct_8tau", "falling_edge_7tau", "falling_edge_12tau"])
def test_mtbf_limit(conditions, condition, decades, passed):
    # both deltas scaled by 10^-decades move the direct log10 MTBF up by decades
    factor = 10 ** -decades
    scale = {(condition, d): factor for d in ("rise", "fall")}
    rows = run_direct("mtbf", conditions, direct_records(conditions, scale))
    expected = {f"log10_mtbf/{name}": True for name in DIRECT}
    expected[f"log10_mtbf/{condition}"] = passed
    assert verdicts(rows) == expected
    row = rows[DIRECT.index(condition)]
    assert row.error == pytest.approx(abs(decades), abs=1e-6)


def test_mtbf_counts_late_events(conditions):
    # A late event at 2 ns on the rise old side at 1e-15 s lies past every target,
    # so it adds 1e-15 s to W_rise. At 8 tau the direct deltas sum to
    # (20 + 35) ps * exp(-8) = 18.4506e-15 s, the windows to 19.4506e-15 s, and
    # the windows' log10 MTBF lies log10(19.4506 / 18.4506) = 0.0229 decades below.
    sweep = planted_sweep()
    sweep["rise_old"][20]["delay"] = 2e-9
    rows = metacheck.check_mtbf(CELL, make_fit(), TAU_IC, direct_records(conditions), conditions,
                                sweep, HANDOFF)
    assert rows[1].error == pytest.approx(0.0229, abs=2e-4)
    assert "windows -0.9879, direct -0.9650" in rows[1].value


def test_mtbf_fails_without_sweep(conditions):
    with pytest.raises(CheckError, match="no sweep points to read the windows from"):
        metacheck.check_mtbf(CELL, make_fit(), TAU_IC, direct_records(conditions), conditions,
                             None, HANDOFF)


def test_mtbf_fails_without_hand_off(conditions):
    with pytest.raises(CheckError, match="condition falling_edge_7tau: rise window .* needs the "
                                         "hand-off to the slave"):
        metacheck.check_mtbf(CELL, make_fit(), TAU_IC, direct_records(conditions), conditions,
                             planted_sweep())


# ------------------------------------------------------------------------------
# Check 6: line's window against the direct delta
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("rise, fall, worst, passed", [
    (0.099, 0.05, "rise", True),
    (0.05, 0.099, "fall", True),
    (-0.099, 0.05, "rise", True),
    (0.05, -0.099, "fall", True),
    (0.101, 0.099, "rise", False),
    (0.099, 0.101, "fall", False),
    (-0.101, -0.099, "rise", False),
    (-0.099, -0.101, "fall", False),
])
@pytest.mark.parametrize("condition", ["direct_5tau", "direct_8tau", "falling_edge_7tau",
                                       "falling_edge_12tau"])
def test_window_limit(conditions, condition, rise, fall, worst, passed):
    # a direct delta of line / (1 + error) is off by error of itself; past the
    # falling edge the line is the hand-off model's
    scale = {(condition, "rise"): 1 / (1 + rise), (condition, "fall"): 1 / (1 + fall)}
    rows = run_direct("window", conditions, direct_records(conditions, scale))
    expected = {f"window/{name}": True for name in DIRECT}
    expected[f"window/{condition}"] = passed
    assert verdicts(rows) == expected
    row = rows[list(DIRECT).index(condition)]
    assert row.worst == worst
    assert row.error == near(max(abs(rise), abs(fall)), rel=1e-9)


def test_window_past_the_edge_against_the_masters_model_fails(conditions):
    # the first model, the master's window at the edge carried at the slave's
    # tau, lies 1 / 0.4 times above the planted hand-off at rise
    records = direct_records(conditions)
    lines = make_fit().lines
    timing = mtbf.condition_timing(conditions[3], TAU_IC, FAR)
    assert conditions[3].name == "falling_edge_7tau"
    t_split = timing.clock_high - FAR["rise"]
    first = lines["rise"].delta_c * math.exp(-t_split / TAU - (timing.t_r - t_split) / TAU_SLAVE)
    assert first / records["falling_edge_7tau"]["rise"] == near(1 / 0.4, rel=1e-6)
    records["falling_edge_7tau"]["rise"] = first
    rows = run_direct("window", conditions, records)
    [row] = [row for row in rows if row.figure == "window/falling_edge_7tau"]
    assert not row.passed and row.worst == "rise"
    assert row.error == near(0.6, rel=1e-6)


# ------------------------------------------------------------------------------
# Check 7: direct deltas above the floor
# ------------------------------------------------------------------------------

def floored_fit(floors=None, deepest=None):
    """make_fit with a floor or a deepest growing delta set on each direction's new side."""
    lines = dict(make_fit().lines)
    for direction, floor in (floors or {}).items():
        lines[direction] = dataclasses.replace(
            lines[direction], floor=floor, spans=(SideSpan("new", 100 * PS, floor, floor),))
    for direction, delta in (deepest or {}).items():
        line = lines[direction]
        lines[direction] = dataclasses.replace(line, swept=(line.swept[0], delta),
                                               spans=(SideSpan("new", 100 * PS, delta, None),))
    return SweepFit(lines)


def floor_rows(conditions, rise, fall):
    """Floor rows with each direction's floor its direct delta at 8 tau over the ratio,
    judged on the conditions up to 8 tau, which that floor leaves above it."""
    conditions = shallow(conditions)
    records = direct_records(conditions)
    floors = {"rise": records["direct_8tau"]["rise"] / rise,
              "fall": records["direct_8tau"]["fall"] / fall}
    return run_direct("floor", conditions, records, floored_fit(floors))


@pytest.mark.parametrize("rise, fall, worst, passed", [
    (101, 150, "rise", True),
    (150, 101, "fall", True),
    (99, 101, "rise", False),
    (101, 99, "fall", False),
])
def test_floor_limit(conditions, rise, fall, worst, passed):
    rows = floor_rows(conditions, rise, fall)
    expected = {f"floor/{name}": True for name in SHALLOW}
    expected["floor/direct_8tau"] = passed
    assert verdicts(rows) == expected
    row = rows[1]
    assert (row.worst, row.bound) == (worst, 100)
    assert row.error == near(min(rise, fall), rel=1e-9)
    assert "no floor" not in row.value


@pytest.mark.parametrize("rise, fall, worst, passed", [
    (100.25, 150, "rise", True),
    (150, 100.25, "fall", True),
    (99.75, 101, "rise", False),
    (101, 99.75, "fall", False),
])
def test_floor_limit_a_quarter_from_the_factor(conditions, rise, fall, worst, passed):
    # ratios a quarter from the factor, so moving it by half a unit turns a verdict
    [row] = [row for row in floor_rows(conditions, rise, fall)
             if row.figure == "floor/direct_8tau"]
    assert (row.worst, row.passed) == (worst, passed)
    assert row.error == near(min(rise, fall), rel=1e-9)


@pytest.mark.parametrize("ratio, passed", [(99, False), (101, True)])
def test_floor_without_floor_takes_deepest_captured_delta(conditions, ratio, passed):
    conditions = shallow(conditions)
    records = direct_records(conditions)
    fit = floored_fit(deepest={"fall": records["direct_8tau"]["fall"] / ratio})
    row = run_direct("floor", conditions, records, fit)[1]
    assert (row.worst, row.passed) == ("fall", passed)
    assert row.error == near(ratio, rel=1e-9)
    assert f"{ratio:.4g} times the new side's deepest growing delta" in row.value
    assert "(no floor on either side)" in row.value
    # the deepest growing delta is the span's bottom, so a window less than a
    # hundred times above it is one that no side observes
    assert ("no side observes" in row.value) == (not passed)


@pytest.mark.parametrize("rise, fall, worst", [(50, 80, "rise"), (80, 50, "fall")])
def test_of_two_unobserved_windows_the_nearer_one_is_the_worst(conditions, rise, fall, worst):
    conditions = shallow(conditions)
    records = direct_records(conditions)
    fit = floored_fit(deepest={"rise": records["direct_8tau"]["rise"] / rise,
                               "fall": records["direct_8tau"]["fall"] / fall})
    row = run_direct("floor", conditions, records, fit)[1]
    assert row.value.count("no side observes") == 2
    assert (row.worst, row.passed) == (worst, False)
    assert row.error == near(min(rise, fall), rel=1e-9)


def band_on_the_old_side(band_place=30):
    """A rise direction whose new side grows on its line from the sweep's top, stops
    growing at 1e-13 s and stays flat down to 1e-20 s, and whose returns from
    3.16e-14 s grow at TAU with two points in a row that miss from old place
    band_place (3.16e-18 s at 30): the band lies at the same offsets on both
    sides, and only the old side can show it."""
    from test_cellset import returns_group, stopping_group
    new = stopping_group(24, knee=100 * PS)
    # a return comes after the output's own crossing at the flat level
    old = returns_group(14, far=new[-1]["delay"])
    for place in (band_place, band_place + 1):
        old[place].update(delay=0.0, peak=0.1)
    sweep = {"rise": new, "rise_old": old,
             "fall": planted_sweep()["fall"], "fall_old": planted_sweep()["fall_old"]}
    return fit.fit_sweep(sweep, FIT_FAR), old[band_place]["delta"]


@pytest.mark.parametrize("ratio, passed", [(10, False), (99, False), (101, True)])
def test_flat_new_side_and_a_band_on_the_old_side(conditions, ratio, passed):
    # the floor is a property of delta: the window is held against the old
    # side's floor, not against the flat new side's deepest point at 1e-20 s,
    # which would pass every window down to 1e-18 s
    sweep_fit, band = band_on_the_old_side()
    rise = sweep_fit.lines["rise"]
    assert rise.side == "old" and rise.floor == pytest.approx(band, rel=1e-9)
    assert [span.side for span in rise.spans] == ["old", "new"]
    assert rise.spans[1].floor is None and rise.spans[1].bottom == pytest.approx(1e-13, rel=1e-9)
    conditions = shallow(conditions)
    records = direct_records(conditions)
    records["direct_8tau"]["rise"] = ratio * band
    [row] = [row for row in metacheck.check_floor(CELL, sweep_fit, TAU_IC, records, conditions,
                                                   HANDOFF)
             if row.figure == "floor/direct_8tau"]
    assert (row.worst, row.passed) == ("rise", passed)
    assert row.error == near(ratio, rel=1e-9)
    assert "times the old side's floor" in row.value


def test_window_that_no_side_observes_fails(conditions):
    # a window a hundred times above the gap between the returns' first point
    # (3.16e-14 s) and the new side's stop (1e-13 s)
    sweep_fit, _ = band_on_the_old_side()
    conditions = shallow(conditions)
    records = direct_records(conditions)
    records["direct_8tau"]["rise"] = 5e-12
    [row] = [row for row in metacheck.check_floor(CELL, sweep_fit, TAU_IC, records, conditions,
                                                   HANDOFF)
             if row.figure == "floor/direct_8tau"]
    assert not row.passed and row.worst == "rise"
    assert "no side observes 5e-14 s" in row.value
    assert row.error > 100


def test_floor_fails_garbled_floor(conditions):
    with pytest.raises(CheckError, match="rise floor: new side: floor is not a finite number"):
        run_direct("floor", conditions, direct_records(conditions),
                   floored_fit({"rise": math.nan}))
    with pytest.raises(CheckError, match="fall floor: new side: bottom -1e-20 is not "
                                         "positive"):
        run_direct("floor", conditions, direct_records(conditions),
                   floored_fit(deepest={"fall": -1e-20}))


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
    (("tau", "drift"), "checks .* are not a selection of tau, playback, region, handoff, mtbf, "
                       "window, floor"),
    ("tau", "checks 'tau' are not a selection"),
])
def test_selection_fails_unknown_check(checks, message):
    with pytest.raises(CheckError, match=message):
        metacheck.run_checks(CELL, TAU_IC, make_fit(), checks=checks)


@pytest.mark.parametrize("check", ["mtbf", "window", "floor"])
def test_direct_selection_fails_without_conditions(check):
    with pytest.raises(CheckError, match="no MTBF conditions"):
        metacheck.run_checks(CELL, TAU_IC, make_fit(), checks=(check,))


def test_default_selection():
    assert metacheck.CHECKS == ("tau", "playback", "region", "handoff", "mtbf", "window",
                                "floor")
    assert metacheck.FIT_CHECKS == ("tau", "playback", "region", "handoff")


def test_fit_checks_on_written_record():
    record = json.loads(json.dumps(fit.fit_sweep(planted_sweep(), FIT_FAR).record()))
    rows = metacheck.run_checks(CELL, 45 * PS, fit.from_record(record),
                                checks=metacheck.FIT_CHECKS)
    assert all(row.passed for row in rows), metacheck.format_rows(rows)
    assert rows[-1].error > 7


def test_all_checks_pass_on_planted_law(conditions, tmp_path):
    # seven decades deep, so the windows at 12 tau lie far above the deepest point
    deep = make_fit(decades={"rise": 7.0, "fall": 7.0})
    rows = metacheck.run_checks(CELL, TAU_IC, deep, direct_records(conditions), conditions,
                                sweep=planted_sweep(), handoff=HANDOFF)
    assert [row.check for row in rows] == (["tau"] * 2 + ["playback", "region"] + ["handoff"] * 4
                                           + ["mtbf"] * len(DIRECT) + ["window"] * len(DIRECT)
                                           + ["floor"] * len(DIRECT))
    assert all(row.passed for row in rows), metacheck.format_rows(rows)
    lines = metacheck.write_report(tmp_path / "meta_check.tsv", rows).read_text().splitlines()
    assert len(lines) == 1 + len(rows) and lines[0].startswith("cell\tcheck\tfigure")
