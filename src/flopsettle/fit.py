# ==============================================================================
# fit.py : tau from resolution steps and the offset sweep
# ==============================================================================

import dataclasses
import math
from dataclasses import dataclass

import numpy as np
from lmfit.models import LinearModel

PS = 1e-12

DIRECTIONS = ("rise", "fall")
OLD_SIDE   = {"rise": "rise_old", "fall": "fall_old"}
STATUSES   = ("new", "old", "unresolved")

# resolution steps
MIN_STEPS = 3

# sweep layout, largest offset first and evenly in ln delta
NEW_PER_DECADE = 8
OLD_PER_DECADE = 4
STEP_TOLERANCE = 1e-6
MIN_POINTS     = 2

# region and floor
TOP_SLOPES           = 4.0      # excess over t_far at the region top, in reference slopes
SLOW_GROWTH          = 0.5      # bad below this share of the reference slope
FAST_GROWTH          = 1.5      # and above this one
FLOOR_MARGIN         = 100.0    # nothing below this factor over the floor is used
REFERENCE_SPAN       = 10.0     # the reference slope's lowest decade
MIN_REFERENCE_SLOPES = 4
MIN_REGION_POINTS    = 5
MAX_ROUNDS           = 10

# worst residual of a passing line
RESIDUAL_LIMIT = 2e-12

# deltas on one grid point, and derived values in a record
DELTA_MATCH  = 1e-9
RECORD_MATCH = 1e-9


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
    index: int              # place in the sweep order of its group
    delta: float            # s
    delay: float            # s, 0 where Q never crossed
    status: str = "new"

    @property
    def captured(self):
        return self.status == "new"

    def name(self):
        return f"{self.direction} #{self.index} (delta {self.delta / PS:.4g} ps)"


def _read_group(entries, group, per_decade, where):
    if not isinstance(entries, (list, tuple)) or len(entries) < MIN_POINTS:
        raise FitError(f"{where}: {group} needs at least {MIN_POINTS} points")

    read = []
    for index, entry in enumerate(entries):
        place = f"{where}: {group} point {index}"
        delta = _number(entry, "delta", place)
        delay = _number(entry, "delay", place)
        _number(entry, "peak", place)
        status = entry.get("status")
        if status not in STATUSES:
            raise FitError(f"{place}: status {status!r} is none of {', '.join(STATUSES)}")
        if delta <= 0:
            raise FitError(f"{place}: delta {delta:g} s is not positive")
        if delay < 0 or (status == "new" and delay == 0):
            raise FitError(f"{place}: delay {delay:g} s of a {status} point")
        read.append(SweepPoint(group, index, delta, delay, status))

    # one step ratio throughout
    step = read[0].delta / read[1].delta
    if not step > 1 or math.log(10) / math.log(step) < per_decade * (1 - 1e-9):
        raise FitError(f"{where}: {group} point 1: offset falls by {step:.6g}, the sweep "
                       f"needs at least {per_decade} points per decade, largest first")
    for before, point in zip(read[1:], read[2:]):
        ratio = before.delta / point.delta
        if abs(ratio / step - 1) > STEP_TOLERANCE:
            raise FitError(f"{where}: {group} point {point.index}: offset falls by "
                           f"{ratio:.6g}, the points before fall by {step:.6g}")
    return read


def read_sides(sweep, where="sweep"):
    """Both sides of both directions, as (new, old) by direction."""
    if not isinstance(sweep, dict):
        raise FitError(f"{where}: sweep points are not a table by group")

    sides = {}
    for direction in DIRECTIONS:
        new = _read_group(sweep.get(direction), direction, NEW_PER_DECADE, where)
        old = _read_group(sweep.get(OLD_SIDE[direction]), OLD_SIDE[direction], OLD_PER_DECADE,
                          where)
        if not math.isclose(old[0].delta, new[0].delta, rel_tol=DELTA_MATCH):
            raise FitError(f"{where}: {OLD_SIDE[direction]} starts at {old[0].delta:.6g} s, "
                           f"{direction} at {new[0].delta:.6g} s")
        sides[direction] = (new, old)
    return sides


def late_events(old):
    """Old-side points as fit points, where a point with a late return counts as captured."""
    return [SweepPoint(p.direction, p.index, p.delta, p.delay,
                       "new" if p.status == "old" and p.delay > 0 else "old") for p in old]


# the new side's flat stretch
FLAT_DECADES = 2.0      # a stop needs a flat stretch this long, down to the deepest point


def stop_offset(new, old, where="sweep"):
    """Offset below which a direction's new side stops growing, or None.

    A latch whose output already stands past 50% toward the new value at its
    loop's saddle crosses 50% while it relaxes toward that level, before the
    loop decides, so below some offset its new-side delay stays flat and its
    late events are the old side's returns. The new side stops at S when
    every captured point from S down to the deepest one grows by less than
    SLOW_GROWTH of the returns' reference slope per e-fold in size, that
    stretch spans at least FLAT_DECADES and misses the new value nowhere,
    and at least MIN_REGION_POINTS returns lie at or below S. S is the
    deepest point that still grows. A band of the step grid is not flat,
    because its points miss the new value or grow too fast or too slowly
    in turn, so it never stops the new side.
    """
    returns = late_events(old)
    if sum(p.captured for p in returns) < MIN_REGION_POINTS:
        return None
    try:
        slope = reference_slope(returns, where=where)
    except FitError:
        return None
    captured = [p for p in new if p.captured]
    if len(captured) < 2:
        return None
    start = len(captured) - 1
    while start > 0 and abs(local_slope(captured[start - 1], captured[start])) \
            < SLOW_GROWTH * slope:
        start -= 1
    stop, deepest = captured[start], captured[-1]
    if math.log10(stop.delta / deepest.delta) < FLAT_DECADES * (1 - DELTA_MATCH):
        return None
    if any(not p.captured for p in new if deepest.delta <= p.delta <= stop.delta):
        return None
    below = [p for p in returns if p.captured and p.delta <= stop.delta * (1 + DELTA_MATCH)]
    return stop.delta if len(below) >= MIN_REGION_POINTS else None


@dataclass(frozen=True)
class Sides:
    """Both sides of one direction and the choice of the fitted one."""
    new: tuple              # SweepPoint, the new side's group
    old: tuple              # SweepPoint, the old side's group
    stop: float | None      # s, offset below which the new side stops growing

    @property
    def side(self):
        return "new" if self.stop is None else "old"

    @property
    def points(self):
        """The fit points: the new side's, or the returns at and below the stop."""
        if self.stop is None:
            return list(self.new)
        return [p for p in late_events(self.old) if p.delta <= self.stop * (1 + DELTA_MATCH)]

    def old_far(self, t_far):
        """The delay above which the old side's region is chosen.

        Where the new side stops, a return cannot come before the output's own
        crossing on its way toward the saddle level, the new side's flat
        level, which bends the first returns as t_far bends the new side near
        its knee. The region's top on the old side therefore lies its
        reference slopes above that level, taken at the new side's deepest
        captured point.
        """
        if self.stop is None:
            return t_far
        return max(t_far, next(p.delay for p in reversed(self.new) if p.captured))

    @property
    def other(self):
        """The other side's growing points: the returns, or the new side above the stop."""
        if self.stop is None:
            return "old", late_events(self.old)
        return "new", [p for p in self.new if p.delta >= self.stop * (1 - DELTA_MATCH)]


def fitted_sides(sweep, where="sweep"):
    """Both sides of both directions with the stop of each new side, by direction."""
    return {direction: Sides(tuple(new), tuple(old),
                             stop_offset(new, old, f"{where}: {OLD_SIDE[direction]}"))
            for direction, (new, old) in read_sides(sweep, where).items()}


def read_sweep(sweep, where="sweep"):
    """The fit points of both directions, with the other side checked for shape only."""
    return {direction: sides.points for direction, sides in fitted_sides(sweep, where).items()}


def read_far(t_far, where="sweep"):
    values = {}
    for direction in DIRECTIONS:
        values[direction] = _number(t_far, direction, f"{where}: t_far")
        if values[direction] <= 0:
            raise FitError(f"{where}: t_far of {direction} is not positive")
    return values


# ------------------------------------------------------------------------------
# Region and floor
# ------------------------------------------------------------------------------

def local_slope(upper, lower):
    """Growth of the delay per e-fold of delta from upper down to lower."""
    return (lower.delay - upper.delay) / math.log(upper.delta / lower.delta)


class FlatDecade(FitError):
    """The lowest decade of captured points does not grow."""


def reference_slope(points, cut=None, where="sweep"):
    """Median local slope over the lowest decade of captured points at or above cut."""
    captured = [p for p in points
                if p.captured and (cut is None or p.delta >= cut * (1 - DELTA_MATCH))]
    if not captured:
        raise FitError(f"{where}: no captured point for the reference slope")
    lowest = captured[-1].delta
    decade = [p for p in captured if p.delta <= REFERENCE_SPAN * lowest * (1 + DELTA_MATCH)]
    slopes = [local_slope(upper, lower) for upper, lower in zip(decade, decade[1:])]
    if len(slopes) < MIN_REFERENCE_SLOPES:
        raise FitError(f"{where}: {len(slopes)} local slopes in the decade above "
                       f"{lowest:.4g} s, the reference slope needs {MIN_REFERENCE_SLOPES}")
    slope = float(np.median(slopes))
    if not slope > 0:
        raise FlatDecade(f"{where}: reference slope {slope / PS:.4g} ps per e-fold above "
                         f"{lowest:.4g} s is not positive")
    return slope


def scan_floor(points, top, slope):
    """Single bad points and the floor below the point at place top.

    A point is bad when it misses the new value or grows from the last good
    point by less than SLOW_GROWTH or more than FAST_GROWTH reference slopes.
    The growth after a single bad point is taken from the good point before
    it, because its own neighbours share its error.
    """
    low, high = SLOW_GROWTH * slope, FAST_GROWTH * slope
    last, pending, singles = points[top], None, []
    for point in points[top + 1:]:
        bad = not point.captured or not low <= local_slope(last, point) <= high
        if not bad:
            if pending:
                singles.append(pending)
                pending = None
            last = point
        elif pending:
            return singles, pending
        else:
            pending = point
    if pending:
        singles.append(pending)
    return singles, None


def line_residual(points):
    """Worst residual of a line in ln delta through the even places of points.

    The region keeps this line of its own rather than calling fit_line, so the
    choice of region does not follow a change in the fit.
    """
    chosen = points[0::2]
    x = np.log([p.delta for p in chosen])
    y = np.array([p.delay for p in chosen]) / PS
    slope, intercept = np.polyfit(x, y, 1)
    return float(np.max(np.abs(y - (slope * x + intercept)))) * PS


@dataclass(frozen=True)
class Region:
    slope: float            # s per e-fold, the reference slope
    points: tuple           # SweepPoint, in sweep order
    floor: SweepPoint | None
    outliers: tuple         # single bad points inside the region's span
    ended_by: str           # floor, drift, sweep or cycle

    @property
    def key(self):
        return (self.floor.index if self.floor else None,
                tuple(p.index for p in self.points))


def region_round(points, t_far, cut, where="sweep"):
    """One choice of region and floor from the reference slope above cut."""
    slope = reference_slope(points, cut, where)

    # top: first captured point four reference slopes above t_far
    top = next((place for place, p in enumerate(points)
                if p.captured and p.delay - t_far >= TOP_SLOPES * slope), None)
    if top is None:
        raise FitError(f"{where}: no point lies {TOP_SLOPES:g} reference slopes "
                       f"({TOP_SLOPES * slope / PS:.4g} ps) above t_far")

    # floor and the margin above it
    singles, floor = scan_floor(points, top, slope)
    lowest = FLOOR_MARGIN * floor.delta * (1 - DELTA_MATCH) if floor else 0.0
    left_out = {p.index for p in singles}
    candidates = [p for p in points[top:] if p.index not in left_out and p.delta >= lowest]
    if len(candidates) < MIN_REGION_POINTS:
        return None

    # a drifting slope ends the region where the line passes the residual limit
    end, ended_by = len(candidates), "floor" if floor else "sweep"
    for count in range(MIN_REGION_POINTS, len(candidates) + 1):
        if line_residual(candidates[:count]) > RESIDUAL_LIMIT:
            end, ended_by = max(count - 1, MIN_REGION_POINTS), "drift"
            break
    chosen = tuple(candidates[:end])
    inside = tuple(p for p in singles if chosen[-1].delta <= p.delta <= chosen[0].delta)
    return Region(slope, chosen, floor, inside, ended_by)


def _span(region):
    return f"{region.points[0].delta:.4g} to {region.points[-1].delta:.4g} s"


def cycle_region(cycle, count, where="sweep"):
    """The points common to every region of a cycle, judged once more.

    cycle holds (round, region) from the round that round count repeats,
    and rounds that left no region are not in it. The floor is the shallowest
    of the cycle's floors, so the common points keep the floor margin of
    every round. The reference slope is the largest of the cycle's, because
    its round sets the deepest top, which is the top of the common points.
    """
    regions = [region for _, region in cycle]
    if len(regions) == 1:
        region = regions[0]
    else:
        shared = set.intersection(*({p.index for p in member.points} for member in regions))
        chosen = tuple(p for p in regions[0].points if p.index in shared)
        floors = [member.floor for member in regions if member.floor is not None]
        floor = max(floors, key=lambda p: p.delta) if floors else None
        inside = {p.index: p for member in regions for p in member.outliers
                  if chosen and chosen[-1].delta <= p.delta <= chosen[0].delta}
        region = Region(max(member.slope for member in regions), chosen, floor,
                        tuple(inside[index] for index in sorted(inside)), "cycle")

    # judged as a round's region is
    named = (f"{where}: the region cycles through rounds {cycle[0][0]} to {count - 1} "
             f"({', '.join(map(_span, regions))})")
    if len(region.points) < MIN_REGION_POINTS:
        raise FitError(f"{named}, and its {len(region.points)} common points are fewer than "
                       f"the {MIN_REGION_POINTS} of a region")
    residual = line_residual(region.points)
    if residual > RESIDUAL_LIMIT:
        raise FitError(f"{named}, and the line through its {len(region.points)} common points "
                       f"leaves {residual / PS:.4g} ps, past the {RESIDUAL_LIMIT / PS:g} ps limit")
    return region


def choose_region(points, t_far, where="sweep"):
    """Region and floor, repeated from the new cut until they hold still.

    A round that repeats the last round's region ends the search. One that
    repeats an earlier round's region has entered a cycle, because each
    round follows from the region before it, and the region is then that of
    cycle_region. Returns the region and the number of rounds it took.
    """
    cut, last, kept = None, None, []
    for count in range(1, MAX_ROUNDS + 1):
        # A slope that drifts in the deepest decade sets the floor at the
        # region's top and leaves no region, and a latch output that has
        # crossed 50% before its pair decides leaves the deepest decade flat.
        # Either round is taken again with that decade cut off.
        try:
            region = region_round(points, t_far, cut, where)
        except FlatDecade:
            region = None
        if region is None:
            captured = [p.delta for p in points
                        if p.captured and (cut is None or p.delta >= cut * (1 - DELTA_MATCH))]
            cut, last = REFERENCE_SPAN * captured[-1], None
            continue
        if last is not None and region.key == last.key:
            return region, count
        keys = [earlier.key for _, earlier in kept]
        if region.key in keys:
            return cycle_region(kept[keys.index(region.key):], count, where), count
        kept.append((count, region))
        last, cut = region, region.points[-1].delta
    raise FitError(f"{where}: region and floor still changed in round {MAX_ROUNDS}"
                   + (f" (region {_span(kept[-1][1])})" if kept else ", and no round left a "
                      f"region of {MIN_REGION_POINTS} points"))


# ------------------------------------------------------------------------------
# Line per direction
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class LineFit:
    direction: str
    tau: float              # s, minus the slope against ln delta
    tau_error: float        # s, standard error of the fit
    intercept: float        # s, a_d, the line's delay at delta = 1 s
    t_far: float            # s
    top: float              # s, region
    bottom: float           # s
    floor: float | None     # s, none found when None
    reference_slope: float  # s per e-fold
    ended_by: str           # floor, drift, sweep or cycle
    rounds: int
    swept: tuple            # s, largest delta and deepest captured delta
    outliers: tuple         # SweepPoint, left out
    fitted: tuple           # SweepPoint, even places of the region
    fit_residuals: tuple    # s, measured less fitted
    playback: tuple         # SweepPoint, odd places, never fitted
    side: str = "new"       # the sweep side whose late events the line follows
    stop: float | None = None   # s, offset below which the new side stops growing
    spans: tuple = ()       # SideSpan of the fitted side and of the other where it grows
    upper: "LineFit | None" = None  # the new side's line above the stop

    @property
    def delta_c(self):
        return math.exp((self.intercept - self.t_far) / self.tau)

    @property
    def decades(self):
        return math.log10(self.top / self.bottom)

    def delay(self, delta):
        return self.intercept - self.tau * math.log(delta)

    @property
    def playback_residuals(self):
        return tuple(p.delay - self.delay(p.delta) for p in self.playback)

    @property
    def worst_residual(self):
        """Largest fit residual in size and its point."""
        return max(zip(self.fit_residuals, self.fitted), key=lambda pair: abs(pair[0]))


def fit_line(points, where="sweep"):
    """Delay against ln delta by least squares, in ps.

    Returns tau, its standard error, the intercept and the residuals, in s.
    """
    x = np.log([p.delta for p in points])
    y = np.array([p.delay for p in points]) / PS
    model = LinearModel()
    result = model.fit(y, model.guess(y, x=x), x=x)
    slope, intercept = result.params["slope"], result.params["intercept"]
    if slope.stderr is None:
        raise FitError(f"{where}: the line leaves tau undetermined (no standard error)")
    error = slope.stderr * PS
    residuals = tuple(float(r) * PS for r in y - result.best_fit)
    return -slope.value * PS, error, intercept.value * PS, residuals


@dataclass(frozen=True)
class SideSpan:
    """The offsets over which one side's late events grow, where a band of the
    step grid would show, and the floor found there."""
    side: str
    top: float              # s, largest growing point
    bottom: float           # s, the floor, or the deepest growing point where none was found
    floor: float | None     # s

    def observes(self, delta):
        return self.bottom * (1 - DELTA_MATCH) <= delta <= self.top * (1 + DELTA_MATCH)


def side_span(points, t_far, side, region=None, where="sweep"):
    """A side's span from its region choice, None where it leaves no region."""
    if region is None:
        try:
            region, _ = choose_region(points, t_far, where)
        except FitError:
            return None
    captured = [p for p in points if p.captured]
    floor = region.floor.delta if region.floor else None
    return SideSpan(side, captured[0].delta, floor or captured[-1].delta, floor)


def fit_direction(points, t_far, direction, where="sweep", side="new", stop=None, other=None,
                  old_far=None):
    """The line of one direction on its fitted side's points.

    other gives the other side's name and growing points, whose span and
    floor the line keeps beside its own, because the floor is a property of
    the offset and not of a side. old_far is the delay above which the old
    side's region is chosen, t_far where not given.
    """
    old_far = t_far if old_far is None else old_far
    place = f"{where}: {direction}" + ("" if side == "new" else " old side")
    region, rounds = choose_region(points, old_far if side == "old" else t_far, place)
    fitted, playback = region.points[0::2], region.points[1::2]
    tau, error, intercept, residuals = fit_line(fitted, place)
    if not tau > 0:
        raise FitError(f"{place}: the delay does not grow as delta shrinks "
                       f"(tau {tau / PS:.4g} ps)")

    spans = [side_span(points, t_far, side, region)]
    if other is not None:
        other_side, other_points = other
        span = side_span(other_points, old_far if other_side == "old" else t_far, other_side,
                         where=f"{where}: {direction} {other_side} side")
        if span is not None:
            spans.append(span)
    # where the new side stops and holds a region above the stop, the windows
    # above the stop follow its own line
    upper = None
    if side == "old" and len(spans) == 2:
        upper = fit_direction(other[1], t_far, direction, f"{where} above the stop")

    captured = [p for p in points if p.captured]
    line = LineFit(direction, tau, error, intercept, t_far, region.points[0].delta,
                   region.points[-1].delta, region.floor.delta if region.floor else None,
                   region.slope, region.ended_by, rounds,
                   (points[0].delta, captured[-1].delta), region.outliers, fitted, residuals,
                   playback, side, stop, tuple(spans), upper)
    worst, point = line.worst_residual
    if abs(worst) > RESIDUAL_LIMIT:
        raise FitError(f"{place}: line residual {worst / PS:.4g} ps at {point.name()} is "
                       f"past the {RESIDUAL_LIMIT / PS:g} ps limit (tau {tau / PS:.4g} ps)")
    return line


# ------------------------------------------------------------------------------
# Sweep fit
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class SweepFit:
    lines: dict             # LineFit by direction

    @property
    def tau_direction(self):
        """Direction of the larger tau_d, rise on a tie."""
        return max(DIRECTIONS, key=lambda d: self.lines[d].tau)

    @property
    def tau(self):
        return self.lines[self.tau_direction].tau

    @property
    def tau_error(self):
        return self.lines[self.tau_direction].tau_error

    @property
    def smaller_direction(self):
        return next(d for d in DIRECTIONS if d != self.tau_direction)

    @property
    def tau_smaller(self):
        return self.lines[self.smaller_direction].tau

    @property
    def delta_c(self):
        return {d: self.lines[d].delta_c for d in DIRECTIONS}

    @property
    def t_far(self):
        return {d: self.lines[d].t_far for d in DIRECTIONS}

    @property
    def t0(self):
        return 0.5 * (self.lines["rise"].delta_c + self.lines["fall"].delta_c)

    @property
    def top(self):
        """Largest offset of the sweep."""
        return max(self.lines[d].swept[0] for d in DIRECTIONS)

    @property
    def fitted(self):
        return {d: self.lines[d].fitted for d in DIRECTIONS}

    @property
    def playback(self):
        return {d: self.lines[d].playback for d in DIRECTIONS}

    @property
    def worst_residual(self):
        return max((self.lines[d].worst_residual for d in DIRECTIONS),
                   key=lambda pair: abs(pair[0]))

    def delay(self, direction, delta):
        return self.lines[direction].delay(delta)

    def record(self):
        return {"tau_s": self.tau, "tau_direction": self.tau_direction,
                "tau_smaller_s": self.tau_smaller, "t0_s": self.t0,
                "directions": {d: _line_record(self.lines[d]) for d in DIRECTIONS}}


def fit_sweep(sweep, t_far, where="sweep"):
    """A line per direction on its own region, from the sweep groups of stage 5."""
    far = read_far(t_far, where)
    return SweepFit({d: fit_direction(sides.points, far[d], d, where, sides.side, sides.stop,
                                      sides.other, sides.old_far(far[d]))
                     for d, sides in fitted_sides(sweep, where).items()})


# ------------------------------------------------------------------------------
# Falling-edge sweep (the hand-off to the slave)
# ------------------------------------------------------------------------------

# the fitted points lie this many slave tau_ic past the falling edge
EDGE_SLAVE_TAUS = 4


def fit_edge(sweep, t_far, clock_high, tau_slave, where="falling-edge sweep"):
    """The line t_d = a'_d - tau'_d ln(delta) of each direction past the falling edge.

    clock_high is the time from the capture edge to the falling edge, and
    the edge comes t_e,d = clock_high - t_far,d after the direction's far
    delay. The points whose delay exceeds t_far,d + t_e,d + EDGE_SLAVE_TAUS
    tau_slave are fitted by the region and floor rules of the clock-high
    sweep, with the region's top four reference slopes past the edge. Each
    line keeps the direction's own far delay.
    """
    far = read_far(t_far, where)
    clock_high = _number({"clock_high": clock_high}, "clock_high", where)
    tau_slave = _number({"tau_slave": tau_slave}, "tau_slave", where)
    if not tau_slave > 0:
        raise FitError(f"{where}: slave tau_ic {tau_slave!r} is not positive")
    lines = {}
    for direction, sides in fitted_sides(sweep, where).items():
        edge = clock_high - far[direction]
        if not edge > 0:
            raise FitError(f"{where}: {direction}: the clock falls {edge / PS:.4g} ps after "
                           "t_far, before the master has any time of its own")
        threshold = far[direction] + edge + EDGE_SLAVE_TAUS * tau_slave

        def past(points):
            first = next((place for place, p in enumerate(points)
                          if p.captured and p.delay > threshold), None)
            return None if first is None else points[first:]

        points = past(sides.points)
        if points is None:
            raise FitError(f"{where}: {direction}: no captured point lies past t_far + t_e + "
                           f"{EDGE_SLAVE_TAUS} slave tau ({threshold / PS:.6g} ps)")
        other_side, other_points = sides.other
        other_points = past(other_points)
        line = fit_direction(points, far[direction] + edge, direction, where, sides.side,
                             sides.stop, None if other_points is None
                             else (other_side, other_points),
                             sides.old_far(far[direction] + edge))
        lines[direction] = dataclasses.replace(line, t_far=far[direction])
    return lines


def edge_record(lines, clock_high, tau_slave):
    return {"clock_high_s": clock_high, "tau_slave_s": tau_slave,
            "directions": {d: _line_record(lines[d]) for d in DIRECTIONS}}


EDGE_KEYS = ("clock_high_s", "tau_slave_s", "directions")


def edge_from_record(record, where="falling-edge fit record"):
    """The falling-edge lines, the clock high time and the slave tau as stage 6 wrote them."""
    _table(record, EDGE_KEYS, where)
    clock_high = _number(record, "clock_high_s", where)
    tau_slave = _number(record, "tau_slave_s", where)
    if not (clock_high > 0 and tau_slave > 0):
        raise FitError(f"{where}: clock_high_s and tau_slave_s must be positive")
    lines = _table(record["directions"], DIRECTIONS, f"{where}: directions")
    return ({d: _line_back(lines[d], d, f"{where}: {d}") for d in DIRECTIONS}, clock_high,
            tau_slave)


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

LINE_KEYS = ("tau_s", "tau_error_s", "intercept_s", "t_far_s", "delta_c_s", "top_s", "bottom_s",
             "decades", "floor_s", "reference_slope_s", "ended_by", "rounds", "swept_s",
             "outliers", "fitted", "playback", "side", "stop_s", "spans", "upper")
SPAN_KEYS = ("side", "top_s", "bottom_s", "floor_s")
RECORD_KEYS = ("tau_s", "tau_direction", "tau_smaller_s", "t0_s", "directions")
ENDINGS = ("floor", "drift", "sweep", "cycle")


def _point_rows(points, residuals=None):
    rows = [{"index": p.index, "delta": p.delta, "delay": p.delay, "status": p.status}
            for p in points]
    for row, residual in zip(rows, residuals or ()):
        row["residual"] = residual
    return rows


def _line_record(line):
    return {"tau_s": line.tau, "tau_error_s": line.tau_error, "intercept_s": line.intercept,
            "t_far_s": line.t_far, "delta_c_s": line.delta_c, "top_s": line.top,
            "bottom_s": line.bottom, "decades": line.decades, "floor_s": line.floor,
            "reference_slope_s": line.reference_slope, "ended_by": line.ended_by,
            "rounds": line.rounds, "swept_s": list(line.swept),
            "outliers": _point_rows(line.outliers),
            "fitted": _point_rows(line.fitted, line.fit_residuals),
            "playback": _point_rows(line.playback, line.playback_residuals), "side": line.side,
            "stop_s": line.stop,
            "spans": [{"side": span.side, "top_s": span.top, "bottom_s": span.bottom,
                       "floor_s": span.floor} for span in line.spans],
            "upper": None if line.upper is None else _line_record(line.upper)}


def _table(value, keys, where):
    if not isinstance(value, dict):
        raise FitError(f"{where}: not a table")
    missing = [key for key in keys if key not in value]
    extra = sorted(set(value) - set(keys))
    if missing or extra:
        raise FitError(f"{where}: " + ", ".join([f"no {key}" for key in missing] +
                                                [f"unknown key {key!r}" for key in extra]))
    return value


def _matches(stored, derived, what, where):
    if not math.isclose(stored, derived, rel_tol=RECORD_MATCH):
        raise FitError(f"{where}: {what} {stored!r} does not follow from the record "
                       f"({derived!r})")


def _integer(value, what, where):
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FitError(f"{where}: {what} is not a whole number ({value!r})")
    return value


def _points_back(rows, direction, where, residual):
    if not isinstance(rows, list):
        raise FitError(f"{where}: not a list")
    keys = ("index", "delta", "delay", "status") + (("residual",) if residual else ())
    points, residuals = [], []
    for number, row in enumerate(rows):
        place = f"{where} {number}"
        _table(row, keys, place)
        index = _integer(row["index"], "index", place)
        delta = _number(row, "delta", place)
        delay = _number(row, "delay", place)
        if row["status"] not in STATUSES:
            raise FitError(f"{place}: status {row['status']!r} is none of {', '.join(STATUSES)}")
        if delta <= 0:
            raise FitError(f"{place}: delta {delta:g} s is not positive")
        points.append(SweepPoint(direction, index, delta, delay, row["status"]))
        if residual:
            residuals.append(_number(row, "residual", place))
    return tuple(points), tuple(residuals)


def _spans_back(rows, side, where):
    """The spans of a line record: the fitted side's first, the other's at most once."""
    if not isinstance(rows, list) or not 1 <= len(rows) <= 2:
        raise FitError(f"{where}: spans is not a list of one or two sides")
    spans = []
    for number, row in enumerate(rows):
        place = f"{where}: span {number}"
        _table(row, SPAN_KEYS, place)
        if row["side"] not in ("new", "old"):
            raise FitError(f"{place}: side {row['side']!r} is neither new nor old")
        top = _number(row, "top_s", place)
        bottom = _number(row, "bottom_s", place)
        floor = None if row["floor_s"] is None else _number(row, "floor_s", place)
        if not 0 < bottom <= top:
            raise FitError(f"{place}: bottom_s {bottom!r} and top_s {top!r} are not a span")
        if floor is not None and floor != bottom:
            raise FitError(f"{place}: floor_s {floor!r} is not the span's bottom {bottom!r}")
        spans.append(SideSpan(row["side"], top, bottom, floor))
    if spans[0].side != side or len({span.side for span in spans}) != len(spans):
        raise FitError(f"{where}: the spans are not the fitted {side} side's followed by the "
                       "other's")
    return tuple(spans)


def _line_back(entry, direction, where):
    _table(entry, LINE_KEYS, where)
    values = {key: _number(entry, key, where)
              for key in LINE_KEYS if key.endswith("_s")
              and key not in ("floor_s", "swept_s", "stop_s")}
    values["decades"] = _number(entry, "decades", where)
    for key in ("tau_s", "t_far_s", "top_s", "bottom_s", "reference_slope_s"):
        if values[key] <= 0:
            raise FitError(f"{where}: {key} {values[key]!r} is not positive")
    floor = None if entry["floor_s"] is None else _number(entry, "floor_s", where)
    if entry["ended_by"] not in ENDINGS:
        raise FitError(f"{where}: ended_by {entry['ended_by']!r} is none of {', '.join(ENDINGS)}")
    rounds = _integer(entry["rounds"], "rounds", where)
    if entry["side"] not in ("new", "old"):
        raise FitError(f"{where}: side {entry['side']!r} is neither new nor old")
    swept = entry["swept_s"]
    if not isinstance(swept, list) or len(swept) != 2:
        raise FitError(f"{where}: swept_s is not a pair of offsets")
    swept = tuple(_number({"swept_s": value}, "swept_s", where) for value in swept)
    outliers, _ = _points_back(entry["outliers"], direction, f"{where}: outlier", False)
    fitted, residuals = _points_back(entry["fitted"], direction, f"{where}: fitted point", True)
    playback, _ = _points_back(entry["playback"], direction, f"{where}: playback point", True)
    if not fitted or not playback:
        raise FitError(f"{where}: no fitted or no playback points")
    region = fitted + playback
    if values["top_s"] != max(p.delta for p in region) or \
            values["bottom_s"] != min(p.delta for p in region):
        raise FitError(f"{where}: top_s and bottom_s are not the ends of the fitted and "
                       "playback points")

    stop = None if entry["stop_s"] is None else _number(entry, "stop_s", where)
    if (stop is None) != (entry["side"] == "new"):
        raise FitError(f"{where}: a line on the {entry['side']} side with stop_s {stop!r}; "
                       "the old side is fitted where, and only where, the new side stops")
    spans = _spans_back(entry["spans"], entry["side"], where)
    upper = None
    if entry["upper"] is not None:
        upper = _line_back(entry["upper"], direction, f"{where}: above the stop")
        if stop is None or upper.side != "new" or upper.bottom < stop * (1 - DELTA_MATCH):
            raise FitError(f"{where}: the line above the stop is not a new-side line above "
                           f"stop_s {stop!r}")
    elif stop is not None and len(spans) == 2 and spans[1].side == "new":
        raise FitError(f"{where}: the new side holds a region above its stop at {stop!r} s "
                       "and no line there")

    line = LineFit(direction, values["tau_s"], values["tau_error_s"], values["intercept_s"],
                   values["t_far_s"], values["top_s"], values["bottom_s"], floor,
                   values["reference_slope_s"], entry["ended_by"], rounds, swept, outliers,
                   fitted, residuals, playback, entry["side"], stop, spans, upper)
    _matches(values["delta_c_s"], line.delta_c, "delta_c_s", where)
    _matches(values["decades"], line.decades, "decades", where)
    return line


def from_record(record, where="fit record"):
    """A sweep fit as stage 6 wrote it, for the checks of stage 7."""
    _table(record, RECORD_KEYS, where)
    lines = _table(record["directions"], DIRECTIONS, f"{where}: directions")
    fit = SweepFit({d: _line_back(lines[d], d, f"{where}: {d}") for d in DIRECTIONS})

    if record["tau_direction"] not in DIRECTIONS:
        raise FitError(f"{where}: tau_direction {record['tau_direction']!r} is neither rise "
                       "nor fall")
    if record["tau_direction"] != fit.tau_direction and fit.tau != fit.tau_smaller:
        raise FitError(f"{where}: tau_direction is {record['tau_direction']}, the larger "
                       f"tau is {fit.tau_direction}'s")
    _matches(_number(record, "tau_s", where), fit.tau, "tau_s", where)
    _matches(_number(record, "tau_smaller_s", where), fit.tau_smaller, "tau_smaller_s", where)
    _matches(_number(record, "t0_s", where), fit.t0, "t0_s", where)
    return fit
