# ==============================================================================
# test_crosscheck.py : second simulation of setup, hold and pin capacitance
# ==============================================================================

import dataclasses
import math
import re
import shutil
import time
from pathlib import Path

import pytest

from flopsettle import arcs, config, crosscheck, engine, flow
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


@pytest.mark.parametrize("growth, passed", [
    (8.5, True),
    (11.5, True),
    (math.nextafter(8.5, -math.inf), False),
    (math.nextafter(11.5, math.inf), False),
])
def test_judge_degradation_band_edges(growth, passed):
    # 10 % and 1.5 points either side are exactly 8.5 % and 11.5 % in double precision
    low, high = crosscheck.bounds(SETUP_RISE, 0.009)
    assert (low, high) == (8.5, 11.5)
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


# ------------------------------------------------------------------------------
# Flip-flop decks
# ------------------------------------------------------------------------------

DECK_OFFSETS = {("setup", "rise"): 0.05, ("setup", "fall"): 0.07,
                ("hold", "rise"): -0.02, ("hold", "fall"): 0.03}


def flip_flop_decks(setup, run):
    """Every rendered cross-check deck of fs_tg_dff_1 on a fixed corner and option set."""
    corner = config.Corner("tt_025C_1v80", "tt", 25.0, 1.8)
    options = config.Options("nominal", "trap", 1e-4, 1e-14, 1e-9, 1.0)
    cell = setup.cells["fs_tg_dff_1"]
    bench = arcs.Bench(cell, corner, options, Path("/models/tt_025C_1v80.spice"), "", {}, run)
    jobs = [crosscheck.constraint_job(bench, kind, edge, [offset * arcs.NS])
            for (kind, edge), offset in DECK_OFFSETS.items()]
    jobs.append(crosscheck.pincap_job(bench))
    parts = []
    for job in jobs:
        parts.append(f"==== {job.name} {job.folder.relative_to(run)} keys={job.keys} "
                     f"columns={[(c.name, c.only) for c in job.columns]}\n")
        for name, text in [("control.cir", job.control)] + sorted(job.files.items()):
            if name != "cell.spice":
                parts.append(f"---- {name}\n{text}")
    return "".join(parts)


def test_flip_flop_decks_unchanged(setup):
    _, expected = (FOLDER / "fs_tg_dff_1_decks.txt").read_text().split("\n", 1)
    assert flip_flop_decks(setup, Path("/run")) == expected


# ------------------------------------------------------------------------------
# Synchronizer
# ------------------------------------------------------------------------------

SYNC      = "fs_sync2_1"
SYNC_CASE = "fs_sync2_1.lib"

# clock-to-q1 of the far point in the ngspice stand-in's output
FAR_DELAY = 0.3e-9


def sync_bench(setup, tmp_path, netlist=None):
    corner = setup.corners[CORNER]
    cell = setup.cells[SYNC]
    netlist = netlist or config.cell_netlist(setup, cell)
    return arcs.Bench(cell, corner, setup.options["nominal"], tmp_path / "models.spice", netlist,
                      engine.subckt_table(netlist), tmp_path / "run")


def test_sync_decks_time_first_stage(setup, tmp_path):
    bench = sync_bench(setup, tmp_path)
    job = crosscheck.constraint_job(bench, "setup", "rise", [0.01 * arcs.NS])
    stored = arcs.spice_number(crosscheck.stored_at(bench.cell))
    assert f"find v(xdut.q1) at={stored}" in job.control
    assert "rise=3 targ v(xdut.q1)" in job.control
    assert [column.name for column in job.columns] == [
        "offset", "qstart", "qend", "pairgap", "outstart", "outend", "tcq"]
    clock = re.search(r"^vclk clk 0 pwl\((.*?)\)$", job.files["point.cir"].replace("\n+", ""),
                      re.MULTILINE).group(1).split()
    levels = [float(value) for value in clock[1::2]]
    rises = sum(1 for a, b in zip(levels, levels[1:]) if b > a)
    assert rises == 3

    pincap = crosscheck.pincap_job(bench)
    assert crosscheck.release_time(bench.cell) == pytest.approx(3.0e-9)
    drive = re.search(r"^vdrive drive 0 pwl\((.*?)\)$", pincap.files["clock_rise.cir"],
                      re.MULTILINE).group(1).split()
    assert sum(1 for a, b in zip(drive[1::2], drive[3::2]) if float(b) > float(a)) == 2


def test_sync_without_first_stage_output_fails(setup, tmp_path):
    netlist = re.sub(r"\bq1\b", "qa", config.cell_netlist(setup, setup.cells[SYNC]))
    bench = sync_bench(setup, tmp_path, netlist)
    with pytest.raises(CrossCheckError, match=r"xdut\.q1 is not a node"):
        crosscheck.constraint_job(bench, "hold", "fall", [0.01 * arcs.NS])


def constraint_text(kind, edge, vdd, growth=10.0):
    captured = (kind == "setup") == (edge == "rise")
    stored, moved = (0.0, vdd) if captured else (vdd, 0.0)
    lines = []
    for key, offset, delay in (("0", 1.9e-9, FAR_DELAY), ("1", 0.01e-9, FAR_DELAY * (1 + growth / 100))):
        lines += [f"point {key} new", f"offset = {offset!r}", f"qstart = {stored}",
                  f"qend = {moved}", f"pairgap = {vdd}", f"outstart = {stored}",
                  f"outend = {stored}", f"tcq = {delay!r}"]
    return "\n".join(lines) + "\n"


def pincap_text(figures, vdd, low):
    lines = []
    for run in crosscheck.RUNS:
        which, edge = run.split("_")
        pin = "CLK" if which == "clock" else "D"
        span = figures[crosscheck.capacitance_figure(pin, edge)] * arcs.PF * 0.6 * vdd
        lines += [f"point {run} new", f"tlow = {low!r}",
                  f"thigh = {low + span / crosscheck.PIN_CURRENT!r}", f"vend = {vdd}"]
    return "\n".join(lines) + "\n"


def sync_outputs(setup, growth=10.0):
    """The ngspice stand-in's points file of every synchronizer session."""
    vdd = setup.corners[CORNER].vdd
    outputs = {f"xcheck_{kind}_{edge}": constraint_text(kind, edge, vdd,
                                                        growth if (kind, edge) == ("setup", "rise")
                                                        else 10.0)
               for kind, edge in crosscheck.CONSTRAINTS}
    cell = setup.cells[SYNC]
    figures = crosscheck.read_figures(FOLDER / SYNC_CASE, [cell])[SYNC]
    outputs["xcheck_pincap"] = pincap_text(figures, vdd, crosscheck.release_time(cell) + 0.5e-9)
    return outputs


def fake_ngspice(setup, monkeypatch, tmp_path, outputs):
    """An ngspice stand-in that copies each session's points file into place."""
    corner, _ = place_library(setup, monkeypatch, tmp_path / "build", SYNC_CASE)
    models = flow.models_path(setup, corner)
    models.parent.mkdir(parents=True)
    models.write_text("* no models, the sessions are not simulated\n")
    folder = tmp_path / "fake"
    folder.mkdir()
    for session, text in outputs.items():
        (folder / f"{session}.out").write_text(text)
    script = folder / "ngspice"
    script.write_text(f'#!/bin/sh\ncp "{folder}/$(basename "$PWD").out" points.out\n')
    script.chmod(0o755)
    monkeypatch.setenv("FLOPSETTLE_NGSPICE", str(script))
    return corner


@pytest.mark.parametrize("growth, passed", [(11.4, True), (8.6, True), (11.6, False), (8.4, False)])
def test_sync_growth_band(setup, monkeypatch, tmp_path, growth, passed):
    corner = fake_ngspice(setup, monkeypatch, tmp_path, sync_outputs(setup, growth))
    rows = crosscheck.run(setup, corner, [setup.cells[SYNC]], workers=1)
    assert [row.figure for row in rows] == FIGURES
    assert rows[0].second == pytest.approx(growth)
    assert [row.passed for row in rows] == [passed] + [True] * (len(rows) - 1)
    assert crosscheck.report_path(setup, corner).is_file()


def drop_line(prefix, occurrence):
    def change(text):
        lines = text.splitlines(keepends=True)
        found = [number for number, line in enumerate(lines) if line.startswith(prefix)]
        del lines[found[occurrence]]
        return "".join(lines)
    return change


def set_value(name, occurrence, value):
    def change(text):
        lines = text.splitlines(keepends=True)
        found = [number for number, line in enumerate(lines) if line.startswith(f"{name} = ")]
        lines[found[occurrence]] = f"{name} = {value}\n"
        return "".join(lines)
    return change


@pytest.mark.parametrize("session, change, message", [
    ("xcheck_setup_rise", drop_line("tcq", 1), "point 1 (new) has no tcq"),
    ("xcheck_hold_fall", drop_line("qstart", 0), "point 0 (new) has no qstart"),
    ("xcheck_setup_fall", set_value("qend", 1, "0.0.0"), "value of qend does not parse"),
    ("xcheck_hold_rise", lambda text: text.replace("point 1 new", "point 1 settled"),
     "point line not understood"),
    ("xcheck_setup_rise", set_value("qstart", 1, 1.8), "the store cycle left the timed output"),
    ("xcheck_setup_fall", set_value("outstart", 0, 0.0), "the store cycle left Q at"),
    ("xcheck_hold_fall", set_value("outend", 1, 1.8), "Q ended at 1.8 V"),
    ("xcheck_hold_rise", lambda text: text.replace("point 0 new", "point 0 old"),
     "the far point did not capture"),
    ("xcheck_pincap", lambda text: re.sub(r"tlow = \S+", f"tlow = {crosscheck.RELEASE + 0.5e-9!r}",
                                          text, count=1),
     "run clock_rise crossed out of order"),
])
def test_sync_bad_session_fails(setup, monkeypatch, tmp_path, session, change, message):
    outputs = sync_outputs(setup)
    changed = change(outputs[session])
    assert changed != outputs[session]
    outputs[session] = changed
    corner = fake_ngspice(setup, monkeypatch, tmp_path, outputs)
    with pytest.raises(CrossCheckError, match=re.escape(message)):
        crosscheck.run(setup, corner, [setup.cells[SYNC]], workers=1)
    assert not crosscheck.report_path(setup, corner).exists()


def test_sync_unresolved_point_fails(setup, monkeypatch, tmp_path):
    outputs = sync_outputs(setup)
    outputs["xcheck_hold_rise"] = drop_line("tcq", 1)(
        outputs["xcheck_hold_rise"].replace("point 1 new", "point 1 unresolved"))
    corner = fake_ngspice(setup, monkeypatch, tmp_path, outputs)
    rows = crosscheck.run(setup, corner, [setup.cells[SYNC]], workers=1)
    row = rows[FIGURES.index(crosscheck.constraint_figure("hold", "rise"))]
    assert not row.passed and math.isnan(row.second)


def test_real_sync_setup_passes_on_written_library(setup, monkeypatch, tmp_path):
    corner, _ = place_library(setup, monkeypatch, tmp_path, SYNC_CASE)
    cell = setup.cells[SYNC]
    flow.stage_models(setup, corner, [cell])
    bench = flow.make_bench(setup, corner, cell)
    table = crosscheck.read_figures(FOLDER / SYNC_CASE, [cell])[SYNC][SETUP_RISE]

    start = time.monotonic()
    outcome = engine.run_job(crosscheck.constraint_job(bench, "setup", "rise", [table * arcs.NS]))
    [(_, growth, captured)] = crosscheck.degradations(outcome, "setup", "rise", corner.vdd)
    row = crosscheck.make_row(SYNC, SETUP_RISE, table, growth, captured)
    print(f"\n{crosscheck.format_rows([row])}\n{time.monotonic() - start:.0f} s")

    # Q holds its stored low level, so the captured edge is the first stage's
    assert all(point.values["outend"] < 0.1 * corner.vdd for point in outcome.points)
    assert row.passed, f"{row.second:.6g} ({row.limit})"


def test_sync_deck_without_held_columns_fails(setup, monkeypatch, tmp_path):
    cycle = crosscheck.CYCLES["sync"]
    monkeypatch.setitem(crosscheck.CYCLES, "sync",
                        dataclasses.replace(cycle, control="xcheck_constraint.cir"))
    with pytest.raises(CrossCheckError, match="no outend, outstart column"):
        crosscheck.constraint_job(sync_bench(setup, tmp_path), "setup", "fall", [0.01 * arcs.NS])
