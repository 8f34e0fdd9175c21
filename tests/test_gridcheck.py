# ==============================================================================
# test_gridcheck.py : a Liberty grid between its points
# ==============================================================================

import copy
import math

import pytest

from flopsettle import gridcheck
from flopsettle.gridcheck import GridError

TRANSITION = [0.1, 0.5, 1.5]
LOAD = [0.001, 0.01, 0.1]


def planted(t, l):
    """Bilinear in both axes with four unlike corners, so that the interpolation
    gives it back exactly between the points."""
    return 0.05 + 0.2 * t + 3.0 * l + 7.0 * t * l


def record():
    first, second = gridcheck.midpoints(TRANSITION), gridcheck.midpoints(LOAD)
    tables = {name: [[planted(t, l) * scale for l in second] for t in first]
              for name, scale in zip(gridcheck.DELAY_TABLES, (1.0, 0.9, 1.2, 0.8))}
    return {"transition_ns": first, "load_pf": second, **tables}


def test_midpoints_insert_the_middle_of_every_interval():
    assert gridcheck.midpoints([1.0, 2.0, 4.0]) == [1.0, 1.5, 2.0, 3.0, 4.0]
    for index in ([1.0], [1.0, 1.0], [2.0, 1.0]):
        with pytest.raises(GridError, match="not increasing"):
            gridcheck.midpoints(index)


def test_grid_that_holds_a_bilinear_table_misses_nowhere():
    misses, compared = gridcheck.between(record(), TRANSITION, LOAD)
    # 5 x 5 points less the 3 x 3 of the grid, in each of the four tables
    assert (misses, compared) == ([], 4 * 16)


def bent(value_ns):
    """The planted record with the cell_rise midpoint of the last interval of both
    axes set to value_ns; the grid gives planted(1.0, 0.055) there."""
    bent = record()
    bent["cell_rise"][3][3] = value_ns
    return bent


def test_interpolated_value_in_the_last_interval_by_hand():
    # corners (0.5, 0.01), (1.5, 0.01), (0.5, 0.1), (1.5, 0.1), a quarter each
    corners = [planted(0.5, 0.01), planted(1.5, 0.01), planted(0.5, 0.1), planted(1.5, 0.1)]
    assert len(set(corners)) == 4
    misses, _ = gridcheck.between(bent(1.0), TRANSITION, LOAD)
    [miss] = misses
    assert (miss.table, miss.transition_ns, miss.load_pf) == ("cell_rise", 1.0, 0.055)
    assert miss.table_ns == pytest.approx(sum(corners) / 4, rel=1e-12)
    assert miss.table_ns == pytest.approx(0.05 + 0.2 + 0.165 + 0.385, rel=1e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_five_percent_bound_just_past_and_just_inside(sign):
    # 0.8 ns there, so 5% (40 ps) is the larger bound
    value = planted(1.0, 0.055)
    assert value == pytest.approx(0.8)
    outside = value / (1 + sign * 0.0501)
    inside = value / (1 + sign * 0.0499)
    [miss], _ = gridcheck.between(bent(outside), TRANSITION, LOAD)
    assert miss.error_pct == pytest.approx(100 * sign * 0.0501, rel=1e-9)
    assert gridcheck.between(bent(inside), TRANSITION, LOAD)[0] == []


def test_two_picosecond_bound_where_five_percent_is_less():
    # a 20 ps table value: 5% is 1 ps, so 2 ps stands
    low = record()
    for name in gridcheck.DELAY_TABLES:
        low[name] = [[value * 0.025 for value in row] for row in low[name]]
    value = low["cell_rise"][3][3]
    assert value == pytest.approx(0.02)
    low["cell_rise"][3][3] = value - 0.00201
    [miss], _ = gridcheck.between(low, TRANSITION, LOAD)
    assert miss.error_pct == pytest.approx(100 * 0.00201 / (value - 0.00201), rel=1e-9)
    low["cell_rise"][3][3] = value - 0.00199
    assert gridcheck.between(low, TRANSITION, LOAD)[0] == []


def test_sign_of_the_error_is_the_table_against_ngspice():
    value = planted(1.0, 0.055)
    [miss], _ = gridcheck.between(bent(1.2 * value), TRANSITION, LOAD)
    assert miss.table_ns < miss.ngspice_ns and miss.error_pct < 0


@pytest.mark.parametrize("change, message", [
    (lambda r: r.pop("fall_transition"), "table fall_transition is missing"),
    (lambda r: r["cell_fall"].pop(), "table cell_fall is missing or not 5 x 5"),
    (lambda r: r["cell_fall"][1].__setitem__(2, "x"), "cell_fall holds a value that is not a number"),
    (lambda r: r["cell_fall"][1].__setitem__(2, math.nan), "cell_fall holds a value that is not a number"),
    (lambda r: r.pop("load_pf"), "no transition or load index"),
    (lambda r: r["transition_ns"].__setitem__(1, 0.31), "transition index is not the study grid"),
    (lambda r: r["load_pf"].pop(), "load index is not the study grid"),
])
def test_garbled_record_fails(change, message):
    garbled = copy.deepcopy(record())
    change(garbled)
    with pytest.raises(GridError, match=message):
        gridcheck.between(garbled, TRANSITION, LOAD)


# ------------------------------------------------------------------------------
# Constraint grid against a finer run
# ------------------------------------------------------------------------------

FINER = [0.01, 0.05, 0.2, 0.5, 1.0, 1.5]
STUDY = [0.01, 0.2, 1.5]


def planted_constraint(clock, data):
    """Bilinear with four unlike corners, negative in part as a hold is."""
    return -0.03 + 0.1 * clock - 0.2 * data + 0.05 * clock * data


def constraint_record(scale=1.0):
    return {"constraint_ns": list(FINER),
            **{name: [[scale * (planted_constraint(c, d) + 0.01 * k) for d in FINER]
                      for c in FINER]
               for k, name in enumerate(gridcheck.CONSTRAINT_TABLES)}}


def test_constraint_grid_that_holds_a_bilinear_table_misses_nowhere():
    misses, compared = gridcheck.off_study(constraint_record(), STUDY)
    # 6 x 6 points less the 3 x 3 of the study grid, in each of the four tables
    assert (misses, compared) == ([], 4 * 27)


def test_constraint_off_the_grid_in_each_axis_and_the_last_interval():
    # the last interval of both axes, (1.0, 1.0), and (0.05, 1.5) and (1.5, 0.5),
    # off the study grid in one axis alone; every value lies within 40 ps of
    # zero, so 2 ps is the bound
    for i, j in ((4, 4), (1, 5), (5, 3)):
        bent = constraint_record(0.1)
        truth = bent["hold_fall_constraint"][i][j]
        bent["hold_fall_constraint"][i][j] = truth + 0.00201
        [miss], _ = gridcheck.off_study(bent, STUDY)
        assert (miss.table, miss.transition_ns, miss.load_pf) == (
            "hold_fall_constraint", FINER[i], FINER[j])
        assert miss.table_ns == pytest.approx(truth, abs=1e-12)
        bent["hold_fall_constraint"][i][j] = truth + 0.00199
        assert gridcheck.off_study(bent, STUDY)[0] == []


def test_constraint_value_between_points_by_hand():
    # (1.0, 1.0) in the interval 0.2 to 1.5 of both axes, u = v = 0.8 / 1.3
    corners = [planted_constraint(c, d) for c in (0.2, 1.5) for d in (0.2, 1.5)]
    assert len(set(corners)) == 4
    bent = constraint_record()
    bent["setup_rise_constraint"][4][4] = 1.0
    [miss], _ = gridcheck.off_study(bent, STUDY)
    u = 0.8 / 1.3
    by_hand = ((1 - u) ** 2 * corners[0] + u * (1 - u) * (corners[1] + corners[2])
               + u * u * corners[3])
    assert miss.table_ns == pytest.approx(by_hand, rel=1e-12)
    assert miss.table_ns == pytest.approx(planted_constraint(1.0, 1.0), rel=1e-12)


@pytest.mark.parametrize("change, study, message", [
    (lambda r: r.pop("hold_rise_constraint"), STUDY, "hold_rise_constraint is missing"),
    (lambda r: r["setup_fall_constraint"].pop(), STUDY, "not 6 x 6"),
    (lambda r: r["setup_fall_constraint"][2].__setitem__(1, math.inf), STUDY, "not a number"),
    (lambda r: r.pop("constraint_ns"), STUDY, "no constraint index"),
    (lambda r: None, [0.01, 0.3, 1.5], "study point 0.3 is not in the finer index"),
    (lambda r: None, [0.2, 0.01, 1.5], "not increasing"),
])
def test_garbled_constraint_record_fails(change, study, message):
    garbled = constraint_record()
    change(garbled)
    with pytest.raises(GridError, match=message):
        gridcheck.off_study(garbled, study)


# ------------------------------------------------------------------------------
# The worst miss, as the grid reports pick it
# ------------------------------------------------------------------------------

def miss(table_ns, ngspice_ns):
    return gridcheck.Miss("cell_rise", 0.2, 0.005, table_ns, ngspice_ns)


def test_miss_over_its_bound_by_hand():
    # 10 ps off 100 ps against 5 ps, and 4.5 ps off 20 ps against 2 ps
    assert miss(0.110, 0.100).over == pytest.approx(2.0)
    assert miss(0.0245, 0.020).over == pytest.approx(2.25)
    assert miss(-0.0895, -0.100).over == pytest.approx(2.1)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_miss_is_furthest_past_its_bound_in_either_order(order):
    # the smaller error in ps lies further past its bound
    misses = [miss(0.110, 0.100), miss(0.0245, 0.020), miss(-0.0895, -0.100)][::order]
    assert gridcheck.worst(misses) == miss(0.0245, 0.020)


def test_worst_of_no_misses_fails():
    with pytest.raises(GridError, match="no misses"):
        gridcheck.worst([])


def clock_record():
    """A finer run whose clock index holds 0.6 ns, which its data index does not."""
    clock = [0.01, 0.05, 0.2, 0.6, 1.0, 1.5]
    record = {"constraint_ns": list(FINER), "constraint_clock_ns": clock}
    for k, name in enumerate(gridcheck.CONSTRAINT_TABLES):
        record[name] = [[planted_constraint(c, d) + 0.01 * k for d in FINER] for c in clock]
    return record


def test_constraint_clock_axis_of_its_own():
    record = clock_record()
    clock = record["constraint_clock_ns"]
    misses, compared = gridcheck.off_study(record, STUDY, study_clock=[0.01, 0.2, 0.6, 1.5])
    # 6 x 6 points less the 4 x 3 of the study grid, in each of the four tables
    assert (misses, compared) == ([], 4 * 24)
    # a value off the study grid in the data axis alone, at a clock point that
    # only the clock axis holds
    truth = record["setup_fall_constraint"][3][1]
    record["setup_fall_constraint"][3][1] = truth + 0.00201
    [miss], _ = gridcheck.off_study(record, STUDY, study_clock=[0.01, 0.2, 0.6, 1.5])
    assert (miss.transition_ns, miss.load_pf) == (clock[3], FINER[1])
    assert miss.table_ns == pytest.approx(truth, abs=1e-12)


@pytest.mark.parametrize("change, message", [
    (lambda r: r["setup_rise_constraint"].pop(), "not 6 x 6"),
    (lambda r: r["hold_rise_constraint"][0].pop(), "not 6 x 6"),
    (lambda r: r.__setitem__("constraint_clock_ns", "x"), "no constraint index"),
])
def test_garbled_clock_axis_fails(change, message):
    record = clock_record()
    change(record)
    with pytest.raises(GridError, match=message):
        gridcheck.off_study(record, STUDY, study_clock=[0.01, 0.2, 0.6, 1.5])
