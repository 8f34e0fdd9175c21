# ==============================================================================
# test_fit.py : resolution and sweep fits on planted points
# ==============================================================================

import json
import math

import numpy as np
import pytest

from flopsettle import fit
from flopsettle.fit import PS, FitError

from conftest import CASES

FOLDER = CASES / "meta_fit"

TAU  = 45 * PS
KNEE = {"rise": 20 * PS, "fall": 35 * PS}
FAR  = {"rise": 200 * PS, "fall": 180 * PS}


def planted_sweep(top=1e-9, count=65):
    """Exact points of the law, eight per decade from top down over eight decades."""
    points = {}
    for direction in fit.DIRECTIONS:
        deltas = top * 10 ** (-np.arange(count) / 8)
        delays = FAR[direction] + TAU * np.log(1 + KNEE[direction] / deltas)
        points[direction] = [{"delta": float(delta), "delay": float(delay)}
                             for delta, delay in zip(deltas, delays)]
    return points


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
    assert result.tau == pytest.approx(TAU, rel=1e-6)
    assert max(abs(r) for r in result.residuals) < 1e-3 * PS


def test_resolution_fit_reports_pair_at_smallest_step():
    result = fit.fit_resolution(planted_steps(minus_shift=3 * PS))
    dv, plus, minus = result.pair
    assert dv == pytest.approx(10e-6)
    assert minus - plus == pytest.approx(3 * PS)
    assert result.pair_spread == pytest.approx(3 / 501.5, rel=1e-6)


def test_resolution_fit_ignores_minus_steps():
    steps = planted_steps()
    for step in steps:
        if step["sign"] == -1:
            step["time"] *= 2
    assert fit.fit_resolution(steps).tau == pytest.approx(TAU, rel=1e-6)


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
    assert result.tau_error == pytest.approx(expected, rel=1e-6)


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
# Sweep fit
# ------------------------------------------------------------------------------

def test_sweep_fit_recovers_planted_tau():
    result = fit.fit_sweep(planted_sweep(), FAR)
    assert result.tau == pytest.approx(TAU, rel=1e-3)
    for direction in fit.DIRECTIONS:
        assert result.delta_c[direction] == pytest.approx(KNEE[direction], rel=1e-3)


def test_sweep_fit_never_sees_playback_points():
    points = planted_sweep()
    for direction in fit.DIRECTIONS:
        for entry in points[direction][1::2]:
            entry["delay"] += 50 * PS
    result = fit.fit_sweep(points, FAR)
    assert result.tau == pytest.approx(TAU, rel=1e-3)
    assert [p.index for p in result.fitted["rise"]] == list(range(0, 65, 2))
    assert [p.index for p in result.playback["fall"]] == list(range(1, 65, 2))


def test_sweep_fit_reports_residuals_and_correlation():
    result = fit.fit_sweep(planted_sweep(), FAR)
    assert set(result.correlation) == {"tau/delta_c_rise", "tau/delta_c_fall",
                                       "delta_c_rise/delta_c_fall"}
    assert all(abs(value) <= 1 for value in result.correlation.values())
    assert [len(result.residuals[d]) for d in fit.DIRECTIONS] == [33, 33]


def test_sweep_fit_passes_noise_just_inside_limit():
    data = case("noise_inside.json")
    result = fit.fit_sweep(data["points"], data["t_far"])
    worst, point = result.worst_residual
    assert 1.95 * PS < abs(worst) <= fit.RESIDUAL_LIMIT
    assert point.name() == "fall #16 (delta 10 ps)"


def test_sweep_fit_fails_noise_just_past_limit():
    data = case("noise_past.json")
    with pytest.raises(FitError, match=r"residual -?2\.02 ps at fall #16 .* past the 2 ps limit"):
        fit.fit_sweep(data["points"], data["t_far"])


@pytest.mark.parametrize("name, message", [
    ("garbled_delay.json", "fall point 3: delay is not a finite number"),
    ("missing_delay.json", "rise point 2: no delay"),
    ("unordered.json", "rise point 2: offset falls by"),
])
def test_sweep_fit_fails_bad_points(name, message):
    data = case(name)
    with pytest.raises(FitError, match=f"{name}: {message}"):
        fit.fit_sweep(data["points"], data["t_far"], str(FOLDER / name))


def test_sweep_fit_fails_missing_far_value():
    with pytest.raises(FitError, match="t_far: no fall"):
        fit.fit_sweep(planted_sweep(), {"rise": FAR["rise"]})


def test_sweep_fit_fails_sparse_sweep():
    points = {direction: entries[::2] for direction, entries in planted_sweep().items()}
    with pytest.raises(FitError, match="rise point 1: .* at least 8 points per decade"):
        fit.fit_sweep(points, FAR)


def test_sweep_fit_leaves_old_side_alone():
    points = planted_sweep()
    points["rise_old"] = [{"delta": 1e-12, "delay": 0.0}]
    assert fit.fit_sweep(points, FAR).tau == pytest.approx(TAU, rel=1e-3)
