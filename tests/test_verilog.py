# ==============================================================================
# test_verilog.py : corner views of the own cells' Verilog models
# ==============================================================================

import json
import re

import pytest

from flopsettle import config, gridcheck, latch, liberty, tables, verilog
from flopsettle.verilog import VerilogError

from conftest import CASES, ROOT

SS_SAMPLE = ROOT / "liberty" / "flopsettle_ss_n40C_1v60.lib"
FLIP_FLOP = "fs_tg_dff_1"
MODELS = ("fs_tg_dff_1", "fs_sync2_1", "fs_jam_latch_1")
HEADER = re.compile(r"^// Written by flopsettle from the (\S+) Liberty of arcs run (run-\w+):",
                    re.MULTILINE)


def view(library_path, cell=FLIP_FLOP, text=None):
    library = liberty.read_library(library_path)
    text = text or (ROOT / "cells" / f"{cell}.v").read_text()
    return verilog.corner_view(text, cell, library, "a_corner", "run-test"), library


def specify(text):
    return [line.strip() for line in text.splitlines() if "=>" in line or "$setuphold" in line]


def entry(library, cell, key, point):
    # a check rounds up, a delay to the nearest
    value = tables.entry(library["cells"][cell]["tables"][key], *point)
    return verilog.written(value, up="constraint" in key[3])


def test_flip_flop_view_takes_the_corner_entries():
    # hand-read entries of the slow-corner sample at the stated points
    text, library = view(SS_SAMPLE)
    tabled = library["cells"][FLIP_FLOP]["tables"]
    assert ("Q", "CLK", "rising_edge", "cell_rise") in tabled
    rise = entry(library, FLIP_FLOP, ("Q", "CLK", "rising_edge", "cell_rise"),
                 verilog.DELAY_POINT)
    fall = entry(library, FLIP_FLOP, ("Q", "CLK", "rising_edge", "cell_fall"),
                 verilog.DELAY_POINT)
    setup = entry(library, FLIP_FLOP, ("D", "CLK", "setup_rising", "fall_constraint"),
                  verilog.CONSTRAINT_POINT)
    hold = entry(library, FLIP_FLOP, ("D", "CLK", "hold_rising", "fall_constraint"),
                 verilog.CONSTRAINT_POINT)
    assert specify(text)[0] == f"(posedge CLK => (Q +: D)) = ({rise}, {fall});"
    assert specify(text)[2] == f"$setuphold(posedge CLK, negedge D, {setup}, {hold});"
    # the rise and fall are not swapped, and both lie above the tt model's
    assert float(rise) > float(fall) > 0.23
    assert "Liberty of arcs run run-test" in text


def header_liberty(text):
    """The committed Liberty file of the corner and arcs run that a model's header names."""
    found = HEADER.search(text)
    assert found, "the model's header names no corner and arcs run"
    corner, run = found.groups()
    for path in sorted((ROOT / "liberty").glob("*.lib")):
        head = path.read_text()[:400]
        if f"Written by flopsettle 0.1.0, {run}." in head and f"Corner {corner}:" in head:
            return path
    raise AssertionError(f"no committed Liberty of arcs run {run} at {corner}")


@pytest.mark.parametrize("cell", MODELS)
def test_committed_model_lies_within_the_bound_of_its_liberty(cell):
    # every specify value against the entry of the Liberty that the header names,
    # held to 5% or 2 ps, whichever is larger, as the tables are held to ngspice,
    # and no setup or hold below its entry, where a simulation would miss a violation
    text = (ROOT / "cells" / f"{cell}.v").read_text()
    tables_of = liberty.read_library(header_liberty(text))["cells"][cell]["tables"]
    values = verilog.specify_values(text, cell)
    kinds = {key[2].split("_")[0] for _, key, _, _ in values}
    assert {"setup", "hold"} <= kinds
    misses = [f"{place} {' '.join(key)}: {value} ns against {reference:.6f} ns"
              for place, key, point, value in values
              for reference in [verilog.entry(tables_of, key, point, place)]
              if abs(value - reference) > gridcheck.allowed(reference)
              or ("constraint" in key[3] and value < reference)]
    assert not misses, "\n".join(misses)


@pytest.mark.parametrize("cell", MODELS)
def test_committed_model_is_the_view_of_the_liberty_that_it_names(cell):
    # the model, header and all, as the Liberty stage writes it again from that file
    committed = (ROOT / "cells" / f"{cell}.v").read_text()
    corner, run = HEADER.search(committed).groups()
    library = liberty.read_library(header_liberty(committed))
    assert verilog.corner_view(committed, cell, library, corner, run) == committed


@pytest.mark.parametrize("value, up, text", [
    (0.0464999, False, "0.046"), (0.0465001, False, "0.047"),  # either side of half a step
    (-0.0342843, False, "-0.034"), (-0.0004, False, "0.000"),  # no negative zero
    (1.23456, False, "1.235"),
    (0.0460001, True, "0.047"), (0.046, True, "0.046"),        # just past a step, and on it
    (0.1009999, True, "0.101"), (-0.0564862, True, "-0.056"),
    (-0.0342021, True, "-0.034"), (-0.0005, True, "0.000"),
])
def test_specify_values_are_written_to_1_ps(value, up, text):
    assert verilog.written(value, up) == text


def test_specify_values_read_every_value_with_its_table():
    text = (ROOT / "cells" / "fs_jam_latch_1.v").read_text()
    values = verilog.specify_values(text, "jam")
    keys = [key for _, key, _, _ in values]
    # the latch's data arc is combinational and its checks close on the falling edge
    assert keys == [("Q", "CLK", "rising_edge", "cell_rise"),
                    ("Q", "CLK", "rising_edge", "cell_fall"),
                    ("Q", "D", "combinational", "cell_rise"),
                    ("Q", "D", "combinational", "cell_fall"),
                    ("D", "CLK", "setup_falling", "rise_constraint"),
                    ("D", "CLK", "hold_falling", "rise_constraint"),
                    ("D", "CLK", "setup_falling", "fall_constraint"),
                    ("D", "CLK", "hold_falling", "fall_constraint")]
    assert {point for _, _, point, _ in values[:4]} == {verilog.DELAY_POINT}
    assert {point for _, _, point, _ in values[4:]} == {verilog.CONSTRAINT_POINT}


def test_view_keeps_every_other_line():
    committed = (ROOT / "cells" / f"{FLIP_FLOP}.v").read_text().splitlines()
    text, _ = view(SS_SAMPLE)
    kept = [line for line in text.splitlines() if line not in committed]
    # three specify lines and the comment line that names the corner and run;
    # the committed model is the tt view, written the same way
    assert len(kept) == 3 + 1
    assert kept[0].startswith("// Written by flopsettle from the a_corner Liberty")


def test_latch_view_maps_the_data_arc_and_the_closing_edge(tmp_path):
    setup = config.load(ROOT)
    record = json.loads((CASES / "latch" / "fs_jam_latch_1.json").read_text())
    cell = latch.liberty_cell(setup.cells["fs_jam_latch_1"], record, 0.0, "record")
    header = liberty.read_kit_header(setup.kit_liberty)
    path = liberty.write_library(tmp_path / "latch.lib", "x", setup.corners["tt_025C_1v80"],
                                 header, [cell], "flopsettle test")
    text, library = view(path, "fs_jam_latch_1")
    lines = specify(text)
    data = [entry(library, "fs_jam_latch_1", ("Q", "D", "combinational", name),
                  verilog.DELAY_POINT) for name in ("cell_rise", "cell_fall")]
    assert lines[1] == f"(D => Q) = ({data[0]}, {data[1]});"
    setup_fall = entry(library, "fs_jam_latch_1", ("D", "CLK", "setup_falling",
                                                   "rise_constraint"), verilog.CONSTRAINT_POINT)
    assert lines[2].startswith(f"$setuphold(negedge CLK, posedge D, {setup_fall}, ")


@pytest.mark.parametrize("change, message", [
    (lambda text: re.sub(r"\(posedge CLK => \(Q \+: D\)\) = \([^)]*\);",
                         "(posedge CLK => (Q +: D)) = 0.23;", text), "does not parse"),
    (lambda text: text.replace("posedge D, ", "edge D, ", 1), "does not parse"),
    (lambda text: re.sub(r"\(posedge CLK => \(Q \+: D\)\) = \(([-\d.]+),",
                         r"(posedge CLK => (Q +: D)) = (.\1,", text), "does not parse"),
    (lambda text: re.sub(r"(?s)specify.*endspecify", "", text), "no specify value"),
    (lambda text: text.replace("// =", "//=", 1), "does not start with its banner"),
    (lambda text: text.replace("(posedge CLK => (Q +: D))", "(posedge CLK => (QN +: D))"),
     "no QN CLK rising_edge cell_rise table"),
])
def test_garbled_model_fails(change, message):
    text = change((ROOT / "cells" / f"{FLIP_FLOP}.v").read_text())
    with pytest.raises(VerilogError, match=message):
        view(SS_SAMPLE, text=text)


def test_view_of_a_cell_that_the_liberty_lacks_fails():
    with pytest.raises(VerilogError, match="the Liberty has no cell nokit_dff_1"):
        verilog.corner_view("", "nokit_dff_1", liberty.read_library(SS_SAMPLE), "c", "r")


def test_liberty_stage_writes_the_views_of_the_own_cells(monkeypatch, tmp_path):
    from flopsettle import flow
    monkeypatch.setenv("FLOPSETTLE_BUILD", str(tmp_path))
    setup = config.load(ROOT)
    corner = setup.corners["ss_n40C_1v60"]
    cells = [setup.cells[FLIP_FLOP], setup.cells["sky130_fd_sc_hd__dfxtp_1"]]
    flow.write_verilog_views(setup, corner, SS_SAMPLE, cells, {FLIP_FLOP: "run-test"})
    written = flow.verilog_view_path(setup, corner, cells[0])
    assert specify(written.read_text()) == specify(view(SS_SAMPLE)[0])
    # the kit cell has no model of the project's own
    assert not flow.verilog_view_path(setup, corner, cells[1]).exists()


def test_liberty_stage_fails_a_missing_model(monkeypatch, tmp_path):
    import dataclasses
    from flopsettle import flow
    monkeypatch.setenv("FLOPSETTLE_BUILD", str(tmp_path))
    setup = config.load(ROOT)
    cell = dataclasses.replace(setup.cells[FLIP_FLOP], verilog="cells/nokit_dff_1.v")
    with pytest.raises(flow.StageError, match="nokit_dff_1.v: cannot be read"):
        flow.write_verilog_views(setup, setup.corners["ss_n40C_1v60"], SS_SAMPLE, [cell], {})
