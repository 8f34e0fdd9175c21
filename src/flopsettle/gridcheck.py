# ==============================================================================
# gridcheck.py : a Liberty grid between its points, against a finer run
# ==============================================================================
# The grid study runs the arcs stage on a grid that holds every point of the
# grid under study and the midpoint of each of its intervals, in both axes.
# Each table of the study grid is then read back at the midpoints by the
# interpolation that OpenSTA uses inside a grid and compared with the value
# that ngspice gave there, by the bound of signoff's between-point check of
# arcs: 5% of the ngspice value or 2 ps, whichever is larger.

import math
from dataclasses import dataclass

from . import tables
from .liberty import Table

BOUND_RELATIVE = 0.05
BOUND_NS       = 0.002

# the four tables of every delay arc in an arcs record, by their record names
# (a latch's carry its arc's prefix)
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class GridError(Exception):
    pass


def midpoints(index):
    """The index with the midpoint of every interval inserted."""
    values = list(index)
    if len(values) < 2 or any(b <= a for a, b in zip(values, values[1:])):
        raise GridError(f"index {values} is not increasing")
    finer = []
    for low, high in zip(values, values[1:]):
        finer += [low, (low + high) / 2]
    return finer + [values[-1]]


@dataclass(frozen=True)
class Miss:
    table: str
    transition_ns: float
    load_pf: float
    table_ns: float         # the study grid's value by interpolation
    ngspice_ns: float       # the finer run's value there

    @property
    def error_pct(self):
        return 100 * (self.table_ns - self.ngspice_ns) / abs(self.ngspice_ns)

    @property
    def over(self):
        """The miss's distance from ngspice as a multiple of its bound."""
        return abs(self.table_ns - self.ngspice_ns) / allowed(self.ngspice_ns)


def worst(misses):
    """The miss furthest past its bound; an empty list fails."""
    if not misses:
        raise GridError("no misses, so none is the worst")
    return max(misses, key=lambda miss: miss.over)


def allowed(ngspice_ns):
    return max(BOUND_RELATIVE * abs(ngspice_ns), BOUND_NS)


def _same(values, expected):
    return len(values) == len(expected) and all(
        math.isclose(a, b, rel_tol=1e-6) for a, b in zip(values, expected))


def between(record, transition, load, names=DELAY_TABLES, where="arcs record"):
    """Every midpoint of the study grid (transition, load) whose interpolated value
    misses the finer run's record, and the count of midpoints compared.

    The record's index must be the study grid with its midpoints; a missing
    table, a value that is not a finite number or an index of other points
    fails.
    """
    try:
        finer_1 = [float(value) for value in record["transition_ns"]]
        finer_2 = [float(value) for value in record["load_pf"]]
    except (KeyError, TypeError, ValueError):
        raise GridError(f"{where}: no transition or load index") from None
    for axis, finer, study in (("transition", finer_1, transition), ("load", finer_2, load)):
        if not _same(finer, midpoints(study)):
            raise GridError(f"{where}: {axis} index is not the study grid with its midpoints")
    # the study grid's points are every second point of the finer index
    rows, columns = range(0, len(finer_1), 2), range(0, len(finer_2), 2)

    misses, compared = [], 0
    for name in names:
        values = record.get(name)
        if (not isinstance(values, list) or len(values) != len(finer_1)
                or any(not isinstance(row, list) or len(row) != len(finer_2) for row in values)):
            raise GridError(f"{where}: table {name} is missing or not {len(finer_1)} x "
                            f"{len(finer_2)}")
        if not all(isinstance(value, (int, float)) and math.isfinite(value)
                   for row in values for value in row):
            raise GridError(f"{where}: table {name} holds a value that is not a number")
        study = Table(list(transition), list(load),
                      [[values[i][j] for j in columns] for i in rows])
        for i, first in enumerate(finer_1):
            for j, second in enumerate(finer_2):
                if i % 2 == 0 and j % 2 == 0:
                    continue
                compared += 1
                value = tables.bilinear(study, first, second)
                truth = values[i][j]
                if abs(value - truth) > allowed(truth):
                    misses.append(Miss(name, first, second, value, truth))
    return misses, compared


# the setup and hold tables of a flip-flop's arcs record, rows by clock and
# columns by data transition
CONSTRAINT_TABLES = tuple(f"{kind}_{edge}_constraint" for kind in ("setup", "hold")
                          for edge in ("rise", "fall"))


def _positions(finer, study, where):
    """Where each point of the study grid lies in the finer index."""
    positions = []
    for value in study:
        found = [k for k, point in enumerate(finer) if math.isclose(point, value, rel_tol=1e-6)]
        if not found:
            raise GridError(f"{where}: study point {value:g} is not in the finer index")
        positions.append(found[0])
    if len(positions) < 2 or any(b <= a for a, b in zip(positions, positions[1:])):
        raise GridError(f"{where}: study grid {list(study)} is not increasing")
    return positions


def off_study(record, study, names=CONSTRAINT_TABLES, where="arcs record", study_clock=None):
    """Every point of the finer constraint grid off the study grid, in one axis or
    both, whose value by interpolation of the study grid's table misses the
    finer run's, and the count of points compared.

    study is the study grid's data transitions and study_clock its clock
    transitions, the same where it is not given; each must be a subset of the
    record's index on its axis. Misses carry the clock transition as
    transition_ns and the data transition as load_pf.
    """
    try:
        data = [float(value) for value in record["constraint_ns"]]
        clock = [float(value) for value in record.get("constraint_clock_ns",
                                                      record["constraint_ns"])]
    except (KeyError, TypeError, ValueError):
        raise GridError(f"{where}: no constraint index") from None
    rows = _positions(clock, study if study_clock is None else study_clock, where)
    columns = _positions(data, study, where)
    inside_rows = [k for k in range(len(clock)) if rows[0] <= k <= rows[-1]]
    inside_columns = [k for k in range(len(data)) if columns[0] <= k <= columns[-1]]

    misses, compared = [], 0
    for name in names:
        values = record.get(name)
        if (not isinstance(values, list) or len(values) != len(clock)
                or any(not isinstance(row, list) or len(row) != len(data) for row in values)):
            raise GridError(f"{where}: table {name} is missing or not {len(clock)} x {len(data)}")
        if not all(isinstance(value, (int, float)) and math.isfinite(value)
                   for row in values for value in row):
            raise GridError(f"{where}: table {name} holds a value that is not a number")
        table = Table([clock[k] for k in rows], [data[k] for k in columns],
                      [[values[i][j] for j in columns] for i in rows])
        for i in inside_rows:
            for j in inside_columns:
                if i in rows and j in columns:
                    continue
                compared += 1
                value = tables.bilinear(table, clock[i], data[j])
                truth = values[i][j]
                if abs(value - truth) > allowed(truth):
                    misses.append(Miss(name, clock[i], data[j], value, truth))
    return misses, compared
