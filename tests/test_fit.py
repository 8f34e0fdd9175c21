# ==============================================================================
# test_fit.py : resolution fit, region, floor and line on planted sweeps
# ==============================================================================

import json
import math
import re

import numpy as np
import pytest

from flopsettle import fit
from flopsettle.fit import PS, FitError

from conftest import CASES

FOLDER = CASES / "meta_fit"

TAU   = 45 * PS
KNEE  = {"rise": 20 * PS, "fall": 35 * PS}
FAR   = {"rise": 200 * PS, "fall": 180 * PS}
TOP   = 100 * PS
COUNT = 81                      # 100 ps down to 1e-20 s, eight points per decade
STEP  = math.log(10) / 8        # e-folds from one point to the next

# the knee grows by this share of tau per e-fold from the sweep's top, which
# the floor scan would take as too slow
KNEE_SHARE = 0.2


def offsets(count=COUNT, per_decade=8):
    return TOP * 10 ** (-np.arange(count) / per_decade)


def planted_delays(direction, tau=TAU, knee=None, count=COUNT):
    """The line t_far + tau ln(delta_c / delta), under a flat knee near the sweep's top."""
    delta = offsets(count)
    knee = KNEE[direction] if knee is None else knee
    return FAR[direction] + np.maximum(tau * np.log(knee / delta),
                                       KNEE_SHARE * tau * np.log(TOP / delta))


def regrow(delays, factors):
    """The delays with the growth into each place scaled by its factor."""
    growth = np.diff(delays)
    for place, factor in factors.items():
        growth[place - 1] *= factor
    return delays[0] + np.concatenate([[0.0], np.cumsum(growth)])


def group(delays, statuses=None):
    statuses = statuses or {}
    points = []
    for place, (delta, delay) in enumerate(zip(offsets(len(delays)), delays)):
        status = statuses.get(place, "new")
        points.append({"delta": float(delta), "delay": float(delay) if status == "new" else 0.0,
                       "status": status, "peak": 1.8 if status == "new" else 0.1})
    return points


def old_group(count=41):
    return [{"delta": float(delta), "delay": 0.0, "status": "old", "peak": 0.1}
            for delta in offsets(count, 4)]


def planted_sweep(rise=None, fall=None):
    """Both sides of both directions, the new side from planted_delays unless given."""
    return {"rise": rise or group(planted_delays("rise")),
            "fall": fall or group(planted_delays("fall")),
            "rise_old": old_group(), "fall_old": old_group()}


# planted hand-off: the clock falls 3 tau after the larger far delay, and past
# the edge the slave grows at TAU_EDGE from a window HANDOFF times the
# master's line window at the edge
CLOCK_HIGH = max(FAR.values()) + 3 * TAU
TAU_EDGE   = 60 * PS
HANDOFF    = {"rise": 0.4, "fall": 0.45}


def edge_knee(direction, tau_edge=TAU_EDGE):
    """w'_d(t_e), from which the falling-edge window shrinks at tau'."""
    t_e = CLOCK_HIGH - FAR[direction]
    return HANDOFF[direction] * KNEE[direction] * math.exp(-t_e / TAU)


def planted_edge_delays(direction, tau_edge=TAU_EDGE):
    """The master's law up to the edge, held there, then the slave's line past it."""
    delta = offsets()
    return np.maximum(np.minimum(planted_delays(direction), CLOCK_HIGH),
                      CLOCK_HIGH + tau_edge * np.log(edge_knee(direction) / delta))


def planted_edge_sweep(rise=None, fall=None, tau_edge=TAU_EDGE):
    """Both sides of the falling-edge sweep, the new side from planted_edge_delays."""
    return {"rise": rise or group(planted_edge_delays("rise", tau_edge)),
            "fall": fall or group(planted_edge_delays("fall", tau_edge)),
            "rise_old": old_group(), "fall_old": old_group()}


def place(delta):
    """Place of an offset on the planted grid."""
    return int(round(8 * math.log10(TOP / delta)))


def planted_steps(tau=TAU, minus_shift=0.0):
    """Ten steps from 10 uV to 10 mV, evenly in ln dV, with both signs."""
    steps = []
    for dv in np.geomspace(10e-6, 10e-3, 10):
        time = 500 * PS - tau * math.log(dv / 10e-6)
        steps.append({"dv": float(dv), "sign": 1, "time": time})
        steps.append({"dv": float(dv), "sign": -1, "time": time + minus_shift})
    return steps


def case(name):
    return json.loads((FOLDER / name).read_text())


# ------------------------------------------------------------------------------
# Resolution steps
# ------------------------------------------------------------------------------

def test_resolution_fit_recovers_planted_tau():
    result = fit.fit_resolution(planted_steps())
    assert result.tau == pytest.approx(TAU, rel=1e-6, abs=0)
    assert max(abs(r) for r in result.residuals) < 1e-3 * PS


def test_resolution_fit_reports_pair_at_smallest_step():
    result = fit.fit_resolution(planted_steps(minus_shift=3 * PS))
    dv, plus, minus = result.pair
    assert dv == pytest.approx(10e-6, rel=1e-6, abs=0)
    assert minus - plus == pytest.approx(3 * PS, rel=1e-6, abs=0)
    assert result.pair_spread == pytest.approx(3 / 501.5, rel=1e-6, abs=0)


def test_resolution_fit_ignores_minus_steps():
    steps = planted_steps()
    for step in steps:
        if step["sign"] == -1:
            step["time"] *= 2
    assert fit.fit_resolution(steps).tau == pytest.approx(TAU, rel=1e-6, abs=0)


def test_resolution_fit_fails_garbled_step():
    with pytest.raises(FitError, match="garbled_steps.json: step 7: time is not a finite number"):
        fit.fit_resolution(case("garbled_steps.json")["steps"], str(FOLDER / "garbled_steps.json"))


def test_resolution_fit_reports_slope_standard_error():
    steps = planted_steps()
    noise = np.random.default_rng(7).normal(0.0, 2 * PS, len(steps))
    for step, offset in zip(steps, noise):
        step["time"] += float(offset)
    result = fit.fit_resolution(steps)

    # ordinary least squares in ln dV
    x = np.log([dv for dv, _ in result.steps])
    y = np.array([time for _, time in result.steps])
    slope, intercept = np.polyfit(x, y, 1)
    scatter = np.sum((y - slope * x - intercept) ** 2) / (len(x) - 2)
    expected = math.sqrt(scatter / np.sum((x - x.mean()) ** 2))

    assert math.isfinite(result.tau_error)
    assert result.tau_error == pytest.approx(expected, rel=1e-6, abs=0)


def test_resolution_fit_fails_zero_step():
    steps = planted_steps()
    steps[3]["dv"] = 0.0
    with pytest.raises(FitError, match="resolution: step 3: dv 0 V is not positive"):
        fit.fit_resolution(steps)


def test_resolution_fit_fails_without_minus_step_at_smallest():
    steps = [step for step in planted_steps() if not (step["sign"] == -1 and step["dv"] < 11e-6)]
    with pytest.raises(FitError, match="no - step at the smallest dv"):
        fit.fit_resolution(steps)


# ------------------------------------------------------------------------------
# Line per direction
# ------------------------------------------------------------------------------

def test_line_against_hand_calculation():
    # Exact lines t = t_far + tau ln(delta_c / delta), worked from two sweep points.
    # rise, tau 45 ps, delta_c 20 ps, t_far 200 ps:
    #   t(1e-15 s) = 200 + 45 * ln(2e4) = 200 + 45 * 9.903488  = 645.6569 ps
    #   t(1e-18 s) = 200 + 45 * ln(2e7) = 200 + 45 * 16.811243 = 956.5059 ps
    #   tau     = (956.5059 - 645.6569) / ln(1000) = 310.8490 / 6.907755 = 45.000 ps
    #   delta_c = 1e-15 * exp((645.6569 - 200) / 45.000) = 1e-15 * 2.0000e4 = 20.000 ps
    # fall, tau 41 ps, delta_c 35 ps, t_far 180 ps:
    #   t(1e-15 s) = 180 + 41 * ln(3.5e4) = 180 + 41 * 10.463103 = 608.9872 ps
    #   t(1e-18 s) = 180 + 41 * ln(3.5e7) = 180 + 41 * 17.370859 = 892.2052 ps
    #   tau     = (892.2052 - 608.9872) / 6.907755 = 283.2180 / 6.907755 = 41.000 ps
    #   delta_c = 1e-15 * exp((608.9872 - 180) / 41.000) = 35.000 ps
    # The fitted tau is the larger, rise's 45.000 ps, and T0 = (20 + 35) / 2 = 27.500 ps.
    rise = group(planted_delays("rise"))
    fall = group(planted_delays("fall", tau=41 * PS))
    assert rise[place(1e-15)]["delay"] == pytest.approx(645.6569 * PS, abs=1e-4 * PS)
    assert rise[place(1e-18)]["delay"] == pytest.approx(956.5059 * PS, abs=1e-4 * PS)
    assert fall[place(1e-15)]["delay"] == pytest.approx(608.9872 * PS, abs=1e-4 * PS)
    assert fall[place(1e-18)]["delay"] == pytest.approx(892.2052 * PS, abs=1e-4 * PS)

    result = fit.fit_sweep(planted_sweep(rise, fall), FAR)
    assert result.lines["rise"].tau == pytest.approx(45.000 * PS, rel=1e-4, abs=0)
    assert result.lines["rise"].delta_c == pytest.approx(20.000 * PS, rel=1e-4, abs=0)
    assert result.lines["fall"].tau == pytest.approx(41.000 * PS, rel=1e-4, abs=0)
    assert result.lines["fall"].delta_c == pytest.approx(35.000 * PS, rel=1e-4, abs=0)
    assert (result.tau_direction, result.tau) == ("rise", pytest.approx(45.000 * PS, rel=1e-4, abs=0))
    assert result.tau_smaller == pytest.approx(41.000 * PS, rel=1e-4, abs=0)
    assert result.t0 == pytest.approx(27.500 * PS, rel=1e-4, abs=0)


@pytest.mark.parametrize("rise_tau, fall_tau, direction", [(45, 41, "rise"), (41, 45, "fall")])
def test_larger_slope_gives_fitted_tau(rise_tau, fall_tau, direction):
    sweep = planted_sweep(group(planted_delays("rise", tau=rise_tau * PS)),
                          group(planted_delays("fall", tau=fall_tau * PS)))
    result = fit.fit_sweep(sweep, FAR)
    assert result.tau_direction == direction
    assert result.tau == pytest.approx(45 * PS, rel=1e-6, abs=0)
    assert result.tau_smaller == pytest.approx(41 * PS, rel=1e-6, abs=0)
    assert result.record()["tau_direction"] == direction


def test_playback_points_never_enter_the_fit():
    clean = fit.fit_sweep(planted_sweep(), FAR).lines["rise"]
    top = clean.fitted[0].index

    # every odd place of the region 3 ps late, within the scan's growth band
    delays = planted_delays("rise")
    delays[top + 1::2] += 3 * PS
    result = fit.fit_sweep(planted_sweep(rise=group(delays)), FAR).lines["rise"]
    assert [p.index % 2 for p in result.fitted] == [top % 2] * len(result.fitted)
    assert result.tau == pytest.approx(TAU, rel=1e-9, abs=0)
    assert result.playback_residuals == pytest.approx([3 * PS] * len(result.playback), abs=1e-15)


def test_line_fails_past_residual_limit():
    # 4 ps on the second fit point: residuals of -1.33, +2.67, -1.33 ps over the
    # first three fit points, which no shorter region avoids
    top = fit.fit_sweep(planted_sweep(), FAR).lines["rise"].fitted[0].index
    delays = planted_delays("rise")
    delays[top + 2] += 4 * PS
    with pytest.raises(FitError, match=r"rise: line residual 2\.667 ps at rise #\d+ .* past "
                                       r"the 2 ps limit"):
        fit.fit_sweep(planted_sweep(rise=group(delays)), FAR)


# ------------------------------------------------------------------------------
# Region and floor
# ------------------------------------------------------------------------------

def test_clean_sweep_runs_to_its_end():
    result = fit.fit_sweep(planted_sweep(), FAR)
    for direction in fit.DIRECTIONS:
        line = result.lines[direction]
        excess = planted_delays(direction) - FAR[direction]
        top = line.fitted[0].index
        assert (line.floor, line.ended_by, line.rounds) == (None, "sweep", 2)
        assert line.bottom == pytest.approx(1e-20, rel=1e-6, abs=0)
        assert line.reference_slope == pytest.approx(TAU, rel=1e-9, abs=0)
        assert excess[top - 1] < 4 * TAU <= excess[top]
        assert line.decades == pytest.approx(math.log10(line.top / 1e-20), rel=1e-6, abs=0)


def test_flat_knee_above_region():
    # The knee grows by 2 ps per point from 100 ps down to 17.8 ps, well below
    # half of the line's 13.0 ps per point, and the line takes over below it.
    delta = offsets()
    knee = place(17.78e-12)
    delays = FAR["rise"] + 2 * PS * np.arange(COUNT)
    delays[knee:] = delays[knee] + TAU * np.log(delta[knee] / delta[knee:])
    assert 2 * PS / STEP < fit.SLOW_GROWTH * TAU

    sweep = planted_sweep(rise=group(delays))
    line = fit.fit_sweep(sweep, FAR).lines["rise"]
    first = next(p for p in sweep["rise"] if p["delay"] - FAR["rise"] >= 4 * TAU)
    assert line.top == first["delta"] < delta[knee]
    assert (line.floor, line.outliers, line.ended_by) == (None, (), "sweep")
    assert line.tau == pytest.approx(TAU, rel=1e-9, abs=0)

    # scanned from the sweep's top instead, the knee would set the floor at once
    points = fit.read_sweep(sweep)["rise"]
    assert fit.scan_floor(points, 0, TAU)[1].index == 1


def floor_sweep():
    """The rise line with its sweep stopped by two points that kept the old value at 1e-19 s."""
    stop = place(1e-19)
    delays = planted_delays("rise", count=stop + 2)
    return delays, {stop: "old", stop + 1: "old"}


@pytest.mark.parametrize("edit", ["late", "missed"])
def test_single_outlier_is_left_out(edit):
    delays, statuses = floor_sweep()
    clean = fit.fit_sweep(planted_sweep(rise=group(delays, statuses)), FAR).lines["rise"]
    outlier = place(1e-16)
    if edit == "late":
        delays = delays.copy()
        delays[outlier] += 8 * PS
    else:
        statuses = {**statuses, outlier: "old"}

    line = fit.fit_sweep(planted_sweep(rise=group(delays, statuses)), FAR).lines["rise"]
    assert [p.index for p in line.outliers] == [outlier]
    assert outlier not in [p.index for p in line.fitted + line.playback]
    assert line.floor == clean.floor == pytest.approx(1e-19, rel=1e-6, abs=0)
    assert (line.top, line.bottom) == (clean.top, clean.bottom)
    assert line.tau == pytest.approx(TAU, rel=1e-9, abs=0)


@pytest.mark.parametrize("factor, floor", [(0.30, True), (0.45, True), (0.55, False),
                                           (1.45, False), (1.55, True), (1.80, True)])
def test_two_bad_points_in_a_row_set_floor(factor, floor):
    # the two points below 1e-15 s grow by factor times the line's slope
    first = place(1e-15) + 1
    delays = regrow(planted_delays("rise"), {first: factor, first + 1: factor})
    line = fit.fit_sweep(planted_sweep(rise=group(delays)), FAR).lines["rise"]

    if floor:
        assert line.floor == pytest.approx(offsets()[first], rel=1e-6, abs=0)
        assert line.ended_by == "floor"
        assert line.bottom >= 100 * line.floor * (1 - 1e-9)
        assert line.bottom * 10 ** -0.125 < 100 * line.floor
    else:
        # the step in the line ends the region there instead
        assert (line.floor, line.ended_by) == (None, "drift")
        assert line.bottom >= offsets()[first + 1]
    assert line.tau == pytest.approx(TAU, rel=1e-9, abs=0)


def drift():
    """The fall slope shrinking from 0.91 to 0.77 of tau between 1e-16 and 1e-20 s."""
    delta = offsets()
    middle = np.log10(np.sqrt(delta[1:] * delta[:-1]))
    scale = np.where(middle > -16, 0.91, 0.91 - 0.14 * (-16 - middle) / 4)
    return regrow(planted_delays("fall"), dict(enumerate(scale, 1)))


def test_drifting_slope_ends_region():
    result = fit.fit_sweep(planted_sweep(fall=group(drift())), FAR)
    line = result.lines["fall"]
    assert (line.floor, line.ended_by) == (None, "drift")
    assert 1e-20 < line.bottom < 1e-16
    assert line.decades == pytest.approx(math.log10(line.top / line.bottom), rel=1e-6, abs=0)
    assert result.record()["directions"]["fall"]["decades"] == line.decades
    assert abs(line.worst_residual[0]) <= fit.RESIDUAL_LIMIT
    assert 2 <= line.rounds <= fit.MAX_ROUNDS
    assert 0.77 * TAU < line.tau < 0.92 * TAU
    assert result.lines["rise"].ended_by == "sweep"
    assert result.tau_direction == "rise"


def test_drift_in_the_deepest_decade_is_cut_off():
    # the slope falls to 0.3 tau over the last decade and a half, as the slave
    # of a kit flip-flop drifts at the longest dwells
    delta = offsets()
    factors = {k: 0.3 for k in range(1, COUNT) if delta[k] < 3e-19}
    delays = regrow(planted_delays("fall"), factors)
    points = fit.read_sweep(planted_sweep(fall=group(delays)))["fall"]
    assert fit.region_round(points, FAR["fall"], None) is None
    line = fit.fit_sweep(planted_sweep(fall=group(delays)), FAR).lines["fall"]
    assert line.bottom >= 3e-19 and line.decades > 4
    assert line.tau == pytest.approx(TAU, rel=1e-6, abs=0)
    assert line.rounds >= 3


def cycling_sweep():
    """A fall sweep whose region choice alternates between two states.

    The slope drops to 0.97 tau below 3.1e-16 s, two points at 1e-17 s grow by
    1.48 tau, and two points at 1.78e-19 s keep the old value. With the
    reference taken above 1e-15 s (tau) the pair at 1e-17 s passes and the
    floor is at 1.78e-19 s, which cuts the region at 1.78e-17 s. With the
    reference taken above that cut (0.97 tau) the pair grows 1.53 times too
    fast, and its floor cuts the region back at 1e-15 s.
    """
    stop = place(1.7783e-19)
    delta = offsets(stop + 2)
    bump = place(1e-17)
    factors = {k: 0.97 for k in range(1, stop + 2) if delta[k] < 3.1e-16}
    factors.update({bump: 1.48, bump + 1: 1.48})
    delays = regrow(planted_delays("fall", count=stop + 2), factors)
    return group(delays, {stop: "old", stop + 1: "old"})


def three_round_sweep():
    """A fall sweep whose region choice runs through three states.

    Below 1e-15 s the slope is 0.97 tau, except 0.985 tau from 1.33e-16 to
    1.78e-17 s. Two points at 1e-17 s grow by 1.466 tau, two at 1e-18 s by
    1.49 tau, and two at 1.78e-19 s keep the old value. A reference of 0.97
    tau takes the pair at 1e-17 s for the floor and ends the region at 1e-15
    s, one of 0.985 tau passes it and stops at the pair at 1e-18 s, ending at
    1e-16 s, and one of tau passes both and ends at 1.78e-17 s. The decade
    above 1e-15 s grows at tau, the one above 1.78e-17 s at 0.985 tau and the
    one above 1e-16 s at 0.97 tau, so the rounds run 0.97, 1, 0.985 and 0.97
    tau again.
    """
    stop = place(1.7783e-19)
    factors = {k: 0.97 for k in range(place(1e-15) + 1, stop + 2)}
    factors.update({k: 0.985 for k in range(place(1.3335e-16), place(1.7783e-17) + 1)})
    first, second = place(1e-17), place(1e-18)
    factors.update({first: 1.466, first + 1: 1.466, second: 1.49, second + 1: 1.49})
    delays = regrow(planted_delays("fall", count=stop + 2), factors)
    return group(delays, {stop: "old", stop + 1: "old"})


# With the far delay 8 ps later the top lies at 5.62e-13 s for a reference
# of 0.985 tau or less and at 4.22e-13 s for tau, so the regions differ at
# both ends.
LATE_FAR = FAR["fall"] + 8 * PS


def visited(monkeypatch):
    """The regions that the rounds of choose_region leave, in round order."""
    regions, region_round = [], fit.region_round

    def spy(points, t_far, cut, where="sweep"):
        regions.append(region_round(points, t_far, cut, where))
        return regions[-1]

    monkeypatch.setattr(fit, "region_round", spy)
    return regions


def span(region):
    return region.points[0].index, region.points[-1].index


@pytest.mark.parametrize("sweep, slopes, spans, rounds", [
    (cycling_sweep, [0.97, 1.0, 0.97], [(18, 40), (19, 54), (18, 40)], 3),
    (three_round_sweep, [0.97, 1.0, 0.985, 0.97], [(18, 40), (19, 54), (18, 48), (18, 40)], 4),
])
def test_region_cycle_takes_the_common_points(monkeypatch, sweep, slopes, spans, rounds):
    points = fit.read_sweep(planted_sweep(fall=sweep()))["fall"]
    regions = visited(monkeypatch)
    region, count = fit.choose_region(points, LATE_FAR, "fall")

    # the rounds visit the planted states and stop at the first repeat
    assert [span(r) for r in regions] == spans
    assert [r.slope for r in regions] == pytest.approx([s * TAU for s in slopes], rel=1e-9, abs=0)
    assert count == rounds == len(regions)
    assert [r.ended_by for r in regions] == ["floor"] * rounds

    # the points common to the cycle, narrower than every region of it
    cycle = regions[:-1]
    common = set.intersection(*({p.index for p in r.points} for r in cycle))
    assert [p.index for p in region.points] == sorted(common) == list(range(19, 41))
    assert all(len(region.points) < len(r.points) for r in cycle)
    assert region.floor.delta == pytest.approx(1e-17, rel=1e-6, abs=0)
    assert region.slope == pytest.approx(TAU, rel=1e-9, abs=0)
    assert (region.outliers, region.ended_by) == ((), "cycle")
    assert fit.line_residual(region.points) <= fit.RESIDUAL_LIMIT


def test_region_cycle_in_the_line_and_its_record():
    result = fit.fit_sweep(planted_sweep(fall=three_round_sweep()),
                           {"rise": FAR["rise"], "fall": LATE_FAR})
    line = result.lines["fall"]
    assert (line.ended_by, line.rounds) == ("cycle", 4)
    assert (line.top, line.bottom) == pytest.approx((offsets()[19], 1e-15), rel=1e-6, abs=0)
    assert line.floor == pytest.approx(1e-17, rel=1e-6, abs=0)
    assert line.tau == pytest.approx(TAU, rel=1e-9, abs=0)
    assert abs(line.worst_residual[0]) <= fit.RESIDUAL_LIMIT
    assert fit.from_record(json.loads(json.dumps(result.record()))) == result


def planted(top, bottom, floor=None, slope=1.0, outliers=()):
    """A region by places, its reference slope in tau."""
    return dict(top=top, bottom=bottom, floor=floor, slope=slope, outliers=outliers)


def stub_rounds(monkeypatch, rounds, delays=None):
    """region_round replaced by one that leaves the planted regions in turn.

    A round of None leaves no region, and a bare (top, bottom) is a region
    without floor or outliers. Returns the fall points and the cuts the
    rounds were given.
    """
    points = fit.read_sweep(planted_sweep(fall=group(
        planted_delays("fall") if delays is None else delays)))["fall"]
    cuts = []

    def stub(points, t_far, cut, where="sweep"):
        cuts.append(cut)
        chosen = rounds[len(cuts) - 1]
        if chosen is None:
            return None
        if isinstance(chosen, tuple):
            chosen = planted(*chosen)
        outliers = set(chosen["outliers"])
        return fit.Region(chosen["slope"] * TAU,
                          tuple(p for p in points[chosen["top"]:chosen["bottom"] + 1]
                                if p.index not in outliers),
                          None if chosen["floor"] is None else points[chosen["floor"]],
                          tuple(points[k] for k in sorted(outliers)), "floor")

    monkeypatch.setattr(fit, "region_round", stub)
    return points, cuts


def test_region_cycle_of_one_past_an_empty_round(monkeypatch):
    points, cuts = stub_rounds(monkeypatch, [(18, 60), None, (18, 60)])
    region, count = fit.choose_region(points, FAR["fall"], "fall")
    assert (span(region), region.ended_by, count) == ((18, 60), "floor", 3)
    assert cuts[1] == pytest.approx(offsets()[60], rel=1e-9, abs=0)


@pytest.mark.parametrize("order", [1, -1])
def test_region_cycle_keeps_the_shallowest_floor_and_the_largest_slope(monkeypatch, order):
    # the first region's outlier at place 30 lies inside the common points,
    # the second's at place 45 below them
    cycle = [planted(18, 40, floor=56, slope=0.97, outliers=(30,)),
             planted(19, 54, floor=70, slope=1.0, outliers=(45,))][::order]
    points, _ = stub_rounds(monkeypatch, cycle + cycle[:1])
    region, count = fit.choose_region(points, FAR["fall"], "fall")
    assert count == 3
    assert [p.index for p in region.points] == [k for k in range(19, 41) if k != 30]
    assert [p.index for p in region.outliers] == [30]
    assert (region.floor.index, region.slope, region.ended_by) == (56, TAU, "cycle")


@pytest.mark.parametrize("spans", [[(18, 40), (37, 60), (18, 40)],
                                   [(37, 60), (18, 40), (37, 60)]])
def test_region_cycle_fails_with_too_few_common_points(monkeypatch, spans):
    points, _ = stub_rounds(monkeypatch, spans)
    named = ", ".join(f"{offsets()[top]:.4g} to {offsets()[bottom]:.4g} s"
                      for top, bottom in spans[:2])
    with pytest.raises(FitError, match=re.escape(
            f"fall: the region cycles through rounds 1 to 2 ({named}), and its 4 common points "
            f"are fewer than the 5 of a region")):
        fit.choose_region(points, FAR["fall"], "fall")


def test_region_cycle_fails_past_the_residual_limit(monkeypatch):
    # 4 ps on the middle of the five fit points that the regions share leaves
    # 4 - 4 / 5 = 3.2 ps
    delays = planted_delays("fall")
    delays[22] += 4 * PS
    spans = [(14, 26), (18, 34), (10, 30), (14, 26)]
    points, _ = stub_rounds(monkeypatch, spans, delays)
    with pytest.raises(FitError, match=re.escape(
            "fall: the region cycles through rounds 1 to 3 (1.778e-12 to 5.623e-14 s, "
            "5.623e-13 to 5.623e-15 s, 5.623e-12 to 1.778e-14 s), and the line through its 9 "
            "common points leaves 3.2 ps, past the 2 ps limit")):
        fit.choose_region(points, FAR["fall"], "fall")


def test_region_fails_after_ten_rounds(monkeypatch):
    # every round leaves a region one point deeper than the last
    spans = [(18, 40 + k) for k in range(fit.MAX_ROUNDS + 1)]
    points, cuts = stub_rounds(monkeypatch, spans)
    with pytest.raises(FitError, match=re.escape(
            f"fall: region and floor still changed in round {fit.MAX_ROUNDS} (region "
            f"5.623e-13 to {offsets()[49]:.4g} s)")):
        fit.choose_region(points, FAR["fall"], "fall")
    assert len(cuts) == fit.MAX_ROUNDS


def test_region_fails_after_ten_empty_rounds(monkeypatch):
    points, cuts = stub_rounds(monkeypatch, [None] * fit.MAX_ROUNDS)
    with pytest.raises(FitError, match=f"fall: region and floor still changed in round "
                                       f"{fit.MAX_ROUNDS}, and no round left a region of 5"):
        fit.choose_region(points, FAR["fall"], "fall")
    assert len(cuts) == fit.MAX_ROUNDS


def test_region_fails_without_excess():
    far = {"rise": FAR["rise"], "fall": 2e-9}
    with pytest.raises(FitError, match=r"fall: no point lies 4 reference slopes \(180 ps\) "
                                       r"above t_far"):
        fit.fit_sweep(planted_sweep(), far)


# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("sweep_garbled_status.json", "rise point 1: status 'late' is none of new, old, unresolved"),
    ("sweep_missing_peak.json", "fall point 2: no peak"),
    ("sweep_text_delta.json", "rise_old point 0: delta is not a finite number"),
    ("sweep_missing_old_side.json", "fall_old needs at least 2 points"),
    ("sweep_new_without_delay.json", "rise point 2: delay 0 s of a new point"),
    ("sweep_rising_offset.json", "rise point 2: offset falls by 0.865964, the points before "
                                  "fall by 1.33352"),
    ("sweep_missing_far.json", "t_far: no fall"),
])
def test_sweep_fails_bad_input(name, message):
    data = case(name)
    with pytest.raises(FitError, match=re.escape(f"{FOLDER / name}: {message}")):
        fit.fit_sweep(data["sweep"], data["t_far"], str(FOLDER / name))


def test_sweep_fails_sparse_new_side():
    sweep = planted_sweep(rise=group(planted_delays("rise"))[::2])
    with pytest.raises(FitError, match="rise point 1: .* at least 8 points per decade"):
        fit.fit_sweep(sweep, FAR)


def test_sweep_fails_old_side_from_another_top():
    sweep = planted_sweep()
    sweep["fall_old"] = sweep["fall_old"][1:]
    with pytest.raises(FitError, match="fall_old starts at 5.62341e-11 s, fall at 1e-10 s"):
        fit.fit_sweep(sweep, FAR)


def test_sweep_fails_without_groups():
    with pytest.raises(FitError, match="sweep: sweep points are not a table by group"):
        fit.fit_sweep([], FAR)


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def written():
    result = fit.fit_sweep(planted_sweep(fall=group(drift())), FAR)
    return result, json.loads(json.dumps(result.record()))


def test_record_round_trip(written):
    result, record = written
    assert fit.from_record(record) == result
    assert record["tau_direction"] == "rise"
    assert record["directions"]["fall"]["ended_by"] == "drift"
    assert record["directions"]["rise"]["floor_s"] is None


def _drop(key):
    def edit(record):
        del record[key]
    return edit


def _set(path, value):
    def edit(record):
        *parents, last = path
        for name in parents:
            record = record[name]
        record[last] = value
    return edit


def _scale(path, factor):
    def edit(record):
        *parents, last = path
        for name in parents:
            record = record[name]
        record[last] *= factor
    return edit


@pytest.mark.parametrize("edit, message", [
    (_drop("tau_direction"), "fit record: no tau_direction"),
    (_set(("directions", "rise", "tau_s"), "45e-12"), "rise: tau_s is not a finite number"),
    (_set(("directions", "fall", "floor_s"), "none"), "fall: floor_s is not a finite number"),
    (_set(("directions", "fall", "ended_by"), "knee"), "fall: ended_by 'knee' is none of"),
    (_set(("directions", "rise", "rounds"), 2.5), "rise: rounds is not a whole number"),
    (_set(("directions", "rise", "spare"), 1), "rise: unknown key 'spare'"),
    (_set(("directions", "fall", "fitted", 3, "residual"), None),
     "fall: fitted point 3: residual is not a finite number"),
    (_scale(("directions", "rise", "delta_c_s"), 1.01), "rise: delta_c_s .* does not follow"),
    (_set(("tau_direction",), "fall"), "tau_direction is fall, the larger tau is rise's"),
    (_scale(("tau_s",), 2.3026), "fit record: tau_s .* does not follow"),
    (_set(("directions",), {"rise": {}}), "directions: no fall"),
])
def test_record_fails_garbled_field(written, edit, message):
    record = json.loads(json.dumps(written[1]))
    edit(record)
    with pytest.raises(FitError, match=message):
        fit.from_record(record)


# ------------------------------------------------------------------------------
# Falling-edge sweep
# ------------------------------------------------------------------------------

def test_falling_edge_line_recovers_the_planted_slave():
    lines = fit.fit_edge(planted_edge_sweep(), FAR, CLOCK_HIGH, TAU_EDGE)
    for direction in fit.DIRECTIONS:
        line = lines[direction]
        assert line.tau == pytest.approx(TAU_EDGE, rel=1e-9)
        # a' = t_far + t_e + tau' ln w'(t_e), and the line keeps its own far delay
        assert line.intercept == pytest.approx(
            CLOCK_HIGH + TAU_EDGE * math.log(edge_knee(direction)), rel=1e-9)
        assert line.t_far == FAR[direction]
        # the region starts past t_far + t_e + 4 slave tau and runs to the sweep's end
        assert line.delay(line.top) > CLOCK_HIGH + fit.EDGE_SLAVE_TAUS * TAU_EDGE
        assert line.bottom == pytest.approx(1e-20, rel=1e-9)


@pytest.mark.parametrize("slower", ["rise", "fall"])
def test_falling_edge_lines_per_direction(slower):
    sweep = planted_edge_sweep(**{slower: group(planted_edge_delays(slower, 1.1 * TAU_EDGE))})
    lines = fit.fit_edge(sweep, FAR, CLOCK_HIGH, TAU_EDGE)
    taus = {d: lines[d].tau for d in fit.DIRECTIONS}
    assert taus[slower] == pytest.approx(1.1 * TAU_EDGE, rel=1e-9)
    assert taus[next(d for d in fit.DIRECTIONS if d != slower)] == pytest.approx(TAU_EDGE,
                                                                               rel=1e-9)


def test_falling_edge_sweep_without_points_past_the_slave_margin_fails():
    # the slave's growth stops 3 slave tau past the edge, short of the 4 of the rule
    delays = np.minimum(planted_edge_delays("rise"), CLOCK_HIGH + 3 * TAU_EDGE)
    with pytest.raises(FitError, match=r"rise: no captured point lies past t_far \+ t_e \+ 4 "
                                       r"slave tau \(575 ps\)"):
        fit.fit_edge(planted_edge_sweep(rise=group(delays)), FAR, CLOCK_HIGH, TAU_EDGE)


@pytest.mark.parametrize("clock_high, tau_slave, message", [
    (FAR["rise"], TAU_EDGE, "rise: the clock falls 0 ps after t_far"),
    (CLOCK_HIGH, 0.0, "slave tau_ic 0.0 is not positive"),
    (math.nan, TAU_EDGE, "clock_high is not a finite number"),
    (CLOCK_HIGH, None, "tau_slave is not a finite number"),
])
def test_falling_edge_fit_fails_bad_input(clock_high, tau_slave, message):
    with pytest.raises(FitError, match=message):
        fit.fit_edge(planted_edge_sweep(), FAR, clock_high, tau_slave)


def test_falling_edge_record_round_trip():
    lines = fit.fit_edge(planted_edge_sweep(), FAR, CLOCK_HIGH, TAU_EDGE)
    record = json.loads(json.dumps(fit.edge_record(lines, CLOCK_HIGH, TAU_EDGE)))
    back, clock_high, tau_slave = fit.edge_from_record(record)
    assert (clock_high, tau_slave) == (CLOCK_HIGH, TAU_EDGE)
    assert {d: back[d].tau for d in fit.DIRECTIONS} == {d: lines[d].tau for d in fit.DIRECTIONS}
    del record["tau_slave_s"]
    with pytest.raises(FitError, match="no tau_slave_s"):
        fit.edge_from_record(record)
