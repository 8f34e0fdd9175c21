# ==============================================================================
# test_flow.py : extraction, node check and failed cells
# ==============================================================================

import inspect
import json
import re
import shutil
from types import SimpleNamespace

import pytest

from flopsettle import cli, config, fit, flow, liberty, metacheck, metatable, mtbf
from flopsettle.fit import PS

from conftest import CASES, ROOT
from test_fit import (CLOCK_HIGH, FAR, TAU_EDGE, group, planted_delays, planted_edge_sweep,
                      planted_steps, planted_sweep)

FOLDER = CASES / "flow"
CORNER = "tt_025C_1v80"
GOOD   = "fs_tg_dff_1"
BROKEN = "fs_broken_dff_1"


def make_project(tmp_path, cells_file):
    """A bench root with the one-point grid and the cells of one case."""
    root = tmp_path / "project"
    (root / "cells").mkdir(parents=True)
    (root / "signoff").mkdir()
    (root / "signoff/pending").write_text("")
    shutil.copy(FOLDER / "corners.toml", root / "corners.toml")
    shutil.copy(FOLDER / cells_file, root / "cells/cells.toml")
    shutil.copy(ROOT / "cells" / f"{GOOD}.spice", root / "cells")
    shutil.copy(FOLDER / f"{BROKEN}.spice", root / "cells")
    return root


def run_bench(monkeypatch, root, build, cells):
    monkeypatch.setenv("FLOPSETTLE_ROOT", str(root))
    monkeypatch.setenv("FLOPSETTLE_BUILD", str(build))
    argv = ["run", "-j", "4"]
    for cell in cells:
        argv += ["--cell", cell]
    return cli.main(argv)


def cell_group(path, name):
    """The text of one cell group of a written Liberty file."""
    text = path.read_text()
    match = re.search(rf"^ {{4}}cell \(\"{name}\"\) \{{.*?^ {{4}}\}}", text, re.MULTILINE | re.DOTALL)
    return match and match.group(0)


# ------------------------------------------------------------------------------
# Kit cell extraction
# ------------------------------------------------------------------------------

def test_kit_cell_is_simulated_on_its_extraction(setup):
    cell = setup.cells["sky130_fd_sc_hd__dfxtp_1"]
    path = config.netlist_path(setup, cell)
    assert path == flow.build_dir(setup) / "extracted" / f"{cell.name}.spice"
    text = config.cell_netlist(setup, cell)
    assert "#" not in text
    assert re.search(r"^X\S+ .* ad=\S+ pd=\S+ as=\S+ ps=\S+", text, re.MULTILINE)
    assert re.search(r"^C\S+ \S+ \S+ \S+$", text, re.MULTILINE)
    flow.check_nodes(setup, [cell])


def test_extracted_netlist_is_replaced_whole(tmp_path):
    # a worker that opened the old netlist reads it to its end while another
    # worker's extraction lands the new one under the same name
    path = tmp_path / "cell.spice"
    path.write_text(".subckt old a b\n.ends\n")
    source = tmp_path / "new.spice"
    source.write_text(".subckt new a b\n.ends\n")
    with path.open() as reader:
        assert flow.install(source, path) == path
        assert reader.read() == ".subckt old a b\n.ends\n"
    assert path.read_text() == ".subckt new a b\n.ends\n"
    assert sorted(p.name for p in tmp_path.iterdir()) == ["cell.spice", "new.spice"]


def test_missing_extraction_fails(setup, monkeypatch, tmp_path):
    monkeypatch.setenv("FLOPSETTLE_BUILD", str(tmp_path))
    cell = setup.cells["sky130_fd_sc_hd__dfxtp_1"]
    with pytest.raises(config.ConfigError, match="extracted netlist of .* not found"):
        config.cell_netlist(setup, cell)


def test_extraction_without_signoff_fails(setup, monkeypatch, tmp_path):
    monkeypatch.setenv("FLOPSETTLE_BUILD", str(tmp_path))
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(flow.StageError, match="signoff is not on PATH"):
        flow.extract(setup, setup.cells.values())


def test_model_subset_does_not_follow_the_named_cells(setup, monkeypatch, tmp_path):
    # the jam latch alone uses two of the three devices, and a run of it after
    # the kit latch's once wrote a subset of its own that left the kit
    # latch's records stale
    corner = setup.corners["tt_025C_1v80"]
    written = []
    for name in ("fs_jam_latch_1", "sky130_fd_sc_hd__dlxtp_1"):
        monkeypatch.setenv("FLOPSETTLE_BUILD", str(tmp_path / name))
        written.append(flow.stage_models(setup, corner, [setup.cells[name]]).read_bytes())
    assert written[0] == written[1]
    assert b"sky130_fd_pr__special_nfet_01v8" in written[0]


def test_corner_of_an_unknown_process_fails_before_any_session(monkeypatch, tmp_path, capsys):
    # a corner whose process the kit's model library has no section for
    root = make_project(tmp_path, "cells.toml")
    text = (root / "corners.toml").read_text().replace('process = "tt"', 'process = "nokit"')
    (root / "corners.toml").write_text(text)
    build = tmp_path / "build"
    monkeypatch.setenv("FLOPSETTLE_ROOT", str(root))
    monkeypatch.setenv("FLOPSETTLE_BUILD", str(build))
    assert cli.main(["run", "--cell", GOOD]) == 1
    assert "no .lib section 'nokit'" in capsys.readouterr().err
    assert not (build / "runs").exists() and not (build / "arcs").exists()


# ------------------------------------------------------------------------------
# Pair nodes
# ------------------------------------------------------------------------------

def test_missing_pair_node_fails_before_any_session(monkeypatch, tmp_path, capsys):
    root = make_project(tmp_path, "nonode_cells.toml")
    build = tmp_path / "build"
    assert run_bench(monkeypatch, root, build, [GOOD]) == 1
    message = capsys.readouterr().err
    assert f"cell {GOOD}: pair node nonode is not a node of {root / 'cells' / GOOD}.spice" in message
    assert not (build / "runs").exists()


# ------------------------------------------------------------------------------
# A failed cell
# ------------------------------------------------------------------------------

@pytest.mark.ngspice
def test_failed_cell_costs_only_itself(monkeypatch, tmp_path, capsys):
    root = make_project(tmp_path, "cells.toml")
    both, alone = tmp_path / "both", tmp_path / "alone"

    assert run_bench(monkeypatch, root, both, [GOOD, BROKEN]) == 1
    captured = capsys.readouterr()
    assert run_bench(monkeypatch, root, alone, [GOOD]) == 0

    # the broken cell is named with its first error, and the run goes on
    assert re.search(rf"cell {BROKEN} failed: .*unknown subckt", captured.err), captured.err
    error = json.loads((both / f"arcs/{CORNER}/{BROKEN}.error.json").read_text())
    assert "unknown subckt" in error["error"]
    assert not (both / f"arcs/{CORNER}/{BROKEN}.json").exists()

    # one progress line a session, counted up to the total of each wave: the
    # broken cell fails in its probe sessions and runs no other
    lines = {}
    for wave, total in (("probes", 4), ("arcs", 7)):
        lines[wave] = [line for line in captured.out.splitlines()
                       if re.match(rf"{wave} +\d+/\d+ ", line)]
        assert len(lines[wave]) == total
        assert lines[wave][-1].split()[1] == f"{total}/{total}"
    assert [line.endswith("failed") for line in lines["probes"]].count(True) == 2
    assert all(BROKEN in line for line in lines["probes"] if line.endswith("failed"))
    assert not any(BROKEN in line for line in lines["arcs"])
    # the summary counts the sessions that ended, the failed cell's among all
    assert re.search(r"arcs +tt_025C_1v80: 9 of 11 sessions ended", captured.out), captured.out
    assert all(re.search(r"\d+ points +\d+ s$", line)
               for line in lines["probes"] + lines["arcs"] if GOOD in line)

    # the good cell's results equal those of a run without the broken cell
    record = {}
    for build in (both, alone):
        record[build] = json.loads((build / f"arcs/{CORNER}/{GOOD}.json").read_text())
        del record[build]["run"]
    assert record[both] == record[alone]

    written = {build: build / f"lib/{CORNER}/flopsettle_{CORNER}.lib" for build in (both, alone)}
    library = liberty.read_library(written[both])
    assert list(library["cells"]) == [GOOD]
    assert cell_group(written[both], GOOD) == cell_group(written[alone], GOOD) is not None


def test_liberty_of_failed_cells_only_is_not_written(monkeypatch, tmp_path):
    root = make_project(tmp_path, "cells.toml")
    monkeypatch.setenv("FLOPSETTLE_BUILD", str(tmp_path / "build"))
    setup = config.load(root)
    corner, cell = setup.corners[CORNER], setup.cells[BROKEN]
    path = flow.error_path(setup, corner, cell)
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"cell": BROKEN, "error": "unknown subckt"}))
    with pytest.raises(flow.StageError, match=f"no cell of {CORNER} to write.*{BROKEN}"):
        flow.stage_liberty(setup, corner, [cell])
    assert not flow.liberty_path(setup, corner).exists()


# ------------------------------------------------------------------------------
# A failed fit
# ------------------------------------------------------------------------------

# one condition for every cell and one for the cell with a slave loop
FIT_CONDITIONS = """\
[condition.direct_5tau]
clock_hz       = 100e6
data_hz        = 10e6
resolution_tau = 5
direct         = true

[condition.falling_edge_7tau]
clock_hz       = 100e6
data_hz        = 10e6
resolution_tau = 7
master_tau     = 3
direct         = true
"""


def fit_project(monkeypatch, tmp_path):
    root = make_project(tmp_path, "cells.toml")
    (root / "conditions.toml").write_text(FIT_CONDITIONS)
    monkeypatch.setenv("FLOPSETTLE_ROOT", str(root))
    monkeypatch.setenv("FLOPSETTLE_BUILD", str(tmp_path / "build"))
    setup = config.load(root)
    return setup, setup.corners[CORNER]


def residual_sweep():
    """The planted sweep with 4 ps on the rise line's second fit point."""
    top = fit.fit_sweep(planted_sweep(), FAR).lines["rise"].fitted[0].index
    delays = planted_delays("rise")
    delays[top + 2] += 4 * PS
    return planted_sweep(rise=group(delays))


def write_records(setup, corner, cell, sweep):
    """Stage 4 and 5 records of a cell on the planted sweep."""
    folder = flow.meta_dir(setup, corner)
    folder.mkdir(parents=True, exist_ok=True)
    resolution = {"cell": cell.name, "run": "run-test", "master": {"steps": planted_steps()}}
    record = {"cell": cell.name, "run": f"run-{cell.name}", "sweep": sweep, "t_far": FAR,
              "balance": {d: {"balance": 50 * PS} for d in fit.DIRECTIONS},
              "setup": {d: 80 * PS for d in fit.DIRECTIONS}}
    if cell.slave_pair:
        resolution["slave"] = {"steps": planted_steps(tau=TAU_EDGE)}
        record["edge"] = {"clock_high": CLOCK_HIGH, "sweep": planted_edge_sweep()}
    (folder / f"{cell.name}.resolution.json").write_text(json.dumps(resolution))
    (folder / f"{cell.name}.meta.json").write_text(json.dumps(record))


# the broken cell's first error, by the way its records are spoiled
FIRST_ERROR = {
    "fit": r"rise: line residual 2\.667 ps at rise #\d+ .* past the 2 ps limit",
    "record": rf"no metastability results of {BROKEN}; run the stage before it",
}


def spoil(setup, corner, cell, how):
    """Records of a cell whose fit fails, or without its stage 5 record."""
    write_records(setup, corner, cell, residual_sweep() if how == "fit" else planted_sweep())
    if how == "record":
        (flow.meta_dir(setup, corner) / f"{cell.name}.meta.json").unlink()


def stale(setup, corner, names):
    """Fit records and a table left by an earlier run."""
    for name in names:
        (flow.meta_dir(setup, corner) / f"{name}.fit.json").write_text("{}\n")
    path = flow.meta_table_path(setup, corner)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("# an earlier table\n")
    return path


@pytest.mark.parametrize("how", sorted(FIRST_ERROR))
@pytest.mark.parametrize("order", [1, -1])
def test_failed_fit_costs_only_its_cell(monkeypatch, tmp_path, how, order):
    setup, corner = fit_project(monkeypatch, tmp_path)
    conditions = mtbf.load_conditions(setup.root / "conditions.toml")
    good, broken = setup.cells[GOOD], setup.cells[BROKEN]
    folder = flow.meta_dir(setup, corner)

    # the good cell alone
    write_records(setup, corner, good, planted_sweep())
    path, failed = flow.stage_fit(setup, corner, [good])
    alone = metatable.read(path, conditions).rows[GOOD]
    assert failed == {}

    # with the broken cell before or after it
    spoil(setup, corner, broken, how)
    stale(setup, corner, [GOOD, BROKEN])
    path, failed = flow.stage_fit(setup, corner, [good, broken][::order])
    assert list(failed) == [BROKEN]
    assert re.search(FIRST_ERROR[how], failed[BROKEN]), failed[BROKEN]
    table = metatable.read(path, conditions)
    assert table.rows == {GOOD: alone}
    assert table.run == f"run-{GOOD}"
    assert json.loads((folder / f"{GOOD}.fit.json").read_text())["cell"] == GOOD
    assert not (folder / f"{BROKEN}.fit.json").exists()


def test_fit_of_one_cell_keeps_the_rows_of_the_others(monkeypatch, tmp_path):
    # a fit of the kit latch alone once rewrote the table with its row alone
    setup, corner = fit_project(monkeypatch, tmp_path)
    conditions = mtbf.load_conditions(setup.root / "conditions.toml")
    good, other = setup.cells[GOOD], setup.cells[BROKEN]
    for cell in (good, other):
        write_records(setup, corner, cell, planted_sweep())
    path, _ = flow.stage_fit(setup, corner, [good, other])
    both = metatable.read(path, conditions).rows
    for cell in (other, good):
        path, _ = flow.stage_fit(setup, corner, [cell])
        table = metatable.read(path, conditions)
        assert table.rows == both and list(table.rows) == list(both)
        assert sorted(table.run.split(",")) == sorted([f"run-{GOOD}", f"run-{BROKEN}"])
    # a row whose fit record is gone is not kept
    (flow.meta_dir(setup, corner) / f"{BROKEN}.fit.json").unlink()
    path, _ = flow.stage_fit(setup, corner, [good])
    assert list(metatable.read(path, conditions).rows) == [GOOD]


@pytest.mark.parametrize("order", [1, -1])
def test_fit_command_names_the_failed_cell(monkeypatch, tmp_path, capsys, order):
    setup, corner = fit_project(monkeypatch, tmp_path)
    write_records(setup, corner, setup.cells[GOOD], planted_sweep())
    spoil(setup, corner, setup.cells[BROKEN], "fit")
    argv = ["fit"]
    for name in [GOOD, BROKEN][::order]:
        argv += ["--cell", name]
    assert cli.main(argv) == 1

    captured = capsys.readouterr()
    path = flow.meta_table_path(setup, corner)
    assert f"fit        {CORNER}: {path}" in captured.out
    errors = captured.err.splitlines()
    assert len(errors) == 1
    meta = flow.meta_dir(setup, corner) / f"{BROKEN}.meta.json"
    assert re.fullmatch(re.escape(f"flopsettle: {CORNER}: cell {BROKEN} failed: {meta} sweep: ")
                        + FIRST_ERROR["fit"] + r" \(tau 45 ps\)", errors[0]), errors[0]
    assert list(metatable.read(path, mtbf.load_conditions(setup.root / "conditions.toml"))
                .rows) == [GOOD]


def test_fit_of_failed_cells_only_writes_no_table(monkeypatch, tmp_path, capsys):
    setup, corner = fit_project(monkeypatch, tmp_path)
    cells = [setup.cells[BROKEN], setup.cells[GOOD]]
    spoil(setup, corner, cells[0], "fit")
    write_records(setup, corner, cells[1], planted_sweep())
    (flow.meta_dir(setup, corner) / f"{GOOD}.meta.json").write_text("[]\n")
    path = stale(setup, corner, [GOOD, BROKEN])
    with pytest.raises(flow.StageError, match=f"no cell of {CORNER} to write in the "
                                              f"metastability table; the fits of {BROKEN}, "
                                              f"{GOOD} failed\ncell {BROKEN}: .* line residual"):
        flow.stage_fit(setup, corner, cells)
    assert not path.exists()
    assert not list(flow.meta_dir(setup, corner).glob("*.fit.json"))

    assert cli.main(["fit", "--cell", BROKEN, "--cell", GOOD]) == 1
    assert re.search(rf"cell {GOOD}: \S+{GOOD}.meta.json: metastability results of {GOOD} "
                     "are not a table", capsys.readouterr().err)


# ------------------------------------------------------------------------------
# Option sets
# ------------------------------------------------------------------------------

def test_unknown_option_set_fails_before_any_session(monkeypatch, tmp_path, capsys):
    root = make_project(tmp_path, "cells.toml")
    build = tmp_path / "build"
    monkeypatch.setenv("FLOPSETTLE_ROOT", str(root))
    monkeypatch.setenv("FLOPSETTLE_BUILD", str(build))
    assert cli.main(["models", "--cell", GOOD]) == 0
    assert cli.main(["resolution", "--cell", GOOD, "--options", "loose"]) == 1
    assert "unknown option set 'loose'" in capsys.readouterr().err
    assert not (build / "runs").exists()


# ------------------------------------------------------------------------------
# Metastability figures left out
# ------------------------------------------------------------------------------

def _row(figure, passed, check="mtbf"):
    return metacheck.Row(GOOD, check, figure, "windows -0.72, direct -0.33", "0.3 decades",
                         0.39, 0.3, passed)


def test_left_out_conditions_follow_their_corner(monkeypatch, tmp_path):
    root = make_project(tmp_path, "cells.toml")
    (root / "signoff/pending").write_text(
        f"bench:meta:{GOOD}/{CORNER}/falling_edge_7tau  0.389 decades past 0.3\n"
        f"bench:meta:{GOOD}/{CORNER}/clock_100MHz  left out with it\n"
        f"bench:meta:{GOOD}/ss_n40C_1v60/direct_8tau  another corner\n"
        f"bench:cell:{BROKEN}  not built yet\n")
    setup = config.load(root)
    assert flow.left_out_meta(setup, setup.corners[CORNER]) == {
        GOOD: {"falling_edge_7tau", "clock_100MHz"}}


def test_listed_miss_is_reported_and_a_listed_pass_fails():
    table_row = SimpleNamespace(cell=GOOD, mtbf={"falling_edge_7tau": None,
                                                 "direct_8tau": object()})
    listed = {"falling_edge_7tau"}
    rows = flow._listed([_row("log10_mtbf/falling_edge_7tau", False),
                         _row("log10_mtbf/direct_8tau", True)], listed, table_row)
    assert [(row.listed, row.bounded) for row in rows] == [(True, False), (False, True)]
    assert "\tlisted" in "\t".join(metacheck._cells(rows[0]))

    with pytest.raises(flow.StageError, match="meets every limit .* off the pending list"):
        flow._listed([_row("log10_mtbf/falling_edge_7tau", True)], listed, table_row)
    with pytest.raises(flow.StageError, match="stands in the metastability table"):
        flow._listed([_row("log10_mtbf/direct_8tau", False)], {"direct_8tau"}, table_row)


def test_failing_window_of_a_listed_condition_is_listed():
    table_row = SimpleNamespace(cell=GOOD, mtbf={"direct_8tau": None, "clock_100MHz": None})
    listed = {"direct_8tau", "clock_100MHz"}
    rows = flow._listed([_row("log10_mtbf/direct_8tau", True),
                         _row("window/direct_8tau", False, "window"),
                         _row("floor/direct_8tau", True, "floor")], listed, table_row)
    assert [(row.check, row.passed, row.listed) for row in rows] == [
        ("mtbf", True, False), ("window", False, True), ("floor", True, False)]

    # every check of a listed condition passing takes it off the list, in either order
    for order in ([_row("window/direct_8tau", True, "window"), _row("log10_mtbf/direct_8tau", True)],
                  [_row("log10_mtbf/direct_8tau", True), _row("window/direct_8tau", True, "window")]):
        with pytest.raises(flow.StageError, match="direct_8tau meets every limit"):
            flow._listed(order, listed, table_row)


def test_listed_hand_off_covers_the_conditions_past_the_edge():
    conditions = mtbf.load_conditions(ROOT / "conditions.toml")
    table_row = SimpleNamespace(cell=GOOD, mtbf={"direct_8tau": object(),
                                                 "falling_edge_7tau": None,
                                                 "falling_edge_12tau": None,
                                                 "clock_100MHz": None})
    rows = flow._listed([_row("tau_edge/tau_slave", False, "handoff"),
                         _row("region_edge/fall", True, "handoff"),
                         _row("log10_mtbf/falling_edge_7tau", True),
                         _row("window/falling_edge_12tau", False, "window"),
                         _row("window/direct_8tau", False, "window")],
                        {"handoff"}, table_row, conditions)
    assert [(row.figure, row.passed, row.listed) for row in rows] == [
        ("tau_edge/tau_slave", False, True), ("region_edge/fall", True, False),
        ("log10_mtbf/falling_edge_7tau", True, False),
        ("window/falling_edge_12tau", False, True), ("window/direct_8tau", False, False)]

    # a listed hand-off whose own rows all pass comes off the list, though a
    # condition past the edge still misses
    with pytest.raises(flow.StageError, match="handoff meets every limit"):
        flow._listed([_row("tau_edge/tau_slave", True, "handoff"),
                      _row("window/falling_edge_12tau", False, "window")],
                     {"handoff"}, table_row, conditions)
    # and its conditions' figures must be left out of the table
    shown = SimpleNamespace(cell=GOOD, mtbf=dict(table_row.mtbf, falling_edge_7tau=object()))
    with pytest.raises(flow.StageError, match="falling_edge_7tau is on the pending list but its "
                                              "MTBF stands"):
        flow._listed([_row("tau_edge/tau_slave", False, "handoff")], {"handoff"}, shown,
                     conditions)


def test_failed_hand_off_fit_costs_only_the_figures_past_the_edge(monkeypatch, tmp_path, capsys):
    setup, corner = fit_project(monkeypatch, tmp_path)
    good = setup.cells[GOOD]
    write_records(setup, corner, good, planted_sweep())
    # the slave's growth stops 3 slave tau past the edge on the rise side
    path = flow.meta_dir(setup, corner) / f"{GOOD}.meta.json"
    record = json.loads(path.read_text())
    for point in record["edge"]["sweep"]["rise"]:
        point["delay"] = min(point["delay"], CLOCK_HIGH + 3 * TAU_EDGE)
    # direct windows on the clock-high line, and any past the edge, which go unjudged
    lines = fit.fit_sweep(planted_sweep(), FAR).lines
    record["window"] = {}
    for condition in mtbf.load_conditions(setup.root / "conditions.toml"):
        timing = mtbf.condition_timing(condition, 45 * PS, FAR)
        record["window"][condition.name] = {
            "t_r": timing.t_r, "clock_high": timing.clock_high,
            **{d: (1e-15 if timing.clock_high else mtbf.line_window(lines[d], timing.t_r))
               for d in fit.DIRECTIONS}}
    path.write_text(json.dumps(record))

    table, failed = flow.stage_fit(setup, corner, [good])
    assert failed == {}
    assert "has no hand-off to the slave" in capsys.readouterr().out
    conditions = mtbf.load_conditions(setup.root / "conditions.toml")
    row = metatable.read(table, conditions).rows[GOOD]
    assert row.mtbf["falling_edge_7tau"] is None and row.mtbf["direct_5tau"] is not None
    assert row.handoff_rise is None and row.tau_slave == pytest.approx(TAU_EDGE, rel=1e-6)

    rows = flow.stage_meta_check(setup, corner, [good])
    failed_rows = {row.figure: row.value for row in rows if not row.passed}
    assert failed_rows["handoff/fit"].startswith("no falling-edge line: ")
    assert "no captured point lies past t_far + t_e + 4 slave tau" in failed_rows["handoff/fit"]
    assert failed_rows["log10_mtbf/falling_edge_7tau"].startswith("no hand-off to the slave: ")
    assert set(failed_rows) == {"handoff/fit", "log10_mtbf/falling_edge_7tau",
                                "window/falling_edge_7tau", "floor/falling_edge_7tau"}

    # listed, the hand-off's rows and those of the conditions past the edge are listed misses
    (setup.root / "signoff/pending").write_text(f"bench:meta:{GOOD}/{CORNER}/handoff  planted\n")
    flow.stage_fit(setup, corner, [good])
    rows = flow.stage_meta_check(setup, corner, [good])
    assert all(row.listed for row in rows if not row.passed)


# ------------------------------------------------------------------------------
# Session order
# ------------------------------------------------------------------------------

def _ordered(monkeypatch, jobs_by_cell):
    started = []

    def record(jobs, workers, stage, strict):
        started.extend(job.name for job in jobs)
        return {}, {}

    monkeypatch.setattr(flow.engine, "run_jobs", record)
    flow.run_cells("arcs", jobs_by_cell, 2)
    return started


@pytest.mark.parametrize("order", [1, -1])
def test_sessions_start_longest_first(monkeypatch, order):
    from flopsettle.engine import Job
    jobs = [Job("a/ctoq", ".", "", keys=["0"], cost=3.0), Job("a/setup", ".", "", cost=9.0),
            Job("b/pincap", ".", "", keys=["0"], cost=0.5), Job("b/hold", ".", "", cost=9.5)]
    started = _ordered(monkeypatch, {"a": jobs[:2][::order], "b": jobs[2:][::order]})
    assert started == ["b/hold", "a/setup", "a/ctoq", "b/pincap"]


def test_sessions_without_an_estimate_start_searches_first(monkeypatch):
    from flopsettle.engine import Job
    jobs = [Job("a/fixed", ".", "", keys=["0"]), Job("a/search", ".", ""),
            Job("a/costed", ".", "", keys=["0"], cost=1e-9)]
    assert _ordered(monkeypatch, {"a": jobs}) == ["a/costed", "a/search", "a/fixed"]


@pytest.mark.parametrize("order", [1, -1])
def test_check_of_a_failed_fit_fails_its_cell_and_checks_the_other(monkeypatch, tmp_path, order):
    setup, corner = fit_project(monkeypatch, tmp_path)
    good, broken = setup.cells[GOOD], setup.cells[BROKEN]
    write_records(setup, corner, good, planted_sweep())
    spoil(setup, corner, broken, "fit")
    flow.stage_fit(setup, corner, [good, broken])

    rows = flow.stage_meta_check(setup, corner, [good, broken][::order],
                                 checks=metacheck.FIT_CHECKS)
    missing = [row for row in rows if row.cell == BROKEN]
    assert [(row.check, row.figure, row.passed) for row in missing] == [("fit", "table/row", False)]
    assert missing[0].value == f"no row in {flow.meta_table_path(setup, corner)}"
    checked = [row for row in rows if row.cell == GOOD]
    assert [row.check for row in checked] == ["tau", "tau", "playback", "region"] + ["handoff"] * 4
    assert all(row.passed for row in checked), metacheck.format_rows(checked)


# ------------------------------------------------------------------------------
# Stage 5: searches past the falling edge
# ------------------------------------------------------------------------------

# a planted cell whose slave loop is 1.5 times slower than its master
SLOW_SLAVE = 1.5 * 45 * PS
STRADDLE   = ("bracket does not straddle, delay at its low end is not above t_far + t_r "
              "(unresolved)")


class FakeSessions:
    """Stage 5's jobs and readers with canned results, one failure planted by key.

    fail holds (kind, direction, label): a "session" failure is the engine's,
    and a "reader" failure raises while the results are read.
    """

    def __init__(self, monkeypatch, fail=None):
        self.fail, self.jobs = fail, {}
        monkeypatch.setattr(flow, "check_nodes", lambda setup, cells: None)
        monkeypatch.setattr(flow, "make_bench", lambda setup, corner, cell, options:
                            SimpleNamespace(cell=cell, breakpoints=False))
        monkeypatch.setattr(flow.inputs, "identity", lambda bench: {})
        monkeypatch.setattr(flow, "_liberty_identity", lambda setup, corner, cell: None)
        monkeypatch.setattr(flow, "_liberty_figures", lambda setup, corner, cell:
                            (FAR, {d: 80 * PS for d in fit.DIRECTIONS}))
        monkeypatch.setattr(flow, "_late_sides", lambda sweep: {d: "new" for d in fit.DIRECTIONS})
        monkeypatch.setattr(flow, "_window_bracket", lambda sweep, d, side="new": (1e-20, 1e-10))
        monkeypatch.setattr(flow, "_held", lambda sweep, d, fitted, t_far, times:
                            [("new", [condition for condition, _ in times])])
        meta = flow.meta
        monkeypatch.setattr(meta, "balance_job", self.job("balance"))
        monkeypatch.setattr(meta, "sweep_job", self.job("sweep"))
        monkeypatch.setattr(meta, "window_job", self.job("window"))
        monkeypatch.setattr(meta, "balance_values", self.balance_values)
        monkeypatch.setattr(meta, "sweep_points", lambda outcome, deltas, side="new": [])
        monkeypatch.setattr(meta, "window_values", self.window_values)
        monkeypatch.setattr(flow.engine, "run_jobs", self.run_jobs)

    def job(self, kind):
        signature = inspect.signature(getattr(flow.meta, f"{kind}_job"))

        def make(*args, **kwargs):
            bound = signature.bind(*args, **kwargs)
            bound.apply_defaults()
            given = bound.arguments
            name = f"{given['bench'].cell.name}/{kind}_{given['direction']}_{len(self.jobs)}"
            job = SimpleNamespace(name=name, cost=0, keys=None, kind=kind,
                                  direction=given["direction"], label=given.get("label"),
                                  times=given.get("resolution_times"),
                                  tau_slave=given.get("tau_slave"))
            self.jobs[name] = job
            return job
        return make

    def planted(self, kind, job):
        return self.fail == (kind, job.kind, job.direction, job.label)

    def run_jobs(self, jobs, workers=None, stage=None, strict=True):
        outcomes, failures = {}, {}
        for job in jobs:
            if self.planted("session", job):
                failures[job.name] = "ngspice stopped: planted session failure"
            else:
                outcomes[job.name] = SimpleNamespace(job=job, points=[], transients=1,
                                                     wall_s=0.0, analysis_s=0.0)
        return outcomes, failures

    def balance_values(self, outcome):
        if self.planted("reader", outcome.job):
            raise flow.engine.JobError(f"{outcome.job.name}: search ended after 0 halvings")
        return {"balance": 50 * PS, "bracket": (40 * PS, 60 * PS)}

    def window_values(self, outcome, side="new", partial=False):
        if self.planted("reader", outcome.job):
            error = f"{outcome.job.name}: t_r 315 ps: {STRADDLE}"
            if not partial:
                raise flow.engine.JobError(error)
            return [{"t_r": t_r, "error": error} for t_r in outcome.job.times]
        return [{"t_r": t_r, "delta": 1e-15} for t_r in outcome.job.times]


LATER_EDGE = """
[condition.falling_edge_12tau]
clock_hz       = 100e6
data_hz        = 10e6
resolution_tau = 12
master_tau     = 8
direct         = true
"""


def slow_slave_project(monkeypatch, tmp_path):
    """The planted slow slave, with a condition that shares the hand-off's clock and one
    whose clock falls later."""
    setup, corner = fit_project(monkeypatch, tmp_path)
    path = setup.root / "conditions.toml"
    path.write_text(path.read_text() + LATER_EDGE)
    cell = setup.cells[GOOD]
    write_records(setup, corner, cell, planted_sweep())
    path = flow.meta_dir(setup, corner) / f"{GOOD}.resolution.json"
    record = json.loads(path.read_text())
    record["slave"] = {"steps": planted_steps(tau=SLOW_SLAVE)}
    path.write_text(json.dumps(record))
    return setup, corner, cell


def test_searches_past_the_edge_are_sized_by_the_slower_slave(monkeypatch, tmp_path):
    setup, corner, cell = slow_slave_project(monkeypatch, tmp_path)
    sessions = FakeSessions(monkeypatch)
    records, failed, lost = flow.stage_meta(setup, corner, [cell])
    assert (failed, lost) == ({}, {})
    sized = {(job.kind, job.label): job.tau_slave for job in sessions.jobs.values()}
    master, slave = records[GOOD]["tau_ic"], records[GOOD]["tau_slave"]
    assert slave == pytest.approx(1.5 * master, rel=1e-9)
    # the hand-off's balance and sweep, and each window past a falling edge; the
    # edge of falling_edge_7tau is the hand-off's, so its balance is shared
    assert sized == {("balance", None): None, ("sweep", None): None, ("window", None): None,
                     ("balance", "handoff"): slave, ("sweep", "handoff"): slave,
                     ("balance", "falling_edge_12tau"): slave,
                     ("window", "falling_edge_7tau"): slave,
                     ("window", "falling_edge_12tau"): slave}
    assert records[GOOD]["edge"]["clock_high"] == pytest.approx(CLOCK_HIGH, rel=1e-12)


@pytest.mark.parametrize("fail, conditions", [
    (("reader", "window", "rise", "falling_edge_7tau"), ["falling_edge_7tau"]),
    (("session", "window", "fall", "falling_edge_7tau"), ["falling_edge_7tau"]),
    (("reader", "window", "fall", "falling_edge_12tau"), ["falling_edge_12tau"]),
    (("reader", "balance", "fall", "falling_edge_12tau"), ["falling_edge_12tau"]),
    (("session", "balance", "rise", "falling_edge_12tau"), ["falling_edge_12tau"]),
    # the conditions with the clock high share one session per direction
    (("reader", "window", "fall", None), ["direct_5tau"]),
])
def test_failed_search_costs_only_its_conditions(monkeypatch, tmp_path, fail, conditions):
    setup, corner, cell = slow_slave_project(monkeypatch, tmp_path)
    FakeSessions(monkeypatch, fail)
    records, failed, lost = flow.stage_meta(setup, corner, [cell])
    assert failed == {}
    assert sorted(lost[GOOD]) == conditions
    written = json.loads((flow.meta_dir(setup, corner) / f"{GOOD}.meta.json").read_text())
    for name, entry in written["window"].items():
        if name in conditions:
            assert set(entry) == {"t_r", "clock_high", "error"}
            assert entry["error"] == lost[GOOD][name]
        else:
            assert entry["rise"] == entry["fall"] == 1e-15
    assert set(written["window"]) == {"direct_5tau", "falling_edge_7tau", "falling_edge_12tau"}
    # the cell's balance and sweep stand
    assert set(written["balance"]) == set(fit.DIRECTIONS) and "sweep" in written


def test_direct_window_adds_the_sides_that_hold_a_late_event(monkeypatch, tmp_path):
    setup, corner, cell = slow_slave_project(monkeypatch, tmp_path)
    sessions = FakeSessions(monkeypatch)
    # the fall direction's returns hold a late event at direct_5tau and at
    # both falling-edge conditions, and the rise direction's at none
    monkeypatch.setattr(flow, "_held", lambda sweep, d, fitted, t_far, times: [
        (side, [c for c, _ in times]) for side in (("new", "old") if d == "fall" else ("new",))])
    records, failed, lost = flow.stage_meta(setup, corner, [cell])
    assert (failed, lost) == ({}, {})
    for name, entry in records[GOOD]["window"].items():
        assert (entry["rise"], entry["rise_new"]) == (1e-15, 1e-15) and "rise_old" not in entry
        assert (entry["fall_new"], entry["fall_old"], entry["fall"]) == (1e-15, 1e-15, 2e-15)
    labels = sorted(((job.direction, job.label) for job in sessions.jobs.values()
                     if job.kind == "window"), key=lambda pair: (pair[0], pair[1] or ""))
    assert labels == [("fall", None), ("fall", "falling_edge_12tau"),
                      ("fall", "falling_edge_12tau_old"), ("fall", "falling_edge_7tau"),
                      ("fall", "falling_edge_7tau_old"), ("fall", "old"),
                      ("rise", None), ("rise", "falling_edge_12tau"),
                      ("rise", "falling_edge_7tau")]


def test_hand_off_outside_the_hand_off_sample_is_not_run(monkeypatch, tmp_path):
    # CI's sample runs the hand-off of its hand-off sample only, and the
    # other cell's conditions past the falling edge say so
    setup, corner, cell = slow_slave_project(monkeypatch, tmp_path)
    sessions = FakeSessions(monkeypatch)
    records, failed, lost = flow.stage_meta(setup, corner, [cell], handoff=set())
    assert failed == {}
    reason = flow.HANDOFF_NOT_RUN.format(cells="no cell")
    assert records[GOOD]["edge"] == {"not_run": reason}
    assert lost[GOOD] == {"falling_edge_7tau": reason, "falling_edge_12tau": reason}
    assert {(job.kind, job.label) for job in sessions.jobs.values()} == {
        ("balance", None), ("sweep", None), ("window", None)}
    assert records[GOOD]["window"]["direct_5tau"]["rise"] == 1e-15

    # stage 6 leaves out the figures past the edge with that reason
    handoff, edge = flow._handoff_fit(records[GOOD], SimpleNamespace(tau=1.0), "record")
    assert isinstance(handoff, mtbf.FailedHandoff) and handoff.error == reason
    assert edge == {"error": reason}


@pytest.mark.parametrize("argv, handoff", [
    (["meta"], {"fs_tg_dff_1"}),
    (["meta", "--cell", "fs_tg_dff_1"], None),
    (["meta", "--all"], None),
])
def test_meta_command_runs_the_hand_off_sample_of_ci(monkeypatch, tmp_path, argv, handoff):
    setup, _ = fit_project(monkeypatch, tmp_path)
    given = []
    monkeypatch.setattr(flow, "stage_meta", lambda *args: given.append(args[6]) or ({}, {}, {}))
    assert cli.main(argv) == 0
    assert given == [handoff]


def test_whole_matrix_runs_every_corner_and_a_failed_corner_costs_itself(monkeypatch, capsys):
    # the Liberty stage of one corner fails; the others still run, in order
    monkeypatch.setenv("FLOPSETTLE_ROOT", str(ROOT))
    setup = config.load(ROOT)
    seen = []

    def stage(setup, corner, cells):
        seen.append(corner.name)
        if corner.name == "ss_n40C_1v60":
            raise flow.StageError("planted failure of one corner")
        return f"{corner.name}.lib", {}

    monkeypatch.setattr(flow, "stage_liberty", stage)
    assert cli.main(["liberty", "--corner", "all"]) == 1
    assert seen == list(setup.corners)
    out, err = capsys.readouterr()
    assert f"corner     1/{len(seen)} tt_025C_1v80" in out
    assert f"corner     {len(seen)}/{len(seen)} {seen[-1]}" in out
    assert "flopsettle: ss_n40C_1v60: planted failure of one corner" in err
    assert cli.main(["liberty", "--corner", "all", "--corner", "tt_025C_1v80"]) == 1
    assert "--corner all names every corner, and takes no other" in capsys.readouterr().err


def test_full_run_takes_every_stage_of_every_corner_and_a_failure_costs_itself(monkeypatch,
                                                                               capsys):
    # stage 5 of one corner fails, and one cell's stage 4 fails at another
    monkeypatch.setenv("FLOPSETTLE_ROOT", str(ROOT))
    setup = config.load(ROOT)
    corners = list(setup.corners)[:3]
    stopped, lost_cell = corners[1], corners[2]
    seen = []

    def stage(name, result):
        def run(setup, corner, cells, *rest):
            seen.append((corner.name, name, tuple(cell.kind for cell in cells)))
            if name == "meta" and corner.name == stopped:
                raise flow.StageError("planted failure of stage 5")
            if name == "resolution" and corner.name == lost_cell:
                return {}, {"fs_tg_dff_1": "planted failure of one cell"}
            return result
        return run

    summary = {"failed": {}, "jobs": [], "sessions": 0, "wall_s": 0.0}
    monkeypatch.setattr(flow, "stage_models", stage("models", "models.spice"))
    monkeypatch.setattr(flow, "stage_arcs", stage("arcs", summary))
    monkeypatch.setattr(flow, "stage_liberty", stage("liberty", ("x.lib", {})))
    monkeypatch.setattr(flow, "stage_resolution", stage("resolution", ({}, {})))
    monkeypatch.setattr(flow, "stage_meta", stage("meta", ({}, {}, {})))
    monkeypatch.setattr(flow, "stage_fit", stage("fit", ("x.tsv", {})))
    monkeypatch.setattr(cli, "_check", lambda setup, corner, cells, arguments:
                        seen.append((corner.name, "check", tuple(c.kind for c in cells))) or 0)
    monkeypatch.setattr(cli, "_drift", lambda setup, corners, cells, options, figures:
                        seen.append((corners[0].name, "drift", tuple(c.kind for c in cells)))
                        or True)
    argv = ["run", "--full", "--all"] + [word for name in corners for word in ("--corner", name)]
    assert cli.main(argv) == 1

    order = ["models", "arcs", "liberty", "resolution", "meta", "fit", "check", "drift"]
    for corner in corners:
        stages = [name for where, name, _ in seen if where == corner]
        assert stages == (order[:5] if corner == stopped else order), corner
    # the combinational cells stop after the Liberty
    for where, name, kinds in seen:
        assert ("comb" in kinds) == (name in ("models", "arcs", "liberty")), (where, name)
    out, err = capsys.readouterr()
    assert f"summary    {corners[0]}: every stage ended and no cell failed" in out
    assert f"summary    {stopped}: stopped: planted failure of stage 5" in out
    assert (f"summary    {lost_cell}: 1 cell failed (fs_tg_dff_1), first fs_tg_dff_1: planted "
            "failure of one cell") in out
    assert out.rstrip().splitlines()[-1].startswith("run        run-")
    assert f"flopsettle: {stopped}: planted failure of stage 5" in err


def test_run_summary_keeps_cells_apart_from_stages():
    # a cell named like a stage is still a cell, and a stopped corner says so first
    assert cli._summary({}, {}) == "every stage ended and no cell failed"
    assert cli._summary({"check": "planted\nsecond line"}, {}) == (
        "1 cell failed (check), first check: planted")
    assert cli._summary({}, {"drift": "moved", "check": "rows"}) == (
        "check failed: rows; drift failed: moved")
    assert cli._summary({"a": "x", "b": "y"}, {"check": "rows"}) == (
        "2 cells failed (a, b), first a: x; check failed: rows")
    assert cli._summary({"a": "x"}, {"stopped": "no models\nmore"}) == "stopped: no models"


@pytest.mark.parametrize("label, conditions", [
    ("old", ["direct_5tau"]), ("falling_edge_7tau_old", ["falling_edge_7tau"])])
def test_failed_old_side_search_costs_its_conditions(monkeypatch, tmp_path, label, conditions):
    setup, corner, cell = slow_slave_project(monkeypatch, tmp_path)
    FakeSessions(monkeypatch, ("session", "window", "fall", label))
    monkeypatch.setattr(flow, "_held", lambda sweep, d, fitted, t_far, times: [
        (side, [c for c, _ in times]) for side in ("new", "old")])
    records, failed, lost = flow.stage_meta(setup, corner, [cell])
    assert failed == {} and sorted(lost[GOOD]) == conditions
    for name in conditions:
        assert set(records[GOOD]["window"][name]) == {"t_r", "clock_high", "error"}


@pytest.mark.parametrize("fail, error", [
    (("session", "sweep", "rise", None), "ngspice stopped: planted session failure"),
    # the hand-off's balance and sweep carry every figure past the falling edge
    (("session", "balance", "fall", "handoff"), "ngspice stopped: planted session failure"),
    (("reader", "balance", "rise", "handoff"), "search ended after 0 halvings"),
    (("session", "sweep", "fall", "handoff"), "ngspice stopped: planted session failure"),
])
def test_failed_sweep_or_hand_off_still_costs_its_cell(monkeypatch, tmp_path, fail, error):
    setup, corner, cell = slow_slave_project(monkeypatch, tmp_path)
    FakeSessions(monkeypatch, fail)
    records, failed, lost = flow.stage_meta(setup, corner, [cell])
    assert records == {} and lost == {}
    assert failed[GOOD].endswith(error)
    assert not (flow.meta_dir(setup, corner) / f"{GOOD}.meta.json").exists()


# ------------------------------------------------------------------------------
# Cell selection of the arcs stage
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("argv, arcs_cells, status", [
    # --all takes every cell with a Liberty view and names the one without
    (["arcs", "--all"], ["fs_tg_dff_1", "sky130_fd_sc_hd__dfxtp_1", "fs_jam_latch_1",
                         "sky130_fd_sc_hd__dlxtp_1", "fs_sync2_1", "sky130_fd_sc_hd__inv_1",
                         "sky130_fd_sc_hd__buf_1"], 0),
    # a cell named without a Liberty view reaches the stage, which fails it
    (["arcs", "--cell", "fs_bare_latch"], ["fs_bare_latch"], 1),
])
def test_arcs_of_all_cells_leave_out_the_cell_without_a_liberty_view(monkeypatch, capsys, argv,
                                                                      arcs_cells, status):
    given = []

    def stage(setup, corner, cells, workers=None, run=None):
        given.extend(cell.name for cell in cells)
        missing = [cell.name for cell in cells if cell.liberty is None]
        if missing:
            raise flow.StageError(f"cell {missing[0]} has no Liberty view, so it has no arcs")
        return {"jobs": [], "sessions": 0, "wall_s": 0.0, "failed": {}}

    monkeypatch.setenv("FLOPSETTLE_ROOT", str(ROOT))
    monkeypatch.setattr(flow, "stage_arcs", stage)
    assert cli.main(argv) == status
    assert given == arcs_cells
    out = capsys.readouterr()
    if status == 0:
        assert "fs_bare_latch has no Liberty view, so it has no arcs" in out.out
    else:
        assert "fs_bare_latch has no Liberty view" in out.err


# ------------------------------------------------------------------------------
# The Liberty of a run that names some cells
# ------------------------------------------------------------------------------

OTHER = "fs_other_dff_1"


def two_cell_project(tmp_path):
    """The good flip-flop twice, the second under another name."""
    root = make_project(tmp_path, "cells.toml")
    text = (root / "cells/cells.toml").read_text()
    good = text[text.index(f"[cell.{GOOD}]"):text.index(f"[cell.{BROKEN}]")]
    (root / "cells/cells.toml").write_text(
        text.replace(f'sample = ["{GOOD}", "{BROKEN}"]', f'sample = ["{GOOD}", "{OTHER}"]')
        + "\n" + good.replace(GOOD, OTHER))
    netlist = (root / f"cells/{GOOD}.spice").read_text()
    (root / f"cells/{OTHER}.spice").write_text(netlist.replace(GOOD, OTHER))
    return root


@pytest.mark.ngspice
def test_run_of_one_cell_keeps_the_other_cells_groups(monkeypatch, tmp_path, capsys):
    root = two_cell_project(tmp_path)
    build = tmp_path / "build"
    assert run_bench(monkeypatch, root, build, [GOOD, OTHER]) == 0
    path = build / f"lib/{CORNER}/flopsettle_{CORNER}.lib"
    before = cell_group(path, OTHER)
    assert before is not None
    out = capsys.readouterr().out
    assert re.search(r"arcs +tt_025C_1v80: 18 of 18 sessions ended, \d+ transients", out), out
    assert re.search(r"^run +run-\d{8}T\d{6}Z$", out, re.MULTILINE)

    # the Liberty stage of one cell keeps the other's group as it was
    setup = config.load(root)
    corner = setup.corners[CORNER]
    flow.stage_liberty(setup, corner, [setup.cells[GOOD]])
    assert list(liberty.read_library(path)["cells"]) == [GOOD, OTHER]
    assert cell_group(path, OTHER) == before
    assert f"kept the group of {OTHER} from run-" in capsys.readouterr().out

    # a group whose netlist changed since its arcs ran is left out, with the reason
    netlist = root / f"cells/{OTHER}.spice"
    netlist.write_text(netlist.read_text() + "* an edit\n")
    flow.stage_liberty(setup, corner, [setup.cells[GOOD]])
    assert list(liberty.read_library(path)["cells"]) == [GOOD]
    assert re.search(rf"the group of {OTHER} is left out: stale: the arcs record .* was made "
                     "from another netlist", capsys.readouterr().out)


def test_liberty_of_failed_cells_names_each_first_error(monkeypatch, tmp_path):
    root = make_project(tmp_path, "cells.toml")
    monkeypatch.setenv("FLOPSETTLE_BUILD", str(tmp_path / "build"))
    setup = config.load(root)
    corner = setup.corners[CORNER]
    for cell, error in ((GOOD, "first of the good\nsecond"), (BROKEN, "unknown subckt")):
        path = flow.error_path(setup, corner, setup.cells[cell])
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps({"cell": cell, "error": error}))
    with pytest.raises(flow.StageError) as raised:
        flow.stage_liberty(setup, corner, [setup.cells[GOOD], setup.cells[BROKEN]])
    assert str(raised.value).splitlines() == [
        f"no cell of {CORNER} to write; the arcs of {GOOD}, {BROKEN} failed",
        f"cell {GOOD}: first of the good", f"cell {BROKEN}: unknown subckt"]


# ------------------------------------------------------------------------------
# A flip-flop's Liberty group with a clock axis of its own
# ------------------------------------------------------------------------------

def ff_record(rows):
    """fs_tg_dff_1's record of 2 x 2 delays and constraint tables of rows rows by
    two data transitions, on three clock transitions."""
    delay = [[0.2, 0.3], [0.25, 0.35]]
    record = {"cell": "fs_tg_dff_1", "_path": "ff.json", "transition_ns": [0.01, 1.5],
              "load_pf": [0.0005, 0.16], "constraint_ns": [0.01, 1.5],
              "constraint_clock_ns": [0.01, 0.5, 1.5],
              **{name: delay for name in ("cell_rise", "cell_fall", "rise_transition",
                                          "fall_transition")},
              "capacitance_pf": {"clock_rise": 0.0013, "clock_fall": 0.0013,
                                 "data_rise": 0.0011, "data_fall": 0.0011}}
    for k, name in enumerate(f"{kind}_{edge}_constraint" for kind in ("setup", "hold")
                             for edge in ("rise", "fall")):
        record[name] = [[0.01 * (k + i + 2 * j) for j in range(2)] for i in range(rows)]
    return record


def test_flip_flop_group_takes_the_clock_axis_as_index_1():
    setup = config.load(ROOT)
    group = flow.liberty_cell(setup, setup.cells["fs_tg_dff_1"], ff_record(3))
    data_pin = next(pin for pin in group.pins if pin.name == "D")
    table = data_pin.timings[0].tables["rise_constraint"]
    assert (table.index_1, table.index_2) == ([0.01, 0.5, 1.5], [0.01, 1.5])
    assert table.values[2] == [pytest.approx(0.02), pytest.approx(0.04)]


def test_flip_flop_group_of_square_tables_on_an_axis_of_three_fails():
    setup = config.load(ROOT)
    with pytest.raises(flow.StageError, match="setup_rise_constraint is missing or not 3 x 2"):
        flow.liberty_cell(setup, setup.cells["fs_tg_dff_1"], ff_record(2))
