# ==============================================================================
# metacheck.py : checks of tau, playback, region, MTBF, windows and floor
# ==============================================================================

import dataclasses
import math
from dataclasses import dataclass
from pathlib import Path

from . import fit as fit_module
from . import mtbf
from .fit import DIRECTIONS, PS

# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

TAU_LIMIT       = 0.05      # |tau_fit - tau_ic| / tau_ic
PLAYBACK_SHARE  = 0.05      # of the simulated delay
PLAYBACK_FLOOR  = 2e-12     # s, when larger than the share
REGION_DECADES  = 4.0       # least span of the fitted tau's region
DECADE_LIMIT    = 0.3       # log10 MTBF, windows against direct deltas
WINDOW_LIMIT    = 0.10      # |line - direct| / direct
FLOOR_FACTOR    = 100.0     # least direct delta over the floor
EDGE_DECADES    = 2.0       # least span of the larger tau'_d's region past the falling edge

CHECKS     = ("tau", "playback", "region", "handoff", "mtbf", "window", "floor")
FIT_CHECKS = ("tau", "playback", "region", "handoff")

# a direct record made at another resolution time or clock than the condition's is stale
TIMING_MATCH = 1e-15        # s


class CheckError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    cell: str
    check: str          # one of CHECKS
    figure: str
    value: str
    limit: str
    error: float        # figure judged, in the unit of bound
    bound: float
    passed: bool
    worst: str = ""     # item a check took as its worst
    bounded: bool = True
    listed: bool = False    # a miss whose figure is left out and on the pending list


def _finite(value, what, where, positive=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CheckError(f"{where}: {what} is not a finite number ({value!r})")
    if positive and value <= 0:
        raise CheckError(f"{where}: {what} {value!r} is not positive")
    return float(value)


def _line(fit, direction, where):
    lines = getattr(fit, "lines", None)
    line = lines.get(direction) if isinstance(lines, dict) else None
    if line is None:
        raise CheckError(f"{where}: the fit has no {direction} line")
    return line


def _taus(fit, where):
    return {d: _finite(getattr(_line(fit, d, where), "tau", None), f"{d} tau", where)
            for d in DIRECTIONS}


# ------------------------------------------------------------------------------
# Check 1: tau by two methods
# ------------------------------------------------------------------------------

def check_tau(cell, tau_ic, fit, where="check"):
    """The fitted tau (the larger tau_d) against tau_ic, and the smaller tau_d as a report row."""
    tau_ic = _finite(tau_ic, "tau_ic", where)
    taus = _taus(fit, where)
    larger = max(DIRECTIONS, key=lambda d: taus[d])
    smaller = next(d for d in DIRECTIONS if d != larger)

    difference = (taus[larger] - tau_ic) / tau_ic
    error = abs(difference)
    value = (f"tau_ic {tau_ic / PS:.4g} ps, tau_{larger} {taus[larger] / PS:.4g} ps, "
             f"{100 * difference:+.3g} %")
    rows = [Row(cell, "tau", "tau_fit/tau_ic", value, f"{100 * TAU_LIMIT:g} %", error,
                TAU_LIMIT, error <= TAU_LIMIT, f"tau_{larger}")]

    # the smaller slope is published without a bound
    other = (taus[smaller] - tau_ic) / tau_ic
    value = (f"tau_ic {tau_ic / PS:.4g} ps, tau_{smaller} {taus[smaller] / PS:.4g} ps, "
             f"{100 * other:+.3g} %")
    rows.append(Row(cell, "tau", "tau_smaller/tau_ic", value, "none", other, math.inf, True,
                    f"tau_{smaller}", bounded=False))
    return rows


# ------------------------------------------------------------------------------
# Check 2: playback
# ------------------------------------------------------------------------------

def playback_bound(delay):
    return max(PLAYBACK_SHARE * delay, PLAYBACK_FLOOR)


def check_playback(cell, fit, where="check"):
    """One row for the playback point furthest past its own bound, over both directions.

    The line is evaluated afresh at every playback point, and the residuals
    stored with the fit are not used.
    """
    worst = None
    for direction in DIRECTIONS:
        line = _line(fit, direction, where)
        points = getattr(line, "playback", None)
        if not points:
            raise CheckError(f"{where}: no {direction} playback points")
        for point in points:
            place = f"{where}: playback {direction} #{getattr(point, 'index', '?')}"
            delta = _finite(getattr(point, "delta", None), "delta", place)
            delay = _finite(getattr(point, "delay", None), "delay", place)
            model = _finite(line.delay(delta), "line delay", place)
            error = abs(delay - model)
            bound = playback_bound(delay)
            if worst is None or error / bound > worst[0] / worst[1]:
                worst = (error, bound, point)

    error, bound, point = worst
    value = f"{error / PS:.4g} ps off {point.delay / PS:.4g} ps"
    limit = f"{100 * PLAYBACK_SHARE:g} % or {PLAYBACK_FLOOR / PS:g} ps"
    return [Row(cell, "playback", "playback/worst", value, limit, error, bound, error <= bound,
                point.name())]


# ------------------------------------------------------------------------------
# Check 3: fit region
# ------------------------------------------------------------------------------

def check_region(cell, fit, where="check", least=REGION_DECADES):
    """Span of the region of the direction that gives the fitted tau."""
    taus = _taus(fit, where)
    direction = max(DIRECTIONS, key=lambda d: taus[d])
    line = _line(fit, direction, where)
    place = f"{where}: {direction} region"
    top = _finite(getattr(line, "top", None), "top", place)
    bottom = _finite(getattr(line, "bottom", None), "bottom", place)
    if bottom > top:
        raise CheckError(f"{place}: bottom {bottom:.4g} s lies above top {top:.4g} s")
    decades = math.log10(top / bottom)
    floor = getattr(line, "floor", None)
    floor = "no floor" if floor is None else f"floor {_finite(floor, 'floor', place):.3g} s"
    value = (f"{decades:.3f} decades, {top:.3g} to {bottom:.3g} s, {floor}, "
             f"ended by {getattr(line, 'ended_by', '?')}")
    return [Row(cell, "region", f"region/{direction}", value, f"at least {least:g} decades",
                decades, least, decades >= least, direction)]


# ------------------------------------------------------------------------------
# Check 4: hand-off to the slave
# ------------------------------------------------------------------------------

def check_handoff(cell, handoff, where="check"):
    """The falling-edge lines of a cell with a slave loop, as the clock-high ones are
    checked: the larger tau'_d against the slave's tau_ic within 5%, the playback
    within 5% or 2 ps, and the larger tau'_d's region over two decades. A cell
    with one loop has no rows."""
    if handoff is None:
        return []
    if isinstance(handoff, mtbf.FailedHandoff):
        return [Row(cell, "handoff", "handoff/fit", f"no falling-edge line: "
                    f"{handoff.error.splitlines()[0]}", "a fit", math.inf, 0.0, False)]
    place = f"{where}: hand-off"
    lines = getattr(handoff, "lines", None)
    if not isinstance(lines, dict):
        raise CheckError(f"{place}: no falling-edge lines")
    edge = fit_module.SweepFit(lines)
    rows = (check_tau(cell, getattr(handoff, "tau_slave", None), edge, place)
            + check_playback(cell, edge, place)
            + check_region(cell, edge, place, EDGE_DECADES))
    names = {"tau_fit/tau_ic": "tau_edge/tau_slave", "tau_smaller/tau_ic": "tau_edge_smaller/tau_slave",
             "playback/worst": "playback_edge/worst"}
    renamed = []
    for row in rows:
        figure = names.get(row.figure, row.figure.replace("region/", "region_edge/"))
        value = row.value.replace("tau_ic ", "slave tau_ic ").replace("tau_rise", "tau'_rise") \
            .replace("tau_fall", "tau'_fall")
        renamed.append(dataclasses.replace(row, check="handoff", figure=figure, value=value))
    return renamed


# ------------------------------------------------------------------------------
# Direct windows
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Direct:
    condition: mtbf.Condition
    t_r: float              # s
    clock_high: float | None
    deltas: dict | None     # s, new-side offset by direction, None where the search failed
    error: str | None = None    # first error of a failed search


def _no_window(cell, record, check, figure, limit, error, bound, handoff=None):
    """The failed row of a condition whose direct search failed, or whose window passes
    a falling edge of a cell whose hand-off fit failed, with the first error."""
    if record.error is not None:
        value = f"no direct window: {record.error.splitlines()[0]}"
    else:
        value = f"no hand-off to the slave: {handoff.error.splitlines()[0]}"
    return Row(cell, check, f"{figure}/{record.condition.name}", value, limit, error, bound,
               False)


def _unjudged(record, handoff):
    """The direct search failed, or the window passes a falling edge of a cell whose
    hand-off fit failed."""
    return record.error is not None or (record.clock_high is not None
                                        and isinstance(handoff, mtbf.FailedHandoff))


def _far(fit, where):
    return {d: _finite(getattr(_line(fit, d, where), "t_far", None), f"{d} t_far", where)
            for d in DIRECTIONS}


def _same_time(measured, expected):
    if measured is None or expected is None:
        return measured is None and expected is None
    return abs(measured - expected) <= TIMING_MATCH


def _time_text(value):
    return "high throughout" if value is None else f"{value / PS:.6g} ps"


def _direct(direct, condition, tau_ic, fit, where):
    """The direct record of one condition, checked against the condition's own timing.

    A record is {"t_r": s, "clock_high": s or None, "rise": s, "fall": s}
    under the condition's name.
    """
    place = f"{where}: direct window {condition.name}"
    if not isinstance(direct, dict):
        raise CheckError(f"{where}: no direct window records")
    record = direct.get(condition.name)
    if not isinstance(record, dict):
        raise CheckError(f"{place}: no record")
    t_r = _finite(record.get("t_r"), "t_r", place)
    if "clock_high" not in record:
        raise CheckError(f"{place}: no clock_high")
    clock_high = record["clock_high"]
    if clock_high is not None:
        clock_high = _finite(clock_high, "clock_high", place)
    error = record.get("error")
    if error is not None:
        if not isinstance(error, str) or not error.strip():
            raise CheckError(f"{place}: the error of a failed search is {error!r}")
        if any(d in record for d in DIRECTIONS):
            raise CheckError(f"{place}: a failed search holds a window")
        deltas = None
    else:
        deltas = {d: _finite(record.get(d), f"{d} delta", place) for d in DIRECTIONS}

    # stale against the condition
    try:
        timing = mtbf.condition_timing(condition, tau_ic, _far(fit, where), where=place)
    except mtbf.MtbfError as error:
        raise CheckError(str(error)) from None
    if not _same_time(t_r, timing.t_r):
        raise CheckError(f"{place}: measured at t_r {t_r / PS:.6g} ps, the condition asks for "
                         f"{timing.t_r / PS:.6g} ps")
    if not _same_time(clock_high, timing.clock_high):
        raise CheckError(f"{place}: measured with the clock {_time_text(clock_high)}, the "
                         f"condition asks for {_time_text(timing.clock_high)}")
    return Direct(condition, t_r, clock_high, deltas, error)


def _direct_records(direct, conditions, tau_ic, fit, where):
    if conditions is None:
        raise CheckError(f"{where}: no MTBF conditions")
    chosen = [condition for condition in conditions if condition.direct]
    if not chosen:
        raise CheckError(f"{where}: no direct condition to check")
    return [_direct(direct, condition, tau_ic, fit, where) for condition in chosen]


# ------------------------------------------------------------------------------
# Check 5: MTBF from the windows against the direct deltas
# ------------------------------------------------------------------------------

def check_mtbf(cell, fit, tau_ic, direct, conditions, sweep, handoff=None, where="check"):
    """One row per direct condition, log10 MTBF from the windows against the direct one.

    sweep holds the sweep groups of stage 5, which the windows are read from.
    """
    tau_ic = _finite(tau_ic, "tau_ic", where)
    records = _direct_records(direct, conditions, tau_ic, fit, where)
    if sweep is None:
        raise CheckError(f"{where}: no sweep points to read the windows from")
    try:
        sides = mtbf.read_sides(sweep, f"{where}: sweep")
    except mtbf.MtbfError as error:
        raise CheckError(str(error)) from None

    rows = []
    for record in records:
        condition = record.condition
        if _unjudged(record, handoff):
            rows.append(_no_window(cell, record, "mtbf", "log10_mtbf", f"{DECADE_LIMIT:g} decades",
                                   math.inf, DECADE_LIMIT, handoff))
            continue
        try:
            result = mtbf.evaluate(condition, sides, fit, tau_ic, handoff, where=where)
        except mtbf.MtbfError as error:
            raise CheckError(str(error)) from None
        measured = mtbf.log10_mtbf_direct(record.deltas["rise"], record.deltas["fall"],
                                          condition.clock_hz, condition.data_hz)
        difference = result.log10_mtbf - measured
        error = abs(difference)
        value = (f"windows {result.log10_mtbf:.4f}, direct {measured:.4f} log10 s, "
                 f"{difference:+.3f} decades at {record.t_r / PS:.6g} ps")
        rows.append(Row(cell, "mtbf", f"log10_mtbf/{condition.name}", value,
                        f"{DECADE_LIMIT:g} decades", error, DECADE_LIMIT, error <= DECADE_LIMIT))
    return rows


# ------------------------------------------------------------------------------
# Check 6: line's window against the direct delta
# ------------------------------------------------------------------------------

def check_window(cell, fit, tau_ic, direct, conditions, handoff=None, where="check"):
    """One row per direct condition, for the direction furthest from its direct delta.

    Past the clock's falling edge the line's window is the hand-off model's.
    """
    tau_ic = _finite(tau_ic, "tau_ic", where)
    rows = []
    for record in _direct_records(direct, conditions, tau_ic, fit, where):
        if _unjudged(record, handoff):
            rows.append(_no_window(cell, record, "window", "window", f"{100 * WINDOW_LIMIT:g} %",
                                   math.inf, WINDOW_LIMIT, handoff))
            continue
        errors, parts = {}, []
        for direction in DIRECTIONS:
            try:
                line = mtbf.line_window(_line(fit, direction, where), record.t_r,
                                        record.clock_high, handoff, tau_ic,
                                        f"{where}: {record.condition.name}")
            except mtbf.MtbfError as error:
                raise CheckError(str(error)) from None
            measured = record.deltas[direction]
            errors[direction] = (line - measured) / measured
            parts.append(f"{direction} line {line:.4g} s, direct {measured:.4g} s, "
                         f"{100 * errors[direction]:+.3g} %")
        worst = max(DIRECTIONS, key=lambda d: abs(errors[d]))
        error = abs(errors[worst])
        rows.append(Row(cell, "window", f"window/{record.condition.name}", "; ".join(parts),
                        f"{100 * WINDOW_LIMIT:g} %", error, WINDOW_LIMIT,
                        error <= WINDOW_LIMIT, worst))
    return rows


# ------------------------------------------------------------------------------
# Check 7: direct deltas above the floor
# ------------------------------------------------------------------------------

def _spans(fit, where):
    """The side spans of each direction's line, checked for shape."""
    spans = {}
    for direction in DIRECTIONS:
        line = _line(fit, direction, where)
        given = getattr(line, "spans", None)
        if not isinstance(given, (list, tuple)) or not given:
            raise CheckError(f"{where}: {direction} floor: the line holds no side spans")
        for span in given:
            place = f"{where}: {direction} floor: {getattr(span, 'side', '?')} side"
            if span.floor is not None:
                _finite(span.floor, "floor", place)
            top = _finite(getattr(span, "top", None), "top", place)
            bottom = _finite(getattr(span, "bottom", None), "bottom", place)
            if bottom > top:
                raise CheckError(f"{place}: bottom {bottom:.4g} s lies above top {top:.4g} s")
        spans[direction] = tuple(given)
    return spans


def floor_reference(spans, window):
    """The offset that a direct window is held against, its words, and whether a side
    observes the offset a hundred times below the window.

    The floor is a property of delta and not of a side: a flat side cannot
    show a band, because every point there already grows by about zero.
    The window is held against the shallower floor found on either side,
    and where neither found one, against the deepest offset that a side
    observes. A side observes the offsets over which its late events grow,
    and the check needs one that observes window / FLOOR_FACTOR, where a
    band would first matter (flopsettle architecture, Section 5.7).
    """
    reach = window / FLOOR_FACTOR
    observers = [span for span in spans if span.observes(reach)]
    floors = [span for span in spans if span.floor is not None]
    if floors:
        chosen = max(floors, key=lambda span: span.floor)
        return chosen.floor, f"the {chosen.side} side's floor {chosen.floor:.3g} s", \
            bool(observers)
    chosen = min(observers or spans, key=lambda span: span.bottom)
    return (chosen.bottom, f"the {chosen.side} side's deepest growing delta "
            f"{chosen.bottom:.3g} s (no floor on either side)", bool(observers))


def check_floor(cell, fit, tau_ic, direct, conditions, handoff=None, where="check"):
    """One row per direct condition for the direction closest to its floor.

    Each direction's window is held against floor_reference of its line's
    side spans, and a window that no side observes fails whatever its ratio.
    A window past the clock's falling edge is held against the spans of the
    falling-edge lines.
    """
    tau_ic = _finite(tau_ic, "tau_ic", where)
    clock_high = _spans(fit, where)
    edge = None
    if isinstance(handoff, mtbf.Handoff):
        edge = _spans(fit_module.SweepFit(handoff.lines), f"{where}: falling-edge")

    rows = []
    for record in _direct_records(direct, conditions, tau_ic, fit, where):
        if _unjudged(record, handoff):
            rows.append(_no_window(cell, record, "floor", "floor",
                                   f"at least {FLOOR_FACTOR:g} times", 0.0, FLOOR_FACTOR,
                                   handoff))
            continue
        spans, label = clock_high, ""
        if record.clock_high is not None:
            if edge is None:
                raise CheckError(f"{where}: direct window {record.condition.name} passes the "
                                 "clock's falling edge, and the cell has no falling-edge sweep")
            spans, label = edge, "falling-edge sweep: "
        ratios, observed, parts = {}, {}, []
        for d in DIRECTIONS:
            window = record.deltas[d]
            value, words, observed[d] = floor_reference(spans[d], window)
            ratios[d] = window / value
            parts.append(f"{d} {window:.4g} s, {ratios[d]:.4g} times {label}{words}"
                         + ("" if observed[d] else
                            f", and no side observes {window / FLOOR_FACTOR:.3g} s"))
        # a direction that no side observes is worse than one that is observed,
        # and of two alike the one nearer its floor is the worse
        unseen = [d for d in DIRECTIONS if not observed[d]]
        worst = min(unseen or DIRECTIONS, key=lambda d: ratios[d])
        passed = not unseen and ratios[worst] >= FLOOR_FACTOR
        rows.append(Row(cell, "floor", f"floor/{record.condition.name}", "; ".join(parts),
                        f"at least {FLOOR_FACTOR:g} times", ratios[worst], FLOOR_FACTOR,
                        passed, worst))
    return rows


# ------------------------------------------------------------------------------
# All checks and report
# ------------------------------------------------------------------------------

def run_checks(cell, tau_ic, fit, direct=None, conditions=None, where="check", checks=CHECKS,
               sweep=None, handoff=None):
    """Rows of the chosen checks, in the order of CHECKS.

    direct holds the direct window records by condition name, and with the
    conditions it is needed by the mtbf, window and floor checks. sweep, the
    sweep groups of stage 5, is needed by the mtbf check. handoff, an
    mtbf.Handoff, is the falling-edge sweep of a cell with a slave loop, which
    the handoff check judges and every direct condition whose clock falls
    inside its resolution time needs.
    """
    chosen = tuple(checks) if isinstance(checks, (list, tuple)) else ()
    unknown = [name for name in chosen if name not in CHECKS]
    if not chosen or unknown:
        raise CheckError(f"{where}: checks {checks!r} are not a selection of "
                         f"{', '.join(CHECKS)}")
    runs = {"tau": lambda: check_tau(cell, tau_ic, fit, where),
            "playback": lambda: check_playback(cell, fit, where),
            "region": lambda: check_region(cell, fit, where),
            "handoff": lambda: check_handoff(cell, handoff, where),
            "mtbf": lambda: check_mtbf(cell, fit, tau_ic, direct, conditions, sweep, handoff,
                                       where),
            "window": lambda: check_window(cell, fit, tau_ic, direct, conditions, handoff,
                                           where),
            "floor": lambda: check_floor(cell, fit, tau_ic, direct, conditions, handoff,
                                         where)}
    rows = []
    for name in CHECKS:
        if name in chosen:
            rows += runs[name]()
    return rows


HEADER = ("cell", "check", "figure", "value", "limit", "worst", "result")


def _cells(row, failed="fail"):
    result = ("listed" if row.listed else "report") if not row.bounded \
        else "pass" if row.passed else failed
    return (row.cell, row.check, row.figure, row.value, row.limit, row.worst or "-", result)


def write_report(path, rows):
    path = Path(path)
    lines = ["\t".join(HEADER)] + ["\t".join(_cells(row)) for row in rows]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def format_rows(rows):
    """The rows as an aligned text table."""
    body = [_cells(row, "FAIL") for row in rows]
    widths = [max(len(line[i]) for line in [HEADER] + body) for i in range(len(HEADER))]
    return "\n".join("  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip()
                     for line in [HEADER] + body)
