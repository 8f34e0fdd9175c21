# ==============================================================================
# test_arcs.py : constraint searches, pin capacitance and clock-to-Q steps
# ==============================================================================

import dataclasses
import math
import re
import subprocess
from types import SimpleNamespace

import pytest

from flopsettle import arcs, config, engine, sync
from flopsettle.engine import JobError, Outcome, Point

from conftest import ROOT

FAR = 200e-12
CASES = [("rise", 0, 0, 1e-11, 1e-11)]


def _outcome(points, result):
    job = engine.Job("cell/corner/setup_rise", ".", "")
    return Outcome(job, points, {"c0": result}, 0.0, 0.0, len(points))


def _point(label, offset, status="new", delay=None):
    values = {"offset": offset}
    if status == "new":
        values["tcq"] = delay
    return Point(f"0-{label}", status, values)


def _search(hi_delay=FAR, lo_status="old", halvings=(), result=None):
    """A far point, the bracket's passing and failing ends, then the search points."""
    points = [_point("far", 1e-9, delay=FAR), _point("0", 1e-9, delay=hi_delay),
              _point("1", -0.5e-9, status=lo_status, delay=FAR)]
    points += [_point(str(2 + n), offset, status, delay) for n, (offset, status, delay)
               in enumerate(halvings)]
    return _outcome(points, result)


# ------------------------------------------------------------------------------
# Constraint searches
# ------------------------------------------------------------------------------

def test_constraint_is_the_least_passing_offset():
    halvings = [(50.00e-12, "new", 1.05 * FAR), (49.95e-12, "new", 1.11 * FAR),
                (49.99e-12, "new", 1.09 * FAR), (49.97e-12, "old", None)]
    value, = arcs.constraint_values(_search(halvings=halvings, result=49.99e-12), CASES)
    assert value == pytest.approx(49.99e-12, rel=1e-12, abs=0)


def test_constraint_order_of_points_does_not_matter():
    halvings = [(49.97e-12, "old", None), (49.99e-12, "new", 1.09 * FAR),
                (49.95e-12, "new", 1.11 * FAR), (50.00e-12, "new", 1.05 * FAR)]
    value, = arcs.constraint_values(_search(halvings=halvings, result=49.99e-12), CASES)
    assert value == pytest.approx(49.99e-12, rel=1e-12, abs=0)


def test_degradation_just_past_ten_percent_fails_the_point():
    halvings = [(49.99e-12, "new", 1.1001 * FAR), (49.98e-12, "new", 1.0999 * FAR),
                (49.9801e-12, "new", 1.1001 * FAR)]
    with pytest.raises(JobError, match="failing offset .* lies above the passing offset"):
        arcs.constraint_values(_search(halvings=halvings, result=49.98e-12), CASES)
    halvings = [(49.99e-12, "new", 1.0999 * FAR), (49.98e-12, "new", 1.1001 * FAR)]
    value, = arcs.constraint_values(_search(halvings=halvings, result=49.99e-12), CASES)
    assert value == pytest.approx(49.99e-12, rel=1e-12, abs=0)


@pytest.mark.parametrize("order", [1, -1])
def test_failing_offset_above_a_passing_one_fails(order):
    halvings = [(60e-12, "old", None), (50e-12, "new", 1.05 * FAR),
                (49.95e-12, "old", None)][::order]
    with pytest.raises(JobError, match="failing offset 6e-11 s lies above the passing offset 5e-11"):
        arcs.constraint_values(_search(halvings=halvings, result=50e-12), CASES)


def test_bracket_whose_passing_end_fails():
    with pytest.raises(JobError, match="passing end fails"):
        arcs.constraint_values(_search(hi_delay=1.2 * FAR, result=1e-9), CASES)


def test_bracket_whose_failing_end_passes():
    with pytest.raises(JobError, match="failing end passes"):
        arcs.constraint_values(_search(lo_status="new", result=1e-9), CASES)


def test_far_point_must_capture():
    outcome = _search(result=1e-9)
    outcome.points[0] = _point("far", 1e-9, status="unresolved")
    with pytest.raises(JobError, match="far point did not capture"):
        arcs.constraint_values(outcome, CASES)


def test_search_that_stopped_wide_fails():
    halvings = [(50e-12, "new", 1.05 * FAR), (49e-12, "old", None)]
    with pytest.raises(JobError, match="stopped"):
        arcs.constraint_values(_search(halvings=halvings, result=50e-12), CASES)


def test_search_just_inside_its_resolution_passes():
    halvings = [(50e-12, "new", 1.05 * FAR), (49.851e-12, "old", None)]
    value, = arcs.constraint_values(_search(halvings=halvings, result=50e-12), CASES)
    assert value == pytest.approx(50e-12, rel=1e-12, abs=0)
    halvings = [(50e-12, "new", 1.05 * FAR), (49.849e-12, "old", None)]
    with pytest.raises(JobError, match="stopped"):
        arcs.constraint_values(_search(halvings=halvings, result=50e-12), CASES)


def test_session_result_must_match_its_points():
    halvings = [(50.00e-12, "new", 1.05 * FAR), (49.95e-12, "old", None)]
    with pytest.raises(JobError, match="differs from its points"):
        arcs.constraint_values(_search(halvings=halvings, result=49.95e-12), CASES)


def test_missing_case_fails():
    with pytest.raises(JobError, match="case 0"):
        arcs.constraint_values(_outcome([], 0.0), CASES)


@pytest.mark.parametrize("key", ["0-lo", "x-3", "0", "0-far-2"])
def test_garbled_point_key_fails(key):
    outcome = _search(halvings=[(50e-12, "new", 1.05 * FAR), (49.95e-12, "old", None)],
                      result=50e-12)
    outcome.points[-1] = Point(key, "old", {"offset": 49.95e-12})
    with pytest.raises(JobError, match="is not CASE-far or CASE-COUNT"):
        arcs.constraint_values(outcome, CASES)


@pytest.mark.parametrize("case, known", [(len(CASES) - 1, True), (len(CASES), False)])
def test_point_case_number_must_be_below_the_case_count(case, known):
    outcome = _search(halvings=[(50e-12, "new", 1.05 * FAR), (49.95e-12, "old", None)],
                      result=50e-12)
    outcome.points.append(Point(f"{case}-4", "old", {"offset": 49.97e-12}))
    if known:
        assert arcs.constraint_values(outcome, CASES) == [50e-12]
    else:
        with pytest.raises(JobError, match=f"point {case}-4 is not one of the job's 1 cases"):
            arcs.constraint_values(outcome, CASES)


def test_point_written_twice_fails():
    outcome = _search(halvings=[(50e-12, "new", 1.05 * FAR), (49.95e-12, "old", None)],
                      result=50e-12)
    outcome.points.append(_point("3", 49.97e-12, status="old"))
    with pytest.raises(JobError, match="0-3 appears twice"):
        arcs.constraint_values(outcome, CASES)


# ------------------------------------------------------------------------------
# Seeds
# ------------------------------------------------------------------------------

GRID_CASES = [("rise", i, j, 0.0, 0.0) for i in range(3) for j in range(3)]


def test_seeds_of_a_three_by_three_grid():
    assert arcs.seed_terms(GRID_CASES) == [
        [],
        [(0, 1.0)],
        [(1, 1.0)],
        [(0, 1.0)],
        [(3, 1.0), (1, 1.0), (0, -1.0)],
        [(4, 1.0), (2, 1.0), (1, -1.0)],
        [(3, 1.0)],
        [(6, 1.0), (4, 1.0), (3, -1.0)],
        [(7, 1.0), (5, 1.0), (4, -1.0)],
    ]


def test_seeds_use_only_cases_solved_before():
    reverse = GRID_CASES[::-1]
    for number, terms in enumerate(arcs.seed_terms(reverse)):
        assert all(case < number for case, _ in terms)
    assert arcs.seed_terms(reverse)[0] == []


def test_repeated_grid_point_fails():
    with pytest.raises(JobError, match="repeat a grid point"):
        arcs.seed_terms(GRID_CASES + GRID_CASES[:1])


# ------------------------------------------------------------------------------
# Pin capacitance
# ------------------------------------------------------------------------------

def _charges(**values):
    charges = {"qclkrise": -1.8e-15 * 1.3, "qclkfall": 1.8e-15 * 1.3,
               "qdatarise": -1.8e-15 * 1.1, "qdatafall": 1.8e-15 * 1.1}
    charges.update(values)
    job = engine.Job("cell/corner/pincap", ".", "")
    return Outcome(job, [Point("0", "new", charges)], {}, 0.0, 0.0, 1)


def test_capacitance_is_charge_over_swing_with_the_source_sign():
    caps = arcs.pincap_values(_charges(), 1.8)
    assert caps[("clock", "rise")] == pytest.approx(1.3e-15, rel=1e-6, abs=0)
    assert caps[("data", "fall")] == pytest.approx(1.1e-15, rel=1e-6, abs=0)


def test_capacitance_of_the_wrong_sign_fails():
    with pytest.raises(JobError, match="data rise capacitance"):
        arcs.pincap_values(_charges(qdatarise=1.8e-15), 1.8)


def test_capacitance_just_past_one_picofarad_fails():
    arcs.pincap_values(_charges(qclkfall=0.999e-12 * 1.8), 1.8)
    with pytest.raises(JobError, match="clock fall capacitance"):
        arcs.pincap_values(_charges(qclkfall=1.001e-12 * 1.8), 1.8)


# ------------------------------------------------------------------------------
# Deck values
# ------------------------------------------------------------------------------

def test_stop_time_is_off_the_grid():
    assert arcs.stop_time(1.0e-9) == pytest.approx(1.0003e-9, rel=1e-12, abs=0)
    assert arcs.stop_time(1.0001e-9) == pytest.approx(1.0103e-9, rel=1e-12, abs=0)


def test_ramp_spans_the_full_swing():
    assert arcs.ramp(0.06e-9) == pytest.approx(0.1e-9, rel=1e-6, abs=0)


# ------------------------------------------------------------------------------
# Clock-to-Q step
# ------------------------------------------------------------------------------

GRID = SimpleNamespace(transition=(0.01, 1.5), load=(0.0005, 0.162058), constraint=(0.01,),
                       constraint_clock=(0.01,))


def cell_bench(name, tmp_path, windows=None):
    setup = config.load(ROOT)
    cell = setup.cells[name]
    netlist = config.cell_netlist(setup, cell)
    return arcs.Bench(cell, setup.corners["tt_025C_1v80"], setup.options["nominal"],
                      tmp_path / "models.spice", netlist, engine.subckt_table(netlist),
                      tmp_path / "run", windows=windows)


@pytest.fixture
def bench(tmp_path):
    return cell_bench("fs_tg_dff_1", tmp_path)


def steps_of(control):
    return re.findall(r"^let p_tstep\[\d+\] = (\S+)$", control, re.MULTILINE)


def test_clock_to_q_points_default_to_two_picoseconds(bench):
    job, points = arcs.ctoq_job(bench, "rise", GRID)
    assert steps_of(job.control) == [engine.spice_number(2e-12)] * len(points)
    assert "  tran $&tstep $&tstop uic" in job.control.splitlines()


def test_synchronizer_points_default_to_one_picosecond():
    assert sync.CTOQ_STEP(1.5e-9, 0.162058e-12) == 1e-12
    assert sync.CTOQ_STEP(0.01e-9, 0.0005e-12) == 1e-12


def test_step_rule_reaches_every_point(bench):
    rule = arcs.StepRule(0.02, 1e-12, 10e-12)
    job, points = arcs.ctoq_job(bench, "fall", GRID, step=rule)
    assert [float(text) for text in steps_of(job.control)] == [
        1e-12, 1e-12, 10e-12, 10e-12]


@pytest.mark.parametrize("transition, step", [(49.9e-12, 1e-12), (50.1e-12, 1.002e-12),
                                              (499.9e-12, 9.998e-12), (500.1e-12, 10e-12)])
def test_step_rule_clamps_at_both_ends(transition, step):
    value = arcs.StepRule(0.02, 1e-12, 10e-12)(transition, 0.0)
    assert value == pytest.approx(step, rel=1e-12, abs=0)


@pytest.mark.parametrize("value", [0.0, -1e-12, math.nan, math.inf, "1p", None])
def test_step_rule_that_gives_no_positive_step_fails(bench, value):
    with pytest.raises(JobError, match=r"at point \(0, 0\)"):
        arcs.ctoq_job(bench, "rise", GRID, step=lambda transition, load: value)


def test_step_rule_names():
    assert arcs.StepRule.fixed(0.25e-12).name == "0.25 ps"
    assert arcs.StepRule(0.05, 1e-12, 10e-12).name == "clamp(0.05 x transition, 1 ps, 10 ps)"


# ------------------------------------------------------------------------------
# A clock-to-Q point that has not settled
# ------------------------------------------------------------------------------

# the largest load of the grid, where Q settles last
LOADED = SimpleNamespace(transition=(0.01,), load=(0.162058,), constraint=(0.01,),
                         constraint_clock=(0.01,))


@pytest.fixture
def loaded_bench(setup, tt_models, tmp_path):
    cell = setup.cells["fs_tg_dff_1"]
    netlist = config.cell_netlist(setup, cell)
    return arcs.Bench(cell, setup.corners["tt_025C_1v80"], setup.options["nominal"], tt_models,
                      netlist, engine.subckt_table(netlist), tmp_path / "run")


def loaded_point(bench, monkeypatch, window=None):
    """The point's tcq, tq20 and tq80 after the clock, with the window after the clock
    edge set to window where given."""
    if window is not None:
        ramp = arcs.ramp(0.01 * arcs.NS)
        monkeypatch.setattr(arcs, "settle_time", lambda load: window - ramp / 2)
    job, _ = arcs.ctoq_job(bench, "rise", LOADED)
    outcome = engine.run_job(job)
    [point] = outcome.points
    # the measured times run from the prefix's start, the clock from the point's
    clock = float(re.search(r"^let p_tclk\[0\] = (\S+)$", job.control, re.MULTILINE).group(1))
    shift = float(re.search(r"^  let time = time \+ (\S+)$", job.control, re.MULTILINE).group(1))
    return ({name: point.values[name] - (clock + shift if name != "tcq" else 0.0)
             for name in ("tcq", "tq20", "tq80")}, outcome.transients)


@pytest.mark.ngspice
def test_point_that_has_not_settled_runs_once_more_with_twice_its_window(loaded_bench,
                                                                         monkeypatch):
    full, transients = loaded_point(loaded_bench, monkeypatch)
    assert transients == 1       # the point; the prefix prints no analysis time
    # a window of 0.7 times the time to 80% ends short of it, and twice that passes it
    short, transients = loaded_point(loaded_bench, monkeypatch, 0.7 * full["tq80"])
    assert transients == 2       # the point and its second run
    for name in ("tcq", "tq20", "tq80"):
        assert short[name] == pytest.approx(full[name], abs=0.05e-12), name


@pytest.mark.ngspice
def test_point_that_twice_its_window_does_not_settle_fails(loaded_bench, monkeypatch):
    full, _ = loaded_point(loaded_bench, monkeypatch)
    with pytest.raises(JobError, match="point 0 .*has no tq80"):
        loaded_point(loaded_bench, monkeypatch, 0.4 * full["tq80"])


# ------------------------------------------------------------------------------
# Windows from the probe points
# ------------------------------------------------------------------------------

PROBE_GRID = SimpleNamespace(transition=(0.01, 1.5), load=(0.0005, 0.01, 0.162058),
                             constraint=(0.01,), constraint_clock=(0.01,))
LEAST, GREATEST = 0.0005 * arcs.PF, 0.162058 * arcs.PF


def probe_set():
    """Delay and transition of the four probe points, every window different."""
    return [("rise", LEAST, 0.40e-9, 0.05e-9), ("rise", GREATEST, 1.60e-9, 1.70e-9),
            ("fall", LEAST, 0.30e-9, 0.02e-9), ("fall", GREATEST, 0.90e-9, 0.70e-9)]


def test_probe_points_are_the_largest_transition_at_both_ends_of_the_loads():
    points = arcs.probe_points(PROBE_GRID)
    assert [(edge, i, j) for edge, i, j, _, _ in points] == [
        ("rise", 1, 0), ("rise", 1, 2), ("fall", 1, 0), ("fall", 1, 2)]
    assert points[1][3:] == pytest.approx((1.5 * arcs.NS, GREATEST))


def test_window_is_delay_plus_transition_straight_in_the_load():
    windows = arcs.probe_windows(PROBE_GRID, probe_set(), "planted")
    assert windows.after("rise", LEAST) == pytest.approx(0.45e-9, rel=1e-12)
    assert windows.after("rise", GREATEST) == pytest.approx(3.30e-9, rel=1e-12)
    assert windows.after("fall", GREATEST) == pytest.approx(1.60e-9, rel=1e-12)
    # off the probe loads, in the one interval there is, by hand
    load = 0.05 * arcs.PF
    share = (0.05 - 0.0005) / (0.162058 - 0.0005)
    assert windows.after("fall", load) == pytest.approx(0.32e-9 + share * (1.60e-9 - 0.32e-9),
                                                        rel=1e-12)
    assert windows.record() == {"load_pf": pytest.approx([0.0005, 0.162058]),
                                "rise_ns": pytest.approx([0.45, 3.30]),
                                "fall_ns": pytest.approx([0.32, 1.60])}


@pytest.mark.parametrize("load", [0.0004, 0.17])
def test_window_outside_the_probe_loads_fails(load):
    windows = arcs.probe_windows(PROBE_GRID, probe_set(), "planted")
    with pytest.raises(JobError, match="outside the probe points"):
        windows.after("rise", load * arcs.PF)


def test_window_of_an_unknown_edge_fails():
    windows = arcs.probe_windows(PROBE_GRID, probe_set(), "planted")
    with pytest.raises(JobError, match="no probe window for output edge 'up'"):
        windows.after("up", LEAST)


@pytest.mark.parametrize("order", [1, -1])
def test_of_two_probes_at_one_edge_and_load_the_larger_window_stands(order):
    # a latch's enable and data arcs probe the same edge and load
    figures = probe_set() + [("rise", GREATEST, 1.70e-9, 1.65e-9)]
    windows = arcs.probe_windows(PROBE_GRID, figures[::order], "planted")
    assert windows.after("rise", GREATEST) == pytest.approx(3.35e-9, rel=1e-12)
    assert windows.after("rise", LEAST) == pytest.approx(0.45e-9, rel=1e-12)


def test_missing_probe_fails():
    with pytest.raises(JobError, match="planted: no probe at fall 0.162058 pF"):
        arcs.probe_windows(PROBE_GRID, probe_set()[:3], "planted")


def test_negative_delay_counts_as_zero():
    # an inverter at ff_027C_1v95 crossed 97 ps before its 1.5 ns input did at 0.5 fF
    figures = probe_set()[1:] + [("rise", LEAST, -0.097e-9, 0.158e-9)]
    windows = arcs.probe_windows(PROBE_GRID, figures, "planted")
    assert windows.after("rise", LEAST) == pytest.approx(0.158e-9, rel=1e-12)


@pytest.mark.parametrize("figure, message", [
    (("rise", LEAST, float("inf"), 0.05e-9), "delay inf s"),
    (("rise", LEAST, 0.4e-9, 0.0), "transition 0 s"),
    (("rise", LEAST, 0.4e-9, float("nan")), "transition nan s"),
    (("rise", 0.01 * arcs.PF, 0.4e-9, 0.05e-9), "is not a probe point"),
    (("up", LEAST, 0.4e-9, 0.05e-9), "is not a probe point"),
])
def test_garbled_probe_fails(figure, message):
    with pytest.raises(JobError, match=message):
        arcs.probe_windows(PROBE_GRID, probe_set()[1:] + [figure], "planted")


def test_grid_of_one_load_has_one_probe_an_edge():
    grid = SimpleNamespace(transition=(0.01,), load=(0.01,), constraint=(0.01,),
                           constraint_clock=(0.01,))
    figures = [("rise", 0.01 * arcs.PF, 0.4e-9, 0.1e-9), ("fall", 0.01 * arcs.PF, 0.3e-9, 0.1e-9)]
    windows = arcs.probe_windows(grid, figures, "planted")
    assert windows.after("rise", 0.01 * arcs.PF) == pytest.approx(0.5e-9, rel=1e-12)


def test_bench_takes_its_windows_from_the_probes_once_measured(loaded_bench):
    def guess(load):
        return 7e-9
    assert loaded_bench.window("rise", LEAST, guess) == 7e-9
    measured = dataclasses.replace(
        loaded_bench, windows=arcs.probe_windows(PROBE_GRID, probe_set(), "planted"))
    assert measured.window("rise", LEAST, guess) == pytest.approx(0.45e-9, rel=1e-12)
    job, _ = arcs.ctoq_job(measured, "rise", LOADED)
    data_edge, clock, stop = arcs.ctoq_times(0.01 * arcs.NS, GREATEST, window=3.30e-9)
    assert re.search(rf"^let p_tstop\[0\] = {re.escape(engine.spice_number(stop))}$", job.control,
                     re.MULTILINE)


def probe_point(bench, monkeypatch, window):
    """The probe session at the largest load, with its first window set to window
    after the clock ramp's end: its outcome, points, and the time from the clock's
    midpoint to Q's 80% point."""
    monkeypatch.setattr(arcs, "settle_time", lambda load: window)
    job, points = arcs.ctoq_job(bench, "rise", LOADED, probe=True)
    assert job.name.endswith("/probe_rise") and len(points) == 1
    outcome = engine.run_job(job)
    clock = float(re.search(r"^let p_tclk\[0\] = (\S+)$", job.control, re.MULTILINE).group(1))
    shift = float(re.search(r"^  let time = time \+ (\S+)$", job.control, re.MULTILINE).group(1))
    return outcome, points, outcome.points[0].values.get("tq80", math.nan) - clock - shift


# a doubled window runs from the clock's midpoint, half a ramp before its end
HALF_RAMP = arcs.ramp(0.01 * arcs.NS) / 2


@pytest.mark.ngspice
def test_probe_that_has_not_settled_doubles_its_window_up_to_three_times(loaded_bench,
                                                                         monkeypatch):
    full, points, settled = probe_point(loaded_bench, monkeypatch, 20e-9)
    assert full.transients == 1
    # the window from the midpoint, a third and a sixth of the time to 80%,
    # reaches it after two and three doublings
    for part, transients in ((3, 3), (6, 4)):
        short, _, _ = probe_point(loaded_bench, monkeypatch, settled / part - HALF_RAMP)
        assert short.transients == transients
        [(_, _, *figures)] = arcs.probe_figures(short, points)
        [(_, _, *expected)] = arcs.probe_figures(full, points)
        assert figures == pytest.approx(expected, abs=0.05e-12)


@pytest.mark.ngspice
def test_probe_that_three_doublings_do_not_settle_fails(loaded_bench, monkeypatch):
    _, _, settled = probe_point(loaded_bench, monkeypatch, 20e-9)
    # eight times a tenth of the time to 80% ends short of it
    with pytest.raises(JobError, match="point 0 .*has no tq80"):
        probe_point(loaded_bench, monkeypatch, settled / 10 - HALF_RAMP)


def probe_outcome(name, statuses):
    """A probe session of both probe loads of the rise edge, with the given statuses."""
    job = SimpleNamespace(name=name)
    points = [Point(str(k), status, {"tdelay": 0.4e-9 + k * 1e-9, "tq20": 1e-9, "tq80": 1.1e-9})
              for k, status in enumerate(statuses)]
    return Outcome(job, points, {}, 0.0, 0.0, len(points))


def test_plan_windows_checks_each_session_with_its_own_check():
    points = [p for p in arcs.probe_points(PROBE_GRID)]
    plan = {("probe", "rise"): (SimpleNamespace(name="a"), points[:2]),
            ("probe", "fall"): (SimpleNamespace(name="b"), points[2:])}
    outcomes = {"a": probe_outcome("a", ["new", "new"]), "b": probe_outcome("b", ["new", "old"])}
    seen = []

    def check_of(outcome):
        def check(point, edge):
            seen.append((outcome.job.name, point.key, edge))
            if point.status != "new":
                raise JobError(f"{outcome.job.name}: point {point.key} planted")
        return check

    with pytest.raises(JobError, match="b: point 1 planted"):
        arcs.plan_windows(PROBE_GRID, plan, outcomes, "planted", "tdelay", check_of)
    assert seen == [("a", "0", "rise"), ("a", "1", "rise"), ("b", "0", "fall"), ("b", "1", "fall")]
    outcomes["b"] = probe_outcome("b", ["new", "new"])
    windows = arcs.plan_windows(PROBE_GRID, plan, outcomes, "planted", "tdelay", check_of)
    assert windows.after("fall", GREATEST) == pytest.approx(1.4e-9 + 0.1e-9, rel=1e-12)
    with pytest.raises(JobError, match="b: no outcome"):
        arcs.plan_windows(PROBE_GRID, plan, {"a": outcomes["a"]}, "planted", "tdelay", check_of)


# ------------------------------------------------------------------------------
# Times of a constraint point
# ------------------------------------------------------------------------------

LAYOUT_GRID = SimpleNamespace(transition=(0.01, 1.5), load=(0.0005, 0.162058),
                              constraint=(0.01, 1.5), constraint_clock=(0.01, 1.5))
WINDOWS = arcs.Windows((0.0005e-12, 0.162058e-12), {"rise": (0.3e-9, 0.3e-9),
                                                    "fall": (0.3e-9, 0.3e-9)})


def layout_times(job, cases, kind, offsets, tmp_path):
    """tclk, tdata1, tdata2 and tstop of every (case, offset) as the job's deck
    computes them, from ngspice."""
    vectors = "\n".join(line for line in job.control.splitlines()
                        if re.match(r"let p_\w+(\[\d+\])? = ", line))
    times = engine.render(f"ff_{kind}_times.cir", {"guard": engine.spice_number(
        engine.STOP_GUARD_S)})
    lines = ["* layout", "v1 a 0 1", "r1 a 0 1", ".control", "set numdgt=18", vectors]
    for case, offset in offsets:
        # the search sets tclk from p_tclk before each point (arcs.CASE_VALUES)
        lines += [f"let offset = {offset!r}", f"let tclk = p_tclk[{case}]",
                  times.replace("$c", str(case)),
                  "print tclk tdata1 tdata2 tstop"]
    lines += [".endc", ".end"]
    deck = tmp_path / "layout.cir"
    deck.write_text("\n".join(lines) + "\n")
    # ngspice -b exits with 1 on a deck without an analysis, so the count of
    # printed values is the check
    text = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True).stdout
    values = [float(v) for v in re.findall(r"^(?:tclk|tdata1|tdata2|tstop) = (\S+)", text,
                                           re.MULTILINE)]
    assert len(values) == 4 * len(offsets), text
    return [tuple(values[k:k + 4]) for k in range(0, len(values), 4)]


@pytest.mark.ngspice
def test_setup_point_clock_follows_its_offset_and_the_far_point_keeps_the_bracket(bench,
                                                                                  tmp_path):
    bench = dataclasses.replace(bench, windows=WINDOWS)
    job, cases = arcs.constraint_job(bench, "setup", "rise", LAYOUT_GRID)
    ramp = arcs.ramp(0.01e-9)
    first = arcs.PREFIX_LEAD + ramp / 2
    far = max(arcs.BRACKET["setup"][1], arcs.CTOQ_SETUP + ramp)
    least = arcs.PREFIX_LEAD + arcs.CLOCK_LEAD + ramp / 2
    got = layout_times(job, cases, "setup", [(0, far), (0, 0.9e-9), (0, 0.05e-9)], tmp_path)

    # the far point keeps the whole bracket ahead of its clock, a point with
    # a smaller offset moves its clock up to the least clock time
    window = bench.window("rise", arcs.CONSTRAINT_LOAD, arcs.settle_time)
    for (tclk, tdata1, _, tstop), clock, offset in zip(
            got, (first + far, first + 0.9e-9, least), (far, 0.9e-9, 0.05e-9)):
        assert tclk == pytest.approx(clock, abs=1e-18)
        assert tclk - tdata1 == pytest.approx(offset, abs=1e-18)
        end = clock + ramp / 2 + window
        assert end < tstop - engine.STOP_GUARD_S + 1e-18 <= end + 1e-11
    assert got[2][1] > first


@pytest.mark.ngspice
def test_hold_point_keeps_its_clock_and_its_stop_time_follows_its_offset(bench, tmp_path):
    bench = dataclasses.replace(bench, windows=WINDOWS)
    job, cases = arcs.constraint_job(bench, "hold", "fall", LAYOUT_GRID)
    ramp = arcs.ramp(0.01e-9)
    first = arcs.PREFIX_LEAD + ramp / 2
    low, high = arcs.BRACKET["hold"]
    # the data pulse lasts ramp plus HOLD_PULSE at the failing end of the bracket
    clock = first + ramp + arcs.HOLD_PULSE - low
    window = bench.window("rise", arcs.CONSTRAINT_LOAD, arcs.settle_time)
    offsets = [(0, 1.0), (0, -0.05e-9), (0, low), (0, high)]
    got = layout_times(job, cases, "hold", offsets, tmp_path)

    for (tclk, tdata1, tdata2, _), (_, offset) in zip(got, offsets):
        assert (tclk, tdata1) == (pytest.approx(clock, abs=1e-18), pytest.approx(first, abs=1e-18))
        assert tdata2 == pytest.approx(clock + offset, abs=1e-18)
    # far point: the data never leaves, and the stop follows the clock alone
    end = clock + ramp / 2 + window
    assert end < got[0][3] - engine.STOP_GUARD_S + 1e-18 <= end + 1e-11
    assert got[1][3] == got[0][3] and got[2][3] == got[0][3]
    # the passing end's data edge after the clock sets the stop time
    end = clock + high + ramp / 2 + window
    assert end < got[3][3] - engine.STOP_GUARD_S + 1e-18 <= end + 1e-11


def transient_steps(control):
    return re.findall(r"^\s*tran (\S+) ", control, re.MULTILINE)


def test_constraint_points_of_a_flip_flop_take_their_step_and_the_prefix_one_picosecond(bench):
    job, _ = arcs.constraint_job(dataclasses.replace(bench, windows=WINDOWS), "setup", "fall",
                                 LAYOUT_GRID)
    prefix, point = transient_steps(job.control)
    assert float(prefix) == arcs.ARC_STEP
    assert float(point) == arcs.CONSTRAINT_STEP == 2e-12


def test_synchronizer_constraint_points_keep_one_picosecond(setup_sync):
    plan = sync.arc_plan(setup_sync, LAYOUT_GRID)
    job, _ = plan[("hold", "rise")]
    assert [float(step) for step in transient_steps(job.control)] == [arcs.ARC_STEP] * 2


@pytest.fixture
def setup_sync(tmp_path):
    return cell_bench("fs_sync2_1", tmp_path, windows=WINDOWS)


def test_constraint_table_puts_each_case_at_its_row_and_column():
    # three clock transitions by two data transitions, one row per clock transition
    grid = SimpleNamespace(constraint_clock=(0.01, 0.5, 1.5), constraint=(0.01, 1.5))
    cases = [("rise", 0, 1, 0.0, 0.0), ("rise", 1, 0, 0.0, 0.0), ("rise", 2, 1, 0.0, 0.0),
             ("rise", 0, 0, 0.0, 0.0), ("rise", 2, 0, 0.0, 0.0), ("rise", 1, 1, 0.0, 0.0)]
    table = arcs.constraint_table(cases, [2e-12, 3e-12, 6e-12, 1e-12, 5e-12, 4e-12], grid)
    assert table == [[pytest.approx(0.001), pytest.approx(0.002)],
                     [pytest.approx(0.003), pytest.approx(0.004)],
                     [pytest.approx(0.005), pytest.approx(0.006)]]
    with pytest.raises(ValueError):
        arcs.constraint_table(cases, [1e-12] * 5, grid)


def test_constraint_cases_take_the_clock_axis_first():
    grid = SimpleNamespace(constraint_clock=(0.01, 0.5, 1.5), constraint=(0.01, 1.5))
    cases = arcs.constraint_cases(grid)
    assert len(cases) == 2 * 3 * 2
    assert cases[:3] == [("rise", 0, 0, pytest.approx(1e-11), pytest.approx(1e-11)),
                         ("rise", 0, 1, pytest.approx(1e-11), pytest.approx(1.5e-9)),
                         ("rise", 1, 0, pytest.approx(5e-10), pytest.approx(1e-11))]
