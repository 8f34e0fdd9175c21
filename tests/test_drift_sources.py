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
from test_drift import RUN_ROWS, write_table

FOLDER = CASES / "drift"
CORNER = "tt_025C_1v80"
TT_DFF = "fs_tg_dff_1"
BARE = "fs_bare_latch"

# tau_ic of fs_tg_dff_1 in the committed baseline, and its slave's
TAU_IC = RUN_ROWS[TT_DFF]["tau_ic"] * PS
TAU_SLAVE = RUN_ROWS[TT_DFF]["tau_slave"] * PS

OTHER = "0" * 64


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
                                        {TT_DFF: identity})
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
    assert [item.condition for item in result.mtbf] == ["direct_5tau", "direct_8tau",
                                                       "falling_edge_7tau", "clock_100MHz"]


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
                              {TT_DFF: dict(build.identity, netlist=OTHER)})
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
                              {TT_DFF: dict(build.identity, netlist=OTHER)})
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
