# ==============================================================================
# test_mtbf.py : conditions, MTBF model and the metastability table
# ==============================================================================

import math
import re

import pytest

from flopsettle import fit, metatable, mtbf
from flopsettle.fit import PS
from flopsettle.metatable import MetaRow, TableError
from flopsettle.mtbf import MtbfError

from conftest import CASES
from test_fit import FAR, planted_sweep

FOLDER = CASES / "meta_fit"

TAU_IC    = 45.3 * PS
TAU_SLAVE = 60 * PS
SETUP     = 60 * PS


@pytest.fixture(scope="module")
def conditions():
    return {condition.name: condition for condition in mtbf.load_conditions()}


@pytest.fixture(scope="module")
def planted_fit():
    return fit.fit_sweep(planted_sweep(), FAR)


# ------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------

def test_conditions_of_the_repository(conditions):
    assert list(conditions) == ["direct_4tau", "direct_8tau", "clock_100MHz"]
    assert conditions["direct_8tau"].resolution_tau == 8
    period = conditions["clock_100MHz"]
    assert period.period and period.duty == 0.5 and period.model_only
    assert period.column == "log10_mtbf_clock_100MHz_model_only"


@pytest.mark.parametrize("name, message", [
    ("conditions_unknown_key.toml", ":7: condition direct_8tau: unknown key 'data_rate'"),
    ("conditions_direct_period.toml", ":1: condition clock_100MHz: a period condition is "
                                      "reported from the model only"),
])
def test_conditions_fail_bad_file(name, message):
    with pytest.raises(MtbfError, match=re.escape(str(FOLDER / name) + message)):
        mtbf.load_conditions(FOLDER / name)


# ------------------------------------------------------------------------------
# Model against worked numbers
# ------------------------------------------------------------------------------

def test_mtbf_at_4tau_against_worked_numbers(conditions, planted_fit):
    # tau_ic 45.3 ps lies on 45 ps, so t_r = 4 * 45 ps = 180 ps and x = 180 / 45 = 4
    # exp(4) = 54.598
    # T0 = (20 + 35) / 2 = 27.5 ps
    # T0 * f_clk * f_data = 27.5e-12 * 100e6 * 10e6 = 27500 per s
    # MTBF = 54.598 / 27500 = 1.9854e-3 s, log10 = -2.7022
    value = mtbf.model_log10_mtbf(conditions["direct_4tau"], planted_fit, TAU_IC)
    assert 10 ** value == pytest.approx(1.9854e-3, rel=0.01)
    assert mtbf.mtbf(180 * PS, 45 * PS, 27.5 * PS, 100e6, 10e6) == pytest.approx(1.9854e-3,
                                                                                  rel=0.01)


def test_t0_against_two_point_solution(planted_fit):
    # The planted sweep is the line t = t_far + tau * ln(delta_c / delta) below
    # its knee, so two points fix tau and then delta_c. The two smallest offsets:
    #   delta1 = 1.33352e-8 ps, delta2 = 1.0e-8 ps, ln(delta1 / delta2) = 0.287823
    #   tau     = (t2 - t1) / ln(delta1 / delta2)
    #   delta_c = delta1 * exp((t1 - t_far) / tau)
    # rise: t1 = 1150.787 ps, t2 = 1163.739 ps, tau = 12.9520 / 0.287823 = 45.000 ps,
    #       delta_c = 1.33352e-8 * exp(950.787 / 45.000) = 20.000 ps
    # fall: t1 = 1155.969 ps, t2 = 1168.921 ps, tau = 45.000 ps,
    #       delta_c = 1.33352e-8 * exp(975.969 / 45.000) = 35.000 ps
    # T0 = (20.000 + 35.000) / 2 = 27.500 ps
    points = planted_sweep()
    knees = []
    for direction in fit.DIRECTIONS:
        first, second = points[direction][-2], points[direction][-1]
        tau = (second["delay"] - first["delay"]) / math.log(first["delta"] / second["delta"])
        knees.append(first["delta"] * math.exp((first["delay"] - FAR[direction]) / tau))
    assert knees[0] == pytest.approx(20 * PS, rel=1e-4)
    assert knees[1] == pytest.approx(35 * PS, rel=1e-4)
    assert planted_fit.t0 == pytest.approx(mtbf.t0(*knees), rel=1e-6)


def test_split_exponent_against_worked_numbers():
    # period 10 ns, duty 0.5, so the falling edge is at t_high = 5 ns
    # t_r = 10000 - (200 + 180) / 2 - 60 = 9750 ps, past the falling edge
    # exponent = 5000 / 45 + (9750 - 5000) / 60 = 111.111 + 79.167 = 190.278
    exponent = mtbf.split_exponent(9750 * PS, 10e-9, 0.5, 45 * PS, TAU_SLAVE)
    assert exponent == pytest.approx(190.278, rel=1e-5)


def test_split_exponent_before_falling_edge_uses_master_only():
    assert mtbf.split_exponent(4000 * PS, 10e-9, 0.5, 45 * PS, TAU_SLAVE) == pytest.approx(4000 / 45)


def test_period_condition_uses_split_exponent(conditions, planted_fit):
    # log10 MTBF = 190.278 / ln 10 - log10(27500) = 82.637 - 4.439 = 78.197
    # the master's tau over the whole 9750 ps would give 89.658, 11.5 decades more
    value = mtbf.model_log10_mtbf(conditions["clock_100MHz"], planted_fit, TAU_IC, TAU_SLAVE, SETUP)
    assert value == pytest.approx(78.197, abs=0.005)


def test_period_condition_fails_without_slave_tau(conditions, planted_fit):
    with pytest.raises(MtbfError, match="needs tau_slave and the setup time"):
        mtbf.model_log10_mtbf(conditions["clock_100MHz"], planted_fit, TAU_IC)


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def table_rows(conditions, planted_fit):
    built = metatable.make_row("fs_tg_dff_1", TAU_IC, TAU_SLAVE, planted_fit,
                               {"rise": -41.2 * PS, "fall": 37.9 * PS},
                               conditions.values(), SETUP)
    other = MetaRow("sky130_fd_sc_hd__dfxtp_1", tau_ic=52.4 * PS, tau_fit=53.1 * PS,
                    tau_rise=51.7 * PS, tau_fall=53.1 * PS, tau_direction="fall", t0=31.0 * PS,
                    delta_c_rise=24.5 * PS, delta_c_fall=37.5 * PS, balance_rise=-55.0 * PS,
                    balance_fall=48.25 * PS,
                    region_rise=5.125, region_fall=4.25, floor_rise=3.2e-17, floor_fall=None,
                    t_far_rise=231.0 * PS, t_far_fall=214.5 * PS, tau_slave=70.2 * PS,
                    log10_mtbf={"direct_4tau": -2.9, "direct_8tau": 0.71, "clock_100MHz": 60.4})
    return [built, other]


def written_table(tmp_path, conditions, planted_fit):
    path = metatable.table_path(tmp_path, "tt_025C_1v80")
    metatable.write(path, "run-test", "tt_025C_1v80", table_rows(conditions, planted_fit),
                    list(conditions.values()))
    return path


def test_table_round_trip(tmp_path, conditions, planted_fit):
    path = written_table(tmp_path, conditions, planted_fit)
    table = metatable.read(path, list(conditions.values()))
    assert (table.run, table.corner) == ("run-test", "tt_025C_1v80")
    for row in table_rows(conditions, planted_fit):
        back = table.rows[row.cell]
        for name in list(MetaRow.__dataclass_fields__)[1:]:
            if isinstance(getattr(row, name), (str, type(None))):
                assert getattr(back, name) == getattr(row, name), name
            else:
                assert getattr(back, name) == pytest.approx(getattr(row, name), rel=1e-9), name
    header = path.read_text().splitlines()[1].split("\t")
    assert header[1] == "tau_ic[ps]"
    assert header[6] == "tau_direction"
    assert header[-1] == "log10_mtbf_clock_100MHz_model_only[log10(s)]"


def test_table_row_from_fit(conditions, planted_fit):
    row = table_rows(conditions, planted_fit)[0]
    rise, fall = planted_fit.lines["rise"], planted_fit.lines["fall"]
    assert (row.tau_rise, row.tau_fall) == (rise.tau, fall.tau)
    assert row.tau_fit == max(rise.tau, fall.tau)
    assert row.tau_direction == planted_fit.tau_direction
    assert (row.region_rise, row.region_fall) == (rise.decades, fall.decades)
    assert (row.floor_rise, row.floor_fall) == (None, None)


def _drop_last_column(lines):
    return [lines[0]] + ["\t".join(line.split("\t")[:-1]) for line in lines[1:]]


def _add_column(lines):
    return [lines[0], lines[1] + "\tspare[ps]"] + [line + "\t1.0" for line in lines[2:]]


def _edit_cell(column, text, line=3):
    def edit(lines):
        cells = lines[line].split("\t")
        cells[column] = text
        return lines[:line] + ["\t".join(cells)] + lines[line + 1:]
    return edit


@pytest.mark.parametrize("edit, message", [
    (_drop_last_column, r":2: header differs .*missing \['log10_mtbf_clock_100MHz_model_only"),
    (_add_column, r":2: header differs .*extra \['spare\[ps\]'\]"),
    (_edit_cell(2, "4.5e-1x"), r":4: tau_fit\[ps\] does not parse: '4.5e-1x'"),
    (lambda lines: lines + [lines[2]], ":5: cell fs_tg_dff_1 appears twice"),
    (lambda lines: lines[1:], ":1: first line is not the table's title comment"),
    (_edit_cell(6, "up"), ":4: tau_direction 'up' is neither rise nor fall"),
    (_edit_cell(6, "rise"), ":4: tau_direction rise does not give the larger tau"),
    (_edit_cell(5, "54"), r":4: tau_fit 53\.1 ps is not the larger of tau_rise and tau_fall"),
    (_edit_cell(12, "none", 2), r":3: region_rise\[decades\] does not parse: 'none'"),
    (_edit_cell(14, "None", 2), r":3: floor_rise\[s\] does not parse: 'None'"),
])
def test_table_fails_garbled_file(tmp_path, conditions, planted_fit, edit, message):
    path = written_table(tmp_path, conditions, planted_fit)
    path.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")
    with pytest.raises(TableError, match=re.escape(str(path)) + message):
        metatable.read(path, list(conditions.values()))
