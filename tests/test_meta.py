# ==============================================================================
# test_meta.py : metastability jobs and their derivations
# ==============================================================================

import math

import pytest

from flopsettle import arcs, config, engine, fit, meta
from flopsettle.engine import JobError, Outcome, Point

from conftest import CASES, judge

CELL   = "sky130_fd_sc_hd__dfxtp_1"
CORNER = "tt_025C_1v80"

# planted searches
TAU    = 46e-12
FAR    = 0.2e-9
NEW    = 200e-12
OLD    = -100e-12

# resolution symmetry limit
SYMMETRY = 0.01


@pytest.fixture(scope="module")
def bench(setup, tt_models, tmp_path_factory):
    cell = setup.cells[CELL]
    netlist = config.cell_netlist(setup, cell)
    return arcs.Bench(cell, setup.corners[CORNER], setup.options["nominal"], tt_models, netlist,
                      engine.subckt_table(netlist), tmp_path_factory.mktemp("meta"))


def _outcome(points, results, name="cell/corner/balance_rise"):
    return Outcome(engine.Job(name, ".", ""), points, results, 0.0, 0.0, len(points))


# ------------------------------------------------------------------------------
# Resolution
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def master_steps(bench):
    outcome = engine.run_job(meta.resolution_job(bench, "master"))
    values = meta.resolution_values(outcome, bench.vdd)
    print(f"\nsaddle {values['saddle'][0]:.6f} V, {values['saddle'][1]:.6f} V; "
          f"{outcome.transients} transients, ngspice {outcome.analysis_s:.1f} s")
    return {(step["dv"], step["sign"]): step["time"] for step in values["steps"]}


def test_both_polarities_at_10uV_resolve_in_equal_times(master_steps):
    plus, minus = master_steps[(meta.STEP_LOW, 1)], master_steps[(meta.STEP_LOW, -1)]
    error = abs(plus - minus) / min(plus, minus)
    print(f"\n+10 uV {plus / 1e-12:.2f} ps, -10 uV {minus / 1e-12:.2f} ps, {100 * error:.2f}%")
    misses = [f"{100 * error:.2f}% apart"] if error > SYMMETRY else []
    judge("bench:meta:resolution:pair_10uV", misses)


def test_both_polarities_resolve_alike(master_steps):
    steps = master_steps

    # The large swing from mid-supply to VDD/2 apart is not symmetric, so each
    # polarity is timed from its own 10 mV step. An offset saddle would still
    # show, because its share grows tenfold per decade of dV.
    grown = {}
    for polarity in (1, -1):
        grown[polarity] = steps[(meta.STEP_LOW, polarity)] - steps[(meta.STEP_HIGH, polarity)]
        print(f"polarity {polarity:+d}: 10 uV at {steps[(meta.STEP_LOW, polarity)] / 1e-12:.2f} ps, "
              f"{grown[polarity] / 1e-12:.2f} ps past 10 mV")
    assert abs(grown[1] - grown[-1]) <= SYMMETRY * max(grown.values()), grown


def test_tau_of_each_polarity_agrees(master_steps):
    taus = {}
    for polarity in (1, -1):
        # fit_resolution fits the + steps, so the - steps are offered as +
        steps = [{"dv": dv, "sign": sign * polarity, "time": time}
                 for (dv, sign), time in master_steps.items()]
        taus[polarity] = fit.fit_resolution(steps, f"polarity {polarity:+d}").tau
    spread = abs(taus[1] - taus[-1]) / max(taus.values())
    print(f"\ntau + {taus[1] / 1e-12:.3f} ps, - {taus[-1] / 1e-12:.3f} ps, {100 * spread:.2f}% apart")
    assert spread <= SYMMETRY, taus


def test_saddle_outside_its_band_fails():
    points = [Point("size0", "new", {"dv": 0.01, "polarity": 1.0, "tres": 2e-10})]
    outcome = _outcome(points, {"saddle_a": 1.7, "saddle_b": 0.1}, "cell/corner/resolution_master")
    with pytest.raises(JobError, match="saddle"):
        meta.resolution_values(outcome, 1.8)


# ------------------------------------------------------------------------------
# Balance search
# ------------------------------------------------------------------------------

def test_bracket_far_from_balance_fails(bench):
    job = meta.balance_job(bench, "rise", -1.0e-9, TAU, FAR)
    outcome = engine.run_job(job)
    with pytest.raises(JobError, match="does not straddle, its new end"):
        meta.balance_values(outcome)


def planted(statuses, lo=OLD, hi=NEW):
    """A balance search from the status of each halving."""
    points = [Point("hi", "new", {"offset": hi, "delay": FAR, "peak": 1.8}),
              Point("lo", "old", {"offset": lo, "delay": 0.0, "peak": 0.0})]
    for number, status in enumerate(statuses, 1):
        offset = (lo + hi) / 2
        delay = FAR + number * 1e-12 if status == "new" else 0.0
        points.append(Point(f"h{number}", status, {"offset": offset, "delay": delay, "peak": 0.0}))
        if status == "new":
            hi = offset
        elif status == "old":
            lo = offset
    return points


def offset_of(points, key):
    return next(point.values["offset"] for point in points if point.key == key)


def session(points, search, **changes):
    codes = {name: code for code, name in meta.REASONS.items()}
    results = {"balance": search["balance"], "reason": float(codes[search["stop"]]),
               "halvings": float(search["halvings"])}
    results.update(changes)
    return _outcome(points, results)


@pytest.mark.parametrize("width, stop", [(0.99e-22 * 2 ** 4, "bracket"), (1.01e-22 * 2 ** 4, None)])
def test_bracket_just_below_its_stop_ends_the_search(width, stop):
    points = planted(["new", "old", "new", "old"], lo=0.0, hi=width)
    if stop:
        search = meta.balance_search(points, "planted")
        assert (search["stop"], search["halvings"]) == (stop, 4)
        assert search["bracket"][1] - search["bracket"][0] < meta.BRACKET_STOP
    else:
        with pytest.raises(JobError, match="no stop reason"):
            meta.balance_search(points, "planted")


def test_unresolved_point_stops_at_its_offset():
    points = planted(["new", "old", "unresolved"])
    search = meta.balance_search(points, "planted")
    assert search["stop"] == "unresolved"
    assert search["balance"] == offset_of(points, "h3")


def test_seventy_halvings_end_the_search():
    # A bracket of 0.2 s closing on zero keeps its width in double precision
    # and is still wider than the bracket stop after 70 halvings.
    wide = {"lo": -0.1, "hi": 0.1}
    points = planted(["new"] + ["old"] * 69, **wide)
    search = meta.balance_search(points, "planted")
    assert search["stop"] == "limit"
    assert search["bracket"][1] - search["bracket"][0] > meta.BRACKET_STOP
    with pytest.raises(JobError, match="past the stop"):
        meta.balance_search(planted(["new"] + ["old"] * 70, **wide), "planted")


def test_session_result_must_match_its_points():
    points = planted(["new", "old", "unresolved"])
    search = meta.balance_search(points, "planted")
    assert meta.balance_values(session(points, search))["stop"] == "unresolved"
    with pytest.raises(JobError, match="session gives balance"):
        meta.balance_values(session(points, search, balance=2 * search["balance"]))
    with pytest.raises(JobError, match="session gives stop"):
        meta.balance_values(session(points, search, reason=3.0))


def test_search_without_a_stop_fails():
    with pytest.raises(JobError, match="no stop reason"):
        meta.balance_search(planted(["new", "old"]), "planted")


# ------------------------------------------------------------------------------
# Sweep and window
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("tau, bracket, side, top, bottom", [
    (46e-12, 2e-22, "new", 100e-12, 2e-22),
    (80e-12, 3e-20, "new", 160e-12, 3e-20),
    (80e-12, 3e-20, "old", 160e-12, 3e-20),
    (46e-12, 1e-24, "new", 100e-12, 1e-22),
])
def test_sweep_deltas_spacing_and_ends(tau, bracket, side, top, bottom):
    deltas = meta.sweep_deltas(tau, bracket, side)
    per_decade = {"new": 8, "old": 4}[side]
    assert deltas[0] == top and deltas[-1] == bottom
    steps = [math.log10(first / second) for first, second in zip(deltas, deltas[1:])]
    assert len(deltas) == math.ceil(per_decade * math.log10(top / bottom)) + 1
    assert max(steps) - min(steps) < 1e-9
    assert 1 / (per_decade + 1) < steps[0] <= 1 / per_decade


def test_sweep_with_bracket_above_its_top_fails():
    with pytest.raises(JobError, match="not below"):
        meta.sweep_deltas(46e-12, 200e-12)
    with pytest.raises(JobError, match="must be positive"):
        meta.sweep_deltas(46e-12, 0.0)


def _sweep(statuses, group="rise"):
    deltas = [1e-10 / 10 ** (k / 8) for k in range(6)]
    points = [Point(f"{group}-{k}", status,
                    {"offset": 0.0, "delay": 3e-10 if status == "new" else 0.0, "peak": 0.0,
                     "delta": deltas[k]})
              for k, status in enumerate(statuses)]
    return _outcome(points, {}, f"cell/corner/sweep_{group}"), deltas


def test_sweep_stops_after_two_misses_in_a_row():
    outcome, deltas = _sweep(["new", "old", "new", "old", "unresolved"])
    points = meta.sweep_points(outcome, deltas, "new")
    assert [point["status"] for point in points] == ["new", "old", "new", "old", "unresolved"]
    assert points[1]["delay"] == 0.0 and points[2]["delta"] == deltas[2]


@pytest.mark.parametrize("statuses, message", [
    (["new", "old", "old", "new"], "runs past 2 points"),
    (["new", "new", "old"], "3 of 6 points with no stop"),
])
def test_sweep_that_breaks_its_stop_rule_fails(statuses, message):
    outcome, deltas = _sweep(statuses)
    with pytest.raises(JobError, match=message):
        meta.sweep_points(outcome, deltas, "new")


def test_old_side_runs_every_point():
    outcome, deltas = _sweep(["old"] * 6, "rise_old")
    assert len(meta.sweep_points(outcome, deltas, "old")) == 6
    outcome, deltas = _sweep(["old"] * 3, "rise_old")
    with pytest.raises(JobError, match="3 of 6 points with no stop"):
        meta.sweep_points(outcome, deltas, "old")


def test_sweep_point_off_its_plan_fails():
    outcome, deltas = _sweep(["new"] * 6)
    with pytest.raises(JobError, match="point rise-3 ran delta"):
        meta.sweep_points(outcome, deltas[:3] + [deltas[3] * 1.001] + deltas[4:], "new")


def test_window_bracket_must_straddle():
    points = [Point("low", "new", {"offset": 0.0, "delay": 3e-10, "peak": 1.8, "delta": 1e-20}),
              Point("high", "new", {"offset": 0.0, "delay": 2e-10, "peak": 1.8, "delta": 1e-10})]
    results = {"t_far": 2e-10, "time0": 2e-10, "delta0": 0.0}
    with pytest.raises(JobError, match="low end is not above"):
        meta.window_values(_outcome(points, results, "cell/corner/window_rise"))


def test_window_low_end_exactly_at_t_far_plus_t_r_fails():
    t_far, t_r, low_delay = 2e-10, 1e-10, 3e-10
    assert t_far + t_r == low_delay
    points = [Point("low", "new", {"offset": 0.0, "delay": low_delay, "peak": 1.8,
                                   "delta": 1e-20}),
              Point("high", "new", {"offset": 0.0, "delay": 2e-10, "peak": 1.8, "delta": 1e-10})]
    results = {"t_far": t_far, "time0": t_r, "delta0": 0.0}
    with pytest.raises(JobError, match="low end is not above"):
        meta.window_values(_outcome(points, results, "cell/corner/window_rise"))


def two_searches(second_low_delay_ok):
    """A session of two times, 100 ps and 150 ps past t_far = 200 ps, whose first search
    ends in one halving; the second's bracket straddles when second_low_delay_ok."""
    low_delay = 400e-12 if second_low_delay_ok else 320e-12
    points = [Point("low", "new", {"offset": 0.0, "delay": low_delay, "peak": 1.8,
                                   "delta": 1e-20}),
              Point("high", "new", {"offset": 0.0, "delay": 2e-10, "peak": 1.8, "delta": 1e-10}),
              Point("0-1", "new", {"offset": 0.0, "delay": 2.5e-10, "peak": 1.8,
                                   "delta": math.sqrt(1e-20 * 1e-10)})]
    # the halving's 250 ps lies below the 300 ps target, so the search ends between
    # 1e-20 s and the halving's delta
    results = {"t_far": 2e-10, "time0": 1e-10,
               "delta0": math.sqrt(1e-20 * math.sqrt(1e-20 * 1e-10)),
               "time1": 1.5e-10, "delta1": 0.0}
    return points, results


def test_window_search_that_fails_costs_its_time_and_the_later_ones(monkeypatch):
    # one halving ends the first search, by a ratio limit of 1e10 for the planted bracket
    monkeypatch.setattr(meta, "WINDOW_RATIO", 1e10)
    points, results = two_searches(False)
    outcome = _outcome(points, results, "cell/corner/window_rise")
    values = meta.window_values(outcome, partial=True)
    assert values[0] == {"t_r": 1e-10, "delta": results["delta0"]}
    assert values[1]["t_r"] == 1.5e-10
    assert "t_r 150 ps: bracket does not straddle, delay at its low end" in values[1]["error"]
    with pytest.raises(JobError, match="t_r 150 ps: bracket does not straddle"):
        meta.window_values(outcome)


def test_window_search_that_fails_first_leaves_every_time_unsearched():
    points, results = two_searches(True)
    points[0] = Point("low", "new", {"offset": 0.0, "delay": 2.5e-10, "peak": 1.8,
                                     "delta": 1e-20})
    values = meta.window_values(_outcome(points[:2], results, "cell/corner/window_rise"),
                                partial=True)
    assert "t_r 100 ps: bracket does not straddle" in values[0]["error"]
    assert values[1] == {"t_r": 1.5e-10, "error": "cell/corner/window_rise: not searched, the "
                         "session ended at the search of t_r 100 ps"}


# ------------------------------------------------------------------------------
# Length of the points past a falling edge
# ------------------------------------------------------------------------------

CLOCK_HIGH = FAR + 3 * TAU


def point_stop(job):
    """The stop time of the job's point transient."""
    [line] = [line for line in job.control.splitlines()
              if line.strip().startswith("tran") and line.strip().endswith("uic")]
    return float(line.split()[2])


def edge_jobs(bench, tau_slave):
    return [meta.balance_job(bench, "rise", 0.0, TAU, FAR, CLOCK_HIGH, "edge", tau_slave),
            meta.window_job(bench, "rise", 0.0, FAR, [7 * TAU], 1e-20, 1e-10, TAU, CLOCK_HIGH,
                            "edge", "new", tau_slave)]


def test_slave_slower_than_its_master_sizes_the_points_past_the_edge(bench):
    # a planted slave loop 1.5 times slower than its master: every point runs
    # WINDOW_TAUS of the slave's tau past t_far, 25 times 0.5 TAU longer
    for fast, slow in zip(edge_jobs(bench, None), edge_jobs(bench, 1.5 * TAU)):
        assert point_stop(slow) - point_stop(fast) == pytest.approx(
            meta.WINDOW_TAUS * 0.5 * TAU, abs=1e-11)
        # the clock's place and the step follow the master's tau alone
        assert fast.control.replace(f"{point_stop(fast):.17g}", "") == \
            slow.control.replace(f"{point_stop(slow):.17g}", "")


@pytest.fixture(scope="module")
def slow_slave(setup, tt_models, tmp_path_factory):
    """The bench of the planted cell whose slave loop is 1.5 times slower than its master."""
    import dataclasses
    root = tmp_path_factory.mktemp("slow_slave")
    (root / "cells").mkdir()
    (root / "cells" / "fs_slow_slave_dff_1.spice").write_text(
        (CASES / "meta" / "fs_slow_slave_dff_1.spice").read_text())
    cell = dataclasses.replace(setup.cells["fs_tg_dff_1"], name="fs_slow_slave_dff_1",
                               netlist="cells/fs_slow_slave_dff_1.spice")
    netlist = config.cell_netlist(dataclasses.replace(setup, root=root), cell)
    return arcs.Bench(cell, setup.corners[CORNER], setup.options["nominal"], tt_models, netlist,
                      engine.subckt_table(netlist), root / "runs")


def test_planted_slave_is_one_and_a_half_times_slower(slow_slave):
    taus = {}
    for loop in ("master", "slave"):
        outcome = engine.run_job(meta.resolution_job(slow_slave, loop))
        values = meta.resolution_values(outcome, slow_slave.vdd)
        taus[loop] = fit.fit_resolution(values["steps"], loop).tau
    # 87.8 ps against 58.4 ps when the case was made
    assert taus["slave"] / taus["master"] == pytest.approx(1.5, abs=0.05)


def test_slave_faster_than_its_master_keeps_the_masters_length(bench):
    for master, slave in zip(edge_jobs(bench, None), edge_jobs(bench, 0.8 * TAU)):
        assert point_stop(slave) == point_stop(master)


def test_slave_tau_with_the_clock_high_fails(bench):
    with pytest.raises(JobError, match="this clock stays high"):
        meta.window_job(bench, "rise", 0.0, FAR, [7 * TAU], 1e-20, 1e-10, TAU,
                        tau_slave=1.5 * TAU)


@pytest.mark.parametrize("tau_slave", [0.0, -TAU])
def test_slave_tau_not_above_zero_fails(bench, tau_slave):
    with pytest.raises(JobError, match="slave tau"):
        meta.balance_job(bench, "rise", 0.0, TAU, FAR, CLOCK_HIGH, "edge", tau_slave)


# ------------------------------------------------------------------------------
# Points file
# ------------------------------------------------------------------------------

def balance_columns():
    text = (engine.DECKS / "meta_balance.cir").read_text()
    return engine.parse_columns(text, "decks/meta_balance.cir")


def test_missing_points_file_fails(tmp_path):
    with pytest.raises(JobError, match="no points file"):
        engine.read_points(tmp_path / "points.out", balance_columns())


@pytest.mark.parametrize("case, message", [
    ("garbled_value.out", "value of delay does not parse"),
    ("missing_result.out", "no result halvings"),
    ("missing_column.out", "point h1 .new. has no peak"),
])
def test_garbled_points_file_fails(case, message):
    with pytest.raises(JobError, match=message):
        engine.read_points(CASES / "meta" / case, balance_columns(),
                           results=["balance", "reason", "halvings"])
