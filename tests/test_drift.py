# ==============================================================================
# test_drift.py : baselines, bounds and the drift gate
# ==============================================================================

import json
import math
import re
from dataclasses import replace

import pytest

from flopsettle import config, drift, fit, metatable, mtbf
from flopsettle.drift import PS, DriftError, Key

from conftest import CASES, ROOT

FOLDER = CASES / "drift"
CORNER = "tt_025C_1v80"
TT_DFF = "fs_tg_dff_1"
SYNC = "fs_sync2_1"
KIT_DFF = "sky130_fd_sc_hd__dfxtp_1"


@pytest.fixture(scope="module")
def bounds():
    return drift.read_bounds(ROOT / "baselines" / "bounds.toml")


@pytest.fixture(scope="module")
def baseline():
    return drift.read_baseline(FOLDER / "baselines" / f"{CORNER}.tsv")


def run_rows(name):
    _, rows = drift.read_figures(FOLDER / f"{name}.tsv")
    return rows


def judged(name, baseline, bounds):
    return drift.compare(run_rows(name), baseline, bounds)


def key(cell, options="nominal"):
    return Key(cell, CORNER, options)


def report_names_worst(result, worst):
    lines = drift.format_report(result).splitlines()
    return (lines[-2].startswith(f"worst: {worst} ")
            and lines[-1].endswith(f"worst {worst} {result.worst.figure}"))


def verdict_word(result):
    last = drift.format_report(result).splitlines()[-1]
    assert re.fullmatch(r"drift (PASS|FAIL): \d+ of \d+ figures past their bound, worst .+", last)
    return last.split()[1].rstrip(":")


# ------------------------------------------------------------------------------
# Bounds
# ------------------------------------------------------------------------------

def test_bounds_of_the_repository(bounds):
    assert list(bounds) == list(drift.NAMES)
    for name in ("tau_ic", "tau_fit"):
        assert bounds[name].relative == pytest.approx(0.03, rel=1e-9, abs=0)
        assert bounds[name].floor is None
        assert bounds[name].source == "the specification"
    assert bounds["t0"].relative == pytest.approx(0.10, rel=1e-9, abs=0)
    assert bounds["t0"].floor is None
    for name in drift.NAMES[3:]:
        assert bounds[name].relative == pytest.approx(0.03, rel=1e-9, abs=0)
        assert bounds[name].floor == pytest.approx(1 * PS, rel=1e-9, abs=0)
        assert bounds[name].source == "the project"
    assert all(bound.reason for bound in bounds.values())


def test_t0_reason_states_the_measured_sensitivity(bounds):
    reason = bounds["t0"].reason
    assert "run-20261220T021132Z" in reason
    for cell in (TT_DFF, KIT_DFF):
        record = json.loads((FOLDER / f"{cell}.fit.json").read_text())
        assert record["run"] == "run-20261220T021132Z"
        sensitivity = drift.t0_sensitivity(fit.from_record(record["sweep"]))
        assert f"{sensitivity:.2f}" in reason
        assert f"{-1.5 * sensitivity:.1f}%" in reason
        assert f"{-10 / sensitivity:.2f}%" in reason


@pytest.mark.parametrize("name, message", [
    ("bounds_unknown_key.toml", r":\d+: \[t0\]: unknown key 'margin'"),
    ("bounds_no_reason.toml", r":\d+: \[hold_fall\]: no reason"),
    ("bounds_negative.toml", r":\d+: \[tau_fit\]: percent -3.0 is not positive"),
    ("bounds_negative_floor.toml", r":\d+: \[clock_q_rise\]: floor_ps -1.0 is not positive"),
    ("bounds_no_percent.toml", r":\d+: \[setup_rise\]: no percent"),
    ("bounds_no_table.toml", r": no bound for clock_q_fall"),
    ("bounds_mtbf.toml", r":\d+: 'log10_mtbf_clock_100MHz' is not a bounded figure"),
    ("bounds_garbled.toml", r": "),
    ("no_bounds.toml", r": no bounds file"),
])
def test_bounds_fail_bad_file(name, message):
    with pytest.raises(DriftError, match=re.escape(str(FOLDER / name)) + message):
        drift.read_bounds(FOLDER / name)


def test_floor_sets_the_bound_of_a_small_figure(bounds):
    # 3% of 10 ps is 0.3 ps, below the 1 ps floor: 1 / 10 = 10%
    assert bounds["hold_rise"].limit(-10 * PS) == pytest.approx(0.10, rel=1e-9, abs=0)
    # 3% of 230 ps is 6.9 ps, above the floor
    assert bounds["clock_q_rise"].limit(230 * PS) == pytest.approx(0.03, rel=1e-9, abs=0)


# ------------------------------------------------------------------------------
# Baselines
# ------------------------------------------------------------------------------

def test_baseline_reads_the_case(baseline):
    assert baseline.run == "drift-cases" and baseline.corner == CORNER
    assert list(baseline.rows) == [TT_DFF, SYNC, KIT_DFF, "fs_jam_latch_1"]
    row = baseline.rows[TT_DFF]
    assert row.key == key(TT_DFF)
    assert row.tau_ic == pytest.approx(50 * PS, rel=1e-9, abs=0)
    assert row.hold_fall == pytest.approx(-60 * PS, rel=1e-9, abs=0)
    assert list(row.log10_mtbf) == ["direct_5tau", "direct_8tau", "clock_100MHz"]


def test_baseline_round_trip(baseline, tmp_path):
    rows = list(baseline.rows.values())
    path = drift.write_baseline(tmp_path / f"{CORNER}.tsv", "run-20261220T021132Z", rows)
    again = drift.read_baseline(path)
    assert again.run == "run-20261220T021132Z"
    assert path.read_text().splitlines()[0] == (f"# flopsettle 0.1.0 baseline, corner {CORNER}, "
                                                "run-20261220T021132Z")
    assert again.rows == baseline.rows


def test_left_out_mtbf_round_trip(baseline, bounds, tmp_path):
    rows = list(baseline.rows.values())
    first = rows[0]
    kept = dict(first.log10_mtbf)
    dropped = next(iter(kept))
    del kept[dropped]
    rows[0] = replace(first, log10_mtbf=kept)
    path = drift.write_baseline(tmp_path / f"{CORNER}.tsv", "run-test", rows)
    assert drift.LEFT_OUT in path.read_text().splitlines()[2].split("\t")
    again = drift.read_baseline(path)
    back = {row.key: row for row in again.rows.values()}
    assert dropped not in back[first.key].log10_mtbf
    assert back[rows[1].key].log10_mtbf == rows[1].log10_mtbf

    # the left-out condition is printed without a value and decides nothing
    result = drift.compare([first], again, bounds)
    missing = [item for item in result.mtbf if item.condition == dropped]
    assert result.passed and missing and missing[0].baseline is None


def test_baseline_refuses_a_variant_row(baseline, tmp_path):
    rows = list(baseline.rows.values())
    rows.append(replace(rows[0], key=key(TT_DFF, "gear")))
    with pytest.raises(DriftError, match="gear: a baseline holds nominal rows only"):
        drift.write_baseline(tmp_path / f"{CORNER}.tsv", "run-x", rows)
    assert not (tmp_path / f"{CORNER}.tsv").exists()


def test_baseline_refuses_a_file_named_for_another_corner(baseline, tmp_path):
    with pytest.raises(DriftError, match="must be named tt_025C_1v80.tsv"):
        drift.write_baseline(tmp_path / "ss_n40C_1v60.tsv", "run-x", baseline.rows.values())


@pytest.mark.parametrize("folder, message", [
    ("garbled_value", r":4: tau_ic\[ps\] does not parse: '55ps'"),
    ("short_row", r":5: 13 columns, the header has 14"),
    ("missing_column", r":2: header does not start with the figure columns "
                       r"\(missing \['hold_fall\[ps\]'\]"),
    ("extra_column", r":2: unknown column 'tau_slave\[ps\]'"),
    ("duplicate_row", r":7: fs_tg_dff_1 nominal appears twice"),
    ("variant_row", r":7: option set gear; a baseline holds nominal rows only"),
    ("no_title", r":1: first line is not the baseline title comment"),
    ("missing", r": no baseline file"),
])
def test_baseline_fails_bad_file(folder, message):
    path = FOLDER / folder / f"{CORNER}.tsv"
    with pytest.raises(DriftError, match=re.escape(str(path)) + message):
        drift.read_baseline(path)


def test_baseline_fails_file_named_for_another_corner():
    path = FOLDER / "misnamed" / "ss_n40C_1v60.tsv"
    with pytest.raises(DriftError, match=re.escape(str(path)) + ":1: baseline of corner "
                       "tt_025C_1v80 in a file not named tt_025C_1v80.tsv"):
        drift.read_baseline(path)


def test_baselines_of_a_folder(baseline, bounds, tmp_path):
    found = drift.read_baselines(FOLDER / "baselines")
    assert [item.corner for item in found] == [CORNER]
    with pytest.raises(DriftError, match="no baseline files"):
        drift.read_baselines(tmp_path)
    with pytest.raises(DriftError, match="a second baseline of tt_025C_1v80"):
        drift.compare(run_rows("tau_plus_2p9"), [baseline, found[0]], bounds)


def test_figures_file_is_not_a_baseline():
    path = FOLDER / "planted_a.tsv"
    with pytest.raises(DriftError, match="first line is not the baseline title comment"):
        drift.read_baseline(path)


# ------------------------------------------------------------------------------
# Bounds just inside and just past
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, passed", [
    ("tau_plus_2p9", True),
    ("tau_minus_2p9", True),
    ("tau_plus_3p1", False),
    ("tau_minus_3p1", False),
])
def test_tau_drift_against_its_bound(name, passed, baseline, bounds):
    result = judged(name, baseline, bounds)
    assert result.passed is passed
    assert result.worst.key == key(TT_DFF)
    assert result.worst.figure in ("tau_ic", "tau_fit")
    sign = 1 if "plus" in name else -1
    size = 0.029 if "2p9" in name else 0.031
    tau = [d for d in result.drifts if d.figure in ("tau_ic", "tau_fit")]
    assert [d.drift for d in tau] == pytest.approx([sign * size] * 2, rel=1e-9, abs=0)
    assert sorted(d.figure for d in result.flagged) == ([] if passed else ["tau_fit", "tau_ic"])
    assert verdict_word(result) == ("PASS" if passed else "FAIL")


@pytest.mark.parametrize("name, drift_share, passed", [
    ("floor_inside_minus", -0.099, True),
    ("floor_past_minus", -0.101, False),
    ("floor_inside_plus", 0.099, True),
    ("floor_past_plus", 0.101, False),
])
def test_floor_just_inside_and_just_past(name, drift_share, passed, baseline, bounds):
    # hold_rise of fs_sync2_1 is -10 ps, so its bound is the 1 ps floor, 10%
    result = judged(name, baseline, bounds)
    assert result.passed is passed
    assert result.worst.key == key(SYNC) and result.worst.figure == "hold_rise"
    assert result.worst.drift == pytest.approx(drift_share, rel=1e-9, abs=0)
    assert result.worst.bound == pytest.approx(0.10, rel=1e-9, abs=0)


@pytest.mark.parametrize("figure", drift.NAMES)
@pytest.mark.parametrize("sign", (1, -1))
@pytest.mark.parametrize("share, passed", [(0.99, True), (1.01, False)])
def test_every_figure_against_its_bound(figure, sign, share, passed, baseline, bounds):
    reference = baseline.rows[KIT_DFF]
    old = reference.value(figure)
    limit = bounds[figure].limit(old)
    row = replace(reference, **{figure: old + sign * share * limit * abs(old)})
    result = drift.compare([row], baseline, bounds)
    assert result.passed is passed
    assert result.worst.figure == figure
    assert result.worst.drift == pytest.approx(sign * share * limit, rel=1e-9, abs=0)


# ------------------------------------------------------------------------------
# Worst row
# ------------------------------------------------------------------------------

PLANTED = {
    # tau drifts by row: 0, +2.9%, -3.2%, worst last and below its baseline
    "planted_a": (key(KIT_DFF), -0.032),
    # +3.2%, -2.9%, 0, worst first and above its baseline
    "planted_b": (key(TT_DFF), 0.032),
}


def test_planted_sets_fail_and_name_the_worst_row(baseline, bounds):
    problems = []
    for name, (worst, size) in PLANTED.items():
        result = judged(name, baseline, bounds)
        if result.passed:
            problems.append(f"{name}: verdict PASS, expected FAIL")
        if result.worst.key != worst or result.worst.figure not in ("tau_ic", "tau_fit"):
            problems.append(f"{name}: worst row {result.worst.key} {result.worst.figure}, "
                            f"expected {worst} tau")
        elif not math.isclose(result.worst.drift, size, rel_tol=1e-6):
            problems.append(f"{name}: worst drift {result.worst.drift:+.4%}, expected {size:+.1%}")
        if {d.key for d in result.flagged} != {worst}:
            problems.append(f"{name}: flagged rows {sorted(str(d.key) for d in result.flagged)}")
        if not report_names_worst(result, worst):
            problems.append(f"{name}: the report does not name {worst} as the worst")
    assert not problems, "; ".join(problems)


def test_worst_is_named_when_nothing_is_flagged(baseline, bounds):
    result = judged("tau_plus_2p9", baseline, bounds)
    assert result.passed and not result.flagged
    assert result.worst.figure in ("tau_ic", "tau_fit")
    assert result.worst.excess == pytest.approx(-0.001, rel=1e-9, abs=0)
    assert drift.format_report(result).splitlines()[-2].startswith(f"worst: {key(TT_DFF)} tau_")


# ------------------------------------------------------------------------------
# Declared keys
# ------------------------------------------------------------------------------

def test_declared_key_without_baseline_row_fails(baseline, bounds):
    with pytest.raises(DriftError, match=r"sky130_fd_sc_hd__dlxtp_1 tt_025C_1v80 nominal: .*"
                                         r"tt_025C_1v80.tsv has no row for "
                                         r"sky130_fd_sc_hd__dlxtp_1"):
        judged("no_baseline_row", baseline, bounds)


def test_declared_key_without_baseline_corner_fails(baseline, bounds):
    row = replace(run_rows("tau_plus_2p9")[0], key=Key(TT_DFF, "ss_n40C_1v60", "nominal"))
    with pytest.raises(DriftError, match="no baseline of corner ss_n40C_1v60"):
        drift.compare([row], baseline, bounds)


def test_zero_baseline_value_fails(baseline, bounds):
    rows = dict(baseline.rows)
    rows[TT_DFF] = replace(rows[TT_DFF], hold_rise=0.0)
    with pytest.raises(DriftError, match="baseline hold_rise in .* is zero"):
        drift.compare(run_rows("tau_plus_2p9"), replace(baseline, rows=rows), bounds)


def test_no_declared_rows_fails(baseline, bounds):
    with pytest.raises(DriftError, match="no declared rows"):
        drift.compare([], baseline, bounds)


def test_key_declared_twice_fails(baseline, bounds):
    rows = run_rows("tau_plus_2p9")
    with pytest.raises(DriftError, match="declared twice"):
        drift.compare(rows + rows, baseline, bounds)


def test_baseline_rows_outside_the_run_are_not_compared(baseline, bounds):
    result = judged("tau_plus_2p9", baseline, bounds)
    assert [k for k, _ in result.not_compared] == [key(SYNC), key(KIT_DFF), key("fs_jam_latch_1")]
    assert {d.key for d in result.drifts} == {key(TT_DFF)}
    report = drift.format_report(result)
    assert "baseline rows outside the run, not compared: 3" in report
    assert f"  {key('fs_jam_latch_1')} (" in report


def test_variant_is_flagged_against_the_nominal_row(baseline, bounds):
    result = judged("variant_gear", baseline, bounds)
    assert not result.passed
    assert result.worst.key == key(TT_DFF, "gear")
    assert result.worst.baseline == baseline.rows[TT_DFF].value(result.worst.figure)
    assert result.worst.drift == pytest.approx(0.032, rel=1e-9, abs=0)
    assert {d.key for d in result.flagged} == {key(TT_DFF, "gear")}
    assert "fs_tg_dff_1 tt_025C_1v80 gear tau_" in drift.format_report(result)


# ------------------------------------------------------------------------------
# MTBF
# ------------------------------------------------------------------------------

def test_mtbf_drift_is_printed_without_deciding(baseline, bounds):
    # tau +2.9% with T0 held moves log10 MTBF at the 9.6 ns condition by
    # 200 * (1 / 1.029 - 1) / ln 10 = -2.448 decades
    result = judged("tau_plus_2p9", baseline, bounds)
    assert result.passed
    clock = next(item for item in result.mtbf if item.condition == "clock_100MHz")
    assert clock.decades == pytest.approx(-2.448, abs=1e-3)
    assert [item.condition for item in result.mtbf] == ["direct_5tau", "direct_8tau",
                                                       "clock_100MHz"]
    report = drift.format_report(result)
    assert re.search(r"fs_tg_dff_1 +tt_025C_1v80 +nominal +clock_100MHz +82\.9047 +80\.4567 "
                     r"+-2\.4479", report)


def test_mtbf_alone_never_fails(baseline, bounds):
    result = judged("mtbf_only", baseline, bounds)
    assert result.passed and not result.flagged
    assert [item.decades for item in result.mtbf] == pytest.approx([-10, -10, -10], rel=1e-9, abs=0)
    assert drift.format_report(result).splitlines()[-1].startswith("drift PASS: 0 of 9 ")


def test_mtbf_condition_missing_on_one_side_is_printed(baseline, bounds):
    row = run_rows("tau_plus_2p9")[0]
    values = dict(row.log10_mtbf)
    del values["direct_8tau"]
    values["direct_5tau_datasheet"] = 1.0
    result = drift.compare([replace(row, log10_mtbf=values)], baseline, bounds)
    by_name = {item.condition: item for item in result.mtbf}
    assert by_name["direct_5tau_datasheet"].baseline is None
    assert by_name["direct_8tau"].new is None and by_name["direct_8tau"].decades is None
    assert result.passed


# ------------------------------------------------------------------------------
# Figures of a run
# ------------------------------------------------------------------------------

# figures of run run-20261220T021132Z at tt_025C_1v80, in ps and decades
RUN_ROWS = {
    TT_DFF: dict(tau_ic=54.51202272, tau_fit=53.20065566, tau_rise=53.20065566,
                 tau_fall=49.07170863, t0=8.911994142, delta_c_rise=2.91599591,
                 delta_c_fall=14.90799237, balance_rise=41.69874625, balance_fall=89.6148221,
                 region_rise=5.584417559, region_fall=3.592067513, floor_rise=None,
                 floor_fall=None, t_far_rise=232.5152, t_far_fall=206.1551,
                 tau_slave=53.2594819),
    KIT_DFF: dict(tau_ic=72.1353122, tau_fit=70.13067976, tau_rise=70.13067976,
                  tau_fall=63.33159468, t0=7.499496651, delta_c_rise=5.319552341,
                  delta_c_fall=9.679440962, balance_rise=43.77608702, balance_fall=101.561762,
                  region_rise=4.094417052, region_fall=1.86629089, floor_rise=None,
                  floor_fall=6.870892919e-22 / PS, t_far_rise=311.9313, t_far_fall=318.9216,
                  tau_slave=67.3554158),
}
DECADES = ("region_rise", "region_fall")


@pytest.fixture(scope="module")
def conditions():
    return mtbf.load_conditions(ROOT / "conditions.toml")


@pytest.fixture(scope="module")
def cells():
    return config.load(ROOT).cells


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


def test_run_figures_from_table_and_liberty(conditions, cells, tmp_path):
    table = write_table(tmp_path / f"{CORNER}.tsv", conditions)
    keys = [key(TT_DFF), key(KIT_DFF)]
    run, rows = drift.run_figures(keys, table, FOLDER / f"flopsettle_{CORNER}.lib", cells,
                                  conditions)
    assert run == "run-20261220T021132Z"
    assert [row.key for row in rows] == keys
    own, kit = rows

    # metastability table
    assert own.tau_ic == pytest.approx(54.51202272 * PS, rel=1e-9, abs=0)
    assert own.tau_fit == pytest.approx(53.20065566 * PS, rel=1e-9, abs=0)
    assert own.t0 == pytest.approx(8.911994142 * PS, rel=1e-9, abs=0)
    assert own.log10_mtbf == {condition.name: 0.5 * place
                              for place, condition in enumerate(conditions)}

    # Liberty grid points at 0.0531329 ns and 0.00343455 pF
    assert own.clock_q_rise == pytest.approx(232.5152 * PS, rel=1e-9, abs=0)
    assert own.clock_q_fall == pytest.approx(206.1551 * PS, rel=1e-9, abs=0)
    assert kit.clock_q_rise == pytest.approx(311.9313 * PS, rel=1e-9, abs=0)
    assert kit.clock_q_fall == pytest.approx(318.9216 * PS, rel=1e-9, abs=0)

    # setup_rise of fs_tg_dff_1 between grid points, from its four lowest corners
    # (44.37255859, 136.3830566, 11.68823242, 87.67700195 ps):
    #   u = v = (0.0531329 - 0.01) / (0.5 - 0.01) = 0.0880263
    #   0.831696 * 44.37256 + 0.0802777 * (136.38306 + 11.68823) + 0.0077486 * 87.67700
    #   = 49.4707 ps
    assert own.setup_rise == pytest.approx(49.4707 * PS, rel=0, abs=1e-4 * PS)

    # the other constraints as read by the same lookup
    assert own.hold_rise == pytest.approx(-33.4831 * PS, rel=0, abs=1e-4 * PS)
    assert kit.setup_fall == pytest.approx(123.2851 * PS, rel=0, abs=1e-4 * PS)
    assert kit.hold_fall == pytest.approx(-44.9017 * PS, rel=0, abs=1e-4 * PS)


def test_run_figures_fail_cell_missing_from_liberty(conditions, cells, tmp_path):
    table = write_table(tmp_path / f"{CORNER}.tsv", conditions, (TT_DFF, SYNC))
    liberty = FOLDER / f"flopsettle_{CORNER}.lib"
    with_sync = dict(cells, **{SYNC: replace(cells[TT_DFF], name=SYNC)})
    with pytest.raises(DriftError, match=re.escape(f"{liberty}: no cell {SYNC}")):
        drift.run_figures([key(TT_DFF), key(SYNC)], table, liberty, with_sync, conditions)


def test_run_figures_fail_cell_missing_from_table(conditions, cells, tmp_path):
    table = write_table(tmp_path / f"{CORNER}.tsv", conditions, (TT_DFF,))
    with pytest.raises(DriftError, match=re.escape(f"{table}: no row for cell {KIT_DFF}")):
        drift.run_figures([key(TT_DFF), key(KIT_DFF)], table,
                          FOLDER / f"flopsettle_{CORNER}.lib", cells, conditions)


def test_run_figures_fail_missing_inputs(conditions, cells, tmp_path):
    table = write_table(tmp_path / f"{CORNER}.tsv", conditions)
    with pytest.raises(DriftError, match="no metastability table"):
        drift.run_figures([key(TT_DFF)], tmp_path / "none.tsv",
                          FOLDER / f"flopsettle_{CORNER}.lib", cells, conditions)
    with pytest.raises(DriftError, match="none.lib"):
        drift.run_figures([key(TT_DFF)], table, tmp_path / "none.lib", cells, conditions)


def test_run_figures_fail_garbled_liberty(conditions, cells, tmp_path):
    table = write_table(tmp_path / f"{CORNER}.tsv", conditions)
    with pytest.raises(DriftError, match=re.escape(str(FOLDER / "garbled.lib"))):
        drift.run_figures([key(TT_DFF)], table, FOLDER / "garbled.lib", cells, conditions)


def test_run_figures_fail_liberty_in_other_units(conditions, cells, tmp_path):
    table = write_table(tmp_path / f"{CORNER}.tsv", conditions)
    text = (FOLDER / f"flopsettle_{CORNER}.lib").read_text()
    liberty = tmp_path / "picoseconds.lib"
    liberty.write_text(text.replace('time_unit : "1ns";', 'time_unit : "1ps";'))
    with pytest.raises(DriftError, match="time_unit is '1ps', not 1ns"):
        drift.run_figures([key(TT_DFF)], table, liberty, cells, conditions)


def test_run_figures_fail_missing_table(conditions, cells, tmp_path):
    table = write_table(tmp_path / f"{CORNER}.tsv", conditions)
    renamed = dict(cells, **{TT_DFF: replace(cells[TT_DFF], data="DE")})
    with pytest.raises(DriftError, match="fs_tg_dff_1 has no DE/CLK/setup_rising/"
                                         "rise_constraint table"):
        drift.run_figures([key(TT_DFF)], table, FOLDER / f"flopsettle_{CORNER}.lib", renamed,
                          conditions)


def test_run_figures_fail_keys_of_two_option_sets(conditions, cells, tmp_path):
    table = write_table(tmp_path / f"{CORNER}.tsv", conditions)
    with pytest.raises(DriftError, match="keys of more than one corner or option set"):
        drift.run_figures([key(TT_DFF), key(KIT_DFF, "gear")], table,
                          FOLDER / f"flopsettle_{CORNER}.lib", cells, conditions)


# ------------------------------------------------------------------------------
# T0 sensitivity
# ------------------------------------------------------------------------------

def line(tau, intercept, t_far, top, bottom):
    return fit.LineFit("rise", tau, 0.0, intercept, t_far, top, bottom, None, tau, "sweep", 1,
                       (top, bottom), (), (), (), ())


def test_delta_c_sensitivity_against_hand_calculation():
    # region 1e-13 to 1e-17 s, middle 1e-15 s, ln(1e-15) = -34.538776
    # tau 50 ps, t_far 200 ps, the line at the middle 550 ps:
    #   intercept = 550 + 50 * (-34.538776) = -1176.9388 ps
    #   d ln(delta_c) / d ln(tau) = -(550 - 200) / 50 = -7.0
    fitted = line(50 * PS, -1176.9388 * PS, 200 * PS, 1e-13, 1e-17)
    assert fitted.delay(1e-15) == pytest.approx(550 * PS, abs=1e-4 * PS)
    assert drift.delta_c_sensitivity(fitted) == pytest.approx(-7.0, rel=1e-6, abs=0)

    # a small tau change about the middle moves ln delta_c by -7 times its share
    def about_middle(tau):
        return line(tau, 550 * PS + tau * math.log(1e-15), 200 * PS, 1e-13, 1e-17)

    step = 1e-4
    moved, held = about_middle(50 * PS * (1 + step)), about_middle(50 * PS)
    change = math.log(moved.delta_c / held.delta_c) / math.log(1 + step)
    assert change == pytest.approx(-7.0, rel=1e-3, abs=0)


def test_t0_sensitivity_weights_each_line_by_its_delta_c():
    # rise: middle at 7 tau above t_far; fall: 5 tau
    rise = line(50 * PS, 550 * PS + 50 * PS * math.log(1e-15), 200 * PS, 1e-13, 1e-17)
    fall = replace(line(40 * PS, 400 * PS + 40 * PS * math.log(1e-15), 200 * PS, 1e-13, 1e-17),
                   direction="fall")
    sweep = fit.SweepFit({"rise": rise, "fall": fall})
    # delta_c = 1e-15 * exp(7) = 1.0966e-12 s and 1e-15 * exp(5) = 1.4841e-13 s
    # (-7 * 1.0966 - 5 * 0.14841) / (1.0966 + 0.14841) = -6.7616
    assert drift.t0_sensitivity(sweep) == pytest.approx(-6.7616, abs=1e-4)


# ------------------------------------------------------------------------------
# Baseline of a partial run
# ------------------------------------------------------------------------------

def test_baseline_of_some_cells_keeps_the_other_rows(baseline, monkeypatch, tmp_path):
    from types import SimpleNamespace
    from flopsettle import cli, flow

    cells = list(baseline.rows)
    assert len(cells) >= 2
    (tmp_path / "baselines").mkdir()
    drift.write_baseline(tmp_path / "baselines" / f"{CORNER}.tsv", "run-A,run-B",
                         baseline.rows.values())
    fresh = replace(baseline.rows[cells[0]], tau_ic=2 * baseline.rows[cells[0]].tau_ic)
    monkeypatch.setattr(flow, "drift_figures", lambda *args: ("run-C", [fresh]))
    setup = SimpleNamespace(root=tmp_path)
    path = cli._baseline(setup, SimpleNamespace(name=CORNER), [SimpleNamespace(name=cells[0])])

    written = drift.read_baseline(path)
    assert written.run == "run-C,run-A,run-B"
    assert list(written.rows) == cells
    assert written.rows[cells[0]].tau_ic == pytest.approx(fresh.tau_ic, rel=1e-9, abs=0)
    for cell in cells[1:]:
        assert written.rows[cell].tau_ic == pytest.approx(baseline.rows[cell].tau_ic,
                                                          rel=1e-9, abs=0)
