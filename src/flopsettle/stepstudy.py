# ==============================================================================
# stepstudy.py : maximum step of the clock-to-Q grid
# ==============================================================================

import dataclasses
import json
import math
import os
from dataclasses import dataclass

from . import arcs, engine, flow, sync

EDGES  = ("rise", "fall")
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# constraint tables, which may be negative, and the limit of a changed search
CONSTRAINTS = tuple(f"{kind}_{edge}_constraint" for kind in ("setup", "hold") for edge in EDGES)
CONSTRAINT_LIMIT_PS = 0.1

# no table entry may move further than this from the reference
LIMIT_PS = 0.2

REFERENCE  = arcs.StepRule.fixed(0.25e-12)
CANDIDATES = (
    arcs.StepRule.fixed(1e-12),
    arcs.StepRule.fixed(2e-12),
    arcs.StepRule.fixed(5e-12),
    arcs.StepRule.fixed(10e-12),
    arcs.StepRule(0.02, 1e-12, 10e-12),
    arcs.StepRule(0.05, 1e-12, 10e-12),
)


class StudyError(Exception):
    pass


def label(rule):
    """File name of a rule's record."""
    if rule.scale == 0 and rule.floor == rule.ceiling:
        return f"fixed_{rule.floor / arcs.PS:g}ps"
    return f"clamp_{rule.scale:g}_{rule.floor / arcs.PS:g}_{rule.ceiling / arcs.PS:g}ps"


def study_dir(setup, corner):
    return flow.build_dir(setup) / "stepstudy" / corner.name


def record_path(setup, corner, rule):
    return study_dir(setup, corner) / f"{label(rule)}.json"


# ------------------------------------------------------------------------------
# Sessions
# ------------------------------------------------------------------------------

def run(setup, corner, cells, rules, workers=None, run=None):
    """Both clock-to-Q grids of every cell under every rule, one record per rule.

    A rule with a failed session gets a record with its errors and no tables,
    so it can never be chosen.
    """
    flow.check_nodes(setup, cells)
    run = run or flow.run_id()
    cores = sorted(os.sched_getaffinity(0))
    workers = workers or len(cores)
    plans = {}
    for rule in rules:
        for cell in cells:
            if cell.kind != "ff":
                raise StudyError(f"cell {cell.name} is a {cell.kind}, not a flip-flop")
            bench = flow.make_bench(setup, corner, cell)
            bench = dataclasses.replace(bench, run=study_dir(setup, corner) / label(rule) / cell.name)
            for edge in EDGES:
                job, points = arcs.ctoq_job(bench, edge, setup.grid, step=rule)
                job = dataclasses.replace(job, name=f"{label(rule)}/{job.name}")
                plans[(rule, cell.name, edge)] = (job, points)

    jobs = [job for job, _ in plans.values()]
    outcomes, failures = engine.run_jobs(jobs, workers, "stepstudy", strict=False)

    records = {}
    for rule in rules:
        record = {"rule": label(rule), "name": rule.name, "scale": rule.scale,
                  "floor_s": rule.floor, "ceiling_s": rule.ceiling, "corner": corner.name,
                  "run": run, "transition_ns": list(setup.grid.transition),
                  "load_pf": list(setup.grid.load), "sessions_at_once": workers,
                  "cores": cores, "cells": {}, "sessions": []}
        errors = []
        for cell in cells:
            tables = {}
            for edge in EDGES:
                job, points = plans[(rule, cell.name, edge)]
                if job.name in failures:
                    errors.append(f"{job.name}: {failures[job.name]}")
                    continue
                outcome = outcomes[job.name]

                # the synchronizer's strict reader serves any clock-to-Q grid
                try:
                    delay, slew = sync.ctoq_values(outcome, points, setup.grid)
                except engine.JobError as error:
                    errors.append(str(error))
                    continue
                tables[f"cell_{edge}"], tables[f"{edge}_transition"] = delay, slew
                record["sessions"].append({"job": job.name, "points": len(outcome.points),
                                           "transients": outcome.transients,
                                           "wall_s": outcome.wall_s,
                                           "analysis_s": outcome.analysis_s})
            record["cells"][cell.name] = tables
        if errors:
            record["failed"] = errors
            record["cells"] = {}
        path = record_path(setup, corner, rule)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(record, indent=1) + "\n")
        records[rule] = record
    return records


def load(setup, corner, rule):
    path = record_path(setup, corner, rule)
    try:
        record = json.loads(path.read_text())
    except OSError:
        raise StudyError(f"{path}: no record of {rule.name} at {corner.name}; run the study") from None
    except json.JSONDecodeError as error:
        raise StudyError(f"{path}:{error.lineno}: record does not parse") from None
    if not isinstance(record, dict) or record.get("rule") != label(rule):
        raise StudyError(f"{path}: not a record of {rule.name}")
    record["_path"] = str(path)
    return record


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Move:
    move_ps: float
    cell: str
    table: str
    row: int            # clock transition index
    column: int         # load index
    reference_ns: float
    value_ns: float


def _number(value):
    return (isinstance(value, (int, float)) and not isinstance(value, bool)
            and math.isfinite(value))


def check_tables(tables, cells, shape, where, names=TABLES):
    """The named tables of every cell: rows x columns of numbers, positive
    unless they are constraints."""
    rows, columns = shape
    if not isinstance(tables, dict):
        raise StudyError(f"{where}: no tables")
    for cell in cells:
        own = tables.get(cell)
        if not isinstance(own, dict):
            raise StudyError(f"{where}: no tables of {cell}")
        for name in names:
            table = own.get(name)
            if table is None:
                raise StudyError(f"{where}: {cell} has no {name}")
            if (not isinstance(table, list) or len(table) != rows
                    or any(not isinstance(row, list) or len(row) != columns for row in table)):
                raise StudyError(f"{where}: {cell} {name} is not {rows} x {columns}")
            signed = name in CONSTRAINTS
            for i, row in enumerate(table):
                for j, value in enumerate(row):
                    if not (_number(value) and (signed or value > 0)):
                        kind = "a number" if signed else "a positive number"
                        raise StudyError(f"{where}: {cell} {name}[{i}][{j}] is {value!r}, "
                                         f"not {kind}")


def worst_move(reference, candidate, cells, shape, where="candidate", names=TABLES):
    """The entry that moved furthest from the reference, over the named tables of every cell."""
    unknown = [name for name in names if name not in TABLES + CONSTRAINTS]
    if unknown or not names:
        raise StudyError(f"{where}: no delay, slew or constraint table "
                         f"{unknown[0] if unknown else ''}")
    check_tables(reference, cells, shape, "reference", names)
    check_tables(candidate, cells, shape, where, names)
    worst = None
    for cell in cells:
        for name in names:
            for i in range(shape[0]):
                for j in range(shape[1]):
                    base, value = reference[cell][name][i][j], candidate[cell][name][i][j]
                    move = abs(value - base) * arcs.NS / arcs.PS
                    if worst is None or move > worst.move_ps:
                        worst = Move(move, cell, name, i, j, base, value)
    if worst is None:
        raise StudyError(f"{where}: no entries to compare")
    return worst


def constraints_kept(before, after, cells, shape, limit_ps=CONSTRAINT_LIMIT_PS):
    """The constraint entry that moved furthest between two searches, and whether
    it stayed within the limit."""
    worst = worst_move(before, after, cells, shape, "after", CONSTRAINTS)
    return worst, worst.move_ps <= limit_ps


@dataclass
class Result:
    name: str
    moves: dict         # corner name: Move
    failed: dict        # corner name: first error
    runs: dict          # corner name: run id
    wall_s: dict        # corner name: summed session wall time
    analysis_s: dict    # corner name: summed ngspice transient analysis time


def session_times(record, cells, where):
    sessions = record.get("sessions")
    if not isinstance(sessions, list) or len(sessions) != len(cells) * len(EDGES):
        raise StudyError(f"{where}: {len(cells) * len(EDGES)} sessions expected")
    totals = []
    for key in ("wall_s", "analysis_s"):
        values = [session.get(key) if isinstance(session, dict) else None for session in sessions]
        if not all(_number(value) and value > 0 for value in values):
            raise StudyError(f"{where}: a session has no positive {key}")
        totals.append(sum(values))
    return totals


def _run_id(record, where):
    run = record.get("run")
    if not isinstance(run, str) or not run.startswith("run-"):
        raise StudyError(f"{where}: no run id")
    return run


def evaluate(name, references, records, cells, shape):
    """One candidate's result from its record and the reference's at each corner."""
    result = Result(name, {}, {}, {}, {}, {})
    for corner, reference in references.items():
        where = reference.get("_path", f"reference at {corner}")
        if reference.get("failed"):
            raise StudyError(f"{where}: the reference failed, so no candidate can be judged: "
                             f"{reference['failed'][0].splitlines()[0]}")
        record = records.get(corner)
        if record is None:
            raise StudyError(f"{name} has no record at {corner}")
        where = record.get("_path", f"{name} at {corner}")
        result.runs[corner] = _run_id(record, where)
        if record.get("failed"):
            result.failed[corner] = record["failed"][0].splitlines()[0]
            continue
        if (record.get("transition_ns") != reference.get("transition_ns")
                or record.get("load_pf") != reference.get("load_pf")):
            raise StudyError(f"{where}: index lists differ from the reference's")
        result.moves[corner] = worst_move(reference.get("cells"), record.get("cells"), cells,
                                          shape, where)
        result.wall_s[corner], result.analysis_s[corner] = session_times(record, cells, where)
    return result


def accepted(result, corners, limit_ps=LIMIT_PS):
    """Whether no entry moved further than the limit at any corner."""
    for corner in corners:
        if corner in result.failed:
            return False
        if corner not in result.moves:
            raise StudyError(f"{result.name} has no result at {corner}")
        if not result.moves[corner].move_ps <= limit_ps:
            return False
    return True


def choose(results, corners, limit_ps=LIMIT_PS):
    """The candidate of least summed analysis time among those within the limit."""
    if not corners:
        raise StudyError("no corners to judge")
    passing = [result for result in results if accepted(result, corners, limit_ps)]
    if not passing:
        raise StudyError(f"no candidate keeps every entry within {limit_ps:g} ps of the "
                         f"reference at {' and '.join(corners)}")
    return min(passing, key=lambda result: (sum(result.analysis_s[c] for c in corners),
                                            result.name))


def conditions(records):
    """Sessions at once and cores, the same for every record and one core per session."""
    found = set()
    for record in records:
        where = record.get("_path", "record")
        at_once, cores = record.get("sessions_at_once"), record.get("cores")
        if (not isinstance(at_once, int) or isinstance(at_once, bool) or at_once < 1
                or not isinstance(cores, list) or not cores
                or not all(isinstance(core, int) for core in cores)):
            raise StudyError(f"{where}: no sessions at once or cores")
        if at_once > len(cores):
            raise StudyError(f"{where}: {at_once} sessions at once on {len(cores)} cores, so "
                             "their times are not comparable")
        found.add((at_once, tuple(cores)))
    if len(found) != 1:
        raise StudyError(f"records ran under {len(found)} different conditions of sessions "
                         "and cores, so their times are not comparable")
    at_once, cores = found.pop()
    return at_once, list(cores)
