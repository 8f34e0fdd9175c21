# ==============================================================================
# test_reference.py : clock-to-Q error against the kit's tables
# ==============================================================================

import json
import math
import re
import shutil
import statistics
import subprocess
import sys

import pytest

from flopsettle import reference
from flopsettle.reference import KitTableError, cell_errors, gate, read_reference

from conftest import CASES, ROOT

CELL   = "sky130_fd_sc_hd__dfxtp_1"
OTHER  = "sky130_fd_sc_hd__dfxtp_2"
CORNER = "tt_025C_1v80"
FOLDER = CASES / "reference"
SCRIPT = ROOT / "reports" / "histogram.py"


def errors_of(case, cell=CELL):
    return cell_errors(read_reference(FOLDER / case), cell)


def table_medians(result):
    return {key.table: statistics.median(abs(value) for value in values)
            for key, values in result.tables.items()}


# ------------------------------------------------------------------------------
# Gate
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("median, passed", [(9.9, True), (10.0, True), (10.1, False),
                                            (math.nan, False)])
def test_gate_limit(median, passed):
    assert reference.CTOQ_MEDIAN_LIMIT_PCT == 10.0
    assert gate(median) is passed


@pytest.mark.parametrize("case, median, passed", [("ctoq_9p9.csv", 9.9, True),
                                                  ("ctoq_10p1.csv", 10.1, False)])
def test_median_next_to_the_limit(case, median, passed):
    result = errors_of(case)
    assert result.ctoq_median == pytest.approx(median, rel=1e-6, abs=0)
    assert gate(result.ctoq_median) is passed


def test_slews_constraints_and_other_cells_stay_out():
    # slews and constraints at 40% and the other cell at 50% would lift 9.9% past the limit
    result = errors_of("ctoq_9p9.csv")
    assert result.ctoq_count == 8
    assert result.delay_count == 16
    assert result.delay_median == pytest.approx(32.5, rel=1e-6, abs=0)
    assert len(result.tables) == 6
    assert errors_of("ctoq_9p9.csv", OTHER).ctoq_median == pytest.approx(50.0, rel=1e-6, abs=0)


# ------------------------------------------------------------------------------
# Pooling of cell_rise and cell_fall
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, median", [("pooled_pass_rise_low.csv", 8.5),
                                          ("pooled_pass_fall_low.csv", 8.5)])
def test_pooled_median_passes_over_one_failing_table(case, median):
    result = errors_of(case)
    assert max(table_medians(result).values()) > reference.CTOQ_MEDIAN_LIMIT_PCT
    assert result.ctoq_median == pytest.approx(median, rel=1e-6, abs=0)
    assert gate(result.ctoq_median)


@pytest.mark.parametrize("case, median", [("pooled_fail_rise_low.csv", 11.5),
                                          ("pooled_fail_fall_low.csv", 11.5)])
def test_pooled_median_fails_over_one_passing_table(case, median):
    result = errors_of(case)
    assert min(table_medians(result).values()) < reference.CTOQ_MEDIAN_LIMIT_PCT
    assert result.ctoq_median == pytest.approx(median, rel=1e-6, abs=0)
    assert not gate(result.ctoq_median)


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, line, message", [
    ("absent.csv", None, "cannot be read"),
    ("old_header.csv", 1, "expected the header cell,arc,timing_type,table,index,own_ps,kit_ps"),
    ("garbled_value.csv", 3, "own_ps '27O.5' is not a number"),
    ("missing_field.csv", 4, "6 fields, 7 expected"),
    ("empty_field.csv", 5, "empty field own_ps"),
    ("nonfinite.csv", 6, "kit_ps 'nan' is not finite"),
    ("zero_kit.csv", 7, "kit_ps is zero"),
])
def test_bad_file_fails(case, line, message):
    path = FOLDER / case
    where = f"{path}:{line}: " if line else f"{path}: "
    with pytest.raises(KitTableError, match=re.escape(where + message)):
        errors_of(case)


@pytest.mark.parametrize("case, message", [
    ("other_cell.csv", f"no row of {CELL}"),
    ("slews_only.csv", f"{CELL} has no clock-to-Q row"),
])
def test_cell_without_clock_to_q_fails(case, message):
    with pytest.raises(KitTableError, match=re.escape(f"{FOLDER / case}: {message}")):
        errors_of(case)


# ------------------------------------------------------------------------------
# Histogram script
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, code, text", [("ctoq_9p9.csv", 0, "9.90%"),
                                              ("ctoq_10p1.csv", 1, "10.10%"),
                                              (None, 2, "cannot be read")])
def test_histogram_script(tmp_path, case, code, text):
    models = tmp_path / "signoff" / "models"
    models.mkdir(parents=True)
    if case:
        shutil.copy(FOLDER / case, reference.reference_path(tmp_path / "signoff", CORNER))
    sessions = tmp_path / "sessions.json"
    sessions.write_text(json.dumps({"run": "run-20990101T000000Z", "jobs": []}))
    out = tmp_path / "plots" / f"reference_{CORNER}.png"

    finished = subprocess.run(
        [sys.executable, str(SCRIPT), "--corner", CORNER, "--cell", CELL,
         "--signoff", str(tmp_path / "signoff"), "--sessions", str(sessions),
         "--out", str(tmp_path / "plots" / "reference_{corner}.png")],
        capture_output=True, text=True, cwd=tmp_path, timeout=120)

    assert finished.returncode == code, finished.stderr
    assert text in (finished.stdout if case else finished.stderr)
    assert out.is_file() is bool(case)


def test_histogram_script_writes_under_build_by_default(tmp_path):
    models = tmp_path / "signoff" / "models"
    models.mkdir(parents=True)
    shutil.copy(FOLDER / "ctoq_9p9.csv", reference.reference_path(tmp_path / "signoff", CORNER))
    sessions = tmp_path / "sessions.json"
    sessions.write_text(json.dumps({"run": "run-20990101T000000Z", "jobs": []}))

    finished = subprocess.run(
        [sys.executable, str(SCRIPT), "--corner", CORNER, "--cell", CELL,
         "--signoff", str(tmp_path / "signoff"), "--sessions", str(sessions)],
        capture_output=True, text=True, cwd=tmp_path, timeout=120)

    assert finished.returncode == 0, finished.stderr
    assert (tmp_path / "build" / "reports" / CORNER / "reference.png").is_file()
    assert not (tmp_path / "reports").exists()


@pytest.mark.parametrize("cases, code", [
    # the second corner just past the limit, in both orders, and both within it
    (("ctoq_9p9.csv", "ctoq_10p1.csv"), 1),
    (("ctoq_10p1.csv", "ctoq_9p9.csv"), 1),
    (("ctoq_9p9.csv", "ctoq_9p9.csv"), 0),
])
def test_histogram_script_gates_every_corner(tmp_path, cases, code):
    corners = ("tt_025C_1v80", "ff_100C_1v95")
    for corner, case in zip(corners, cases):
        folder = tmp_path / f"signoff_{corner}" / "models"
        folder.mkdir(parents=True)
        shutil.copy(FOLDER / case, reference.reference_path(folder.parent, corner))
        (tmp_path / f"sessions_{corner}.json").write_text(json.dumps({"run": f"run-{corner}"}))

    finished = subprocess.run(
        [sys.executable, str(SCRIPT), "--corner", corners[0], "--corner", corners[1],
         "--cell", CELL, "--signoff", str(tmp_path / "signoff_{corner}"),
         "--sessions", str(tmp_path / "sessions_{corner}.json"),
         "--out", str(tmp_path / "reference_{corner}.png")],
        capture_output=True, text=True, cwd=tmp_path, timeout=120)

    assert finished.returncode == code, finished.stderr
    verdicts = {corner: "FAIL" if case == "ctoq_10p1.csv" else "pass"
                for corner, case in zip(corners, cases)}
    for corner, verdict in verdicts.items():
        assert re.search(rf"at {corner}: clock-to-Q median .* {verdict} ", finished.stdout)
    assert (tmp_path / "reference_corners.png").is_file()


def test_histogram_script_fails_a_corner_that_does_not_read(tmp_path):
    folder = tmp_path / "signoff_tt_025C_1v80" / "models"
    folder.mkdir(parents=True)
    shutil.copy(FOLDER / "ctoq_9p9.csv", reference.reference_path(folder.parent, CORNER))
    (tmp_path / "sessions.json").write_text(json.dumps({"run": "run-x"}))
    finished = subprocess.run(
        [sys.executable, str(SCRIPT), "--corner", CORNER, "--corner", "ff_100C_1v95",
         "--signoff", str(tmp_path / "signoff_{corner}"), "--sessions",
         str(tmp_path / "sessions.json"), "--out", str(tmp_path / "x_{corner}.png")],
        capture_output=True, text=True, cwd=tmp_path, timeout=120)
    assert finished.returncode == 2 and "ff_100C_1v95.csv: cannot be read" in finished.stderr
    assert not (tmp_path / "x_corners.png").exists()


# ------------------------------------------------------------------------------
# Shift of the kit's tables
# ------------------------------------------------------------------------------

def test_shift_against_hand_calculation():
    # delays +10, +20 and -5%: signed median +10%, median |error| 10%;
    # slews +30 and -40%: signed median -5%, median |error| 35%
    result = reference.shift(read_reference(FOLDER / "shift_inverter.csv"),
                             "sky130_fd_sc_hd__inv_1")
    assert (result.delay_signed, result.delay_median) == (pytest.approx(10), pytest.approx(10))
    assert (result.slew_signed, result.slew_median) == (pytest.approx(-5), pytest.approx(35))
    assert result.count == 5


def test_shift_of_a_cell_without_slews_fails():
    with pytest.raises(KitTableError, match="sky130_fd_sc_hd__buf_1 has no slew row"):
        reference.shift(read_reference(FOLDER / "shift_inverter.csv"), "sky130_fd_sc_hd__buf_1")
    with pytest.raises(KitTableError, match="nokit_inv_1 has no delay row"):
        reference.shift(read_reference(FOLDER / "shift_inverter.csv"), "nokit_inv_1")


def test_shift_per_table_against_hand_calculation():
    # cell_rise +10 and +20%: signed median +15%; cell_fall -5%
    result = reference.table_shift(read_reference(FOLDER / "shift_inverter.csv"),
                                   "sky130_fd_sc_hd__inv_1")
    assert list(result) == ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]
    assert result["cell_rise"] == (pytest.approx(15), pytest.approx(15))
    assert result["cell_fall"] == (pytest.approx(-5), pytest.approx(5))
    assert result["fall_transition"] == (pytest.approx(-40), pytest.approx(40))
    with pytest.raises(KitTableError, match="nokit_inv_1 has no delay or slew row"):
        reference.table_shift(read_reference(FOLDER / "shift_inverter.csv"), "nokit_inv_1")


def test_kit_shift_script(tmp_path):
    # the script reads signoff's folder of each corner's kit-shift run
    folder = tmp_path / "kit_shift_tt_025C_1v80" / "models"
    folder.mkdir(parents=True)
    shutil.copy(FOLDER / "shift_inverter.csv", folder / "reference.tt_025C_1v80.csv")
    script = ROOT / "reports" / "kit_shift.py"
    result = subprocess.run([sys.executable, str(script), "--signoff", str(tmp_path),
                             "--corner", "tt_025C_1v80"], capture_output=True, text=True)
    # the buffer has no slew row in the case, so the script fails on it
    assert result.returncode == 1
    assert "sky130_fd_sc_hd__buf_1 has no slew row" in result.stderr
    missing = subprocess.run([sys.executable, str(script), "--signoff", str(tmp_path / "none"),
                              "--corner", "tt_025C_1v80"], capture_output=True, text=True)
    assert missing.returncode == 1 and "cannot be read" in missing.stderr


# ------------------------------------------------------------------------------
# Corner verdicts
# ------------------------------------------------------------------------------

CORNERS_SCRIPT = ROOT / "reports" / "corners.py"


def corners(*folders):
    return subprocess.run([sys.executable, str(CORNERS_SCRIPT),
                           *(str(CASES / "corners" / name) for name in folders)],
                          capture_output=True, text=True, timeout=60)


def test_corner_verdicts_count_the_items_that_passed():
    finished = corners("good")
    assert finished.returncode == 0, finished.stderr
    assert ("| `corner_x` | OPEN | open, 1 of 2 | pass, 1 of 1 | pass, 2 of 2 | pass, 1 of 1 "
            "| 9.61%; constraints 12.50%, not judged |") in finished.stdout


@pytest.mark.parametrize("folder, message", [
    ("garbled_verdict", "verdict 'MAYBE' is none of"),
    ("no_arcs", "no 'arcs' in the report"),
    ("missing", "no signoff report"),
])
def test_corner_verdicts_fail_a_missing_or_garbled_report(folder, message):
    finished = corners("good", folder)
    assert finished.returncode == 1 and message in finished.stderr
