# ==============================================================================
# test_unseen.py : setup and hold off the grid, against new searches
# ==============================================================================

import json
import math
import re
import shutil
from pathlib import Path

import pytest

from flopsettle import arcs, config, engine, flow, latch, liberty, unseen
from flopsettle.unseen import Row, UnseenError

from conftest import CASES

CELL    = "sky130_fd_sc_hd__dfxtp_1"
CORNER  = "tt_025C_1v80"
LIBRARY = CASES / "crosscheck" / "flopsettle_tt_025C_1v80.lib"

# dfxtp_1's setup_rising rise_constraint in that file, rows by clock and
# columns by data transition over 0.01, 0.5 and 1.5 ns
SETUP_RISE = [[0.0710144043, 0.1811523438, 0.2520141602],
              [-0.0003967285156, 0.0973815918, 0.1526794434],
              [-0.006988525391, 0.08483886719, 0.1337280273]]


def row(table_ps, ngspice_ps, kind="setup"):
    return Row(CELL, kind, "rise", "both off", 0.2, 0.2, table_ps / 1000, ngspice_ps / 1000)


# ------------------------------------------------------------------------------
# Bound
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("table_ps, ngspice_ps, passed", [
    # 5% of 100 ps, either side
    (104.99, 100.0, True),
    (105.01, 100.0, False),
    (95.01, 100.0, True),
    (94.99, 100.0, False),
    # 2 ps where 5% is smaller, for a negative hold too
    (11.99, 10.0, True),
    (12.01, 10.0, False),
    (-12.01, -10.0, False),
    (-8.01, -10.0, True),
    (-7.99, -10.0, False),
])
def test_bound_is_five_percent_or_two_ps(table_ps, ngspice_ps, passed):
    assert row(table_ps, ngspice_ps).passed is passed


@pytest.mark.parametrize("table_ps, ngspice_ps, over", [
    (110.0, 100.0, 2.0),      # 10 ps against 5% of 100 ps
    (90.0, 100.0, 2.0),
    (11.0, 10.0, 0.5),        # 1 ps against 2 ps
    (-13.0, -10.0, 1.5),
])
def test_over_is_the_error_in_bounds(table_ps, ngspice_ps, over):
    assert row(table_ps, ngspice_ps).over == pytest.approx(over)


def test_optimistic_is_a_table_below_the_search():
    # too small a setup or too negative a hold lets STA pass a data edge that fails
    assert row(90.0, 100.0).optimistic
    assert not row(110.0, 100.0).optimistic
    assert row(-127.6, -114.5, "hold").optimistic
    assert not row(-100.0, -114.5, "hold").optimistic


@pytest.mark.parametrize("table_ps, ngspice_ps", [(math.nan, 10.0), (10.0, math.nan),
                                                  (math.inf, 10.0)])
def test_a_value_that_is_not_a_number_fails(table_ps, ngspice_ps):
    assert not row(table_ps, ngspice_ps).passed


# ------------------------------------------------------------------------------
# Tables off the grid
# ------------------------------------------------------------------------------

def by_hand(clock, data):
    """SETUP_RISE between its points by the bilinear formula written out, apart from
    tables.bilinear."""
    index = [0.01, 0.5, 1.5]
    i = 0 if clock <= 0.5 else 1
    j = 0 if data <= 0.5 else 1
    u = (clock - index[i]) / (index[i + 1] - index[i])
    v = (data - index[j]) / (index[j + 1] - index[j])
    t = SETUP_RISE
    return ((1 - u) * (1 - v) * t[i][j] + u * (1 - v) * t[i + 1][j]
            + (1 - u) * v * t[i][j + 1] + u * v * t[i + 1][j + 1])


# points off the fixture's 3 x 3 grid
POINTS = (("both off", 0.2, 0.2), ("clock off", 0.2, 0.01), ("data off", 0.01, 0.2),
          ("last interval", 1.0, 1.0))


def test_tables_read_off_the_grid_in_each_axis_and_the_last_interval(setup):
    values = unseen.table_values(LIBRARY, [setup.cells[CELL]], POINTS)
    got = {name: values[(CELL, "setup", "rise", name)] for name, _, _ in POINTS}

    # both axes: u = v = 0.19 / 0.49, weights 0.37484, 0.23746, 0.23746 and 0.15035
    assert got["both off"] == pytest.approx(by_hand(0.2, 0.2), abs=1e-12)
    assert got["both off"] == pytest.approx(0.0841726, abs=1e-6)
    # the clock axis alone, on the data grid's first column
    assert got["clock off"] == pytest.approx(0.0710144043 + 0.19 / 0.49 * (-0.0003967285156
                                                                           - 0.0710144043))
    # the data axis alone
    assert got["data off"] == pytest.approx(0.0710144043 + 0.19 / 0.49 * (0.1811523438
                                                                          - 0.0710144043))
    # the last interval in both axes, at its centre the mean of its corners
    assert got["last interval"] == pytest.approx((0.0973815918 + 0.1526794434 + 0.08483886719
                                         + 0.1337280273) / 4)
    # a swapped pair of axes would read the data axis as the clock's
    assert got["clock off"] != pytest.approx(got["data off"], rel=0.1)


@pytest.mark.parametrize("case, message", [
    ("missing_cell.lib", "no cell sky130_fd_sc_hd__dfxtp_1"),
    ("missing_table.lib", "hold_rising fall_constraint 2-D table not found"),
    ("garbled.lib", "expected a value in 'values"),
])
def test_bad_library_fails(setup, case, message):
    with pytest.raises(UnseenError, match=re.escape(message)):
        unseen.table_values(CASES / "crosscheck" / case, [setup.cells[CELL]])


def test_missing_library_fails(setup, tmp_path):
    with pytest.raises(UnseenError, match="no_such.lib"):
        unseen.table_values(tmp_path / "no_such.lib", [setup.cells[CELL]])


def test_point_outside_the_grid_fails(setup):
    with pytest.raises(UnseenError, match="outside"):
        unseen.table_values(LIBRARY, [setup.cells[CELL]], [("beyond", 2.0, 0.2)])


def test_points_lie_off_the_constraint_grid_but_the_sweep_point(setup):
    axes = (setup.grid.constraint_clock, setup.grid.constraint)
    for name, clock, data in unseen.POINTS:
        on_grid = [any(abs(value - point) < 1e-6 for point in axis)
                   for value, axis in zip((clock, data), axes)]
        assert all(on_grid) if name == "sweep" else not all(on_grid), name
        for value, axis in zip((clock, data), axes):
            assert axis[0] <= value <= axis[-1], name
    # the last interval of the grid holds a point in both axes
    assert any(clock > axes[0][-2] and data > axes[1][-2] for _, clock, data in unseen.POINTS)


# ------------------------------------------------------------------------------
# Sessions
# ------------------------------------------------------------------------------

def bench(setup, name):
    corner = config.Corner(CORNER, "tt", 25.0, 1.8)
    return arcs.Bench(setup.cells[name], corner, setup.options["nominal"],
                      Path("/models/tt_025C_1v80.spice"), "", {}, Path("/run"))


def test_sessions_seed_each_case_at_the_table_value(setup):
    values = unseen.table_values(LIBRARY, [setup.cells[CELL]])
    jobs = unseen.plan(bench(setup, CELL), values)
    assert sorted(jobs) == sorted(unseen.CONSTRAINTS)
    job, cases = jobs[("hold", "fall")]
    assert job.name == f"{CELL}/{CORNER}/unseen_hold_fall"
    assert [case[3:] for case in cases] == [(clock * arcs.NS, data * arcs.NS)
                                            for _, clock, data in unseen.POINTS]
    seeds = [values[(CELL, "hold", "fall", name)] * arcs.NS for name, _, _ in unseen.POINTS]
    assert engine.compose("p_kz", seeds) in job.control
    assert engine.compose("p_seeded", [1] * len(seeds)) in job.control


def test_combinational_cell_has_no_search_here(setup):
    with pytest.raises(UnseenError, match="kind comb"):
        unseen.plan(bench(setup, "sky130_fd_sc_hd__inv_1"), {})


def test_report_needs_every_session(setup):
    values = unseen.table_values(LIBRARY, [setup.cells[CELL]])
    jobs = unseen.plan(bench(setup, CELL), values)
    with pytest.raises(UnseenError, match="no outcome"):
        unseen.rows_of(setup.cells[CELL], jobs, {}, values, 1.8)


def test_run_without_a_library_fails_and_writes_no_report(setup, monkeypatch, tmp_path):
    monkeypatch.setenv("FLOPSETTLE_BUILD", str(tmp_path))
    corner = setup.corners[CORNER]
    with pytest.raises(UnseenError, match="flopsettle_tt_025C_1v80.lib"):
        unseen.run(setup, corner, [setup.cells[CELL]], workers=1)
    assert not unseen.report_path(setup, corner).exists()


def test_run_of_comb_cells_alone_fails(setup, monkeypatch, tmp_path):
    monkeypatch.setenv("FLOPSETTLE_BUILD", str(tmp_path))
    comb = [cell for cell in setup.cells.values() if cell.kind == "comb"]
    with pytest.raises(UnseenError, match="no flip-flop, latch or synchronizer"):
        unseen.run(setup, setup.corners[CORNER], comb, workers=1)


def test_report_lines(tmp_path):
    rows = [row(104.0, 100.0), row(-127.6, -114.5, "hold")]
    path = unseen.write_report(tmp_path / "unseen.tsv", rows)
    lines = path.read_text().splitlines()
    assert lines[0].split("\t") == list(unseen.HEADER)
    assert lines[1].split("\t")[-4:] == ["100.00", "4.00", "5.00", "pass"]
    assert lines[2].split("\t")[-4:] == ["-114.50", "-13.10", "5.73", "FAIL, optimistic"]
    assert "FAIL, optimistic" in unseen.format_rows(rows)


# ------------------------------------------------------------------------------
# Latches
# ------------------------------------------------------------------------------

LATCH = "fs_jam_latch_1"


@pytest.fixture
def latch_library(setup, tmp_path):
    record = json.loads((CASES / "latch" / f"{LATCH}.json").read_text())
    cell = latch.liberty_cell(setup.cells[LATCH], record, 0.0, "record")
    header = liberty.read_kit_header(setup.kit_liberty)
    path = liberty.write_library(tmp_path / "latch.lib", "x", setup.corners[CORNER], header,
                                 [cell], "flopsettle test")
    return path, record


def test_latch_tables_are_its_closing_edge_checks(setup, latch_library):
    path, record = latch_library
    values = unseen.table_values(path, [setup.cells[LATCH]], POINTS)
    # the enable (clock) axis alone, on the data grid's first column: the
    # record's rows are enable transitions, and 0.2 ns lies between its third
    # and fourth, 0.122474 and 0.2023925 ns
    grid, table = record["constraint_ns"], record["hold_fall_constraint"]
    assert grid[2:4] == [0.122474, 0.2023925]
    u = (0.2 - 0.122474) / (0.2023925 - 0.122474)
    expected = table[2][0] + u * (table[3][0] - table[2][0])
    assert values[(LATCH, "hold", "fall", "clock off")] == pytest.approx(expected, abs=1e-9)
    assert table[3][0] != table[0][3]


def test_latch_sessions_seed_the_setup_and_bisect_the_hold(setup, latch_library):
    path, _ = latch_library
    values = unseen.table_values(path, [setup.cells[LATCH]], POINTS)
    jobs = unseen.plan(bench(setup, LATCH), values, POINTS)
    setup_job, _ = jobs[("setup", "rise")]
    hold_job, _ = jobs[("hold", "rise")]
    assert setup_job.name == f"{LATCH}/{CORNER}/unseen_setup_rise"
    seeds = [values[(LATCH, "setup", "rise", name)] * arcs.NS for name, _, _ in POINTS]
    assert engine.compose("p_kz", seeds) in setup_job.control
    assert "p_kz" not in hold_job.control


def test_latch_windows_take_the_larger_of_both_arcs(setup, latch_library):
    from flopsettle import crosscheck
    path, record = latch_library
    [windows] = crosscheck.library_windows(path, [setup.cells[LATCH]]).values()
    # at the largest transition and the least load, each arc's delay plus transition
    spans = [record[f"{arc}_cell_rise"][-1][0] + record[f"{arc}_rise_transition"][-1][0]
             for arc in ("enable", "data")]
    assert spans[0] != spans[1]
    assert windows.spans["rise"][0] == pytest.approx(max(spans) * arcs.NS, rel=1e-6)
