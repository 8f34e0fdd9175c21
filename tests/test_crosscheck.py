# ==============================================================================
# test_crosscheck.py : second simulation of setup, hold and pin capacitance
# ==============================================================================

import math
import re
import shutil
import time

import pytest

from flopsettle import crosscheck, flow
from flopsettle.crosscheck import CrossCheckError

from conftest import CASES

CELL   = "sky130_fd_sc_hd__dfxtp_1"
CORNER = "tt_025C_1v80"
FOLDER = CASES / "crosscheck"

SETUP_RISE = crosscheck.constraint_figure("setup", "rise")
CLOCK_RISE = crosscheck.capacitance_figure("CLK", "rise")
CLOCK_CAP  = 0.00133

FIGURES = [crosscheck.constraint_figure(kind, edge) for kind, edge in crosscheck.CONSTRAINTS] + [
    crosscheck.capacitance_figure(pin, edge) for pin in ("CLK", "D") for edge in ("rise", "fall")]


def place_library(setup, monkeypatch, tmp_path, case):
    """Put a case where the corner's written Liberty file is expected."""
    monkeypatch.setenv("FLOPSETTLE_BUILD", str(tmp_path))
    corner = setup.corners[CORNER]
    target = flow.liberty_path(setup, corner)
    target.parent.mkdir(parents=True)
    shutil.copy(FOLDER / case, target)
    return corner, target


# ------------------------------------------------------------------------------
# Judge
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("growth, passed", [(11.4, True), (8.6, True), (11.6, False), (8.4, False)])
def test_judge_degradation_band(growth, passed):
    assert crosscheck.judge(SETUP_RISE, 0.009, growth) is passed


def test_judge_fails_wrong_capture():
    assert not crosscheck.judge(SETUP_RISE, 0.009, 10.0, captured=False)
    assert not crosscheck.judge(SETUP_RISE, 0.009, math.nan)


@pytest.mark.parametrize("ratio, passed", [(1.19, True), (0.81, True), (1.21, False), (0.79, False)])
def test_judge_capacitance_band(ratio, passed):
    assert crosscheck.judge(CLOCK_RISE, CLOCK_CAP, ratio * CLOCK_CAP) is passed


# ------------------------------------------------------------------------------
# Liberty input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("missing_cell.lib", "no cell sky130_fd_sc_hd__dfxtp_1"),
    ("missing_table.lib", "hold_rising fall_constraint table not found"),
    ("garbled.lib", "expected a value in 'values"),
])
def test_bad_library_fails(setup, monkeypatch, tmp_path, case, message):
    corner, target = place_library(setup, monkeypatch, tmp_path, case)
    with pytest.raises(CrossCheckError, match=re.escape(str(target)) + ".*" + re.escape(message)):
        crosscheck.run(setup, corner, [setup.cells[CELL]], workers=1)
    assert not crosscheck.report_path(setup, corner).exists()


# ------------------------------------------------------------------------------
# Real run
# ------------------------------------------------------------------------------

def test_real_run_passes_on_written_library(setup, monkeypatch, tmp_path):
    corner, _ = place_library(setup, monkeypatch, tmp_path, f"flopsettle_{CORNER}.lib")
    cell = setup.cells[CELL]
    flow.stage_models(setup, corner, [cell])

    start = time.monotonic()
    rows = crosscheck.run(setup, corner, [cell], workers=3)
    print(f"\n{crosscheck.format_rows(rows)}\n{time.monotonic() - start:.0f} s")

    assert [row.figure for row in rows] == FIGURES
    lines = crosscheck.report_path(setup, corner).read_text().splitlines()
    assert len(lines) == 1 + len(rows) and lines[0].startswith("cell\tfigure")
    failed = [f"{row.figure} {row.second:.6g} ({row.limit})" for row in rows if not row.passed]
    assert not failed, failed
