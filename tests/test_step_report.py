# ==============================================================================
# test_step_report.py : the setup and hold step study's report
# ==============================================================================

import importlib.util
import json

import pytest

from flopsettle import config

from conftest import ROOT

spec = importlib.util.spec_from_file_location(
    "constraint_step_report", ROOT / "reports" / "constraint_step_report.py")
report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(report)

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
    move, found, name, clock, data, value = report.worst(record({}), record(moves), GRID)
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
        report.worst(record({}), candidate, GRID)


@pytest.mark.parametrize("move, verdict", [(0.199, "yes"), (0.201, "no")])
def test_report_names_its_run_and_judges_the_limit(tmp_path, monkeypatch, move, verdict):
    monkeypatch.setenv("FLOPSETTLE_BUILD", str(tmp_path))
    setup = config.load(ROOT)
    corner = setup.corners["tt_025C_1v80"]
    grid = list(setup.grid.constraint)
    flat = [[0.1] * len(grid) for _ in grid]
    for step, shift in ((report.REFERENCE, 0.0), (2e-12, move / 1000)):
        moved = [row[:] for row in flat]
        moved[1][0] += shift
        data = {**record({}, step), "constraint_ns": grid,
                "cells": {"a": {NAME: moved}, "b": {NAME: flat}}}
        path = report.record_path(setup, corner, step)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(data))
    text = report.report(setup, [corner])
    assert "from run run-20261221T000000Z, whose records lie under" in text
    row = next(line for line in text.splitlines() if line.startswith("| `tt_025C_1v80` | 2 ps"))
    assert row.endswith(f"| {verdict} |") and f"| {move:.3f} |" in row
    assert f"CLK {grid[1]:g} ns, D {grid[0]:g} ns" in row
