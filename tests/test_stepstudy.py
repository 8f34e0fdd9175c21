# ==============================================================================
# test_stepstudy.py : worst move, limit and choice of the step study
# ==============================================================================

import copy
import math

import pytest

from flopsettle import arcs, config, stepstudy
from flopsettle.stepstudy import Move, Result, StudyError

from conftest import ROOT

CELLS   = ["fs_tg_dff_1", "sky130_fd_sc_hd__dfxtp_1"]
CORNERS = ["tt_025C_1v80", "ff_n40C_1v95"]
SHAPE   = (7, 7)
INDEX   = {"transition_ns": [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5],
           "load_pf": [0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331,
                       0.162058]}
BASE = {"cell_rise": 0.25, "cell_fall": 0.22, "rise_transition": 0.04, "fall_transition": 0.03}


def tables(moves=None):
    """Tables of both cells in ns, with moves in ps at (cell, table, row, column)."""
    result = {cell: {name: [[BASE[name] + 0.001 * i + 0.0001 * j for j in range(SHAPE[1])]
                            for i in range(SHAPE[0])] for name in stepstudy.TABLES}
              for cell in CELLS}
    for (cell, name, i, j), move_ps in (moves or {}).items():
        result[cell][name][i][j] += move_ps * 1e-3
    return result


def record(moves=None, analysis=40.0, wall=50.0, run="run-20261221T000000Z", failed=None):
    sessions = [{"job": f"session {n}", "wall_s": wall / 4, "analysis_s": analysis / 4}
                for n in range(4)]
    entry = {"rule": "candidate", "run": run, **copy.deepcopy(INDEX), "cells": tables(moves),
             "sessions": sessions}
    if failed:
        entry.update(failed=[failed], cells={})
    return entry


REFERENCES = {corner: record(run="run-20261221T000001Z") for corner in CORNERS}


def result(name, moves=None, analysis=(40.0, 40.0), **extra):
    records = {corner: record(moves.get(corner) if moves else None, analysis=seconds, **extra)
               for corner, seconds in zip(CORNERS, analysis)}
    return stepstudy.evaluate(name, REFERENCES, records, CELLS, SHAPE)


def made(name, move_ps, analysis):
    """A result made without records, with the same worst move at both corners."""
    move = Move(move_ps, CELLS[0], "cell_rise", 0, 0, 0.25, 0.25)
    return Result(name, {c: move for c in CORNERS}, {}, {c: "run-20261221T000000Z" for c in CORNERS},
                  {c: 1.0 for c in CORNERS}, dict(zip(CORNERS, analysis)))


# ------------------------------------------------------------------------------
# Worst move
# ------------------------------------------------------------------------------

def test_identical_tables_do_not_move():
    assert result("same").moves[CORNERS[0]].move_ps == 0.0


@pytest.mark.parametrize("order", [1, -1])
def test_worst_move_is_the_larger_in_either_place(order):
    places = [(CELLS[0], "cell_fall", 2, 3), (CELLS[1], "rise_transition", 6, 6)]
    moves = dict(zip(places[::order], [0.15, -0.18]))
    worst = stepstudy.worst_move(tables(), tables(moves), CELLS, SHAPE)
    assert worst.move_ps == pytest.approx(0.18, rel=1e-9, abs=0)
    assert (worst.cell, worst.table, worst.row, worst.column) == places[::order][1]


def test_worst_move_names_the_reference_value():
    worst = stepstudy.worst_move(tables(), tables({(CELLS[1], "fall_transition", 4, 1): 0.1}),
                                 CELLS, SHAPE)
    assert worst.reference_ns == pytest.approx(0.0341, rel=1e-12, abs=0)
    assert worst.value_ns == pytest.approx(0.0342, rel=1e-12, abs=0)


# ------------------------------------------------------------------------------
# Limit
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("move_ps, passes", [(0.2001, False), (0.1999, True),
                                             (-0.2001, False), (-0.1999, True)])
def test_limit_of_two_tenths_of_a_picosecond(move_ps, passes):
    moves = {CORNERS[1]: {(CELLS[1], "cell_fall", 6, 6): move_ps}}
    assert stepstudy.accepted(result("h", moves), CORNERS) is passes


def test_limit_applies_at_every_corner():
    moves = {CORNERS[0]: {(CELLS[0], "cell_rise", 0, 0): 0.2001}}
    assert not stepstudy.accepted(result("h", moves), CORNERS)
    assert stepstudy.accepted(result("h", moves), CORNERS[1:])


def test_failed_candidate_is_rejected_with_its_error():
    failed = result("h", failed="h/ctoq_rise: Timestep too small")
    assert failed.failed[CORNERS[0]] == "h/ctoq_rise: Timestep too small"
    assert not stepstudy.accepted(failed, CORNERS)


def test_candidate_without_a_corner_fails():
    incomplete = made("h", 0.1, (10.0, 10.0))
    del incomplete.moves[CORNERS[1]]
    with pytest.raises(StudyError, match="h has no result at ff_n40C_1v95"):
        stepstudy.accepted(incomplete, CORNERS)


def test_candidate_without_a_record_fails():
    records = {CORNERS[0]: record()}
    with pytest.raises(StudyError, match="no record at ff_n40C_1v95"):
        stepstudy.evaluate("h", REFERENCES, records, CELLS, SHAPE)


def test_failed_reference_fails():
    references = dict(REFERENCES, **{CORNERS[0]: record(failed="ref: Timestep too small")})
    records = {corner: record() for corner in CORNERS}
    with pytest.raises(StudyError, match="reference failed"):
        stepstudy.evaluate("h", references, records, CELLS, SHAPE)


# ------------------------------------------------------------------------------
# Choice
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_cheapest_is_chosen_in_either_order(order):
    # a is cheaper at the first corner, b over both
    candidates = [made("a", 0.05, (30.0, 80.0)), made("b", 0.15, (50.0, 50.0))]
    assert stepstudy.choose(candidates[::order], CORNERS).name == "b"


@pytest.mark.parametrize("order", [1, -1])
def test_cheaper_candidate_past_the_limit_is_passed_over(order):
    candidates = [made("fast", 0.2001, (10.0, 10.0)), made("slow", 0.1999, (60.0, 60.0))]
    assert stepstudy.choose(candidates[::order], CORNERS).name == "slow"


def test_times_are_summed_over_sessions():
    summed = result("h", analysis=(41.0, 43.0))
    assert summed.analysis_s == {CORNERS[0]: pytest.approx(41.0, rel=1e-12, abs=0),
                                 CORNERS[1]: pytest.approx(43.0, rel=1e-12, abs=0)}
    assert summed.wall_s[CORNERS[0]] == pytest.approx(50.0, rel=1e-12, abs=0)


def test_no_candidate_inside_the_limit_fails():
    candidates = [made("a", 0.2001, (10.0, 10.0)), made("b", 3.0, (5.0, 5.0))]
    with pytest.raises(StudyError, match="no candidate keeps every entry within 0.2 ps"):
        stepstudy.choose(candidates, CORNERS)


def test_no_candidates_fail():
    with pytest.raises(StudyError, match="no candidate keeps"):
        stepstudy.choose([], CORNERS)


# ------------------------------------------------------------------------------
# Garbled input
# ------------------------------------------------------------------------------

def broken(change):
    candidate = tables()
    change(candidate)
    return candidate


def _drop_entry(t):
    t[CELLS[0]]["cell_rise"][3][4] = None


def _drop_table(t):
    del t[CELLS[1]]["fall_transition"]


def _drop_cell(t):
    del t[CELLS[1]]


def _short_table(t):
    t[CELLS[0]]["rise_transition"].pop()


def _short_row(t):
    t[CELLS[0]]["cell_fall"][2].pop()


def _long_row(t):
    t[CELLS[0]]["cell_fall"][2].append(0.3)


def _text(t):
    t[CELLS[1]]["cell_rise"][0][0] = "0.25"


def _nan(t):
    t[CELLS[1]]["cell_rise"][0][1] = math.nan


def _boolean(t):
    t[CELLS[1]]["cell_rise"][0][2] = True


def _negative(t):
    t[CELLS[1]]["rise_transition"][5][5] = -0.04


@pytest.mark.parametrize("change, text", [
    (_drop_entry, r"cell_rise\[3\]\[4\] is None"),
    (_drop_table, "has no fall_transition"),
    (_drop_cell, "no tables of sky130_fd_sc_hd__dfxtp_1"),
    (_short_table, "rise_transition is not 7 x 7"),
    (_short_row, "cell_fall is not 7 x 7"),
    (_long_row, "cell_fall is not 7 x 7"),
    (_text, r"cell_rise\[0\]\[0\] is '0.25'"),
    (_nan, r"cell_rise\[0\]\[1\] is nan"),
    (_boolean, r"cell_rise\[0\]\[2\] is True"),
    (_negative, r"rise_transition\[5\]\[5\] is -0.04"),
])
def test_garbled_candidate_fails(change, text):
    with pytest.raises(StudyError, match=text):
        stepstudy.worst_move(tables(), broken(change), CELLS, SHAPE)


def test_garbled_reference_fails():
    with pytest.raises(StudyError, match=r"reference: .*cell_rise\[3\]\[4\] is None"):
        stepstudy.worst_move(broken(_drop_entry), tables(), CELLS, SHAPE)


def test_other_index_lists_fail():
    records = {corner: record() for corner in CORNERS}
    records[CORNERS[1]]["load_pf"][6] = 0.2
    with pytest.raises(StudyError, match="index lists differ"):
        stepstudy.evaluate("h", REFERENCES, records, CELLS, SHAPE)


@pytest.mark.parametrize("sessions", [[], [{"wall_s": 1.0}] * 4,
                                      [{"wall_s": 1.0, "analysis_s": "x"}] * 4,
                                      [{"wall_s": 1.0, "analysis_s": 0.0}] * 4])
def test_missing_session_times_fail(sessions):
    records = {corner: record() for corner in CORNERS}
    records[CORNERS[0]]["sessions"] = sessions
    with pytest.raises(StudyError, match="session"):
        stepstudy.evaluate("h", REFERENCES, records, CELLS, SHAPE)


def test_record_without_run_id_fails():
    records = {corner: record(run="") for corner in CORNERS}
    with pytest.raises(StudyError, match="no run id"):
        stepstudy.evaluate("h", REFERENCES, records, CELLS, SHAPE)


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

@pytest.fixture
def study(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOPSETTLE_BUILD", str(tmp_path))
    setup = config.load(ROOT)
    return setup, setup.corners[CORNERS[0]]


def test_missing_record_fails(study):
    setup, corner = study
    with pytest.raises(StudyError, match="no record of 1 ps at tt_025C_1v80"):
        stepstudy.load(setup, corner, arcs.StepRule.fixed(1e-12))


def test_record_that_does_not_parse_fails(study):
    setup, corner = study
    rule = arcs.StepRule.fixed(1e-12)
    path = stepstudy.record_path(setup, corner, rule)
    path.parent.mkdir(parents=True)
    path.write_text('{"rule": "fixed_1ps", "cells": {\n')
    with pytest.raises(StudyError, match="does not parse"):
        stepstudy.load(setup, corner, rule)


def test_record_of_another_rule_fails(study):
    setup, corner = study
    path = stepstudy.record_path(setup, corner, arcs.StepRule.fixed(2e-12))
    path.parent.mkdir(parents=True)
    path.write_text('{"rule": "fixed_1ps"}\n')
    with pytest.raises(StudyError, match="not a record of 2 ps"):
        stepstudy.load(setup, corner, arcs.StepRule.fixed(2e-12))


def test_labels_of_the_candidates_differ():
    labels = [stepstudy.label(rule) for rule in (stepstudy.REFERENCE, *stepstudy.CANDIDATES)]
    assert len(set(labels)) == len(labels)
    assert stepstudy.label(arcs.StepRule(0.05, 1e-12, 10e-12)) == "clamp_0.05_1_10ps"


def test_worst_move_of_one_table():
    moves = {(CELLS[0], "cell_rise", 1, 1): 0.3, (CELLS[1], "cell_fall", 2, 2): 0.1}
    worst = stepstudy.worst_move(tables(), tables(moves), CELLS, SHAPE, names=("cell_fall",))
    assert (worst.table, worst.row, worst.column) == ("cell_fall", 2, 2)


@pytest.mark.parametrize("names", [("setup_time",), ()])
def test_worst_move_of_an_unknown_table_fails(names):
    with pytest.raises(StudyError, match="no delay, slew or constraint table"):
        stepstudy.worst_move(tables(), tables(), CELLS, SHAPE, names=names)


# ------------------------------------------------------------------------------
# Constraints of two searches
# ------------------------------------------------------------------------------

CONSTRAINT_BASE = {"setup_rise_constraint": 0.05, "setup_fall_constraint": 0.11,
                   "hold_rise_constraint": -0.033, "hold_fall_constraint": -0.063}


def constraints(moves=None):
    """Constraint tables of both cells in ns, 3 x 3, with moves in ps."""
    result = {cell: {name: [[base + 0.01 * i - 0.002 * j for j in range(3)] for i in range(3)]
                     for name, base in CONSTRAINT_BASE.items()} for cell in CELLS}
    for (cell, name, i, j), move_ps in (moves or {}).items():
        result[cell][name][i][j] += move_ps * 1e-3
    return result


@pytest.mark.parametrize("move_ps, kept", [(0.0999, True), (-0.0999, True), (0.1001, False),
                                           (-0.1001, False)])
def test_constraint_limit_of_a_tenth_of_a_picosecond(move_ps, kept):
    moves = {(CELLS[1], "hold_fall_constraint", 2, 1): move_ps}
    worst, passed = stepstudy.constraints_kept(constraints(), constraints(moves), CELLS, (3, 3))
    assert passed is kept
    assert (worst.cell, worst.table, worst.row, worst.column) == (
        CELLS[1], "hold_fall_constraint", 2, 1)
    assert worst.move_ps == pytest.approx(abs(move_ps), rel=1e-6, abs=0)


@pytest.mark.parametrize("order", [1, -1])
def test_constraint_worst_is_the_larger_in_either_order(order):
    first, second = constraints(), constraints({(CELLS[0], "setup_rise_constraint", 0, 0): 0.02,
                                                (CELLS[1], "hold_rise_constraint", 1, 2): -0.07})
    before, after = (first, second)[::order]
    worst, passed = stepstudy.constraints_kept(before, after, CELLS, (3, 3))
    assert (worst.cell, worst.table) == (CELLS[1], "hold_rise_constraint")
    assert worst.move_ps == pytest.approx(0.07, rel=1e-6, abs=0) and passed


@pytest.mark.parametrize("value", [None, "0.05", math.nan])
def test_garbled_constraint_fails(value):
    after = constraints()
    after[CELLS[0]]["setup_fall_constraint"][1][1] = value
    with pytest.raises(StudyError, match="setup_fall_constraint.1..1. is .*, not a number"):
        stepstudy.constraints_kept(constraints(), after, CELLS, (3, 3))


def test_missing_constraint_table_fails():
    after = constraints()
    del after[CELLS[1]]["hold_rise_constraint"]
    with pytest.raises(StudyError, match="has no hold_rise_constraint"):
        stepstudy.constraints_kept(constraints(), after, CELLS, (3, 3))


# ------------------------------------------------------------------------------
# Conditions of the times
# ------------------------------------------------------------------------------

def timed(at_once=3, cores=(0, 1, 2)):
    return {"sessions_at_once": at_once, "cores": list(cores)}


def test_conditions_common_to_every_record():
    assert stepstudy.conditions([timed(), timed()]) == (3, [0, 1, 2])


@pytest.mark.parametrize("records", [[timed(), timed(cores=(3, 4, 5))],
                                     [timed(at_once=2), timed()],
                                     [timed(), timed(at_once=2)]])
def test_records_of_other_conditions_fail(records):
    with pytest.raises(StudyError, match="different conditions"):
        stepstudy.conditions(records)


def test_more_sessions_than_cores_fail():
    stepstudy.conditions([timed(at_once=3)])
    with pytest.raises(StudyError, match="4 sessions at once on 3 cores"):
        stepstudy.conditions([timed(at_once=4)])


@pytest.mark.parametrize("record", [{}, timed(at_once=None), timed(at_once=0), timed(cores=()),
                                    {"sessions_at_once": 3, "cores": "0-2"}])
def test_missing_conditions_fail(record):
    with pytest.raises(StudyError, match="no sessions at once or cores"):
        stepstudy.conditions([timed(), record])


def test_no_records_fail():
    with pytest.raises(StudyError, match="0 different conditions"):
        stepstudy.conditions([])
