# ==============================================================================
# test_meta.py : metastability jobs and their derivations
# ==============================================================================

import math

import pytest

from flopsettle import arcs, config, engine, meta
from flopsettle.engine import JobError, Outcome, Point

from conftest import CASES, judge

CELL   = "sky130_fd_sc_hd__dfxtp_1"
CORNER = "tt_025C_1v80"

# planted searches
TAU    = 46e-12
GROWTH = meta.growth_limit(TAU)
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
        meta.balance_values(outcome, TAU)


def planted(steps):
    """A balance search from (status, growth over the last new delay) pairs."""
    lo, hi, previous = OLD, NEW, FAR
    points = [Point("hi", "new", {"offset": hi, "delay": FAR, "peak": 1.8}),
              Point("lo", "old", {"offset": lo, "delay": 0.0, "peak": 0.0})]
    for number, (status, growth) in enumerate(steps, 1):
        offset = (lo + hi) / 2
        delay = previous + growth if status == "new" else 0.0
        points.append(Point(f"h{number}", status, {"offset": offset, "delay": delay, "peak": 0.0}))
        if status == "new":
            hi, previous = offset, delay
        elif status == "old":
            lo = offset
    return points


def offset_of(points, key):
    return next(point.values["offset"] for point in points if point.key == key)


def session(points, search, **changes):
    codes = {name: code for code, name in meta.REASONS.items()}
    results = {"balance": search["balance"], "floor": search["floor"],
               "reason": float(codes[search["stop"]]), "halvings": float(search["halvings"])}
    results.update(changes)
    return _outcome(points, results)


@pytest.mark.parametrize("factor, good", [(1 + 1e-6, "h2"), (1 - 1e-6, "h1")])
def test_growth_just_past_half_of_tau_ln2_follows_the_law(factor, good):
    flat = 3 if good == "h2" else 2
    points = planted([("new", 2 * GROWTH), ("new", factor * GROWTH)] + [("new", 0.1 * GROWTH)] * flat)
    search = meta.balance_search(points, TAU, "planted")
    assert search["floor"] == offset_of(points, good) - search["balance"]
    assert (search["stop"], search["halvings"]) == ("floor", 2 + flat)


def test_unequal_growths_in_both_orders():
    large_first = planted([("new", 3 * GROWTH)] + [("new", 0.2 * GROWTH)] * 3)
    search = meta.balance_search(large_first, TAU, "planted")
    assert (search["stop"], search["halvings"]) == ("floor", 4)
    assert search["floor"] == offset_of(large_first, "h1") - search["balance"]

    small_first = planted([("new", 0.2 * GROWTH), ("new", 3 * GROWTH)] + [("new", 0.2 * GROWTH)] * 3)
    search = meta.balance_search(small_first, TAU, "planted")
    assert (search["stop"], search["halvings"]) == ("floor", 5)
    assert search["floor"] == offset_of(small_first, "h2") - search["balance"]


def test_old_points_do_not_break_a_flat_row():
    points = planted([("new", 0.2 * GROWTH), ("old", 0), ("new", 0.2 * GROWTH), ("old", 0),
                      ("new", 0.2 * GROWTH)])
    search = meta.balance_search(points, TAU, "planted")
    assert (search["stop"], search["halvings"]) == ("floor", 5)
    assert search["floor"] == NEW - search["balance"]


def test_unresolved_point_stops_at_its_offset():
    points = planted([("new", 2 * GROWTH), ("old", 0), ("unresolved", 0)])
    search = meta.balance_search(points, TAU, "planted")
    assert search["stop"] == "unresolved"
    assert search["balance"] == offset_of(points, "h3")


def test_seventy_halvings_end_the_search():
    points = planted([("new" if number % 2 else "old", 2 * GROWTH) for number in range(70)])
    assert meta.balance_search(points, TAU, "planted")["stop"] == "limit"
    with pytest.raises(JobError, match="past the stop"):
        meta.balance_search(planted([("new", 2 * GROWTH), ("old", 0)] * 36), TAU, "planted")


def test_session_result_must_match_its_points():
    points = planted([("new", 3 * GROWTH)] + [("new", 0.2 * GROWTH)] * 3)
    search = meta.balance_search(points, TAU, "planted")
    assert meta.balance_values(session(points, search), TAU)["stop"] == "floor"
    with pytest.raises(JobError, match="session gives floor"):
        meta.balance_values(session(points, search, floor=2 * search["floor"]), TAU)
    with pytest.raises(JobError, match="session gives stop"):
        meta.balance_values(session(points, search, reason=3.0), TAU)


def test_search_without_a_stop_fails():
    points = planted([("new", 2 * GROWTH), ("new", 0.2 * GROWTH)])
    with pytest.raises(JobError, match="no stop reason"):
        meta.balance_search(points, TAU, "planted")


# ------------------------------------------------------------------------------
# Sweep and window
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("tau, floor, top", [(46e-12, 2e-22, 100e-12), (80e-12, 3e-20, 160e-12)])
def test_sweep_deltas_spacing_and_ends(tau, floor, top):
    deltas = meta.sweep_deltas(tau, floor)
    assert deltas[0] == top and deltas[-1] == 10 * floor
    steps = [math.log10(first / second) for first, second in zip(deltas, deltas[1:])]
    assert len(deltas) == math.ceil(8 * math.log10(top / (10 * floor))) + 1
    assert max(steps) - min(steps) < 1e-9
    assert 1 / 9 < steps[0] <= 1 / 8


def test_sweep_with_floor_above_its_top_fails():
    with pytest.raises(JobError, match="not below"):
        meta.sweep_deltas(46e-12, 20e-12)


def test_sweep_point_that_did_not_capture_fails():
    points = [Point("rise-0", "new", {"offset": 1e-10, "delay": 2e-10, "peak": 1.8, "delta": 1e-10}),
              Point("rise-1", "old", {"offset": 1e-11, "delay": 0.0, "peak": 0.0, "delta": 1e-11})]
    with pytest.raises(JobError, match="rise-1 .* is old, not new"):
        meta.sweep_values(_outcome(points, {}, "cell/corner/sweep_rise"))


def test_window_bracket_must_straddle():
    points = [Point("low", "new", {"offset": 0.0, "delay": 3e-10, "peak": 1.8, "delta": 1e-20}),
              Point("high", "new", {"offset": 0.0, "delay": 2e-10, "peak": 1.8, "delta": 1e-10})]
    results = {"t_far": 2e-10, "time0": 2e-10, "delta0": 0.0}
    with pytest.raises(JobError, match="low end is not above"):
        meta.window_values(_outcome(points, results, "cell/corner/window_rise"))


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
                           results=["balance", "floor", "reason", "halvings"])


# ------------------------------------------------------------------------------
# Sweep floor
# ------------------------------------------------------------------------------

def _sweep(delays, statuses=None):
    statuses = statuses or ["new"] * len(delays)
    deltas = [1e-12 / 1.5 ** k for k in range(len(delays))]
    points = [Point(f"rise-{k}", status, {"delta": delta, "delay": delay})
              for k, (delta, delay, status) in enumerate(zip(deltas, delays, statuses))]
    return _outcome(points, {}, "cell/corner/sweep_rise"), deltas


def test_sweep_following_the_law_has_no_floor():
    outcome, _ = _sweep([200e-12, 210e-12, 229e-12, 248e-12])
    assert meta.sweep_floor(outcome, TAU) is None


def test_small_dip_near_the_knee_is_no_floor():
    outcome, _ = _sweep([200e-12, 199e-12, 205e-12, 224e-12])
    assert meta.sweep_floor(outcome, TAU) is None


def test_drop_just_past_half_the_law_growth_is_the_floor():
    half = 0.5 * TAU * math.log(1.5)
    outcome, deltas = _sweep([400e-12, 400e-12 - 1.01 * half, 430e-12])
    assert meta.sweep_floor(outcome, TAU) == deltas[1]
    outcome, _ = _sweep([400e-12, 400e-12 - 0.99 * half, 430e-12])
    assert meta.sweep_floor(outcome, TAU) is None


def test_first_point_that_does_not_capture_is_the_floor():
    outcome, deltas = _sweep([400e-12, 420e-12, 0.0, 460e-12], ["new", "new", "old", "new"])
    assert meta.sweep_floor(outcome, TAU) == deltas[2]
