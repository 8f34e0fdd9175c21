# ==============================================================================
# test_study_reports.py : the reports of the setup and hold step, settled-time
# and interval studies
# ==============================================================================

import dataclasses
import importlib.util
import json

import pytest

from flopsettle import config, unseen

from conftest import ROOT


def script(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "reports" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


report = script("constraint_step_report")
settle = script("hold_settle")

GRID = [0.01, 0.5]
NAME = "setup_rise_constraint"


def record(moves, step=2e-12, cells=("a", "b")):
    """Tables of two cells whose entries move from 0.1 ns by moves[cell] (ps) at
    entry (1, 0) alone."""
    tables = {}
    for cell in cells:
        table = [[0.1, 0.1], [0.1, 0.1]]
        table[1][0] += moves.get(cell, 0.0) / 1000
        tables[cell] = {NAME: table}
    return {"run": "run-20261221T000000Z", "step_s": step, "constraint_ns": GRID,
            "cells": tables, "sessions": [{"wall_s": 1.0, "analysis_s": 0.5, "transients": 3}]}


@pytest.mark.parametrize("moves, cell", [({"a": 0.3, "b": -0.1}, "a"),
                                         ({"a": 0.1, "b": -0.3}, "b")])
def test_worst_move_in_either_order(moves, cell):
    move, found, name, clock, data, value = report.worst(record({}), record(moves), GRID, GRID)
    assert (found, name, clock, data) == (cell, NAME, 0.5, 0.01)
    assert move == pytest.approx(0.3) and value == pytest.approx(100.0)


@pytest.mark.parametrize("change", ["missing cell", "missing table", "ragged"])
def test_worst_move_of_a_missing_or_garbled_table_fails(change):
    candidate = record({"a": 0.1})
    if change == "missing cell":
        del candidate["cells"]["b"]
    elif change == "missing table":
        candidate["cells"]["a"] = {}
    else:
        candidate["cells"]["a"][NAME][1] = [0.1]
    with pytest.raises(SystemExit, match="lacks the table"):
        report.worst(record({}), candidate, GRID, GRID)


@pytest.mark.parametrize("move, verdict", [(0.199, "yes"), (0.201, "no")])
def test_report_names_its_run_and_judges_the_limit(tmp_path, monkeypatch, move, verdict):
    monkeypatch.setenv("FLOPSETTLE_BUILD", str(tmp_path))
    setup = config.load(ROOT)
    corner = setup.corners["tt_025C_1v80"]
    # a study of three clock transitions by two data transitions
    clock, data = [0.01, 0.5, 1.5], [0.01, 1.5]
    flat = [[0.1] * len(data) for _ in clock]
    for step, shift in ((report.REFERENCE, 0.0), (2e-12, move / 1000)):
        moved = [row[:] for row in flat]
        moved[1][0] += shift
        study = {**record({}, step), "constraint_ns": data, "constraint_clock_ns": clock,
                 "cells": {"a": {NAME: moved}, "b": {NAME: flat}}}
        path = report.record_path(setup, corner, step)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(study))
    text = report.report(setup, [corner])
    assert "from run run-20261221T000000Z, whose records lie under" in text
    row = next(line for line in text.splitlines() if line.startswith("| `tt_025C_1v80` | 2 ps"))
    assert row.endswith(f"| {verdict} |") and f"| {move:.3f} |" in row
    assert f"CLK {clock[1]:g} ns, D {data[0]:g} ns" in row
    assert "the whole 3 x 2 constraint grid" in text


# ------------------------------------------------------------------------------
# Hold against the data's settled time
# ------------------------------------------------------------------------------

def settle_record(rise_ps, fall_ps):
    """Holds of 100 ps everywhere but the last point, moved by rise_ps and fall_ps
    under the longest lengthening."""
    count = len(settle.POINTS)
    holds = {}
    for extra in [0.0] + settle.EXTRA:
        for edge, move in (("rise", rise_ps), ("fall", fall_ps)):
            values = [0.1] * count
            if extra == settle.EXTRA[-1]:
                values[-1] += move / 1000
            holds[f"{extra * 1e9:g}/{edge}"] = values
    return {"run": "run-20261221T000000Z", "holds": holds, "pulse_ns": 0.5}


@pytest.mark.parametrize("rise, fall, edge", [(0.3, -0.1, "rise"), (0.1, -0.3, "fall")])
def test_settled_time_worst_move_in_either_order(rise, fall, edge):
    found = settle.moves(settle_record(rise, fall))
    move, where, point, value = found[settle.EXTRA[-1]]
    assert (where, point) == (edge, tuple(settle.POINTS[-1]))
    assert move == pytest.approx(0.3) and value == pytest.approx(100.0)
    assert found[settle.EXTRA[0]][0] == 0.0


def test_settled_time_by_hand():
    # D 0.01 ns is a 0.01 / 0.6 ns ramp, so its end lies 0.00833 + 0.5 + 1.0 ns
    # before the clock's midpoint at the bracket's failing end
    assert settle.settled_ns(0.5e-9, 0.01) == pytest.approx(1.508333, abs=1e-6)


@pytest.mark.parametrize("change", ["missing", "short", "garbled"])
def test_settled_time_record_missing_or_garbled_fails(tmp_path, monkeypatch, change):
    monkeypatch.setenv("FLOPSETTLE_BUILD", str(tmp_path))
    setup = config.load(ROOT)
    corner = setup.corners[settle.CORNER]
    path = settle.record_path(setup, corner)
    path.parent.mkdir(parents=True)
    record = settle_record(0.1, 0.1)
    if change == "short":
        record["holds"]["1/fall"] = [0.1]
    if change != "missing":
        path.write_text("{" if change == "garbled" else json.dumps(record))
    with pytest.raises(SystemExit, match=str(path)):
        settle.load(setup, corner)


def test_step_report_fails_records_of_two_grids(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOPSETTLE_BUILD", str(tmp_path))
    setup = config.load(ROOT)
    corner = setup.corners["tt_025C_1v80"]
    for step, clock in ((report.REFERENCE, [0.01, 1.5]), (2e-12, [0.01, 0.5, 1.5])):
        study = {**record({}, step), "constraint_ns": [0.01, 1.5], "constraint_clock_ns": clock,
                 "cells": {"a": {NAME: [[0.1, 0.1] for _ in clock]}}}
        path = report.record_path(setup, corner, step)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(study))
    with pytest.raises(SystemExit, match="another constraint grid"):
        report.report(setup, [corner])


# ------------------------------------------------------------------------------
# Setup and hold at the midpoints of their intervals
# ------------------------------------------------------------------------------

intervals = script("constraint_intervals")


def test_interval_midpoints_from_the_first_unreached_interval():
    index = [0.01, 0.0531329, 0.2023925, 0.282311, 1.5]
    assert intervals.midpoints(index) == [pytest.approx(0.24235175), pytest.approx(0.8911555)]


def test_interval_points_of_two_unlike_axes():
    clock = [0.01, 0.2023925, 0.282311, 0.374419, 1.5]
    data = [0.01, 0.2023925, 0.282311, 1.5]
    found = intervals.points(clock, data)
    # three clock midpoints and two data midpoints at each of two small
    # transitions, and each data midpoint with its nearest clock midpoint
    assert len(found) == 2 * (3 + 2) + 2
    places = [(clock, data) for _, clock, data in found]
    assert (pytest.approx(0.328365), 0.01) in places
    assert (0.0531329, pytest.approx(0.8911555)) in places
    assert places[-1] == (pytest.approx(0.9372095), pytest.approx(0.8911555))
    assert found[-1][0].startswith("both 0.93721")


def interval_row(table_ps, search_ps, cell="a"):
    return unseen.Row(cell, "setup", "rise", "p", 0.3, 0.01, table_ps / 1000, search_ps / 1000)


@pytest.mark.parametrize("order", [1, -1])
def test_interval_worst_and_misses_in_either_order(order):
    # 2.2 ps off 10 ps is 1.1 bounds; 6 ps off 100 ps is 1.2 bounds
    rows = [interval_row(12.2, 10.0, "a"), interval_row(94.0, 100.0, "b"),
            interval_row(10.5, 10.0, "c")][::order]
    record = {"corner": "tt_025C_1v80", "clock_ns": [0.01, 1.5], "data_ns": [0.01, 1.5],
              "library_run": "run-1", "run": "run-2"}
    lines = intervals.section(record, rows)
    assert "3 searches, 2 missed. The worst lies at 1.20 of its bound: `b`" in lines[2]
    table = [line for line in lines if line.startswith("| `")]
    assert [line.split(" | ")[0] for line in table] == ["| `b`", "| `a`"]
    assert table[0].endswith("| 1.20 | optimistic |")
    assert table[1].endswith("| 1.10 | pessimistic |")


@pytest.mark.parametrize("change", ["missing", "garbled", "no rows", "other corner"])
def test_interval_record_missing_or_garbled_fails(tmp_path, change):
    path = intervals.record_path(tmp_path, "tt_025C_1v80")
    path.parent.mkdir(parents=True)
    record = {"corner": "tt_025C_1v80", "rows": [dataclasses.asdict(interval_row(1.0, 1.0))]}
    if change == "no rows":
        record["rows"] = []
    if change == "other corner":
        record["corner"] = "ss_n40C_1v60"
    if change != "missing":
        path.write_text("{" if change == "garbled" else json.dumps(record))
    with pytest.raises(SystemExit, match=str(path)):
        intervals.load(tmp_path, "tt_025C_1v80")
