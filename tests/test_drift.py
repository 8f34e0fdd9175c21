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
    return drift.read_figures(FOLDER / f"{name}.tsv")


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
    assert baseline.corner == CORNER
    assert list(baseline.rows) == [TT_DFF, SYNC, KIT_DFF, "fs_jam_latch_1"]
    row = baseline.rows[TT_DFF]
    assert row.key == key(TT_DFF)
    assert row.runs() == ("drift-cases", "drift-cases")
    assert row.tau_ic == pytest.approx(50 * PS, rel=1e-9, abs=0)
    assert row.hold_fall == pytest.approx(-60 * PS, rel=1e-9, abs=0)
    assert list(row.log10_mtbf) == ["direct_5tau", "direct_8tau", "clock_100MHz"]


def test_baseline_round_trip(baseline, tmp_path):
    rows = list(baseline.rows.values())
    rows[1] = replace(rows[1], liberty_run="run-20261220T172859Z",
                      meta_run="run-20261220T173317Z")
    path = drift.write_baseline(tmp_path / f"{CORNER}.tsv", rows)
    again = drift.read_baseline(path)
    assert path.read_text().splitlines()[0] == f"# flopsettle 0.1.0 baseline, corner {CORNER}"
    assert list(again.rows.values()) == rows
    assert again.rows[SYNC].runs() == ("run-20261220T172859Z", "run-20261220T173317Z")


def test_baseline_of_one_row_round_trip(baseline, bounds, tmp_path):
    only = baseline.rows[KIT_DFF]
    path = drift.write_baseline(tmp_path / f"{CORNER}.tsv", [only])
    assert len(path.read_text().splitlines()) == 3
    again = drift.read_baseline(path)
    assert again.rows == {KIT_DFF: only}
    result = drift.compare([only], again, bounds)
    assert result.passed and len(result.drifts) == len(drift.NAMES)
    assert result.not_compared == ()

    # a figures file of one row as well
    path = drift.write_figures(tmp_path / "one.tsv", [only])
    assert drift.read_figures(path) == [only]


def test_baseline_without_rows_fails(baseline, tmp_path):
    path = drift.write_baseline(tmp_path / f"{CORNER}.tsv", [baseline.rows[TT_DFF]])
    path.write_text("\n".join(path.read_text().splitlines()[:2]) + "\n")
    with pytest.raises(DriftError, match=re.escape(f"{path}: no rows")):
        drift.read_baseline(path)
    with pytest.raises(DriftError, match="no rows to write"):
        drift.write_baseline(tmp_path / f"{CORNER}.tsv", [])


def test_left_out_mtbf_round_trip(baseline, bounds, tmp_path):
    rows = list(baseline.rows.values())
    first = rows[0]
    kept = dict(first.log10_mtbf)
    dropped = next(iter(kept))
    del kept[dropped]
    rows[0] = replace(first, log10_mtbf=kept)
    path = drift.write_baseline(tmp_path / f"{CORNER}.tsv", rows)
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
        drift.write_baseline(tmp_path / f"{CORNER}.tsv", rows)
    assert not (tmp_path / f"{CORNER}.tsv").exists()


def test_baseline_refuses_a_file_named_for_another_corner(baseline, tmp_path):
    with pytest.raises(DriftError, match="must be named tt_025C_1v80.tsv"):
        drift.write_baseline(tmp_path / "ss_n40C_1v60.tsv", baseline.rows.values())


@pytest.mark.parametrize("folder, message", [
    ("garbled_value", r":4: tau_ic\[ps\] does not parse: '55ps'"),
    ("short_row", r":5: 15 columns, the header has 16"),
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


@pytest.mark.parametrize("column, text, message", [
    (2, "none", r":3: Liberty run None is missing, empty or holds a space"),
    (3, "none", r":3: metastability run None is missing, empty or holds a space"),
    (3, "", r":3: metastability run '' is missing, empty or holds a space"),
])
def test_baseline_row_without_its_runs_fails(baseline, tmp_path, column, text, message):
    path = drift.write_baseline(tmp_path / f"{CORNER}.tsv", baseline.rows.values())
    lines = path.read_text().splitlines()
    cells = lines[2].split("\t")
    cells[column] = text
    lines[2] = "\t".join(cells)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DriftError, match=re.escape(str(path)) + message):
        drift.read_baseline(path)


def test_runs_follow_the_liberty_view(baseline, tmp_path):
    # a row without Liberty figures names no Liberty run, and one with them must
    row = baseline.rows[TT_DFF]
    bare = replace(row, **dict.fromkeys(drift.LIBERTY_NAMES), liberty_run=None)
    path = drift.write_baseline(tmp_path / f"{CORNER}.tsv", [bare])
    assert path.read_text().splitlines()[2].split("\t")[2] == "none"
    assert drift.read_baseline(path).rows[TT_DFF] == bare
    with pytest.raises(DriftError, match="a Liberty run \\(drift-cases\\) but no Liberty figures"):
        drift.write_baseline(tmp_path / f"{CORNER}.tsv", [replace(bare, liberty_run="drift-cases")])
    with pytest.raises(DriftError, match="Liberty run None is missing"):
        drift.write_baseline(tmp_path / f"{CORNER}.tsv", [replace(row, liberty_run=None)])
    with pytest.raises(DriftError, match="metastability run 'run a' is missing, empty or holds"):
        drift.write_baseline(tmp_path / f"{CORNER}.tsv", [replace(row, meta_run="run a")])


def edited_baseline(baseline, tmp_path, texts):
    """A written baseline of fs_tg_dff_1 with columns of its row set by header label."""
    path = drift.write_baseline(tmp_path / f"{CORNER}.tsv", [baseline.rows[TT_DFF]])
    lines = path.read_text().splitlines()
    header, cells = lines[1].split("\t"), lines[2].split("\t")
    for label, text in texts.items():
        cells[header.index(label)] = text
    lines[2] = "\t".join(cells)
    path.write_text("\n".join(lines) + "\n")
    return path


def view_message(name):
    return (f"{name}[ps] is none, but {TT_DFF} has a Liberty view, so every Liberty figure of "
            "its row must be a number")


@pytest.mark.parametrize("name", drift.LIBERTY_NAMES)
def test_liberty_run_with_a_none_figure_fails(baseline, tmp_path, name):
    path = edited_baseline(baseline, tmp_path, {f"{name}[ps]": "none"})
    assert path.read_text().splitlines()[2].split("\t")[2] == "drift-cases"
    with pytest.raises(DriftError, match=re.escape(f"{path}:3: {view_message(name)}")):
        drift.read_baseline(path)


@pytest.mark.parametrize("run", ["drift-cases", "none"])
@pytest.mark.parametrize("numbers", [5, 1])
def test_liberty_figures_partly_none_fail(baseline, tmp_path, run, numbers):
    # the first numbers Liberty columns keep their values, the others read none
    missing = drift.LIBERTY_NAMES[numbers:]
    texts = {f"{name}[ps]": "none" for name in missing}
    path = edited_baseline(baseline, tmp_path, {"liberty_run": run, **texts})
    with pytest.raises(DriftError, match=re.escape(f"{path}:3: {view_message(missing[0])}")):
        drift.read_baseline(path)


def test_bare_latch_row_reads(baseline, tmp_path):
    texts = {f"{name}[ps]": "none" for name in drift.LIBERTY_NAMES}
    path = edited_baseline(baseline, tmp_path, {"liberty_run": "none", **texts})
    row = drift.read_baseline(path).rows[TT_DFF]
    assert row == replace(baseline.rows[TT_DFF], **dict.fromkeys(drift.LIBERTY_NAMES),
                          liberty_run=None)


@pytest.mark.parametrize("run", ["drift-cases", None])
def test_writer_refuses_liberty_figures_partly_none(baseline, tmp_path, run):
    row = replace(baseline.rows[TT_DFF], setup_fall=None, liberty_run=run)
    path = tmp_path / f"{CORNER}.tsv"
    with pytest.raises(DriftError, match=re.escape(f"{path}: {row.key}: "
                                                   f"{view_message('setup_fall')}")):
        drift.write_baseline(path, [row])
    assert not path.exists()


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
# Two corners
# ------------------------------------------------------------------------------

OTHER = "ss_n40C_1v60"


def at_corner(baseline, corner):
    """The case baseline as another corner's, every row moved with it."""
    rows = {cell: replace(row, key=replace(row.key, corner=corner))
            for cell, row in baseline.rows.items()}
    return replace(baseline, path=baseline.path.with_name(f"{corner}.tsv"), corner=corner,
                   rows=rows)


def moved(row, corner, share):
    """A run row of the corner with tau_ic moved by share of the baseline's."""
    return replace(row, key=replace(row.key, corner=corner), tau_ic=row.tau_ic * (1 + share))


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("past", [CORNER, OTHER])
def test_two_corners_one_row_just_past_and_one_just_inside(baseline, bounds, order, past):
    inside = OTHER if past == CORNER else CORNER
    reference = baseline.rows[TT_DFF]
    rows = [moved(reference, past, 0.0301), moved(reference, inside, -0.0299)][::order]
    result = drift.compare(rows, [baseline, at_corner(baseline, OTHER)], bounds)
    assert not result.passed
    assert result.worst.key == Key(TT_DFF, past, "nominal") and result.worst.figure == "tau_ic"
    assert result.worst.drift == pytest.approx(0.0301, rel=1e-9)
    summaries = {summary.corner: summary for summary in drift.corner_summaries(result)}
    assert [summary.corner for summary in drift.corner_summaries(result)] == \
        [row.key.corner for row in rows]
    assert not summaries[past].passed and summaries[inside].passed
    assert summaries[past].worst.drift == pytest.approx(0.0301, rel=1e-9)
    assert summaries[inside].worst.drift == pytest.approx(-0.0299, rel=1e-9)
    lines = drift.format_report(result).splitlines()
    assert re.search(rf"^corner {past}: FAILED, 1 rows, \d+ figures, worst {TT_DFF} nominal "
                     r"tau_ic \+3\.01\d*% against 3\.000%$", "\n".join(lines), re.MULTILINE)
    assert re.search(rf"^corner {inside}: passed, 1 rows, \d+ figures, worst {TT_DFF} nominal "
                     r"tau_ic -2\.99\d*% against 3\.000%$", "\n".join(lines), re.MULTILINE)
    assert verdict_word(result) == "FAIL"


def test_baseline_file_of_a_corner_with_a_missing_row_fails(baseline, bounds, tmp_path):
    kept = [row for cell, row in at_corner(baseline, OTHER).rows.items() if cell != TT_DFF]
    other = drift.read_baseline(drift.write_baseline(tmp_path / f"{OTHER}.tsv", kept))
    assert TT_DFF not in other.rows and other.rows
    rows = [moved(baseline.rows[TT_DFF], CORNER, 0.0), moved(baseline.rows[TT_DFF], OTHER, 0.0)]
    with pytest.raises(DriftError, match=rf"{TT_DFF} {OTHER} nominal: .*{OTHER}.tsv has no row "
                                         rf"for {TT_DFF}"):
        drift.compare(rows, [baseline, other], bounds)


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

@pytest.mark.parametrize("place", [0, 2])
def test_baseline_of_some_cells_keeps_the_others_runs(baseline, monkeypatch, tmp_path, place):
    from types import SimpleNamespace
    from flopsettle import cli, flow

    cells = list(baseline.rows)
    assert len(cells) >= 3
    runs = {cell: (f"run-L{number}", f"run-M{number}") for number, cell in enumerate(cells)}
    kept = [replace(row, liberty_run=runs[cell][0], meta_run=runs[cell][1])
            for cell, row in baseline.rows.items()]
    (tmp_path / "baselines").mkdir()
    drift.write_baseline(tmp_path / "baselines" / f"{CORNER}.tsv", kept)
    remade = cells[place]
    fresh = replace(baseline.rows[remade], tau_ic=2 * baseline.rows[remade].tau_ic,
                    liberty_run="run-C", meta_run="run-D")
    monkeypatch.setattr(flow, "drift_figures", lambda *args: ("run-D", [fresh]))
    setup = SimpleNamespace(root=tmp_path)
    path = cli._baseline(setup, SimpleNamespace(name=CORNER), [SimpleNamespace(name=remade)])

    written = drift.read_baseline(path)
    assert list(written.rows) == cells
    assert written.rows[remade].runs() == ("run-C", "run-D")
    assert written.rows[remade].tau_ic == pytest.approx(fresh.tau_ic, rel=1e-9, abs=0)
    for cell in cells:
        if cell != remade:
            assert written.rows[cell].runs() == runs[cell]
            assert written.rows[cell].tau_ic == pytest.approx(baseline.rows[cell].tau_ic,
                                                              rel=1e-9, abs=0)
    assert "run-" not in path.read_text().splitlines()[0]


def test_baseline_of_a_new_cell_adds_its_row_last(baseline, monkeypatch, tmp_path):
    from types import SimpleNamespace
    from flopsettle import cli, flow

    (tmp_path / "baselines").mkdir()
    drift.write_baseline(tmp_path / "baselines" / f"{CORNER}.tsv",
                         [baseline.rows[TT_DFF], baseline.rows[SYNC]])
    fresh = replace(baseline.rows[KIT_DFF], liberty_run="run-C", meta_run="run-D")
    monkeypatch.setattr(flow, "drift_figures", lambda *args: ("run-D", [fresh]))
    path = cli._baseline(SimpleNamespace(root=tmp_path), SimpleNamespace(name=CORNER),
                         [SimpleNamespace(name=KIT_DFF)])
    written = drift.read_baseline(path)
    assert list(written.rows) == [TT_DFF, SYNC, KIT_DFF]
    assert written.rows[KIT_DFF].runs() == ("run-C", "run-D")
