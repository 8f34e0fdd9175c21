# ==============================================================================
# mtbf.py : MTBF conditions, windows and the MTBF model
# ==============================================================================

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import fit
from .config import ROOT
from .fit import DIRECTIONS

PS = 1e-12

CONDITIONS = ROOT / "conditions.toml"

# resolution times of whole tau use tau_ic on this grid
TAU_GRID = 1e-12

# how a window was read: from the clock-high sweep (swept) or extended past its
# deepest point at tau_d or tau_ic; past the falling edge of the hand-off
# sweep from that sweep (edge_swept) or extended past its deepest point at
# tau'_d or the slave's tau_ic; past a later edge by the hand-off model
EXTENSIONS = ("swept", "tau_d", "tau_ic", "edge_swept", "edge_tau_d", "edge_tau_slave",
              "handoff")

# an edge this close to the hand-off sweep's is the same edge
EDGE_MATCH = 1e-15          # s


class MtbfError(Exception):
    pass


def _finite(value, what, where, positive=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MtbfError(f"{where}: {what} is not a finite number ({value!r})")
    if positive and value <= 0:
        raise MtbfError(f"{where}: {what} {value!r} is not positive")
    return float(value)


# ------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Condition:
    name: str
    clock_hz: float
    data_hz: float
    direct: bool
    resolution_tau: float | None    # resolution time in whole tau
    master_tau: float | None        # clock high this many tau past the far delay
    period: bool                    # resolution time from one clock period
    duty: float | None
    line: int

    @property
    def model_only(self):
        return not self.direct

    @property
    def suffix(self):
        return "_model_only" if self.model_only else ""

    @property
    def column(self):
        return f"log10_mtbf_{self.name}{self.suffix}"

    @property
    def needs_slave(self):
        """The clock falls during the resolution time, so a slave loop holds its end."""
        return self.master_tau is not None or self.period


def applicable(conditions, has_slave):
    """The conditions of a cell; one without a slave loop has no falling-edge part."""
    return [condition for condition in conditions if has_slave or not condition.needs_slave]


_KEYS = {"clock_hz", "data_hz", "resolution_tau", "master_tau", "resolution", "duty", "direct"}

_HEADER = re.compile(r'\s*\[\s*condition\s*\.\s*("?)([^"\]]+)\1\s*\]\s*(#.*)?')
_KEY    = re.compile(r'\s*([A-Za-z0-9_-]+)\s*=')


def _lines(text):
    """Line of each table header and of each key in it, keys outside a table under None."""
    headers, keys, table = {}, {}, None
    for number, line in enumerate(text.splitlines(), 1):
        header = _HEADER.fullmatch(line)
        if header:
            table = header.group(2).strip()
            headers.setdefault(table, number)
        elif line.lstrip().startswith("["):
            table = ""
        else:
            key = _KEY.match(line)
            if key:
                keys.setdefault((table, key.group(1)), number)
    return headers, keys


def load_conditions(path=CONDITIONS):
    """Every [condition.NAME] table, in file order."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError:
        raise MtbfError(f"{path}: conditions file not found") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise MtbfError(f"{path}: {error}") from None
    headers, keys = _lines(text)

    extra = sorted(set(data) - {"condition"})
    if extra:
        line = keys.get((None, extra[0]), 1)
        raise MtbfError(f"{path}:{line}: unknown table or key {extra[0]!r}")
    tables = data.get("condition")
    if not isinstance(tables, dict) or not tables:
        raise MtbfError(f"{path}:1: no [condition.*] tables")

    conditions = []
    for name, table in tables.items():
        header = headers.get(name, 1)
        where = f"{path}:{header}: condition {name}"
        if not isinstance(table, dict):
            raise MtbfError(f"{where}: not a table")

        def place(key):
            return f"{path}:{keys.get((name, key), header)}: condition {name}"

        def number(key, upper=None):
            if key not in table:
                raise MtbfError(f"{where}: no {key}")
            value = table[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value) or value <= 0:
                raise MtbfError(f"{place(key)}: {key} must be a positive number, not {value!r}")
            if upper is not None and value >= upper:
                raise MtbfError(f"{place(key)}: {key} {value:g} is not below {upper:g}")
            return float(value)

        unknown = sorted(set(table) - _KEYS)
        if unknown:
            raise MtbfError(f"{place(unknown[0])}: unknown key {unknown[0]!r}")
        if "direct" not in table:
            raise MtbfError(f"{where}: no direct")
        direct = table["direct"]
        if not isinstance(direct, bool):
            raise MtbfError(f"{place('direct')}: direct must be true or false, not {direct!r}")
        clock = number("clock_hz")
        data_rate = number("data_hz")

        # exactly one way to set the resolution time
        if ("resolution_tau" in table) == ("resolution" in table):
            raise MtbfError(f"{where}: give either resolution_tau or resolution = \"period\"")
        resolution_tau, master_tau, period, duty = None, None, False, None
        if "resolution_tau" in table:
            resolution_tau = number("resolution_tau")
            if "duty" in table:
                raise MtbfError(f"{place('duty')}: duty belongs to resolution = \"period\" only")
            if "master_tau" in table:
                master_tau = number("master_tau", resolution_tau)
        else:
            if table["resolution"] != "period":
                raise MtbfError(f"{place('resolution')}: resolution {table['resolution']!r} is "
                                "not \"period\"")
            if direct:
                raise MtbfError(f"{place('direct')}: a period condition is reported from the "
                                "model only, set direct = false")
            if "master_tau" in table:
                raise MtbfError(f"{place('master_tau')}: master_tau belongs to resolution_tau "
                                "only, a period condition takes its falling edge from duty")
            duty = number("duty", 1.0)
            period = True
        conditions.append(Condition(name, clock, data_rate, direct, resolution_tau, master_tau,
                                    period, duty, header))
    return conditions


# ------------------------------------------------------------------------------
# Timing of a condition
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Timing:
    t_r: float                  # s, resolution time
    clock_high: float | None    # s, capture edge to falling edge, None while high throughout


def tau_step(tau_ic, where="resolution time"):
    """tau_ic on the 1 ps grid, the unit of resolution_tau and master_tau."""
    step = round(_finite(tau_ic, "tau_ic", where) / TAU_GRID) * TAU_GRID
    if step <= 0:
        raise MtbfError(f"{where}: tau_ic {tau_ic!r} rounds to zero on the "
                        f"{TAU_GRID / PS:g} ps grid")
    return step


def far_delay(t_far, where="far delay"):
    """The larger t_far of the two directions, which sets a condition's timing."""
    return max(_finite(t_far.get(d) if isinstance(t_far, dict) else None, f"t_far of {d}",
                       where) for d in DIRECTIONS)


def condition_timing(condition, tau_ic, t_far, setup_time=None, where=None):
    """Resolution time and clock high time of one condition for one cell.

    t_far holds the far delay of each direction, and setup_time is needed by a
    period condition only.
    """
    where = where or f"condition {condition.name}"
    far = far_delay(t_far, where)
    if condition.period:
        if setup_time is None:
            raise MtbfError(f"{where}: a period condition needs the setup time")
        setup_time = _finite(setup_time, "setup time", where, positive=False)
        period = 1 / condition.clock_hz
        t_r = period - far - setup_time
        if t_r <= 0:
            raise MtbfError(f"{where}: the period leaves no time to resolve ({t_r / PS:.4g} ps)")
        return Timing(t_r, condition.duty * period)

    step = tau_step(tau_ic, where)
    clock_high = None if condition.master_tau is None else far + condition.master_tau * step
    return Timing(condition.resolution_tau * step, clock_high)


# the hand-off sweep's clock falls this many tau_ic after the larger far delay
HANDOFF_TAUS = 3


def handoff_clock(tau_ic, t_far, where="hand-off"):
    """Time from the capture edge to the falling edge of the hand-off sweep."""
    return far_delay(t_far, where) + HANDOFF_TAUS * tau_step(tau_ic, where)


def split_time(clock_high, t_far, t_r, where):
    """Part of t_r before the clock's falling edge, None when the edge comes after t_r."""
    if clock_high is None:
        return None
    t_split = clock_high - t_far
    if t_split <= 0:
        raise MtbfError(f"{where}: the clock falls {t_split / PS:.4g} ps after t_far, the "
                        "master has no time of its own")
    if t_split >= t_r:
        return None
    return t_split


# ------------------------------------------------------------------------------
# Hand-off to the slave
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Handoff:
    """The falling-edge sweep of a cell with a slave loop and its lines.

    clock_high is the sweep's time from the capture edge to the falling edge,
    3 tau_ic after the larger far delay. lines holds the falling-edge line of
    each direction (fit.LineFit, with a'_d as intercept, tau'_d as tau and the
    direction's own far delay), sides the sweep's points (Sides by direction)
    and tau_slave the slave loop's tau_ic.
    """
    clock_high: float       # s
    tau_slave: float        # s
    lines: dict
    sides: dict

    def t_e(self, direction):
        """Time from the direction's far delay to the sweep's falling edge."""
        return self.clock_high - self.lines[direction].t_far

    def log_edge_window(self, direction, t_r):
        """ln of w'_d(t_r), the falling-edge line's window."""
        line = self.lines[direction]
        return (line.intercept - line.t_far - t_r) / line.tau

    def factor(self, direction, line):
        """H_d = w'_d(t_e) / w_d(t_e), against the clock-high line of the direction."""
        t_e = self.t_e(direction)
        log_clock_high = math.log(line.delta_c) - t_e / line.tau
        return math.exp(self.log_edge_window(direction, t_e) - log_clock_high)

    @property
    def tau_edge(self):
        """The larger tau'_d."""
        return max(self.lines[d].tau for d in DIRECTIONS)


@dataclass(frozen=True)
class FailedHandoff:
    """A cell with a slave loop whose falling-edge fit failed, with the first error."""
    error: str


# the name of a cell's hand-off: the label of its balance search and sweep in
# stage 5, and of its pending rows, whose listing leaves out every figure past
# the falling edge
HANDOFF = "handoff"


def make_handoff(lines, clock_high, tau_slave, sweep, where="hand-off"):
    """A Handoff from the falling-edge lines of stage 6 and the sweep groups of stage 5."""
    clock_high = _finite(clock_high, "clock high time of the falling-edge sweep", where)
    tau_slave = _finite(tau_slave, "slave tau_ic", where)
    if not isinstance(lines, dict) or sorted(lines) != sorted(DIRECTIONS):
        raise MtbfError(f"{where}: no falling-edge line of each direction")
    return Handoff(clock_high, tau_slave, dict(lines), read_sides(sweep, f"{where}: sweep"))


def _past_edge(handoff, direction, t_f, where):
    """t_e of the hand-off sweep, checked against an edge t_f after the far delay."""
    if handoff is None or isinstance(handoff, FailedHandoff):
        raise MtbfError(f"{where}: the window passes the clock's falling edge and needs the "
                        "hand-off to the slave, which this cell has not measured")
    if direction not in DIRECTIONS:
        raise MtbfError(f"{where}: a window past the falling edge needs its direction, "
                        f"not {direction!r}")
    t_e = handoff.t_e(direction)
    if t_f < t_e - EDGE_MATCH:
        raise MtbfError(f"{where}: the clock falls {t_f / PS:.6g} ps after t_far, before the "
                        f"hand-off sweep's edge at {t_e / PS:.6g} ps, which the model does not "
                        "reach back to")
    return t_e


# ------------------------------------------------------------------------------
# Sweep sides
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Sides:
    new: tuple              # SweepPoint, largest delta first
    old: tuple


def read_sides(sweep, where="sweep"):
    """Both sides of both directions from the sweep groups of stage 5."""
    try:
        both = fit.read_sides(sweep, where)
    except fit.FitError as error:
        raise MtbfError(str(error)) from None
    return {direction: Sides(tuple(new), tuple(old)) for direction, (new, old) in both.items()}


# ------------------------------------------------------------------------------
# Windows
# ------------------------------------------------------------------------------

def crossing(points, target):
    """ln delta at which the delay first reaches target, scanning from the largest delta.

    Interpolates ln delta linearly in the delay between the two neighbouring
    points that straddle target. None when no pair straddles it.
    """
    for upper, lower in zip(points, points[1:]):
        if upper.delay < target <= lower.delay:
            share = (target - upper.delay) / (lower.delay - upper.delay)
            return math.log(upper.delta) + share * math.log(lower.delta / upper.delta)
    return None


def new_side(points, target, tau_extend, where="window"):
    """ln of the new side's window and whether it was read from the sweep.

    Past the deepest captured point the window shrinks at tau_extend.
    """
    captured = [p for p in points if p.captured]
    if not captured:
        raise MtbfError(f"{where}: no captured point on the new side")
    if captured[0].delay >= target:
        raise MtbfError(f"{where}: the delay at the sweep's top ({captured[0].delay / PS:.4g} ps) "
                        f"already reaches the target {target / PS:.4g} ps")
    value = crossing(captured, target)
    if value is not None:
        return value, True
    deepest = captured[-1]
    return math.log(deepest.delta) - (target - deepest.delay) / tau_extend, False


def old_side(points, target):
    """ln of the old side's window from its late events, -inf when none reaches target.

    A first late event already past target is taken at its own delta, because
    the points above it have no delay to interpolate against.
    """
    events = [p for p in points if p.status == "old" and p.delay > 0]
    if not events:
        return -math.inf
    if events[0].delay >= target:
        return math.log(events[0].delta)
    value = crossing(events, target)
    return -math.inf if value is None else value


def holding_sides(sides, target, fitted):
    """The sides of one direction that hold a late event past target, as the sweep shows.

    The fitted side always holds one, because its line carries the window
    past its deepest point. The other side holds one where one of its
    growing points, a captured point on the new side or a return on the
    old, lies past target.
    """
    if fitted not in ("new", "old"):
        raise MtbfError(f"fitted side {fitted!r} is neither new nor old")
    held = []
    for side, points in (("new", sides.new), ("old", fit.late_events(sides.old))):
        if side == fitted or any(p.captured and p.delay > target for p in points):
            held.append(side)
    return held


def _log_sum(first, second):
    high, low = max(first, second), min(first, second)
    if low == -math.inf:
        return high
    return high + math.log1p(math.exp(low - high))


@dataclass(frozen=True)
class Window:
    direction: str
    t_r: float              # s
    target: float           # s, delay at which the sides are read
    new: float              # s, new side at target
    old: float              # s, old side at target, 0 without a late event past it
    log_width: float        # ln of W_d(t_r) in s
    extension: str          # one of EXTENSIONS
    t_split: float | None   # s, part of t_r before the clock's falling edge

    @property
    def width(self):
        return math.exp(self.log_width)


def _read_sides(sides, target, tau_extend, side, place):
    """ln of the new and old side's windows at target, and whether the fitted side was
    read from its points rather than extended past its deepest one."""
    if side == "new":
        log_new, swept = new_side(sides.new, target, tau_extend, place)
        log_old = old_side(sides.old, target)
    else:
        # a first return already past target is taken at its own delta, as
        # old_side takes it
        events = fit.late_events(sides.old)
        returns = [p for p in events if p.captured]
        if returns and returns[0].delay >= target:
            log_old, swept = math.log(returns[0].delta), True
        else:
            log_old, swept = new_side(events, target, tau_extend, f"{place}, old side")
        captured = [p for p in sides.new if p.captured]
        log_new = crossing(captured, target) if captured else None
        log_new = -math.inf if log_new is None else log_new
    return log_new, log_old, swept


def direction_window(sides, t_far, tau_d, tau_ic, t_r, clock_high=None, handoff=None,
                     direction="", where="window", side="new"):
    """W_d(t_r) of one direction from both sides of its sweep.

    tau_ic is the master loop's. clock_high is the time from the capture edge
    to the falling edge. An edge at the hand-off sweep's t_e reads the window
    from both sides of that sweep, extended past its deepest point at the
    larger of tau'_d and the slave's tau_ic. A later edge at t_f carries the
    falling-edge line's window at t_e at tau_ic to t_f and at tau'_d from
    there. side names the side whose late events the line follows.
    """
    if side not in ("new", "old"):
        raise MtbfError(f"{where}: side {side!r} is neither new nor old")
    place = f"{where}: {direction} window at {t_r / PS:.6g} ps" if direction else where
    t_far = _finite(t_far, "t_far", place)
    tau_d = _finite(tau_d, "tau_d", place)
    tau_ic = _finite(tau_ic, "tau_ic", place)
    t_r = _finite(t_r, "t_r", place)
    t_split = split_time(clock_high, t_far, t_r, place)
    target = t_far + t_r

    if t_split is None:
        tau_extend, extender = (tau_d, "tau_d") if tau_d >= tau_ic else (tau_ic, "tau_ic")
        log_new, log_old, swept = _read_sides(sides, target, tau_extend, side, place)
        return Window(direction, t_r, target, math.exp(log_new), math.exp(log_old),
                      _log_sum(log_new, log_old), "swept" if swept else extender, None)

    t_e = _past_edge(handoff, direction, t_split, place)
    line = handoff.lines[direction]
    if abs(t_split - t_e) <= EDGE_MATCH:
        tau_extend, extender = ((line.tau, "edge_tau_d") if line.tau >= handoff.tau_slave
                                else (handoff.tau_slave, "edge_tau_slave"))
        log_new, log_old, swept = _read_sides(handoff.sides[direction], target, tau_extend,
                                              line.side, f"{place}, falling-edge sweep")
        return Window(direction, t_r, target, math.exp(log_new), math.exp(log_old),
                      _log_sum(log_new, log_old), "edge_swept" if swept else extender, t_split)

    log_width = (handoff.log_edge_window(direction, t_e) - (t_split - t_e) / tau_ic
                 - (t_r - t_split) / line.tau)
    return Window(direction, t_r, target, math.exp(log_width), 0.0, log_width, "handoff",
                  t_split)


def line_window(line, t_r, clock_high=None, handoff=None, tau_ic=None, where="window"):
    """w_d(t_r) = delta_c,d exp(-t_r / tau_d); past the falling edge the falling-edge
    line's window at t_e, carried at tau_ic to the edge and at tau'_d past it.

    Where the direction's new side stops growing, a window that the new side's
    own line puts at or above the stop is that line's, and a deeper one the
    old side's line's.
    """
    place = f"{where}: {line.direction} line at {t_r / PS:.6g} ps"
    tau_d = _finite(line.tau, "tau_d", place)
    t_r = _finite(t_r, "t_r", place)
    t_split = split_time(clock_high, _finite(line.t_far, "t_far", place), t_r, place)
    if t_split is None:
        upper = getattr(line, "upper", None)
        if upper is not None:
            above = line_window(upper, t_r, where=where)
            if above >= _finite(line.stop, "stop", place):
                return above
        return _finite(line.delta_c, "delta_c", place) * math.exp(-t_r / tau_d)
    t_e = _past_edge(handoff, line.direction, t_split, place)
    edge = handoff.lines[line.direction]
    if abs(t_split - t_e) <= EDGE_MATCH:
        return math.exp(handoff.log_edge_window(line.direction, t_r))
    tau_ic = _finite(tau_ic, "tau_ic", place)
    return math.exp(handoff.log_edge_window(line.direction, t_e) - (t_split - t_e) / tau_ic
                    - (t_r - t_split) / edge.tau)


# ------------------------------------------------------------------------------
# MTBF
# ------------------------------------------------------------------------------

def t0(delta_c_rise, delta_c_fall):
    return 0.5 * (delta_c_rise + delta_c_fall)


def log10_mtbf(log_rise, log_fall, clock_hz, data_hz):
    """log10 of 2 / (f_clk f_data (W_rise + W_fall)), the windows given as ln in s."""
    return (math.log10(2) - math.log10(clock_hz * data_hz)
            - _log_sum(log_rise, log_fall) / math.log(10))


def log10_mtbf_direct(delta_rise, delta_fall, clock_hz, data_hz):
    """The same formula on the two directions' direct deltas."""
    return log10_mtbf(math.log(delta_rise), math.log(delta_fall), clock_hz, data_hz)


def datasheet_exponent(t_r, tau, t_split=None, tau_edge=None):
    """t_r / tau, with the part after the falling edge at the larger tau'_d."""
    if t_split is None or t_split >= t_r:
        return t_r / tau
    return t_split / tau + (t_r - t_split) / tau_edge


def log10_datasheet(exponent, t0_value, clock_hz, data_hz):
    """log10 of exp(exponent) / (T0 f_clk f_data), without forming the exponential."""
    return exponent / math.log(10) - math.log10(t0_value * clock_hz * data_hz)


@dataclass(frozen=True)
class ConditionMtbf:
    condition: Condition
    timing: Timing
    windows: dict           # Window by direction
    log10_mtbf: float       # log10 s, from the windows
    log10_datasheet: float  # log10 s, exp(t_r / tau) / (T0 f_clk f_data)

    @property
    def extension(self):
        return {d: self.windows[d].extension for d in DIRECTIONS}


def evaluate(condition, sides, sweep_fit, tau_ic, handoff=None, setup_time=None,
             where="mtbf"):
    """Windows and MTBF of one condition for one cell.

    sides comes from read_sides and sweep_fit is a fit.SweepFit. tau_ic is
    the master's. handoff, a Handoff, is needed where a window passes the
    clock's falling edge, and setup_time by a period condition.
    """
    place = f"{where}: condition {condition.name}"
    lines = sweep_fit.lines
    far = {d: lines[d].t_far for d in DIRECTIONS}
    timing = condition_timing(condition, tau_ic, far, setup_time, place)
    windows = {d: direction_window(sides[d], far[d], lines[d].tau, tau_ic, timing.t_r,
                                   timing.clock_high, handoff, d, place, lines[d].side)
               for d in DIRECTIONS}

    # datasheet form, split at the larger far delay, with the larger tau'_d past the edge
    t_split = split_time(timing.clock_high, far_delay(far, place), timing.t_r, place)
    exponent = datasheet_exponent(timing.t_r, sweep_fit.tau, t_split,
                                  None if t_split is None else handoff.tau_edge)
    datasheet = log10_datasheet(exponent, sweep_fit.t0, condition.clock_hz, condition.data_hz)

    value = log10_mtbf(windows["rise"].log_width, windows["fall"].log_width, condition.clock_hz,
                       condition.data_hz)
    return ConditionMtbf(condition, timing, windows, value, datasheet)
