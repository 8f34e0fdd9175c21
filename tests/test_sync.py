# ==============================================================================
# test_sync.py : two-flop synchronizer netlist, arcs and Liberty cell
# ==============================================================================

import dataclasses
import json
import re
import shutil
import subprocess
from types import SimpleNamespace

import pytest

from flopsettle import arcs, config, engine, liberty, models, sync
from flopsettle.engine import JobError, Outcome, Point

from conftest import CASES, ROOT

SYNC = CASES / "sync"
TWO_GROUPS = SYNC / "two_groups.lib"
UNDEFINED_STATE = SYNC / "undefined_state.lib"
RECORD = SYNC / "record.json"
NETLISTS = [ROOT / "cells" / "fs_tg_dff_1.spice", ROOT / "cells" / "fs_sync2_1.spice"]

VDD = 1.8
CELL = "fs_sync2_1"
CORNER = "tt_025C_1v80"


# ==============================================================================
# Tool runs
# ==============================================================================

def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def run_sta(tmp_path, library, cell):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {library}\n"
                      "puts \"cells [llength [get_lib_cells */*]]\"\n"
                      f"report_lib_cell {cell}\n")
    result = subprocess.run([tool("sta"), "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


def run_yosys(library):
    result = subprocess.run([tool("yosys"), "-p", f"read_liberty -lib {library}"],
                            capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


def complaints(output):
    return [line for line in output.splitlines()
            if re.search(r"\b(warning|error)\b", line, re.IGNORECASE)]


# ==============================================================================
# Liberty readers
# ==============================================================================

def test_opensta_reads_two_groups(tmp_path):
    code, output = run_sta(tmp_path, TWO_GROUPS, "two_groups/fs_sync2_1")
    assert code == 0, output
    assert complaints(output) == [], output
    assert "cells 1" in output, output

    lines = {line.strip() for line in output.splitlines()}
    assert {"Q output function=IQ2", "IQ1 internal", "IQ2 internal",
            "Reg Clk to Q", "setup", "hold"} <= lines, output


def test_yosys_reads_two_groups():
    code, output = run_yosys(TWO_GROUPS)
    assert code == 0, output
    assert complaints(output) == [], output
    assert "Imported 1 cell types from liberty file." in output, output


def test_undefined_next_state_is_reported(tmp_path):
    # OpenSTA names the line of the ff group, not the line of next_state
    group = next(number for number, line in enumerate(UNDEFINED_STATE.read_text().splitlines(), 1)
                 if 'ff ("IQ2"' in line)
    code, output = run_sta(tmp_path, UNDEFINED_STATE, "undefined_state/fs_sync2_1")
    assert code == 0, output
    assert re.search(rf"Warning \d+: {re.escape(str(UNDEFINED_STATE))} line {group}, "
                     r"next_state references unknown port IQ0\.", output), output


# ==============================================================================
# Netlist
# ==============================================================================

@pytest.fixture(scope="module")
def tt_subset(tmp_path_factory):
    setup = config.load(ROOT)
    path = tmp_path_factory.mktemp("sync_models") / "tt.spice"
    texts = [netlist.read_text() for netlist in NETLISTS]
    return models.build_models(f".lib {setup.kit_library} tt", texts, path)


def test_netlist_shifts_one_stage_per_edge(tmp_path, tt_subset):
    control = (SYNC / "shift.cir").read_text()
    files = {"shift_tb.cir": (SYNC / "shift_tb.cir").read_text(),
             "models.spice": tt_subset.read_text()}
    files.update({netlist.name: netlist.read_text() for netlist in NETLISTS})
    job = engine.Job("shift", tmp_path / "shift", control, files, keys=["0"],
                     columns=engine.parse_columns(control, SYNC / "shift.cir"))
    values = engine.run_job(job).points[0].values

    # D rises at 4 ns, and CLK rises at 1, 3, 5 and 7 ns
    assert 5.0e-9 < values["q1_rise"] < 5.6e-9, values
    assert 7.0e-9 < values["q_rise"] < 7.6e-9, values
    assert values["q_peak"] < 0.1 * VDD, values
    assert values["q_after"] > 0.9 * VDD, values


# ==============================================================================
# Benches and hand-made outcomes
# ==============================================================================

TT = SimpleNamespace(name=CORNER, vdd=VDD, temp=25.0)
GRID_1 = SimpleNamespace(transition=(0.0531329,), load=(0.00343455,), constraint=(0.01,),
                         constraint_clock=(0.01,))
GRID_2 = SimpleNamespace(transition=(0.05, 0.5), load=(0.001, 0.01), constraint=(0.01,),
                         constraint_clock=(0.01,))

FIRST_GROUP  = ("IQ1", "IQ1_N", "CLK", "D")
SECOND_GROUP = ("IQ2", "IQ2_N", "CLK", "IQ1")

RECORD_KEYS = ["cell", "corner", "run", "transition_ns", "load_pf", "constraint_ns",
               "constraint_clock_ns", "cell_rise", "rise_transition", "setup_rise_constraint", "hold_rise_constraint",
               "cell_fall", "fall_transition", "setup_fall_constraint", "hold_fall_constraint",
               "capacitance_pf"]


def make_bench(models, run, cell=None, netlist=None):
    setup = config.load(ROOT)
    cell = cell or setup.cells[CELL]
    netlist = netlist or config.cell_netlist(setup, setup.cells[CELL])
    return arcs.Bench(cell, setup.corners[CORNER], setup.options["nominal"], models, netlist,
                      engine.subckt_table(netlist), run)


@pytest.fixture
def plain_bench(tmp_path):
    """A bench for deck text only, whose model file is never read."""
    return make_bench(tmp_path / "models.spice", tmp_path / "run")


@pytest.fixture
def sync_bench(tt_subset, tmp_path):
    return make_bench(tt_subset, tmp_path / "run")


def outcome_of(name, points, results=None):
    job = engine.Job(name, ".", "")
    return Outcome(job, points, results or {}, 0.0, 0.0, len(points))


def ctoq_point(key, tcq, status="new", slew=20e-12):
    values = {"tcq": tcq, "tq20": 1e-9, "tq80": 1e-9 + slew} if status == "new" else {}
    return Point(str(key), status, values)


def search_points(case=0, far=200e-12):
    rows = [("far", 1e-9, "new", far), ("1", 1e-9, "new", far), ("2", -0.5e-9, "old", None),
            ("3", 50.00e-12, "new", 1.05 * far), ("4", 49.95e-12, "old", None)]
    points = []
    for label, offset, status, delay in rows:
        values = {"offset": offset}
        if delay is not None:
            values["tcq"] = delay
        points.append(Point(f"{case}-{label}", status, values))
    return points


def charges():
    return {"qclkrise": -2.7e-15 * VDD, "qclkfall": 2.7e-15 * VDD,
            "qdatarise": -1.1e-15 * VDD, "qdatafall": 1.1e-15 * VDD}


def made_outcomes(plan):
    outcomes = {}
    for (group, edge), (job, _) in plan.items():
        if group == "ctoq":
            tcq = 230e-12 if edge == "rise" else 205e-12
            points = [ctoq_point(0, tcq)]
            outcomes[job.name] = outcome_of(job.name, points)
        elif group == "pincap":
            outcomes[job.name] = outcome_of(job.name, [Point("0", "new", charges())])
        else:
            outcomes[job.name] = outcome_of(job.name, search_points(), {"c0": 50e-12})
    return outcomes


# ==============================================================================
# Prefix and clock-to-Q sessions
# ==============================================================================

def test_prefix_leaves_first_stage_new_and_q_old(sync_bench, tmp_path):
    segments = {"rise": (0, 1), "fall": (1, 0), "held": (1, 1)}
    files = {"cell.spice": sync_bench.netlist}
    for name, (first, second) in segments.items():
        files[f"prefix_{name}.cir"], stop = sync.prefix_segment(sync_bench, first, second)
    template = SYNC / "prefix_end.cir"
    control = engine.DeckTemplate(template.read_text()).substitute(stop=engine.spice_number(stop))
    job = engine.Job("prefix", tmp_path / "prefix", control, files, keys=list(segments),
                     columns=engine.parse_columns(control, template))
    ends = {point.key: point.values for point in engine.run_job(job).points}

    # first stage at the second value, Q still at the first
    for name, (first, second) in segments.items():
        assert abs(ends[name]["q1_end"] - second * VDD) < 0.1 * VDD, (name, ends[name])
        assert abs(ends[name]["q_end"] - first * VDD) < 0.1 * VDD, (name, ends[name])


def test_clock_edge_moves_q_after_the_prefix(sync_bench):
    jobs = {edge: sync.ctoq_job(sync_bench, edge, GRID_1) for edge in sync.EDGES}
    outcomes = engine.run_jobs([job for job, _ in jobs.values()], workers=2)
    for edge, (job, points) in jobs.items():
        delay, slew = sync.ctoq_values(outcomes[job.name], points, GRID_1)
        assert 0.1 < delay[0][0] < 0.5, (edge, delay)
        assert 0.01 < slew[0][0] < 0.1, (edge, slew)


# ==============================================================================
# Clock-to-Q reader
# ==============================================================================

POINTS_2 = [point for point in arcs.ctoq_points(GRID_2) if point[0] == "rise"]
DELAYS_2 = [210e-12, 220e-12, 230e-12, 240e-12]


def ctoq_outcome(points):
    return outcome_of(f"{CELL}/{CORNER}/ctoq_rise", points)


@pytest.mark.parametrize("order", [1, -1])
def test_delays_land_in_their_own_cells(order):
    points = [ctoq_point(key, tcq, slew=(key + 1) * 10e-12) for key, tcq in enumerate(DELAYS_2)]
    delay, slew = sync.ctoq_values(ctoq_outcome(points[::order]), POINTS_2, GRID_2)
    assert delay == [[pytest.approx(0.21, rel=1e-12, abs=0), pytest.approx(0.22, rel=1e-12, abs=0)],
                     [pytest.approx(0.23, rel=1e-12, abs=0), pytest.approx(0.24, rel=1e-12, abs=0)]]
    assert slew == [[pytest.approx(0.01, rel=1e-9, abs=0), pytest.approx(0.02, rel=1e-9, abs=0)],
                    [pytest.approx(0.03, rel=1e-9, abs=0), pytest.approx(0.04, rel=1e-9, abs=0)]]


def test_falling_output_transition_is_positive():
    points = [ctoq_point(key, tcq, slew=-15e-12) for key, tcq in enumerate(DELAYS_2)]
    _, slew = sync.ctoq_values(ctoq_outcome(points), POINTS_2, GRID_2)
    assert slew[1][1] == pytest.approx(0.015, rel=1e-9, abs=0)


@pytest.mark.parametrize("status", ["old", "unresolved"])
def test_point_that_did_not_move_q_fails(status):
    points = [ctoq_point(key, tcq) for key, tcq in enumerate(DELAYS_2)]
    points[2] = ctoq_point(2, None, status=status)
    with pytest.raises(JobError, match=f"point 2 did not move Q \\({status}\\)"):
        sync.ctoq_values(ctoq_outcome(points), POINTS_2, GRID_2)


def test_missing_point_fails():
    points = [ctoq_point(key, tcq) for key, tcq in enumerate(DELAYS_2)][:3]
    with pytest.raises(JobError, match="1 grid points have no result"):
        sync.ctoq_values(ctoq_outcome(points), POINTS_2, GRID_2)


@pytest.mark.parametrize("key", ["x", "4", "-1", ""])
def test_point_key_outside_the_job_fails(key):
    points = [ctoq_point(number, tcq) for number, tcq in enumerate(DELAYS_2)]
    points[3] = ctoq_point(key, 240e-12)
    with pytest.raises(JobError, match="is not a point of the job"):
        sync.ctoq_values(ctoq_outcome(points), POINTS_2, GRID_2)


def test_point_written_twice_fails():
    points = [ctoq_point(key, tcq) for key, tcq in enumerate(DELAYS_2)]
    points.append(ctoq_point(1, 225e-12))
    with pytest.raises(JobError, match="point 1 is written twice"):
        sync.ctoq_values(ctoq_outcome(points), POINTS_2, GRID_2)


@pytest.mark.parametrize("tcq", [0.0, -1e-15])
def test_q_crossing_before_the_clock_fails(tcq):
    points = [ctoq_point(key, value) for key, value in enumerate(DELAYS_2)]
    points[0] = ctoq_point(0, tcq)
    with pytest.raises(JobError, match="point 0: Q crossed"):
        sync.ctoq_values(ctoq_outcome(points), POINTS_2, GRID_2)


def test_q_crossing_just_after_the_clock_passes():
    points = [ctoq_point(key, value) for key, value in enumerate(DELAYS_2)]
    points[0] = ctoq_point(0, 1e-15)
    delay, _ = sync.ctoq_values(ctoq_outcome(points), POINTS_2, GRID_2)
    assert delay[0][0] == pytest.approx(1e-6, rel=1e-9, abs=0)


def test_point_without_a_column_fails():
    points = [ctoq_point(key, tcq) for key, tcq in enumerate(DELAYS_2)]
    del points[1].values["tq80"]
    with pytest.raises(JobError, match="point 1 has no tq80"):
        sync.ctoq_values(ctoq_outcome(points), POINTS_2, GRID_2)


def test_zero_output_transition_fails():
    points = [ctoq_point(key, tcq) for key, tcq in enumerate(DELAYS_2)]
    points[1] = ctoq_point(1, 220e-12, slew=0.0)
    with pytest.raises(JobError, match="point 1: Q transition is zero"):
        sync.ctoq_values(ctoq_outcome(points), POINTS_2, GRID_2)


# ==============================================================================
# Plan and record
# ==============================================================================

def test_plan_names_folders_and_timed_nodes(plain_bench):
    plan = sync.arc_plan(plain_bench, GRID_1)
    groups = {"ctoq_rise", "ctoq_fall", "setup_rise", "setup_fall", "hold_rise", "hold_fall",
              "pincap"}
    assert set(plan) == {("ctoq", "rise"), ("ctoq", "fall"), ("setup", "rise"), ("setup", "fall"),
                         ("hold", "rise"), ("hold", "fall"), ("pincap", None)}
    assert {job.name for job, _ in plan.values()} == {f"{CELL}/{CORNER}/{g}" for g in groups}
    assert {job.folder for job, _ in plan.values()} == {plain_bench.run / g for g in groups}

    # constraints watch the first stage, clock-to-Q points watch Q and the second stage's pair
    for kind in sync.CONSTRAINTS:
        control = plan[(kind, "rise")][0].control
        assert "let qend = v(xdut.q1)[last]" in control
        assert "targ v(xdut.q1) val=0.9" in control
        assert "let qend = v(q)" not in control and "targ v(q)" not in control
    control = plan[("ctoq", "rise")][0].control
    assert "let pairgap = abs(v(xdut.x2.m1)[last] - v(xdut.x2.m2)[last])" in control
    assert "let qend = v(q)[last]" in control


def test_flip_flop_constraint_still_watches_q(plain_bench):
    job, _ = arcs.constraint_job(plain_bench, "setup", "rise", GRID_1)
    assert "let qend = v(q)[last]" in job.control
    assert "targ v(q) val=0.9" in job.control
    assert "let qend = v(xdut.q1)" not in job.control and "targ v(xdut.q1)" not in job.control


def pincap_pulses(job):
    wave = re.search(r"^vclk clk 0 pwl\((.*)\)$", job.files["point.cir"], re.MULTILINE).group(1)
    numbers = [float(word) for word in wave.split()]
    pairs = list(zip(numbers[::2], numbers[1::2]))
    first = float(re.search(r"i\(vclk\) from=(\S+)", job.control).group(1))
    rising = [time for (time, level), (_, before) in zip(pairs[1:], pairs) if level > before]
    return len([time for time in rising if time < first])


@pytest.mark.parametrize("stages", [1, 2])
def test_pin_capacitance_stores_once_per_stage(plain_bench, stages):
    assert pincap_pulses(arcs.pincap_job(plain_bench, stages=stages)) == stages


@pytest.mark.parametrize("stages", [0, 1.5, "2"])
def test_pin_capacitance_needs_a_whole_stage_count(plain_bench, stages):
    with pytest.raises(JobError, match="pin capacitance needs one stage or more"):
        arcs.pincap_job(plain_bench, stages=stages)


def test_pin_capacitance_of_an_empty_outcome_fails():
    with pytest.raises(JobError, match="0 points, not one"):
        arcs.pincap_values(outcome_of(f"{CELL}/{CORNER}/pincap", []), VDD)
    values = charges()
    del values["qdatafall"]
    with pytest.raises(JobError, match="no qdatafall"):
        arcs.pincap_values(outcome_of(f"{CELL}/{CORNER}/pincap", [Point("0", "new", values)]), VDD)


def test_plan_of_a_flip_flop_fails(tmp_path):
    setup = config.load(ROOT)
    bench = make_bench(tmp_path / "models.spice", tmp_path / "run", cell=setup.cells["fs_tg_dff_1"],
                       netlist=config.cell_netlist(setup, setup.cells["fs_tg_dff_1"]))
    with pytest.raises(JobError, match="not sync"):
        sync.arc_plan(bench, GRID_1)


def test_pair_outside_the_first_stage_fails(tmp_path):
    setup = config.load(ROOT)
    cell = dataclasses.replace(setup.cells[CELL], pair=("m1", "m2"))
    bench = make_bench(tmp_path / "models.spice", tmp_path / "run", cell=cell)
    with pytest.raises(JobError, match="pair node m1 is not inside stage x1"):
        sync.arc_plan(bench, GRID_1)


def test_netlist_without_the_first_output_fails(tmp_path):
    setup = config.load(ROOT)
    netlist = config.cell_netlist(setup, setup.cells[CELL]).replace(" q1 ", " qa ")
    bench = make_bench(tmp_path / "models.spice", tmp_path / "run", netlist=netlist)
    with pytest.raises(JobError, match="xdut.q1 is not a node"):
        sync.arc_plan(bench, GRID_1)


def test_record_has_the_flip_flop_keys(plain_bench):
    plan = sync.arc_plan(plain_bench, GRID_1)
    record = sync.arc_record(plain_bench, GRID_1, plan, made_outcomes(plan), "run-test")
    assert list(record) == RECORD_KEYS
    assert record["cell_rise"] == [[pytest.approx(0.23, rel=1e-12, abs=0)]]
    assert record["cell_fall"] == [[pytest.approx(0.205, rel=1e-12, abs=0)]]
    assert record["hold_fall_constraint"] == [[pytest.approx(0.05, rel=1e-12, abs=0)]]
    assert record["capacitance_pf"]["clock_rise"] == pytest.approx(0.0027, rel=1e-9, abs=0)


def test_record_without_an_outcome_fails(plain_bench):
    plan = sync.arc_plan(plain_bench, GRID_1)
    outcomes = made_outcomes(plan)
    del outcomes[f"{CELL}/{CORNER}/pincap"]
    with pytest.raises(JobError, match="pincap: no outcome"):
        sync.arc_record(plain_bench, GRID_1, plan, outcomes, "run-test")


def test_record_with_a_failed_point_fails(plain_bench):
    plan = sync.arc_plan(plain_bench, GRID_1)
    outcomes = made_outcomes(plan)
    outcomes[f"{CELL}/{CORNER}/ctoq_fall"].points[0] = ctoq_point(0, None, status="unresolved")
    with pytest.raises(JobError, match="ctoq_fall: point 0 did not move Q"):
        sync.arc_record(plain_bench, GRID_1, plan, outcomes, "run-test")


# ==============================================================================
# Liberty writer and cell
# ==============================================================================

def plain_cell(ff):
    pins = [liberty.Pin("CLK", "input", capacitance=0.002, clock=True),
            liberty.Pin("D", "input", capacitance=0.001),
            liberty.Pin("Q", "output", function="IQ2")]
    return liberty.Cell(CELL, 0.0, pins, ff=ff)


def written(tmp_path, cell):
    header = liberty.read_kit_header(TWO_GROUPS)
    path = liberty.write_library(tmp_path / "out.lib", "out", TT, header, [cell], "flopsettle test")
    return path.read_text()


def ff_block(group):
    return (f'        ff ("{group[0]}","{group[1]}") {{\n'
            f'            clocked_on : "{group[2]}";\n'
            f'            next_state : "{group[3]}";\n'
            "        }\n")


def test_single_ff_writes_one_group(tmp_path):
    single = ("IQ", "IQ_N", "CLK", "D")
    text = written(tmp_path, plain_cell(single))
    assert "        area : 0.0;\n" + ff_block(single) + '        pg_pin ("VGND") {' in text
    assert written(tmp_path, plain_cell([single])) == text


@pytest.mark.parametrize("groups", [[FIRST_GROUP, SECOND_GROUP], [SECOND_GROUP, FIRST_GROUP]])
def test_ff_groups_are_written_in_order(tmp_path, groups):
    text = written(tmp_path, plain_cell(groups))
    assert ff_block(groups[0]) + ff_block(groups[1]) in text
    assert text.count("ff (") == 2


@pytest.mark.parametrize("ff", [[], [FIRST_GROUP, FIRST_GROUP], [FIRST_GROUP[:3]],
                                [("IQ1", "IQ1_N", "CLK", "")], "IQ1",
                                [FIRST_GROUP, ("IQ2", "IQ1_N", "CLK", "IQ1")]])
def test_garbled_ff_groups_fail(tmp_path, ff):
    with pytest.raises(liberty.LibertyError, match=f"cell {CELL}: ff"):
        written(tmp_path, plain_cell(ff))


def made_record():
    return json.loads(RECORD.read_text())


def test_liberty_cell_holds_two_groups_in_series():
    setup = config.load(ROOT)
    cell = sync.liberty_cell(setup.cells[CELL], made_record(), 0.0, str(RECORD))
    assert cell.ff == [FIRST_GROUP, SECOND_GROUP]
    pins = {pin.name: pin for pin in cell.pins}
    assert pins["Q"].function == "IQ2"
    assert [timing.timing_type for timing in pins["D"].timings] == ["setup_rising", "hold_rising"]
    assert pins["CLK"].rise_capacitance == 0.0027


def spoil(record, change):
    if change == "cell":
        record["cell"] = "fs_tg_dff_1"
    elif change == "short table":
        record["cell_rise"] = record["cell_rise"][:6]
    elif change == "text value":
        record["hold_fall_constraint"][1][2] = "0.1"
    elif change == "no capacitance":
        del record["capacitance_pf"]["clock_fall"]
    elif change == "zero capacitance":
        record["capacitance_pf"]["data_rise"] = 0.0
    elif change == "flat axis":
        record["transition_ns"][3] = record["transition_ns"][2]
    elif change == "no axis":
        del record["load_pf"]
    return record


@pytest.mark.parametrize("change, message", [
    ("cell", "record is of cell 'fs_tg_dff_1'"),
    ("short table", "table cell_rise is missing or not 7 x 7"),
    ("text value", "table hold_fall_constraint"),
    ("no capacitance", "capacitance_pf needs"),
    ("zero capacitance", "capacitance_pf needs"),
    ("flat axis", "transition_ns is not a rising list"),
    ("no axis", "load_pf is not a rising list"),
])
def test_liberty_cell_refuses_a_spoiled_record(change, message):
    setup = config.load(ROOT)
    with pytest.raises(liberty.LibertyError, match=re.escape(message)):
        sync.liberty_cell(setup.cells[CELL], spoil(made_record(), change), 0.0, str(RECORD))


def test_liberty_cell_takes_a_tiny_capacitance():
    setup = config.load(ROOT)
    record = made_record()
    record["capacitance_pf"]["data_rise"] = 1e-9
    cell = sync.liberty_cell(setup.cells[CELL], record, 0.0, str(RECORD))
    assert cell.pins[1].rise_capacitance == 1e-9


@pytest.fixture
def sync_library(tmp_path):
    setup = config.load(ROOT)
    cell = sync.liberty_cell(setup.cells[CELL], made_record(), 0.0, str(RECORD))
    header = liberty.read_kit_header(setup.kit_liberty)
    return liberty.write_library(tmp_path / "sync_read.lib", "sync_read", TT, header, [cell],
                                 "flopsettle test")


def test_opensta_reads_written_sync_cell(tmp_path, sync_library):
    code, output = run_sta(tmp_path, sync_library, f"sync_read/{CELL}")
    assert code == 0, output
    assert complaints(output) == [], output
    lines = {line.strip() for line in output.splitlines()}
    assert {"Q output function=IQ2", "IQ1 internal", "IQ2 internal",
            "Reg Clk to Q", "setup", "hold"} <= lines, output


def test_yosys_reads_written_sync_cell(sync_library):
    code, output = run_yosys(sync_library)
    assert code == 0, output
    assert complaints(output) == [], output
    assert "Imported 1 cell types from liberty file." in output, output


def test_read_library_holds_both_ff_groups(sync_library):
    cell = liberty.read_library(sync_library)["cells"][CELL]
    groups = cell["ff"] if isinstance(cell["ff"], list) else [cell["ff"]]
    assert groups == [FIRST_GROUP, SECOND_GROUP]
    assert cell["pins"]["Q"]["function"] == "IQ2"
    table = cell["tables"][("Q", "CLK", "rising_edge", "cell_rise")]
    assert table.values == made_record()["cell_rise"]
