# ==============================================================================
# performance.py : session timing figures and the performance aims
# ==============================================================================

import math
import re
import statistics
from dataclasses import dataclass, replace

from . import arcs, engine
from .engine import spice_number

# one process per point against one looping session, at least
RATIO_AIM = 10.0

# session wall time against ngspice's transient analysis time, at most
OVERHEAD_AIM = 1.2


class PerformanceError(Exception):
    pass


# ------------------------------------------------------------------------------
# Log readers
# ------------------------------------------------------------------------------

def _finite(text, what, where):
    try:
        value = float(text)
    except ValueError:
        raise PerformanceError(f"{where}: {what} does not parse: {text!r}") from None
    if not math.isfinite(value):
        raise PerformanceError(f"{where}: {what} is {text}")
    return value


def analysis_times(text, count, where):
    """The 'Transient analysis time' values of a log, which must hold exactly count."""
    try:
        times = engine.analysis_times(text, where)
    except engine.JobError as error:
        raise PerformanceError(str(error)) from None
    for number, value in enumerate(times, 1):
        if value <= 0:
            raise PerformanceError(f"{where}: analysis time {number} is {value} s, not positive")
    if len(times) != count:
        raise PerformanceError(f"{where}: {len(times)} analysis time lines, expected {count}")
    return times


def read_measures(text, names, where):
    """The value of each named .meas result, printed exactly once in the log."""
    values = {}
    for name in names:
        pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", re.IGNORECASE)
        found = [match.group(1) for match in map(pattern.match, text.splitlines()) if match]
        if len(found) != 1:
            raise PerformanceError(f"{where}: measure {name} printed {len(found)} times, expected once")
        values[name] = _finite(found[0], f"measure {name}", where)
    return values


# ------------------------------------------------------------------------------
# Results of the two forms
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Timing:
    wall_s: float
    analysis_s: float
    points: int


def session_result(outcome, log_text, count, where):
    """Clock-to-Q by point key and the timing of one looping session."""
    if len(outcome.points) != count:
        raise PerformanceError(f"{where}: {len(outcome.points)} points, expected {count}")
    delays = {}
    for point in outcome.points:
        if point.status != "new":
            raise PerformanceError(f"{where}: point {point.key} did not capture ({point.status})")
        delays[point.key] = point.values["tcq"]
    analysis = sum(analysis_times(log_text, count, where))
    return delays, Timing(outcome.wall_s, analysis, count)


def process_result(log_text, code, where, vdd, edge):
    """Clock-to-Q and analysis time of one standalone process."""
    bad = engine.check_log(log_text, where)
    if code != 0:
        bad.append(f"{where}: ngspice exited with {code}")
    if bad:
        raise PerformanceError("\n".join(bad[:10]))
    values = read_measures(log_text, ("tcq", "qend"), where)
    captured = values["qend"] > 0.5 * vdd if edge == "rise" else values["qend"] < 0.5 * vdd
    if not captured:
        raise PerformanceError(f"{where}: Q ends at {values['qend']:g} V, the new value was "
                               "not captured")
    analysis, = analysis_times(log_text, 1, where)
    return values["tcq"], analysis


# ------------------------------------------------------------------------------
# Figures and aims
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Spread:
    median: float
    low: float
    high: float


def spread(values, what):
    values = list(values)
    if not values:
        raise PerformanceError(f"no values of {what}")
    if not all(math.isfinite(value) for value in values):
        raise PerformanceError(f"a value of {what} is not finite: {values}")
    return Spread(statistics.median(values), min(values), max(values))


@dataclass(frozen=True)
class Aim:
    name: str
    figure: Spread
    limit: float
    at_least: bool

    @property
    def value(self):
        return self.figure.median

    @property
    def met(self):
        return self.value >= self.limit if self.at_least else self.value <= self.limit


def quotients(numerators, denominators, what):
    """Run by run quotients of two paired lists of positive times."""
    numerators, denominators = list(numerators), list(denominators)
    if len(numerators) != len(denominators):
        raise PerformanceError(f"{what}: {len(numerators)} runs against {len(denominators)}")
    for value in numerators + denominators:
        if not math.isfinite(value) or value <= 0:
            raise PerformanceError(f"{what}: {value} is not a positive time")
    return [top / bottom for top, bottom in zip(numerators, denominators)]


def ratio_aim(process_walls, session_walls):
    """Wall time of one process per point against the looping session's, paired by run."""
    figure = spread(quotients(process_walls, session_walls, "wall time ratio"), "wall time ratio")
    return Aim("wall time ratio, processes to session", figure, RATIO_AIM, at_least=True)


def overhead_aim(walls, analyses):
    """The session's wall time against its transient analysis time, run by run."""
    figure = spread(quotients(walls, analyses, "wall per analysis time"), "wall per analysis time")
    return Aim("session wall time per analysis time", figure, OVERHEAD_AIM, at_least=False)


def largest_difference(first, second):
    """Key and signed difference of the largest |first - second| over the same keys."""
    if not first:
        raise PerformanceError("no values to compare")
    if set(first) != set(second):
        only = sorted(set(first) ^ set(second))
        raise PerformanceError(f"the two sets of points differ at {only[:5]}")
    worst = None
    for key, value in first.items():
        difference = value - second[key]
        if not math.isfinite(difference):
            raise PerformanceError(f"point {key}: difference is not finite")
        if worst is None or abs(difference) > abs(worst[1]):
            worst = (key, difference)
    return worst


# ------------------------------------------------------------------------------
# Jobs and decks
# ------------------------------------------------------------------------------

def cut_job(job, count):
    """A looping job cut to its first count points, its vectors left whole."""
    keys = list(job.keys or [])
    if not 0 < count <= len(keys):
        raise PerformanceError(f"{job.name}: cannot cut {len(keys)} points to {count}")
    loop = f"foreach i {' '.join(keys)}\n"
    if job.control.count(loop) != 1:
        raise PerformanceError(f"{job.name}: no single loop over the job's points")
    control = job.control.replace(loop, f"foreach i {' '.join(keys[:count])}\n")
    return replace(job, control=control, keys=keys[:count])


def standalone_deck(bench, point, library, section, data_transition=arcs.SWEEP_TRANSITION):
    """One clock-to-Q point as its own deck, run from time zero on the full library.

    The prefix cycle comes first and the point's edges follow it at the
    prefix stop time, as the looping session shifts them. The final level of
    Q is read one step before the stop, because a measure at the stop time
    itself can fall out of the simulated interval.
    """
    edge, _, _, transition, load = point
    data_old = 0 if edge == "rise" else 1
    shift = arcs.stop_time(arcs.PREFIX["stop"])
    data_edge, clock, stop = arcs.ctoq_times(transition, load, data_transition)
    clock_half, data_half = arcs.ramp(transition) / 2, arcs.ramp(data_transition) / 2
    prefix = {key: spice_number(value) for key, value in arcs.PREFIX.items() if key != "stop"}
    values = bench.deck_values(
        library=str(library), section=section, q_edge=edge, cload=spice_number(load),
        data_old=f"{data_old * bench.vdd:g}", data_new=f"{(1 - data_old) * bench.vdd:g}",
        clock_start=spice_number(shift + clock - clock_half),
        clock_end=spice_number(shift + clock + clock_half),
        data_start=spice_number(shift + data_edge - data_half),
        data_end=spice_number(shift + data_edge + data_half),
        stop=spice_number(shift + stop), last=spice_number(shift + stop - arcs.ARC_STEP),
        **prefix)
    return engine.render("ff_ctoq_standalone.cir", values)
