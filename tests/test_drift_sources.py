# ==============================================================================
# test_drift_sources.py : figures of the drift stage and their inputs
# ==============================================================================

import json
import math
import re
import shutil
from dataclasses import replace
from types import SimpleNamespace

import pytest

from flopsettle import cli, config, drift, fit, flow, inputs, metatable, mtbf
from flopsettle.drift import PS, DriftError

from conftest import CASES, ROOT

FOLDER = CASES / "drift"
CORNER = "tt_025C_1v80"
TT_DFF = "fs_tg_dff_1"
KIT_DFF = "sky130_fd_sc_hd__dfxtp_1"
BARE = "fs_bare_latch"

# ------------------------------------------------------------------------------
# Figures of a metastability table
# ------------------------------------------------------------------------------

# figures of run run-20261220T021132Z at tt_025C_1v80, in ps and decades
RUN_ROWS = {
    TT_DFF: dict(tau_ic=54.51202272, tau_fit=53.20065566, tau_rise=53.20065566,
                 tau_fall=49.07170863, t0=8.911994142, delta_c_rise=2.91599591,
                 delta_c_fall=14.90799237, balance_rise=41.69874625, balance_fall=89.6148221,
                 region_rise=5.584417559, region_fall=3.592067513, floor_rise=None,
                 floor_fall=None, t_far_rise=232.5152, t_far_fall=206.1551,
                 tau_slave=53.2594819, tau_edge_rise=53.9, tau_edge_fall=52.8,
                 handoff_rise=0.41, handoff_fall=0.43, region_edge_rise=3.1,
                 region_edge_fall=2.9),
    KIT_DFF: dict(tau_ic=72.1353122, tau_fit=70.13067976, tau_rise=70.13067976,
                  tau_fall=63.33159468, t0=7.499496651, delta_c_rise=5.319552341,
                  delta_c_fall=9.679440962, balance_rise=43.77608702, balance_fall=101.561762,
                  region_rise=4.094417052, region_fall=1.86629089, floor_rise=None,
                  floor_fall=6.870892919e-22 / PS, t_far_rise=311.9313, t_far_fall=318.9216,
                  tau_slave=67.3554158, tau_edge_rise=68.2, tau_edge_fall=66.9,
                  handoff_rise=0.52, handoff_fall=0.48, region_edge_rise=2.6,
                  region_edge_fall=2.4),
}
# figures without a unit of ps
DECADES = ("region_rise", "region_fall", "handoff_rise", "handoff_fall", "region_edge_rise",
           "region_edge_fall")


def write_table(path, conditions, cells=(TT_DFF, KIT_DFF)):
    """A metastability table of the run's figures; a third cell takes fs_tg_dff_1's."""
    rows = []
    for number, name in enumerate(cells):
        figures = RUN_ROWS.get(name, RUN_ROWS[TT_DFF])
        values = {field: value if field in DECADES or value is None else value * PS
                  for field, value in figures.items()}
        mtbf_figures = {condition.name: metatable.MtbfFigures(number + 0.5 * place, -1.0,
                                                              "swept", "swept")
                        for place, condition in enumerate(conditions)}
        rows.append(metatable.MetaRow(name, tau_direction="rise", mtbf=mtbf_figures, **values))
    return metatable.write(path, "run-20261220T021132Z", CORNER, rows, conditions)


# tau_ic of fs_tg_dff_1 in the committed baseline, and its slave's
TAU_IC = RUN_ROWS[TT_DFF]["tau_ic"] * PS
TAU_SLAVE = RUN_ROWS[TT_DFF]["tau_slave"] * PS

OTHER = "0" * 64

# run of the arcs records behind the planted Liberty file, and of the planted fit record
ARCS_RUN = "run-20261220T172859Z"
META_RUN = "run-20261220T021132Z"


def steps(tau):
    """Resolution steps on an exact line of slope -tau in ln dV."""
    plus = [{"dv": dv, "sign": 1, "time": -tau * math.log(dv)}
            for dv in (1e-6, 1e-5, 1e-4, 1e-3)]
    return plus + [dict(plus[0], sign=-1)]


def write_json(path, record):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1) + "\n")


@pytest.fixture
def build(tmp_path, monkeypatch):
    """A build folder of fs_tg_dff_1 whose every record carries its inputs."""
    monkeypatch.setenv("FLOPSETTLE_BUILD", str(tmp_path / "build"))
    setup = config.load(ROOT)
    corner, cell = setup.corners[CORNER], setup.cells[TT_DFF]
    conditions = mtbf.load_conditions(ROOT / "conditions.toml")

    # stage 1
    models = flow.models_path(setup, corner)
    models.parent.mkdir(parents=True)
    models.write_text("* device models of the drift tests\n")
    identity = inputs.identity(flow.make_bench(setup, corner, cell))

    # stage 4, stage 6 and the table
    folder = flow.meta_dir(setup, corner)
    resolution = folder / f"{TT_DFF}.resolution.json"
    write_json(resolution, {"cell": TT_DFF, "run": "run-test", "inputs": identity,
                            "master": {"steps": steps(TAU_IC)},
                            "slave": {"steps": steps(TAU_SLAVE)}})
    fitted = json.loads((FOLDER / f"{TT_DFF}.fit.json").read_text())
    fitted["inputs"] = {"resolution": identity, "meta": identity, "liberty": identity}
    fit_path = folder / f"{TT_DFF}.fit.json"
    write_json(fit_path, fitted)
    table = write_table(flow.meta_table_path(setup, corner), conditions, (TT_DFF,))

    # Liberty file and the inputs of its groups
    library = flow.liberty_path(setup, corner)
    library.parent.mkdir(parents=True)
    shutil.copy(FOLDER / f"flopsettle_{CORNER}.lib", library)
    sidecar = flow.write_liberty_inputs(flow.liberty_inputs_path(setup, corner), library,
                                        {TT_DFF: identity}, {TT_DFF: ARCS_RUN})
    return SimpleNamespace(setup=setup, corner=corner, cell=cell, identity=identity,
                           models=models, resolution=resolution, fit=fit_path, table=table,
                           library=library, sidecar=sidecar)


def edit(path, change):
    record = json.loads(path.read_text())
    change(record)
    path.write_text(json.dumps(record, indent=1) + "\n")


def judged(build, names=drift.NAMES):
    _, rows = flow.drift_figures(build.setup, build.corner, [build.cell], flow.NOMINAL, names)
    bounds = drift.read_bounds(ROOT / "baselines" / "bounds.toml")
    baselines = drift.read_baselines(ROOT / "baselines")
    return drift.compare(rows, baselines, bounds, names)


def failures(result):
    return {item.figure: item.reason for item in result.failed}


def drift_command(capsys, *arguments):
    status = cli.main(["drift", "--cell", TT_DFF, *arguments])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


# ------------------------------------------------------------------------------
# Fresh records
# ------------------------------------------------------------------------------

def test_fresh_records_pass_every_figure(build):
    result = judged(build)
    assert result.passed and not result.failed and not result.left_out
    assert [item.figure for item in result.drifts] == list(drift.NAMES)
    tau = next(item for item in result.drifts if item.figure == "tau_ic")
    assert tau.new == pytest.approx(TAU_IC, rel=1e-9, abs=0)
    conditions = mtbf.load_conditions(ROOT / "conditions.toml")
    assert [item.condition for item in result.mtbf] == [c.name for c in conditions]


def test_identity_follows_each_input(build):
    setup = build.setup
    bench = flow.make_bench(setup, build.corner, build.cell)
    assert inputs.identity(bench) == build.identity
    assert inputs.failure(build.identity, inputs.identity(bench), "the record") is None
    other = {
        "netlist": replace(bench, netlist=bench.netlist.replace("l=0.15", "l=0.30", 1)),
        "options": replace(bench, options=setup.options["gear"]),
        "corner": replace(bench, corner=setup.corners["tt_027C_1v80"]),
    }
    for part, label in inputs.PARTS:
        if part == "models":
            build.models.write_text("* other device models\n")
        changed = inputs.identity(other.get(part, bench))
        assert [name for name in inputs.NAMES if changed[name] != build.identity[name]] == [part]
        assert inputs.failure(build.identity, changed, "the record") == (
            f"stale: the record was made from another {label}")
        build.models.write_text("* device models of the drift tests\n")


# ------------------------------------------------------------------------------
# Stale, missing and garbled identities
# ------------------------------------------------------------------------------

def test_stale_stage_4_record_fails_tau_ic(build):
    edit(build.resolution, lambda record: record["inputs"].update(netlist=OTHER))
    result = judged(build)
    assert not result.passed
    found = failures(result)
    assert found["tau_ic"] == (f"stale: the stage 4 record {build.resolution} was made from "
                               "another netlist")
    # the table cannot be tied to a stage 4 record that is stale
    assert found["tau_fit"].startswith(f"stale: the stage 4 record {build.resolution}")
    assert found["tau_fit"].endswith("so the table's tau_ic cannot be checked")
    report = drift.format_report(result)
    assert (f"  {TT_DFF} {CORNER} nominal tau_ic not compared, stale: the stage 4 record "
            in report)
    assert re.search(r"^drift FAIL: 0 of 6 figures past their bound, 3 failed on their "
                     r"source, worst ", report.splitlines()[-1])


def test_rewritten_model_file_fails_every_figure(build):
    build.models.write_text("* device models of another run\n")
    result = judged(build)
    assert not result.passed and result.worst is None and not result.drifts
    assert sorted(failures(result)) == sorted(drift.NAMES)
    assert all("another model file" in reason for reason in failures(result).values())
    report = drift.format_report(result).splitlines()
    assert report[-2] == "worst: none, every compared figure failed on its source"
    assert report[-1] == "drift FAIL: 0 of 0 figures past their bound, 9 failed on their source"


def test_stale_stage_5_part_fails_the_table_figures(build):
    edit(build.fit, lambda record: record["inputs"]["meta"].update(models=OTHER,
                                                                   netlist=OTHER))
    found = failures(judged(build))
    assert sorted(found) == ["t0", "tau_fit"]
    assert found["t0"] == (f"stale: the stage 5 part of the fit record {build.fit} was made "
                           "from another model file and netlist")


def test_stale_liberty_group_fails_the_liberty_figures(build):
    flow.write_liberty_inputs(build.sidecar, build.library,
                              {TT_DFF: dict(build.identity, netlist=OTHER)}, {TT_DFF: ARCS_RUN})
    found = failures(judged(build))
    assert sorted(found) == sorted(drift.LIBERTY_NAMES)
    assert found["hold_fall"] == (f"stale: the Liberty group of {TT_DFF} in {build.library} "
                                  "was made from another netlist")


def test_stage_5_takes_the_inputs_of_the_liberty_group_it_reads(build):
    setup, corner = build.setup, build.corner
    assert flow._liberty_identity(setup, corner, build.cell) == build.identity
    assert flow._liberty_identity(setup, corner, setup.cells[BARE]) is None
    build.library.write_text(build.library.read_text() + "\n")
    assert flow._liberty_identity(setup, corner, build.cell) is None


def test_liberty_file_changed_after_its_inputs_fails(build):
    build.library.write_text(build.library.read_text() + "\n")
    found = failures(judged(build))
    assert sorted(found) == sorted(drift.LIBERTY_NAMES)
    assert found["clock_q_rise"] == (f"stale: {build.library} changed after {build.sidecar} "
                                     "recorded its inputs")


@pytest.mark.parametrize("record, figures, reason", [
    ("resolution", ["tau_ic", "tau_fit", "t0"], "no identity: the stage 4 record {path} carries "
                                               "no identity of its inputs"),
    ("fit", ["tau_fit", "t0"], "no identity: the fit record {path} carries no identity of its "
                              "inputs"),
    ("sidecar", list(drift.LIBERTY_NAMES), "no identity: the Liberty group of fs_tg_dff_1 in "
                                           "{library} carries no identity of its inputs "
                                           "({path} is missing)"),
])
def test_record_without_identity_fails(build, record, figures, reason):
    path = getattr(build, record)
    if record == "sidecar":
        path.unlink()
    else:
        edit(path, lambda found: found.pop("inputs"))
    result = judged(build)
    assert not result.passed
    found = failures(result)
    assert sorted(found) == sorted(figures)
    assert found[figures[-1]].startswith(reason.format(path=path, library=build.library))


def test_fit_record_without_one_part_fails(build):
    edit(build.fit, lambda record: record["inputs"].pop("liberty"))
    found = failures(judged(build))
    assert found["t0"] == (f"no identity: the Liberty part of the fit record {build.fit} "
                           "carries no identity of its inputs")


@pytest.mark.parametrize("garble, problem", [
    (lambda identity: "abc", "not a table of digests (str)"),
    (lambda identity: dict(identity, netlist="1234"), "netlist is not a SHA-256 digest ('1234')"),
    (lambda identity: dict(identity, netlist=OTHER.upper().replace("0", "A")),
     "netlist is not a SHA-256 digest"),
    (lambda identity: dict(identity, models=None), "models is not a SHA-256 digest (None)"),
    (lambda identity: {key: value for key, value in identity.items() if key != "options"},
     "no options digest"),
    (lambda identity: dict(identity, seed=OTHER), "unknown part 'seed'"),
])
def test_garbled_identity_fails(build, garble, problem):
    edit(build.resolution, lambda record: record.update(inputs=garble(record["inputs"])))
    found = failures(judged(build, ["tau_ic"]))
    assert found["tau_ic"].startswith(f"garbled identity: the stage 4 record {build.resolution}, "
                                      f"{problem}")


def test_garbled_fit_inputs_fail(build):
    edit(build.fit, lambda record: record.update(inputs=["resolution"]))
    found = failures(judged(build))
    assert found["tau_fit"] == (f"garbled identity: the fit record {build.fit}, its inputs are "
                                "not a table")


def test_missing_records_fail_their_figures(build):
    build.fit.unlink()
    build.library.unlink()
    found = failures(judged(build))
    assert found["tau_fit"] == f"missing: no stage 6 fit record {build.fit}"
    assert found["setup_rise"] == f"missing: no Liberty file {build.library}"
    assert "tau_ic" not in found


def test_garbled_records_fail(build):
    build.sidecar.write_text("{\"liberty\": \"\"}\n")
    with pytest.raises(flow.StageError, match=re.escape(f"{build.sidecar}: no table of cells")):
        judged(build, ["hold_rise"])
    build.fit.write_text("[]\n")
    with pytest.raises(flow.StageError, match=re.escape(f"{build.fit}: fit of {TT_DFF} is not "
                                                        "a table")):
        judged(build, ["t0"])
    edit(build.resolution, lambda record: record["master"].update(steps="none"))
    with pytest.raises(fit.FitError, match=re.escape(f"{build.resolution} master: no resolution "
                                                     "steps")):
        judged(build, ["tau_ic"])


def test_missing_model_file_fails(build):
    build.models.unlink()
    with pytest.raises(flow.StageError, match="no model file; run the models stage first"):
        judged(build)


# ------------------------------------------------------------------------------
# Stage 4 against the table
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("share, passed", [
    (1 + 2e-10, True), (1 - 2e-10, True),
    (1 + 2e-9, False), (1 - 2e-9, False),
])
def test_table_tau_ic_must_equal_stage_4(build, share, passed):
    edit(build.resolution, lambda record: record["master"].update(steps=steps(TAU_IC * share)))
    result = judged(build)
    assert result.passed is passed
    if not passed:
        found = failures(result)
        assert sorted(found) == ["t0", "tau_fit"]
        assert re.fullmatch(rf"mismatch: tau_ic of {re.escape(str(build.table))}, 54\.51202272 "
                            r"ps, differs from that of the stage 4 record, 54\.512022\d* ps",
                            found["t0"])
        assert result.mtbf == () and result.mtbf_failed == (drift.Key(TT_DFF, CORNER, "nominal"),)
        assert "not compared, its metastability table figures failed" in drift.format_report(result)

    # tau_ic alone leaves the table out, so the mismatch decides nothing
    alone = judged(build, ["tau_ic"])
    assert alone.passed and not alone.failed


def test_table_tau_fit_must_equal_the_fit_record(build):
    conditions = mtbf.load_conditions(ROOT / "conditions.toml")
    table = metatable.read(build.table, conditions)
    row = table.rows[TT_DFF]
    larger = row.tau_fit * (1 + 1e-6)
    rows = [replace(row, tau_fit=larger, tau_rise=larger)]
    metatable.write(build.table, table.run, CORNER, rows, conditions)
    found = failures(judged(build))
    assert found["tau_fit"].startswith(f"mismatch: tau_fit of {build.table}, 53.20070886 ps, "
                                       f"differs from that of {build.fit}, 53.20065566 ps")


# ------------------------------------------------------------------------------
# Chosen figures
# ------------------------------------------------------------------------------

def test_figure_option_compares_only_tau_ic(build, capsys):
    # stage 4 is the only record left; the others are stale or gone
    build.table.unlink()
    build.library.unlink()
    edit(build.fit, lambda record: record["inputs"]["meta"].update(netlist=OTHER))
    status, out, err = drift_command(capsys, "--figure", "tau_ic")
    assert status == 0, err
    lines = out.splitlines()
    assert lines[1].split()[3] == "tau_ic" and lines[2] == ""
    assert ("figures left out of the comparison: tau_fit, t0, clock_q_rise, clock_q_fall, "
            "setup_rise, setup_fall, hold_rise, hold_fall, log10_mtbf") in lines
    assert "log10 MTBF drift, printed without a bound:" not in lines
    assert lines[-1] == (f"drift PASS: 0 of 1 figures past their bound, worst {TT_DFF} "
                         f"{CORNER} nominal tau_ic")


def test_every_figure_fails_where_only_stage_4_was_remade(build, capsys):
    edit(build.fit, lambda record: record["inputs"]["meta"].update(netlist=OTHER))
    flow.write_liberty_inputs(build.sidecar, build.library,
                              {TT_DFF: dict(build.identity, netlist=OTHER)}, {TT_DFF: ARCS_RUN})
    status, out, _ = drift_command(capsys)
    assert status == 1
    assert out.splitlines()[-1].startswith(
        "drift FAIL: 0 of 1 figures past their bound, 8 failed on their source")


@pytest.mark.parametrize("share, passed", [(1.029, True), (1.031, False), (0.971, True),
                                           (0.969, False)])
def test_tau_ic_alone_against_its_bound(build, capsys, share, passed):
    edit(build.resolution, lambda record: record["master"].update(steps=steps(TAU_IC * share)))
    status, out, _ = drift_command(capsys, "--figure", "tau_ic")
    assert status == (0 if passed else 1)
    flagged = [line for line in out.splitlines()
               if line.startswith(f"  {TT_DFF} {CORNER} nominal tau_ic: ")]
    assert len(flagged) == (0 if passed else 1)


def test_unknown_figure_fails(build, capsys):
    status, out, err = drift_command(capsys, "--figure", "tau_ic", "--figure", "tau_x")
    assert status == 1 and not out
    assert err.startswith("flopsettle: unknown figure 'tau_x'; the figures are tau_ic, ")
    with pytest.raises(DriftError, match="no figure to compare"):
        drift.pick([])


def test_figures_keep_their_order_and_appear_once():
    assert drift.pick(["t0", "tau_ic", "t0"]) == ("tau_ic", "t0")


def test_nothing_to_compare_fails():
    baseline = drift.read_baseline(ROOT / "baselines" / f"{CORNER}.tsv")
    bounds = drift.read_bounds(ROOT / "baselines" / "bounds.toml")
    with pytest.raises(DriftError, match="nothing to compare: no declared row has a value of "
                                         "clock_q_rise"):
        drift.compare([baseline.rows[BARE]], baseline, bounds, ["clock_q_rise"])


def test_baseline_refuses_a_failed_figure(build, monkeypatch):
    def written(*arguments):
        pytest.fail("a baseline was written from a figure without an identity")

    monkeypatch.setattr(drift, "write_baseline", written)
    edit(build.resolution, lambda record: record.pop("inputs"))
    with pytest.raises(DriftError, match=r"a baseline is written from fresh figures only, and 3 "
                                         r"failed on their source: fs_tg_dff_1 tt_025C_1v80 "
                                         r"nominal tau_ic, no identity"):
        cli._baseline(build.setup, build.corner, [build.cell])


# ------------------------------------------------------------------------------
# Figures from the table and the Liberty file
# ------------------------------------------------------------------------------

def figures_of(build, names=drift.NAMES):
    run, rows = flow.drift_figures(build.setup, build.corner, [build.cell], flow.NOMINAL, names)
    assert len(rows) == 1
    return run, rows[0]


def test_figures_from_table_and_liberty(build):
    run, row = figures_of(build)
    assert run == "run-20261220T021132Z" and not row.failed
    assert row.key == drift.Key(TT_DFF, CORNER, flow.NOMINAL)
    assert row.runs() == (ARCS_RUN, META_RUN)

    # metastability table and the stage 4 record
    assert row.tau_ic == pytest.approx(54.51202272 * PS, rel=1e-9, abs=0)
    assert row.tau_fit == pytest.approx(53.20065566 * PS, rel=1e-9, abs=0)
    assert row.t0 == pytest.approx(8.911994142 * PS, rel=1e-9, abs=0)
    conditions = mtbf.load_conditions(ROOT / "conditions.toml")
    assert row.log10_mtbf == {condition.name: 0.5 * place
                              for place, condition in enumerate(conditions)}

    # Liberty grid points at 0.0531329 ns and 0.00343455 pF
    assert row.clock_q_rise == pytest.approx(232.5286 * PS, rel=1e-9, abs=0)
    assert row.clock_q_fall == pytest.approx(206.1672 * PS, rel=1e-9, abs=0)

    # setup and hold at CLK and D 0.0531329 ns, the second row and column of
    # their tables: setup_rise's second row is "0.03131048243, 0.04625284911, ...",
    # and the entries beside it differ, so a neighbour read in its place fails
    assert row.setup_rise == pytest.approx(46.25284911 * PS, rel=1e-9, abs=0)
    assert row.hold_rise == pytest.approx(-34.20187397 * PS, rel=1e-9, abs=0)


def test_kit_cell_figures_from_the_same_liberty(build):
    cell = build.setup.cells[KIT_DFF]
    flow.extract(build.setup, [cell])
    identity = inputs.identity(flow.make_bench(build.setup, build.corner, cell))
    flow.write_liberty_inputs(build.sidecar, build.library, {TT_DFF: build.identity,
                              KIT_DFF: identity}, {TT_DFF: ARCS_RUN, KIT_DFF: "run-kit"})
    _, rows = flow.drift_figures(build.setup, build.corner, [cell], flow.NOMINAL,
                                 drift.LIBERTY_NAMES)
    kit, = rows
    assert not kit.failed and kit.runs() == ("run-kit", None)
    assert kit.clock_q_rise == pytest.approx(311.9384 * PS, rel=1e-9, abs=0)
    assert kit.clock_q_fall == pytest.approx(318.9258 * PS, rel=1e-9, abs=0)
    assert kit.setup_fall == pytest.approx(115.3754585 * PS, rel=1e-9, abs=0)
    assert kit.hold_fall == pytest.approx(-39.65260871 * PS, rel=1e-9, abs=0)


def test_only_tau_ic_names_the_stage_4_run(build):
    _, row = figures_of(build, ["tau_ic"])
    assert row.runs() == (None, "run-test")


def test_report_prints_the_runs_of_each_compared_row(build):
    lines = drift.format_report(judged(build)).splitlines()
    start = lines.index("runs of the compared rows:")
    assert lines[start + 1].split() == ["cell", "corner", "options", "baseline", "Liberty",
                                        "baseline", "meta", "new", "Liberty", "new", "meta"]
    # the baseline side names the runs of the committed row
    baseline = drift.read_baseline(ROOT / "baselines" / f"{CORNER}.tsv").rows[TT_DFF]
    assert lines[start + 2].split() == [TT_DFF, CORNER, "nominal", *baseline.runs(), ARCS_RUN,
                                        META_RUN]
    assert all(run.startswith("run-2026") for run in baseline.runs())


def test_liberty_inputs_without_the_cells_run_fail(build):
    flow.write_liberty_inputs(build.sidecar, build.library, {TT_DFF: build.identity}, {})
    found = failures(judged(build))
    assert sorted(found) == sorted(drift.LIBERTY_NAMES)
    assert found["setup_fall"] == (f"no run: {build.sidecar} names no arcs run of the Liberty "
                                   f"group of {TT_DFF} in {build.library}")
    edit(build.sidecar, lambda record: record.pop("runs"))
    with pytest.raises(flow.StageError, match=re.escape(f"{build.sidecar}: no table of runs")):
        judged(build)


def test_cell_missing_from_the_liberty_fails_its_figures(build):
    build.library.write_text(build.library.read_text().replace(f'cell ("{TT_DFF}")',
                                                               'cell ("fs_other_1")'))
    flow.write_liberty_inputs(build.sidecar, build.library, {TT_DFF: build.identity},
                              {TT_DFF: ARCS_RUN})
    found = failures(judged(build))
    assert sorted(found) == sorted(drift.LIBERTY_NAMES)
    assert found["clock_q_rise"] == f"missing: no cell {TT_DFF} in {build.library}"


def test_cell_missing_from_the_table_fails_its_figures(build):
    conditions = mtbf.load_conditions(ROOT / "conditions.toml")
    write_table(build.table, conditions, (KIT_DFF,))
    found = failures(judged(build))
    assert sorted(found) == ["t0", "tau_fit"]
    assert found["t0"] == f"missing: no row for {TT_DFF} in {build.table}"


def test_table_of_another_corner_fails(build):
    build.table.write_text(build.table.read_text().replace(f"corner {CORNER}",
                                                           "corner ss_n40C_1v60", 1))
    with pytest.raises(flow.StageError, match=f"table of corner ss_n40C_1v60, not {CORNER}"):
        judged(build)


@pytest.mark.parametrize("change, message", [
    (lambda text: "library (garbled) {\n  cell (x) {\n", "group 'cell(\"x\")' is not closed"),
    (lambda text: text.replace('time_unit : "1ns";', 'time_unit : "1ps";'),
     "time_unit is '1ps', not 1ns"),
    (lambda text: text.replace(f"related_pin : \"CLK\";", "related_pin : \"CK\";"),
     f"{TT_DFF} has no Q/CLK/rising_edge/cell_rise table"),
])
def test_garbled_liberty_fails(build, change, message):
    build.library.write_text(change(build.library.read_text()))
    flow.write_liberty_inputs(build.sidecar, build.library, {TT_DFF: build.identity},
                              {TT_DFF: ARCS_RUN})
    with pytest.raises(DriftError, match=re.escape(str(build.library)) + ".*" + re.escape(message)):
        judged(build)
