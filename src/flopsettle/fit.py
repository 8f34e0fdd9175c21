# ==============================================================================
# fit.py : tau and knee offsets from steps and sweep
# ==============================================================================

import math
from dataclasses import dataclass

import numpy as np
from lmfit import Minimizer, Parameters
from lmfit.models import LinearModel

PS = 1e-12

DIRECTIONS = ("rise", "fall")

# resolution steps
MIN_STEPS = 3

# sweep layout, largest offset first and evenly in ln delta
POINTS_PER_DECADE = 8
STEP_TOLERANCE    = 1e-6
MIN_POINTS        = 6

# worst residual of a passing sweep fit
RESIDUAL_LIMIT = 2e-12

# knee grid of the start values, reaching this factor past the sweep's offsets
KNEE_SPAN  = 100.0
KNEE_TRIES = 400


class FitError(Exception):
    pass


def _number(entry, key, where):
    if not isinstance(entry, dict) or key not in entry:
        raise FitError(f"{where}: no {key}")
    value = entry[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FitError(f"{where}: {key} is not a finite number ({value!r})")
    return float(value)


# ------------------------------------------------------------------------------
# Law
# ------------------------------------------------------------------------------

def delay_law(delta, tau, delta_c, t_far):
    """Timed delay at an offset delta from the balance point, any one unit of time."""
    return t_far + tau * np.log(1 + delta_c / np.asarray(delta, dtype=float))


# ------------------------------------------------------------------------------
# Resolution steps (.ic method)
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class ResolutionFit:
    tau: float              # s
    tau_error: float        # s, standard error of the fit
    intercept: float        # s, time at dV = 1 V
    steps: tuple            # (dV, time) of the + steps, smallest dV first
    residuals: tuple        # s, measured less fitted, in the order of steps
    pair: tuple             # (dV, time of +, time of -) at the smallest dV

    @property
    def worst_residual(self):
        return max(self.residuals, key=abs)

    @property
    def pair_spread(self):
        """Relative difference of the + and - times at the smallest dV."""
        _, plus, minus = self.pair
        return abs(plus - minus) / (0.5 * (plus + minus))

    def record(self):
        return {"tau_s": self.tau, "tau_error_s": self.tau_error, "intercept_s": self.intercept,
                "steps": [{"dv": dv, "time": time, "residual": residual}
                          for (dv, time), residual in zip(self.steps, self.residuals)],
                "pair": dict(zip(("dv", "time_plus", "time_minus"), self.pair)),
                "pair_spread": self.pair_spread}


def fit_resolution(steps, where="resolution"):
    """tau from the time to resolve against ln dV of the + steps."""
    if not isinstance(steps, (list, tuple)) or not steps:
        raise FitError(f"{where}: no resolution steps")

    # read the steps
    times = {}
    for number, step in enumerate(steps):
        place = f"{where}: step {number}"
        dv = _number(step, "dv", place)
        sign = _number(step, "sign", place)
        time = _number(step, "time", place)
        if dv <= 0:
            raise FitError(f"{place}: dv {dv:g} V is not positive")
        if sign not in (1, -1):
            raise FitError(f"{place}: sign {sign:g} is neither +1 nor -1")
        if time <= 0:
            raise FitError(f"{place}: time {time:g} s is not positive")
        key = (dv, int(sign))
        if key in times:
            raise FitError(f"{place}: dv {dv:g} V with sign {int(sign):+d} appears twice")
        times[key] = time

    plus = sorted((dv, time) for (dv, sign), time in times.items() if sign == 1)
    if len(plus) < MIN_STEPS:
        raise FitError(f"{where}: {len(plus)} + steps, at least {MIN_STEPS} are needed")

    # straight line in ln dV, fitted in ps
    x = np.log([dv for dv, _ in plus])
    y = np.array([time for _, time in plus]) / PS
    model = LinearModel()
    result = model.fit(y, model.guess(y, x=x), x=x)
    slope = result.params["slope"]
    tau = -slope.value * PS
    if not tau > 0:
        raise FitError(f"{where}: the time to resolve does not fall as dV grows "
                       f"(slope {slope.value:.4g} ps per e-fold)")
    error = slope.stderr * PS if slope.stderr is not None else math.nan
    residuals = tuple(float(r) * PS for r in y - result.best_fit)

    # the pair at the smallest step
    smallest, plus_time = plus[0]
    minus = [time for (dv, sign), time in times.items()
             if sign == -1 and math.isclose(dv, smallest, rel_tol=1e-9)]
    if not minus:
        raise FitError(f"{where}: no - step at the smallest dv {smallest:g} V")

    return ResolutionFit(tau, error, result.params["intercept"].value * PS, tuple(plus),
                         residuals, (smallest, plus_time, minus[0]))


# ------------------------------------------------------------------------------
# Sweep points
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class SweepPoint:
    direction: str
    index: int              # place in the sweep order of its direction
    delta: float            # s
    delay: float            # s

    def name(self):
        return f"{self.direction} #{self.index} (delta {self.delta / PS:.4g} ps)"


def read_sweep(points, where="sweep"):
    """The sweep points of both directions, checked for order and spacing.

    Groups other than rise and fall (the old side of the balance point) are
    left to their own checks and not read here.
    """
    if not isinstance(points, dict):
        raise FitError(f"{where}: sweep points are not a table by direction")

    sweep = {}
    for direction in DIRECTIONS:
        entries = points.get(direction)
        if not isinstance(entries, (list, tuple)) or len(entries) < MIN_POINTS:
            raise FitError(f"{where}: {direction} needs at least {MIN_POINTS} points")
        read = []
        for index, entry in enumerate(entries):
            place = f"{where}: {direction} point {index}"
            delta = _number(entry, "delta", place)
            delay = _number(entry, "delay", place)
            if delta <= 0 or delay <= 0:
                raise FitError(f"{place}: delta and delay must be positive")
            read.append(SweepPoint(direction, index, delta, delay))

        # one step ratio throughout, at least eight points per decade
        step = read[0].delta / read[1].delta
        if not step > 1 or math.log(10) / math.log(step) < POINTS_PER_DECADE * (1 - 1e-9):
            raise FitError(f"{where}: {direction} point 1: offset falls by {step:.6g}, the sweep "
                           f"needs at least {POINTS_PER_DECADE} points per decade, largest first")
        for before, point in zip(read[1:], read[2:]):
            ratio = before.delta / point.delta
            if abs(ratio / step - 1) > STEP_TOLERANCE:
                raise FitError(f"{where}: {direction} point {point.index}: offset falls by "
                               f"{ratio:.6g}, the points before fall by {step:.6g}")
        sweep[direction] = read
    return sweep


def _far_values(t_far, where):
    values = {}
    for direction in DIRECTIONS:
        values[direction] = _number(t_far, direction, f"{where}: t_far")
        if values[direction] <= 0:
            raise FitError(f"{where}: t_far of {direction} is not positive")
    return values


# ------------------------------------------------------------------------------
# Sweep fit
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class SweepFit:
    tau: float              # s
    tau_error: float        # s, standard error of the fit
    delta_c: dict           # s, by direction
    t_far: dict             # s, by direction, held in the fit
    fitted: dict            # SweepPoint tuples by direction, even places
    playback: dict          # SweepPoint tuples by direction, odd places
    residuals: dict         # s, measured less fitted, by direction
    correlation: dict       # "a/b" -> correlation of two fitted parameters

    @property
    def t0(self):
        return 0.5 * (self.delta_c["rise"] + self.delta_c["fall"])

    @property
    def top(self):
        """Largest offset of the sweep."""
        return max(points[0].delta for points in list(self.fitted.values()) if points)

    @property
    def worst_residual(self):
        """Largest residual in size and its point."""
        pairs = [(residual, point) for direction in DIRECTIONS
                 for residual, point in zip(self.residuals[direction], self.fitted[direction])]
        return max(pairs, key=lambda pair: abs(pair[0]))

    def delay(self, direction, delta):
        return float(delay_law(delta / PS, self.tau / PS, self.delta_c[direction] / PS,
                               self.t_far[direction] / PS)) * PS

    def record(self):
        worst, point = self.worst_residual

        def listing(points, residuals=None):
            rows = [{"index": p.index, "delta": p.delta, "delay": p.delay} for p in points]
            for row, residual in zip(rows, residuals or ()):
                row["residual"] = residual
            return rows

        return {"tau_s": self.tau, "tau_error_s": self.tau_error, "t0_s": self.t0,
                "delta_c_s": dict(self.delta_c), "t_far_s": dict(self.t_far),
                "worst_residual_s": worst, "worst_point": point.name(),
                "correlation": dict(self.correlation),
                "fitted": {d: listing(self.fitted[d], self.residuals[d]) for d in DIRECTIONS},
                "playback": {d: listing(self.playback[d]) for d in DIRECTIONS}}


def _start(fitted, t_far):
    """Start values in ps: the best knee per direction on a grid, tau by least squares."""
    deltas = np.concatenate([fitted[d][0] for d in DIRECTIONS])
    knees = np.geomspace(deltas.min() / KNEE_SPAN, deltas.max() * KNEE_SPAN, KNEE_TRIES)
    taus, best = [], {}
    for direction in DIRECTIONS:
        delta, delay = fitted[direction]
        excess = delay - t_far[direction]

        # the law is linear in tau once the knee is fixed
        shape = delay_law(delta[None, :], 1.0, knees[:, None], 0.0)
        tau = (shape @ excess) / np.einsum("ij,ij->i", shape, shape)
        error = np.sum((excess[None, :] - tau[:, None] * shape) ** 2, axis=1)
        choice = int(np.argmin(np.where(tau > 0, error, np.inf)))
        taus.append(tau[choice])
        best[direction] = knees[choice]
    return max(float(np.mean(taus)), 1e-3), best


def _residual(params, fitted):
    values = params.valuesdict()
    parts = []
    for direction in DIRECTIONS:
        delta, delay = fitted[direction]
        model = delay_law(delta, values["tau"], values[f"delta_c_{direction}"],
                          values[f"t_far_{direction}"])
        parts.append(delay - model)
    return np.concatenate(parts)


def fit_sweep(points, t_far, where="sweep"):
    """tau and both knee offsets from the even places of both directions' sweeps.

    points holds {"delta", "delay"} lists by direction in sweep order, and t_far
    the far clock-to-Q by direction, all in seconds.
    """
    sweep = read_sweep(points, where)
    t_far = _far_values(t_far, where)
    fitted = {d: tuple(p for p in sweep[d] if p.index % 2 == 0) for d in DIRECTIONS}
    playback = {d: tuple(p for p in sweep[d] if p.index % 2 == 1) for d in DIRECTIONS}

    # fit in ps, with the far values held
    arrays = {d: (np.array([p.delta for p in fitted[d]]) / PS,
                  np.array([p.delay for p in fitted[d]]) / PS) for d in DIRECTIONS}
    far = {d: t_far[d] / PS for d in DIRECTIONS}
    tau, knees = _start(arrays, far)
    params = Parameters()
    params.add("tau", value=tau, min=0)
    for direction in DIRECTIONS:
        params.add(f"delta_c_{direction}", value=knees[direction], min=0)
        params.add(f"t_far_{direction}", value=far[direction], vary=False)
    result = Minimizer(_residual, params, fcn_args=(arrays,)).minimize(method="leastsq")
    if not result.success:
        raise FitError(f"{where}: sweep fit did not converge ({result.message})")
    if result.covar is None:
        raise FitError(f"{where}: sweep fit leaves tau and the knee offsets undetermined")

    values = result.params
    names = ["tau"] + [f"delta_c_{d}" for d in DIRECTIONS]
    correlation = {}
    for position, first in enumerate(names):
        for second in names[position + 1:]:
            correl = values[first].correl or {}
            correlation[f"{first}/{second}"] = float(correl.get(second, math.nan))

    residuals, start = {}, 0
    for direction in DIRECTIONS:
        count = len(fitted[direction])
        residuals[direction] = tuple(float(r) * PS for r in result.residual[start:start + count])
        start += count

    tau_error = values["tau"].stderr * PS if values["tau"].stderr is not None else math.nan
    fit = SweepFit(values["tau"].value * PS, tau_error,
                   {d: values[f"delta_c_{d}"].value * PS for d in DIRECTIONS}, t_far,
                   fitted, playback, residuals, correlation)

    worst, point = fit.worst_residual
    if abs(worst) > RESIDUAL_LIMIT:
        raise FitError(f"{where}: sweep fit residual {worst / PS:.4g} ps at {point.name()} is "
                       f"past the {RESIDUAL_LIMIT / PS:g} ps limit (tau {fit.tau / PS:.4g} ps)")
    return fit


def from_record(record, where="fit record"):
    """A sweep fit as stage 6 wrote it, for the checks of stage 7."""
    try:
        def points(listing, direction):
            return tuple(SweepPoint(direction, int(p["index"]), float(p["delta"]), float(p["delay"]))
                         for p in listing[direction])

        fitted = {d: points(record["fitted"], d) for d in DIRECTIONS}
        playback = {d: points(record["playback"], d) for d in DIRECTIONS}
        residuals = {d: tuple(float(p["residual"]) for p in record["fitted"][d]) for d in DIRECTIONS}
        return SweepFit(float(record["tau_s"]), float(record["tau_error_s"]),
                        {d: float(record["delta_c_s"][d]) for d in DIRECTIONS},
                        {d: float(record["t_far_s"][d]) for d in DIRECTIONS},
                        fitted, playback, residuals, dict(record["correlation"]))
    except (KeyError, TypeError, ValueError) as error:
        raise FitError(f"{where}: fit record is incomplete ({error!r})") from None
