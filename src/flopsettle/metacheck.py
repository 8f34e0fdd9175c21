# ==============================================================================
# metacheck.py : checks of tau, playback, region, MTBF and windows
# ==============================================================================

import math
from dataclasses import dataclass
from pathlib import Path

from . import mtbf
from .fit import DIRECTIONS, PS

# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

TAU_LIMIT       = 0.05      # |tau_fit - tau_ic| / tau_ic
PLAYBACK_SHARE  = 0.05      # of the simulated delay
PLAYBACK_FLOOR  = 2e-12     # s, when larger than the share
REGION_DECADES  = 4.0       # least span of the fitted tau's region
DECADE_LIMIT    = 0.3       # log10 MTBF, model against direct window
WINDOW_LIMIT    = 0.10      # |fitted - direct| / direct

CHECKS     = ("tau", "playback", "region", "mtbf", "window")
FIT_CHECKS = ("tau", "playback", "region")

# a direct record made at another resolution time than the condition's is stale
RESOLUTION_MATCH = 1e-15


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

def check_region(cell, fit, where="check"):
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
    return [Row(cell, "region", f"region/{direction}", value, f"at least {REGION_DECADES:g} "
                "decades", decades, REGION_DECADES, decades >= REGION_DECADES, direction)]


# ------------------------------------------------------------------------------
# Direct windows
# ------------------------------------------------------------------------------

def _direct(direct, condition, tau_ic, where):
    """Resolution time and the direct delta of both directions of one condition.

    A direct record is {"t_r": s, "rise": s, "fall": s} under the condition's name.
    """
    place = f"{where}: direct window {condition.name}"
    record = direct.get(condition.name) if isinstance(direct, dict) else None
    if not isinstance(record, dict):
        raise CheckError(f"{place}: no record")
    t_r = _finite(record.get("t_r"), "t_r", place)
    expected = mtbf.direct_resolution_time(condition, tau_ic)
    if abs(t_r - expected) > RESOLUTION_MATCH:
        raise CheckError(f"{place}: measured at {t_r / PS:.6g} ps, the condition asks for "
                         f"{expected / PS:.6g} ps")
    deltas = {d: _finite(record.get(d), f"{d} delta", place) for d in DIRECTIONS}
    return t_r, deltas


def _direct_conditions(conditions, where):
    if conditions is None:
        raise CheckError(f"{where}: no MTBF conditions")
    chosen = [condition for condition in conditions if condition.direct]
    if not chosen:
        raise CheckError(f"{where}: no direct condition to check")
    return chosen


# ------------------------------------------------------------------------------
# Check 4: MTBF against the direct window
# ------------------------------------------------------------------------------

def check_mtbf(cell, fit, tau_ic, direct, conditions, where="check"):
    """One row per direct condition, model log10 MTBF against the direct window's."""
    tau_ic = _finite(tau_ic, "tau_ic", where)
    rows = []
    for condition in _direct_conditions(conditions, where):
        t_r, deltas = _direct(direct, condition, tau_ic, where)
        model = mtbf.model_log10_mtbf(condition, fit, tau_ic)
        window = mtbf.direct_window(deltas["rise"], deltas["fall"])
        measured = mtbf.log10_mtbf_direct(window, condition.clock_hz, condition.data_hz)
        error = abs(model - measured)
        value = f"model {model:.4g}, direct {measured:.4g} log10 s at {t_r / PS:.6g} ps"
        rows.append(Row(cell, "mtbf", f"log10_mtbf/{condition.name}", value,
                        f"{DECADE_LIMIT:g} decades", error, DECADE_LIMIT, error <= DECADE_LIMIT))
    return rows


# ------------------------------------------------------------------------------
# Check 5: fitted window against the direct delta
# ------------------------------------------------------------------------------

def check_window(cell, fit, tau_ic, direct, conditions, where="check"):
    """One row per direct condition and direction."""
    tau_ic = _finite(tau_ic, "tau_ic", where)
    rows = []
    for condition in _direct_conditions(conditions, where):
        t_r, deltas = _direct(direct, condition, tau_ic, where)
        for direction in DIRECTIONS:
            fitted = mtbf.window(fit.delta_c[direction], t_r, fit.tau)
            error = abs(fitted - deltas[direction]) / deltas[direction]
            value = (f"fitted {fitted / PS:.4g} ps, direct {deltas[direction] / PS:.4g} ps, "
                     f"{100 * error:.3g} %")
            rows.append(Row(cell, "window", f"window/{condition.name}/{direction}", value,
                            f"{100 * WINDOW_LIMIT:g} %", error, WINDOW_LIMIT,
                            error <= WINDOW_LIMIT))
    return rows


# ------------------------------------------------------------------------------
# All checks and report
# ------------------------------------------------------------------------------

def run_checks(cell, tau_ic, fit, direct=None, conditions=None, where="check", checks=CHECKS):
    """Rows of the chosen checks, in the order of CHECKS.

    direct and conditions are needed by the mtbf and window checks only.
    """
    chosen = tuple(checks) if isinstance(checks, (list, tuple)) else ()
    unknown = [name for name in chosen if name not in CHECKS]
    if not chosen or unknown:
        raise CheckError(f"{where}: checks {checks!r} are not a selection of "
                         f"{', '.join(CHECKS)}")
    runs = {"tau": lambda: check_tau(cell, tau_ic, fit, where),
            "playback": lambda: check_playback(cell, fit, where),
            "region": lambda: check_region(cell, fit, where),
            "mtbf": lambda: check_mtbf(cell, fit, tau_ic, direct, conditions, where),
            "window": lambda: check_window(cell, fit, tau_ic, direct, conditions, where)}
    rows = []
    for name in CHECKS:
        if name in chosen:
            rows += runs[name]()
    return rows


HEADER = ("cell", "check", "figure", "value", "limit", "worst", "result")


def _cells(row, failed="fail"):
    result = "report" if not row.bounded else "pass" if row.passed else failed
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
