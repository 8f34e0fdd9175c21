# ==============================================================================
# test_latch.py : latch arc readers, Liberty cell and a short ngspice run
# ==============================================================================

import json
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from flopsettle import arcs, config, engine, latch, liberty, models, tables
from flopsettle.config import Grid
from flopsettle.engine import JobError, Outcome, Point

from conftest import CASES, ROOT

LATCH = CASES / "latch"
RECORD = LATCH / "fs_jam_latch_1.json"
CELL = "fs_jam_latch_1"
CORNER = "tt_025C_1v80"

VDD = 1.8
LIMIT = latch.EXCURSION_LIMIT * VDD
FAR = 150e-12
CASES_ONE = [("rise", 0, 0, 1e-11, 1e-11)]

# one grid point of each kind
SMALL_GRID = Grid(transition=(0.0531329,), load=(0.00343455,), constraint=(0.01,),
                  constraint_clock=(0.01,))


# ==============================================================================
# Hand-made outcomes
# ==============================================================================

def _outcome(name, points, results=None):
    job = engine.Job(f"{CELL}/{CORNER}/{name}", ".", "")
    return Outcome(job, points, results or {}, 0.0, 0.0, len(points))


def _setup_point(label, offset, status="new", delay=FAR):
    values = {"offset": offset}
    if status == "new":
        values["tdq"] = delay
    return Point(f"0-{label}", status, values)


def _setup_search(hi_delay=FAR, lo_status="old", halvings=(), result=None, far="new"):
    """A far point, the bracket's passing and failing ends, then the search points."""
    points = [_setup_point("far", 1.5e-9, status=far), _setup_point("1", 0.5e-9, delay=hi_delay),
              _setup_point("2", -0.5e-9, status=lo_status)]
    points += [_setup_point(str(3 + n), offset, status, delay)
               for n, (offset, status, delay) in enumerate(halvings)]
    return _outcome("setup_rise", points, {"c0": result})


def _hold_point(label, offset, status="old", excursion=0.001):
    return Point(f"0-{label}", status, {"offset": offset, "excursion": excursion})


def _hold_search(hi=("old", 0.001), lo=("new", 1.8), halvings=(), result=None):
    points = [_hold_point("hi", 0.5e-9, *hi), _hold_point("lo", -0.5e-9, *lo)]
    points += [_hold_point(str(2 + n), offset, status, excursion)
               for n, (offset, status, excursion) in enumerate(halvings)]
    return _outcome("hold_rise", points, {"c0": result})


# ==============================================================================
# Setup reader
# ==============================================================================

def test_setup_is_the_least_passing_offset():
    halvings = [(50.00e-12, "new", 1.05 * FAR), (49.95e-12, "new", 1.11 * FAR),
                (49.99e-12, "new", 1.09 * FAR), (49.97e-12, "old", None)]
    value, = latch.setup_values(_setup_search(halvings=halvings, result=49.99e-12), CASES_ONE)
    assert value == pytest.approx(49.99e-12, rel=1e-12, abs=0)


def test_setup_order_of_halvings_does_not_matter():
    halvings = [(49.97e-12, "old", None), (49.99e-12, "new", 1.09 * FAR),
                (49.95e-12, "new", 1.11 * FAR), (50.00e-12, "new", 1.05 * FAR)]
    value, = latch.setup_values(_setup_search(halvings=halvings, result=49.99e-12), CASES_ONE)
    assert value == pytest.approx(49.99e-12, rel=1e-12, abs=0)


def test_setup_delay_just_past_ten_percent_fails_the_point():
    halvings = [(50.00e-12, "new", 1.05 * FAR), (49.98e-12, "new", 1.1001 * FAR),
                (49.99e-12, "new", 1.0999 * FAR), (49.985e-12, "new", 1.100001 * FAR)]
    value, = latch.setup_values(_setup_search(halvings=halvings, result=49.99e-12), CASES_ONE)
    assert value == pytest.approx(49.99e-12, rel=1e-12, abs=0)


def test_setup_bracket_whose_passing_end_fails():
    with pytest.raises(JobError, match="bracket does not straddle, its passing end fails"):
        latch.setup_values(_setup_search(hi_delay=1.2 * FAR, result=0.5e-9), CASES_ONE)


def test_setup_bracket_whose_failing_end_passes():
    with pytest.raises(JobError, match="bracket does not straddle, its failing end passes"):
        latch.setup_values(_setup_search(lo_status="new", result=0.5e-9), CASES_ONE)


def test_setup_far_point_must_capture():
    with pytest.raises(JobError, match="far point did not capture"):
        latch.setup_values(_setup_search(far="unresolved", result=0.5e-9), CASES_ONE)


def test_setup_search_that_stopped_wide_fails():
    halvings = [(50e-12, "new", 1.05 * FAR), (49e-12, "old", None)]
    with pytest.raises(JobError, match="stopped"):
        latch.setup_values(_setup_search(halvings=halvings, result=50e-12), CASES_ONE)


@pytest.mark.parametrize("width, wide", [(0.1499e-12, False), (0.1501e-12, True)])
def test_setup_search_width_limit(width, wide):
    halvings = [(50e-12, "new", 1.05 * FAR), (50e-12 - width, "old", None)]
    outcome = _setup_search(halvings=halvings, result=50e-12)
    if wide:
        with pytest.raises(JobError, match="stopped"):
            latch.setup_values(outcome, CASES_ONE)
    else:
        assert latch.setup_values(outcome, CASES_ONE) == [50e-12]


def test_setup_session_result_must_match_its_points():
    halvings = [(50.00e-12, "new", 1.05 * FAR), (49.95e-12, "old", None)]
    with pytest.raises(JobError, match="differs from its points"):
        latch.setup_values(_setup_search(halvings=halvings, result=49.95e-12), CASES_ONE)


def test_setup_missing_case_fails():
    with pytest.raises(JobError, match="case 0"):
        latch.setup_values(_outcome("setup_rise", [], {"c0": 0.0}), CASES_ONE)


def test_setup_missing_failing_end_fails():
    outcome = _setup_search(result=0.5e-9)
    del outcome.points[2]
    with pytest.raises(JobError, match="bracket does not straddle, its failing end passes"):
        latch.setup_values(outcome, CASES_ONE)


@pytest.mark.parametrize("key, text", [("x-1", "is not CASE-far or CASE-COUNT"),
                                       ("1-1", "is not one of the job's 1 cases")])
def test_setup_garbled_key_fails(key, text):
    outcome = _setup_search(result=0.5e-9)
    outcome.points[1] = Point(key, "new", {"offset": 0.5e-9, "tdq": FAR})
    with pytest.raises(JobError, match=text):
        latch.setup_values(outcome, CASES_ONE)


def test_setup_point_without_its_delay_fails():
    outcome = _setup_search(halvings=[(50e-12, "new", 1.05 * FAR)], result=50e-12)
    del outcome.points[-1].values["tdq"]
    with pytest.raises(JobError, match="captured but has no tdq"):
        latch.setup_values(outcome, CASES_ONE)


def test_setup_interleaved_offsets_fail():
    halvings = [(40e-12, "new", FAR), (45e-12, "old", None)]
    with pytest.raises(JobError, match="failing offset .* lies above the passing offset"):
        latch.setup_values(_setup_search(halvings=halvings, result=40e-12), CASES_ONE)


# ==============================================================================
# Hold reader
# ==============================================================================

def test_hold_excursion_just_past_the_limit_fails_the_point():
    halvings = [(-60.00e-12, "old", 0.5 * LIMIT), (-60.08e-12, "old", LIMIT * (1 + 1e-6)),
                (-60.04e-12, "old", LIMIT * (1 - 1e-6))]
    value, = latch.hold_values(_hold_search(halvings=halvings, result=-60.04e-12), CASES_ONE, VDD)
    assert value == pytest.approx(-60.04e-12, rel=1e-12, abs=0)


def test_hold_excursion_just_inside_the_limit_passes_the_point():
    halvings = [(-60.00e-12, "old", 0.5 * LIMIT), (-60.08e-12, "old", LIMIT * (1 - 1e-6)),
                (-60.16e-12, "old", LIMIT * (1 + 1e-6))]
    value, = latch.hold_values(_hold_search(halvings=halvings, result=-60.08e-12), CASES_ONE, VDD)
    assert value == pytest.approx(-60.08e-12, rel=1e-12, abs=0)


def test_hold_order_of_halvings_does_not_matter():
    halvings = [(-60.16e-12, "old", LIMIT * (1 + 1e-6)), (-60.08e-12, "old", LIMIT * (1 - 1e-6)),
                (-60.00e-12, "old", 0.5 * LIMIT)]
    value, = latch.hold_values(_hold_search(halvings=halvings, result=-60.08e-12), CASES_ONE, VDD)
    assert value == pytest.approx(-60.08e-12, rel=1e-12, abs=0)


@pytest.mark.parametrize("status", ["new", "unresolved"])
def test_hold_point_that_loses_the_captured_value_fails(status):
    halvings = [(-60.00e-12, "old", 0.001), (-60.08e-12, status, 0.001)]
    value, = latch.hold_values(_hold_search(halvings=halvings, result=-60.00e-12), CASES_ONE, VDD)
    assert value == pytest.approx(-60.00e-12, rel=1e-12, abs=0)


def test_hold_bracket_whose_passing_end_fails():
    with pytest.raises(JobError, match="bracket does not straddle, its passing end fails"):
        latch.hold_values(_hold_search(hi=("old", LIMIT * 1.01), result=0.5e-9), CASES_ONE, VDD)


def test_hold_bracket_whose_failing_end_passes():
    with pytest.raises(JobError, match="bracket does not straddle, its failing end passes"):
        latch.hold_values(_hold_search(lo=("old", 0.001), result=0.5e-9), CASES_ONE, VDD)


def test_hold_search_that_stopped_wide_fails():
    halvings = [(-60e-12, "old", 0.001), (-61e-12, "new", 1.8)]
    with pytest.raises(JobError, match="stopped"):
        latch.hold_values(_hold_search(halvings=halvings, result=-60e-12), CASES_ONE, VDD)


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("failing, text", [(-40e-12, "-4e-11"), (-45e-12, "-4.5e-11")])
def test_hold_failing_offset_at_or_above_a_passing_one_fails(order, failing, text):
    halvings = [(failing, "new", 1.8), (-45e-12, "old", 0.001)][::order]
    with pytest.raises(JobError, match=f"failing offset {text} s lies at or above a passing "
                                       "offset -4.5e-11 s"):
        latch.hold_values(_hold_search(halvings=halvings, result=-45e-12), CASES_ONE, VDD)


def test_hold_point_without_its_excursion_fails():
    outcome = _hold_search(halvings=[(-60e-12, "old", 0.001)], result=-60e-12)
    del outcome.points[2].values["excursion"]
    with pytest.raises(JobError, match="has no excursion"):
        latch.hold_values(outcome, CASES_ONE, VDD)


def test_hold_without_session_result_fails():
    outcome = _hold_search(halvings=[(-60e-12, "old", 0.001), (-60.05e-12, "new", 1.8)])
    outcome.results.clear()
    with pytest.raises(JobError, match="wrote no result"):
        latch.hold_values(outcome, CASES_ONE, VDD)


# ==============================================================================
# Delay tables
# ==============================================================================

DELAY_POINTS = [("rise", 0, 0, 1e-11, 1e-15), ("rise", 0, 1, 1e-11, 2e-15)]


def _delay_point(key, quiet=1e-3, status="new", delay=100e-12, edge="rise"):
    values = {"qquiet": quiet if edge == "rise" else VDD - quiet}
    if status == "new":
        values.update(tdelay=delay, tq20=1.00e-9, tq80=1.04e-9)
    return Point(str(key), status, values)


def test_delay_tables_fill_every_point():
    outcome = _outcome("enable_rise", [_delay_point(1, delay=120e-12), _delay_point(0)])
    delay, slew = latch.delay_tables(outcome, DELAY_POINTS, VDD, 1, 2)
    assert delay == [[100e-12, 120e-12]]
    assert slew[0][0] == pytest.approx(40e-12, rel=1e-9, abs=0)


def test_delay_tables_missing_point_fails():
    with pytest.raises(JobError, match="no point at row 0, column 1"):
        latch.delay_tables(_outcome("enable_rise", [_delay_point(0)]), DELAY_POINTS, VDD, 1, 2)


def test_delay_point_that_did_not_switch_fails():
    outcome = _outcome("data_rise", [_delay_point(0), _delay_point(1, status="old")])
    with pytest.raises(JobError, match="did not take the new value"):
        latch.delay_tables(outcome, DELAY_POINTS, VDD, 1, 2)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_q_moving_before_the_timed_edge(edge):
    points = [(edge,) + point[1:] for point in DELAY_POINTS]
    inside = [_delay_point(0, LIMIT * (1 - 1e-6), edge=edge), _delay_point(1, edge=edge)]
    latch.delay_tables(_outcome(f"enable_{edge}", inside), points, VDD, 1, 2)
    past = [_delay_point(0, LIMIT * (1 + 1e-6), edge=edge), _delay_point(1, edge=edge)]
    with pytest.raises(JobError, match="Q moved"):
        latch.delay_tables(_outcome(f"enable_{edge}", past), points, VDD, 1, 2)


def test_delay_point_with_unknown_key_fails():
    outcome = _outcome("enable_rise", [_delay_point(0), _delay_point(7)])
    with pytest.raises(JobError, match="not one of the job's points"):
        latch.delay_tables(outcome, DELAY_POINTS, VDD, 1, 2)


# ==============================================================================
# Plan and record
# ==============================================================================

@pytest.fixture(scope="module")
def bench_setup():
    return config.load(ROOT)


def make_bench(setup, run, model_file=Path("models.spice")):
    cell = setup.cells[CELL]
    netlist = config.cell_netlist(setup, cell)
    return arcs.Bench(cell, setup.corners[CORNER], setup.options["nominal"], model_file, netlist,
                      engine.subckt_table(netlist), run)


def made_outcomes(plan):
    """A plausible outcome of every job of a one-point plan."""
    outcomes = {}
    for (group, edge), (job, info) in plan.items():
        if group in ("enable", "data"):
            points = [_delay_point(0, edge=edge)]
        elif group == "setup":
            points = [_setup_point("far", 1.5e-9), _setup_point("1", 0.5e-9),
                      _setup_point("2", -0.5e-9, status="old"), _setup_point("3", 40e-12),
                      _setup_point("4", 39.95e-12, status="old")]
        elif group == "hold":
            points = [_hold_point("hi", 0.5e-9), _hold_point("lo", -0.5e-9, "new", 1.8),
                      _hold_point("2", -30e-12), _hold_point("3", -30.05e-12, "new", 1.8)]
        else:
            points = [Point("0", "new", {"qclkrise": -3e-15, "qclkfall": 3e-15,
                                         "qdatarise": -4e-15, "qdatafall": 4e-15})]
        results = {"c0": {"setup": 40e-12, "hold": -30e-12}.get(group)}
        outcomes[job.name] = Outcome(job, points, results, 0.0, 0.0, len(points))
    return outcomes


def test_plan_names_jobs_and_folders(bench_setup, tmp_path):
    plan = latch.arc_plan(make_bench(bench_setup, tmp_path), SMALL_GRID)
    groups = {f"{group}_{edge}" if edge else group for group, edge in plan}
    assert groups == {"enable_rise", "enable_fall", "data_rise", "data_fall", "setup_rise",
                      "setup_fall", "hold_rise", "hold_fall", "pincap"}
    for (group, edge), (job, _) in plan.items():
        name = f"{group}_{edge}" if edge else group
        assert job.name == f"{CELL}/{CORNER}/{name}"
        assert job.folder == tmp_path / name


def test_record_holds_every_table_in_ns_and_pf(bench_setup, tmp_path):
    bench = make_bench(bench_setup, tmp_path)
    plan = latch.arc_plan(bench, SMALL_GRID)
    record = latch.arc_record(bench, SMALL_GRID, plan, made_outcomes(plan), "run-test")
    assert record["enable_cell_rise"] == [[pytest.approx(0.1, rel=1e-9, abs=0)]]
    assert record["data_fall_transition"] == [[pytest.approx(0.04, rel=1e-9, abs=0)]]
    assert record["setup_fall_constraint"] == [[pytest.approx(0.04, rel=1e-9, abs=0)]]
    assert record["hold_rise_constraint"] == [[pytest.approx(-0.03, rel=1e-9, abs=0)]]
    assert record["capacitance_pf"]["data_fall"] == pytest.approx(4e-3 / VDD, rel=1e-9, abs=0)
    assert record["cell"] == CELL and record["corner"] == CORNER and record["run"] == "run-test"
    json.dumps(record)


def test_record_without_an_outcome_fails(bench_setup, tmp_path):
    bench = make_bench(bench_setup, tmp_path)
    plan = latch.arc_plan(bench, SMALL_GRID)
    outcomes = made_outcomes(plan)
    del outcomes[f"{CELL}/{CORNER}/hold_fall"]
    with pytest.raises(JobError, match="hold_fall: no outcome"):
        latch.arc_record(bench, SMALL_GRID, plan, outcomes, "run-test")


# ==============================================================================
# Liberty cell
# ==============================================================================

@pytest.fixture(scope="module")
def record():
    return json.loads(RECORD.read_text())


def write_cell(setup, record, folder):
    cell = latch.liberty_cell(setup.cells[CELL], record, 0.0, str(RECORD))
    header = liberty.read_kit_header(setup.kit_liberty)
    path = folder / f"flopsettle_{CORNER}.lib"
    return liberty.write_library(path, f"flopsettle_{CORNER}", setup.corners[CORNER], header,
                                 [cell], "flopsettle test")


def test_liberty_cell_reads_back(bench_setup, record, tmp_path):
    library = liberty.read_library(write_cell(bench_setup, record, tmp_path))
    cell = library["cells"][CELL]
    assert cell["latch"] == ("IQ", "IQ_N", "CLK", "D")
    assert cell["pins"]["CLK"]["clock"] is True
    assert cell["pins"]["Q"]["function"] == "IQ"
    assert cell["repeated"] == []

    keys = {
        ("Q", "CLK", "rising_edge", "cell_rise"): "enable_cell_rise",
        ("Q", "CLK", "rising_edge", "fall_transition"): "enable_fall_transition",
        ("Q", "D", "combinational", "cell_fall"): "data_cell_fall",
        ("Q", "D", "combinational", "rise_transition"): "data_rise_transition",
        ("D", "CLK", "setup_falling", "rise_constraint"): "setup_rise_constraint",
        ("D", "CLK", "hold_falling", "fall_constraint"): "hold_fall_constraint",
    }
    for key, name in keys.items():
        table = cell["tables"][key]
        for got, want in zip(table.values, record[name], strict=True):
            assert all(math.isclose(a, b, rel_tol=1e-9, abs_tol=1e-15) for a, b in zip(got, want))
    assert len(cell["tables"]) == 12
    assert cell["pins"]["D"]["rise_capacitance"] == pytest.approx(
        record["capacitance_pf"]["data_rise"], rel=1e-9, abs=0)


def test_liberty_constraint_tables_take_a_clock_axis_of_their_own(bench_setup, record, tmp_path):
    # eleven enable transitions by nine data transitions, filled by a bilinear
    # function with unlike corners, so that the interpolation gives it back
    def planted(clock, data):
        return -0.04 + 0.12 * clock + 0.3 * data - 0.07 * clock * data

    data = record["constraint_ns"]
    clock = sorted(data + [0.374419, 0.86305725])
    names = [f"{kind}_{edge}_constraint" for kind in ("setup", "hold") for edge in latch.EDGES]
    wide = {**record, "constraint_clock_ns": clock,
            **{name: [[planted(c, d) + 0.01 * k for d in data] for c in clock]
               for k, name in enumerate(names)}}
    library = liberty.read_library(write_cell(bench_setup, wide, tmp_path))
    table = library["cells"][CELL]["tables"][("D", "CLK", "setup_falling", "rise_constraint")]
    assert (table.index_1, table.index_2) == (clock, data)
    # off the grid in both axes, in each axis alone and in the last interval
    for c, d in ((0.4, 0.3), (0.9, 0.01), (0.01, 0.3), (1.3, 1.2)):
        assert tables.bilinear(table, c, d) == pytest.approx(planted(c, d), rel=1e-6)
    hold = library["cells"][CELL]["tables"][("D", "CLK", "hold_falling", "fall_constraint")]
    assert (hold.index_1, hold.index_2) == (clock, data)
    assert tables.bilinear(hold, 1.3, 1.2) == pytest.approx(planted(1.3, 1.2) + 0.03, rel=1e-6)


def test_liberty_cell_fails_a_table_of_the_other_axis(bench_setup, record):
    wide = {**record, "constraint_clock_ns": sorted(record["constraint_ns"] + [0.374419])}
    with pytest.raises(liberty.LibertyError, match="setup_rise_constraint is missing or not 10 x 9"):
        latch.liberty_cell(bench_setup.cells[CELL], wide, 0.0, str(RECORD))


@pytest.mark.parametrize("change, message", [
    (lambda r: r.pop("hold_rise_constraint"), "hold_rise_constraint is missing"),
    (lambda r: r["enable_cell_fall"][3].pop(), "enable_cell_fall is missing or not 10 x 10"),
    (lambda r: r["data_cell_rise"][0].__setitem__(0, "0.1"), "data_cell_rise is missing"),
    (lambda r: r["capacitance_pf"].pop("clock_fall"), "capacitance clock_fall"),
    (lambda r: r.__setitem__("cell", "nokit_latch"), "record is of cell"),
])
def test_garbled_record_fails(bench_setup, record, change, message):
    garbled = json.loads(json.dumps(record))
    change(garbled)
    with pytest.raises(liberty.LibertyError, match=message):
        latch.liberty_cell(bench_setup.cells[CELL], garbled, 0.0, "garbled.json")


# ==============================================================================
# OpenSTA and Yosys
# ==============================================================================

def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def complaints(output):
    return [line for line in output.splitlines()
            if re.search(r"\b(warning|error)\b", line, re.IGNORECASE)]


def test_opensta_reads_the_latch(bench_setup, record, tmp_path):
    path = write_cell(bench_setup, record, tmp_path)
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\n"
                      "puts \"cells [llength [get_lib_cells */*]]\"\n"
                      f"report_lib_cell flopsettle_{CORNER}/{CELL}\n")
    result = subprocess.run([tool("sta"), "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert complaints(output) == [], output
    assert "cells 1" in output, output
    lines = {line.strip() for line in output.splitlines()}
    assert {"Q output function=IQ", "Latch En to Q", "Latch D to Q", "setup", "hold"} <= lines, output


def test_yosys_reads_the_latch(bench_setup, record, tmp_path):
    path = write_cell(bench_setup, record, tmp_path)
    result = subprocess.run([tool("yosys"), "-p", f"read_liberty -lib {path}"],
                            capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert complaints(output) == [], output
    assert "Imported 1 cell types from liberty file." in output, output


# ==============================================================================
# ngspice
# ==============================================================================

def test_jam_latch_delays(bench_setup, tmp_path):
    cell = bench_setup.cells[CELL]
    corner = bench_setup.corners[CORNER]
    netlist = config.cell_netlist(bench_setup, cell)
    model_file = models.build_models(f".lib {bench_setup.kit_library} {corner.process}", [netlist],
                                     tmp_path / "models.spice")
    bench = make_bench(bench_setup, tmp_path / "runs", model_file)
    plan = {(arc, edge): latch.delay_job(bench, arc, edge, SMALL_GRID)
            for arc in ("enable", "data") for edge in latch.EDGES}
    outcomes = engine.run_jobs([job for job, _ in plan.values()], 2)

    # delay_tables fails a point whose Q did not follow D or moved early
    delays = {}
    for key, (job, points) in plan.items():
        delay, slew = latch.delay_tables(outcomes[job.name], points, corner.vdd, 1, 1)
        delays[key] = delay[0][0]
        assert 0 < slew[0][0] < 1e-9, (key, slew)
    for edge in latch.EDGES:
        assert 0 < delays[("enable", edge)] < 1e-9, delays
        assert 0 < delays[("data", edge)] < 1e-9, delays


# ==============================================================================
# A delay point that has not settled
# ==============================================================================

LOADED = Grid((0.01,), (0.162058,), (0.01,), (0.01,))


def loaded_delay(setup, models, folder, monkeypatch, settle=None):
    """tdelay and tq80 of the data arc's rise at the largest load, with the window after
    the data ramp set to settle where given, and the session's transients."""
    if settle is not None:
        monkeypatch.setattr(latch, "settle_time", lambda load: settle)
    cell = setup.cells[CELL]
    netlist = config.cell_netlist(setup, cell)
    bench = arcs.Bench(cell, setup.corners[CORNER], setup.options["nominal"], models, netlist,
                       engine.subckt_table(netlist), folder)
    job, points = latch.delay_job(bench, "data", "rise", LOADED)
    outcome = engine.run_job(job)
    [[delay]], [[slew]] = latch.delay_tables(outcome, points, bench.vdd, 1, 1)
    [point] = outcome.points
    return {"tdelay": delay, "slew": slew, "tq80": point.values["tq80"]}, outcome.transients


@pytest.mark.ngspice
def test_delay_point_that_has_not_settled_runs_once_more(setup, tt_models, tmp_path,
                                                         monkeypatch):
    # the data ramp ends 0.3 ns and 8 ps after the start; a window of 0.6 of the rest
    # of the way to 80% ends short of it, and twice the window from 0.3 ns passes it
    full, transients = loaded_delay(setup, tt_models, tmp_path / "a", monkeypatch)
    assert transients == 1       # the point; the prefix prints no analysis time
    end = arcs.PREFIX_LEAD + arcs.ramp(0.01 * arcs.NS)
    settle = 0.6 * (full["tq80"] - end)
    short, transients = loaded_delay(setup, tt_models, tmp_path / "b", monkeypatch, settle)
    assert transients == 2       # and the point's second run
    for name in ("tdelay", "slew", "tq80"):
        assert short[name] == pytest.approx(full[name], abs=0.05e-12), name


@pytest.mark.ngspice
def test_delay_point_that_twice_its_window_does_not_settle_fails(setup, tt_models, tmp_path,
                                                                 monkeypatch):
    full, _ = loaded_delay(setup, tt_models, tmp_path / "a", monkeypatch)
    end = arcs.PREFIX_LEAD + arcs.ramp(0.01 * arcs.NS)
    # Q is still short of half its swing, so the point is old
    with pytest.raises(JobError, match="point 0 (has no tq80|did not take the new value)"):
        loaded_delay(setup, tt_models, tmp_path / "b", monkeypatch,
                     0.2 * (full["tq80"] - end))
