# ==============================================================================
# test_comb.py : the kit's combinational cells in the arcs and Liberty stages
# ==============================================================================

import shutil

import pytest

from flopsettle import cli, comb, config, engine, flow, liberty
from flopsettle.config import ConfigError, Grid
from flopsettle.engine import JobError, Outcome, Point

from conftest import ROOT

CORNER = "tt_025C_1v80"
INV, BUF = "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_1"


# ------------------------------------------------------------------------------
# Cell table
# ------------------------------------------------------------------------------

def _project(tmp_path, change):
    (tmp_path / "cells").mkdir()
    shutil.copy(ROOT / "corners.toml", tmp_path)
    for name in ("fs_tg_dff_1.spice", "fs_sync2_1.spice"):
        shutil.copy(ROOT / "cells" / name, tmp_path / "cells")
    text = (ROOT / "cells" / "cells.toml").read_text()
    (tmp_path / "cells" / "cells.toml").write_text(change(text))
    return tmp_path


def test_kit_combinational_cells_are_in_the_table():
    setup = config.load(ROOT)
    inv, buf = setup.cells[INV], setup.cells[BUF]
    assert (inv.kind, inv.function, inv.data, inv.output, inv.pair) == ("comb", "!A", "A", "Y", ())
    assert (buf.function, buf.output) == ("A", "X")
    assert comb.sense(inv) == "negative_unate" and comb.sense(buf) == "positive_unate"


@pytest.mark.parametrize("old, new, message", [
    ('function     = "!A"', 'function     = "A & B"', "needs a function, one of !A, A"),
    ('function     = "!A"\n', "", "needs a function"),
    ('timed_delay  = "A-Y"', 'timed_delay  = "A-Y"\npair = ["a", "b"]', "has no clock, pair"),
    ('capture_edge = "none"\ntimed_delay  = "A-Y"', 'capture_edge = "rise"\ntimed_delay  = "A-Y"',
     "has no clock, pair or capture edge"),
    ('liberty      = "ff"\n\n[cell.sky130_fd_sc_hd__dfxtp_1]',
     'liberty      = "ff"\nfunction = "!A"\n\n[cell.sky130_fd_sc_hd__dfxtp_1]',
     "cell fs_tg_dff_1 of kind ff has no function"),
])
def test_garbled_combinational_row_fails(tmp_path, old, new, message):
    root = _project(tmp_path, lambda text: text.replace(old, new, 1))
    with pytest.raises(ConfigError, match=message):
        config.load(root)


@pytest.mark.parametrize("edge, inverter, buffer", [("rise", "fall", "rise"),
                                                    ("fall", "rise", "fall")])
def test_input_edge_follows_the_sense(edge, inverter, buffer):
    setup = config.load(ROOT)
    assert comb.input_edge(setup.cells[INV], edge) == inverter
    assert comb.input_edge(setup.cells[BUF], edge) == buffer


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

POINTS = [("rise", 0, 0, 1e-11, 1e-15), ("rise", 1, 0, 1e-10, 1e-15)]


def _outcome(points, name="inv/tt/delay_rise"):
    return Outcome(engine.Job(name, ".", ""), points, {}, 0.0, 0.0, len(points))


def _point(key, status="new", **values):
    base = {"tdelay": 2e-11, "tq20": 3e-10, "tq80": 3.2e-10}
    base.update(values)
    return Point(key, status, {k: v for k, v in base.items() if v is not None})


def test_delay_tables_read_every_point():
    delay, slew = comb.delay_tables(_outcome([_point("0"), _point("1", tdelay=5e-11)]),
                                    POINTS, 2, 1)
    assert delay == [[2e-11], [5e-11]]
    assert slew == [[pytest.approx(2e-11, rel=1e-9)], [pytest.approx(2e-11, rel=1e-9)]]


@pytest.mark.parametrize("points, message", [
    ([_point("0")], "no point at row 1, column 0"),
    ([_point("0"), _point("0")], "point 0 appears twice"),
    ([_point("0"), _point("7")], "point 7 is not one of the job's points"),
    ([_point("0"), _point("1", status="old")], "the output did not switch"),
    ([_point("0"), _point("1", tq80=None)], "point 1 has no tq80"),
])
def test_delay_tables_fail_a_missing_or_garbled_point(points, message):
    with pytest.raises(JobError, match=message):
        comb.delay_tables(_outcome(points), POINTS, 2, 1)


@pytest.mark.parametrize("values, message", [
    ({"qdatarise": -4e-15}, "no qdatafall"),
    ({"qdatarise": 4e-15, "qdatafall": 4e-15}, "data_rise capacitance .* is not a plausible"),
    ({"qdatarise": -4e-15, "qdatafall": 4e-12}, "data_fall capacitance .* is not a plausible"),
])
def test_pin_capacitance_fails_a_garbled_charge(values, message):
    outcome = _outcome([Point("0", "new", values)], "inv/tt/pincap")
    with pytest.raises(JobError, match=message):
        comb.pincap_values(outcome, 1.8)


def test_pin_capacitance_is_charge_over_swing():
    outcome = _outcome([Point("0", "new", {"qdatarise": -4.5e-15, "qdatafall": 4.2e-15})])
    caps = comb.pincap_values(outcome, 1.8)
    assert caps == {"data_rise": pytest.approx(2.5e-15), "data_fall": pytest.approx(4.2e-15 / 1.8)}


# ------------------------------------------------------------------------------
# Sessions in ngspice
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def inverter(setup, tmp_path_factory):
    """The inverter's bench at tt with the session's model subset."""
    folder = tmp_path_factory.mktemp("comb")
    corner = setup.corners[CORNER]
    netlist = config.cell_netlist(setup, setup.cells[INV])
    models = flow.models.build_models(f".lib {setup.kit_library} tt", [netlist],
                                      folder / "models.spice")
    from flopsettle import arcs
    return arcs.Bench(setup.cells[INV], corner, setup.options["nominal"], models, netlist,
                      engine.subckt_table(netlist), folder / "runs")


def test_inverter_delay_grows_with_input_transition_and_load(inverter):
    # a two by two grid: the first version named the transition sin, which
    # ngspice takes for its sine function, and every row came out alike
    grid = Grid((0.01, 0.65), (0.0005, 0.0618), (0.01,), (0.01,))
    tables = {}
    for edge in comb.EDGES:
        job, points = comb.delay_job(inverter, edge, grid)
        tables[edge] = comb.delay_tables(engine.run_job(job), points, 2, 2)
    for delay, slew in tables.values():
        assert delay[1][0] > 1.5 * delay[0][0] and delay[0][1] > 3 * delay[0][0]
        assert slew[1][0] > slew[0][0] and slew[0][1] > 5 * slew[0][0]
    # a fall from a rising input is faster than the rise into the same load
    assert tables["fall"][0][0][1] < tables["rise"][0][0][1]


def test_inverter_pin_capacitance(inverter):
    caps = comb.pincap_values(engine.run_job(comb.pincap_job(inverter)), inverter.vdd)
    # the kit's table gives 2.3 to 2.4 fF for sky130_fd_sc_hd__inv_1's A
    assert 1.5e-15 < caps["data_rise"] < 3.5e-15 and 1.5e-15 < caps["data_fall"] < 3.5e-15


# ------------------------------------------------------------------------------
# Liberty group and the later stages
# ------------------------------------------------------------------------------

def _record():
    grid = [0.01, 0.1]
    table = [[0.02, 0.05], [0.04, 0.08]]
    return {"cell": INV, "transition_ns": grid, "load_pf": [0.001, 0.01], "constraint_ns": [0.01],
            "cell_rise": table, "cell_fall": table, "rise_transition": table,
            "fall_transition": table, "capacitance_pf": {"data_rise": 0.0024, "data_fall": 0.0023}}


def test_liberty_group_reads_back(setup, tmp_path):
    cell = comb.liberty_cell(setup.cells[INV], _record(), 3.75, "record")
    header = liberty.read_kit_header(setup.kit_liberty)
    path = liberty.write_library(tmp_path / "x.lib", "x", setup.corners[CORNER], header, [cell],
                                 "flopsettle test")
    read = liberty.read_library(path)["cells"][INV]
    assert read["pins"]["Y"]["function"] == "!A" and read["ff"] is None and read["latch"] is None
    assert set(read["tables"]) == {("Y", "A", "combinational", name)
                                   for name in liberty.DELAY_TABLES}
    assert "negative_unate" in path.read_text()


def test_liberty_group_fails_a_missing_capacitance(setup):
    record = _record()
    del record["capacitance_pf"]["data_fall"]
    with pytest.raises(liberty.LibertyError, match="capacitance data_fall is missing"):
        comb.liberty_cell(setup.cells[INV], record, 3.75, "record")


def test_metastability_stage_refuses_a_named_combinational_cell(capsys):
    assert cli.main(["resolution", "--cell", INV]) == 1
    assert f"cell {INV} is combinational and has no resolution stage" in capsys.readouterr().err
