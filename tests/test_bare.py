# ==============================================================================
# test_bare.py : bare latch, its kick fixture and its readers
# ==============================================================================

import math
import re

import pytest

from flopsettle import arcs, bare, config, engine, meta, models
from flopsettle.engine import DeckTemplate, JobError, Outcome, Point, spice_number

from conftest import CASES, ROOT

BARE    = CASES / "bare"
NETLIST = ROOT / "cells" / "fs_bare_latch.spice"
CORNER  = "tt_025C_1v80"

CELL = config.Cell(name="fs_bare_latch", netlist="cells/fs_bare_latch.spice", verilog=None,
                   kind="bare", ports=("A", "B", "VGND", "VNB", "VPB", "VPWR"), clock=None,
                   data=None, output=None, capture_edge="none", timed_delay="kick-pair",
                   pair=("A", "B"), hold_state={}, liberty=None)

# planted figures
TAU   = 30e-12
FAR   = 136e-12
EARLY = bare.kick_early(TAU)
WIDTH = meta.bracket_width(TAU)

# Share of the kick's differential left at the release. The switch pulls the
# pair back together, where the free pair would grow it e-fold per tau.
HELD_SHARE = 0.1


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    setup = config.load(ROOT)
    corner = setup.corners[CORNER]
    folder = tmp_path_factory.mktemp("bare")
    netlist = config.cell_netlist(setup, CELL)
    subset = models.build_models(f".lib {setup.kit_library} {corner.process}", [netlist],
                                 folder / "models.spice")
    return arcs.Bench(CELL, corner, setup.options["nominal"], subset, netlist,
                      engine.subckt_table(netlist), folder)


def _outcome(points, results, name="fs_bare_latch/corner/balance_rise"):
    return Outcome(engine.Job(name, ".", ""), points, results, 0.0, 0.0, len(points))


def kicked(key, status, offset, delay, **extra):
    """A point whose kick times follow its offset."""
    kick_a, kick_b = bare.kick_times(offset, EARLY)
    values = {"offset": offset, "delay": delay, "peak": 1.8 if status == "new" else 0.0,
              "tka": kick_a, "tkb": kick_b, **extra}
    return Point(key, status, values)


# ------------------------------------------------------------------------------
# Kick times
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("offset, first", [(5e-12, "A"), (-5e-12, "B"),
                                           (1e-22, "A"), (-1e-22, "B")])
def test_earlier_kick_follows_the_offset_sign(offset, first):
    kick_a, kick_b = bare.kick_times(offset, EARLY)
    earlier, later = (kick_a, kick_b) if first == "A" else (kick_b, kick_a)
    assert earlier == EARLY
    assert later == EARLY + abs(offset) and later > earlier


def test_equal_kick_times_at_zero_offset():
    assert bare.kick_times(0.0, EARLY) == (EARLY, EARLY)


@pytest.mark.parametrize("offset", [5e-12, -5e-12])
def test_swapped_kicks_fail(offset):
    point = kicked("hi", "new", offset, FAR)
    point.values["tka"], point.values["tkb"] = point.values["tkb"], point.values["tka"]
    with pytest.raises(JobError, match="kicks A at"):
        bare.check_kicks(_outcome([point], {"early": EARLY}))


@pytest.mark.parametrize("ulps, passes", [(2, True), (3, False)])
def test_kick_time_off_by_more_than_two_ulps_fails(ulps, passes):
    point = kicked("hi", "new", 5e-12, FAR)
    point.values["tkb"] += ulps * math.ulp(point.values["tkb"])
    outcome = _outcome([point], {"early": EARLY})
    if passes:
        bare.check_kicks(outcome)
    else:
        with pytest.raises(JobError, match="kicks B at"):
            bare.check_kicks(outcome)


def test_session_without_its_earlier_kick_fails():
    with pytest.raises(JobError, match="no time of the earlier kick"):
        bare.check_kicks(_outcome([kicked("hi", "new", 5e-12, FAR)], {}))


def test_pair_node_that_is_no_port_fails():
    cell = config.Cell(**{**CELL.__dict__, "pair": ("A", "X")})
    with pytest.raises(JobError, match="pair node X is not a port"):
        bare.pair_nodes(cell)


# ------------------------------------------------------------------------------
# Far delay
# ------------------------------------------------------------------------------

SECOND = bare.FAR_TAUS * TAU


def far_outcome(status="new", delay=FAR, mirror="old", second=SECOND):
    points = [kicked("far", status, second, delay if status == "new" else 0.0),
              kicked("mirror", mirror, -second, 0.0)]
    return _outcome(points, {"early": EARLY, "second": second}, "fs_bare_latch/corner/far_rise")


def test_far_value_is_the_single_kick_delay():
    assert bare.far_value(far_outcome()) == FAR


@pytest.mark.parametrize("status", ["unresolved", "old"])
def test_far_point_that_does_not_resolve_fails(status):
    with pytest.raises(JobError, match="single kick did not resolve"):
        bare.far_value(far_outcome(status))


def test_far_delay_just_past_the_second_kick_fails():
    assert bare.far_value(far_outcome(delay=SECOND * (1 - 1e-9))) == SECOND * (1 - 1e-9)
    with pytest.raises(JobError, match="not before the second"):
        bare.far_value(far_outcome(delay=SECOND * (1 + 1e-9)))


@pytest.mark.parametrize("mirror", ["new", "unresolved"])
def test_mirror_point_that_is_not_old_fails(mirror):
    with pytest.raises(JobError, match="B kicked first"):
        bare.far_value(far_outcome(mirror=mirror))


def test_far_points_in_another_order_fail():
    outcome = far_outcome()
    outcome.points.reverse()
    with pytest.raises(JobError, match="not far and mirror"):
        bare.far_value(outcome)


def far_columns():
    return engine.parse_columns((engine.DECKS / "bare_far.cir").read_text(), "decks/bare_far.cir")


@pytest.mark.parametrize("case, message", [
    ("far_garbled.out", "value of delay does not parse"),
    ("far_missing_mirror.out", r"missing \['mirror'\]"),
])
def test_garbled_or_short_far_points_file_fails(case, message):
    with pytest.raises(JobError, match=message):
        engine.read_points(BARE / case, far_columns(), keys=["far", "mirror"],
                           results=["early", "second"])


# ------------------------------------------------------------------------------
# Balance search and sweep
# ------------------------------------------------------------------------------

def planted(statuses, hi_status="new", lo_status="old"):
    """A balance search on the zero-centred bracket from the status of each halving."""
    lo, hi = -WIDTH / 2, WIDTH / 2
    points = [kicked("hi", hi_status, hi, FAR if hi_status == "new" else 0.0),
              kicked("lo", lo_status, lo, FAR if lo_status == "new" else 0.0)]
    for number, status in enumerate(statuses, 1):
        offset = (lo + hi) / 2
        delay = FAR + number * 1e-12 if status == "new" else 0.0
        points.append(kicked(f"h{number}", status, offset, delay))
        if status == "new":
            hi = offset
        elif status == "old":
            lo = offset
    return points


def balance_outcome(points, balance, reason, halvings):
    return _outcome(points, {"early": EARLY, "balance": balance, "reason": reason,
                             "halvings": halvings})


def test_balance_search_reads_as_meta_does():
    points = planted(["new", "old", "unresolved"])
    search = bare.balance_values(balance_outcome(points, -WIDTH / 8, 1.0, 3.0))
    assert search["stop"] == "unresolved" and search["halvings"] == 3
    assert search["bracket"] == (-WIDTH / 4, 0.0)


@pytest.mark.parametrize("ends, message", [
    (("old", "old"), "its new end"),
    (("unresolved", "old"), "its new end"),
    (("new", "new"), "its old end"),
    (("new", "unresolved"), "its old end"),
])
def test_bracket_that_does_not_straddle_fails(ends, message):
    points = planted([], *ends)
    with pytest.raises(JobError, match=f"does not straddle, {message}"):
        bare.balance_values(balance_outcome(points, 0.0, 0.0, 0.0))


def test_balance_search_without_its_old_end_fails():
    points = planted(["new", "old", "unresolved"])
    del points[1]
    with pytest.raises(JobError, match="no point at the old end"):
        bare.balance_values(balance_outcome(points, 0.0, 1.0, 3.0))


def test_sweep_point_missing_from_its_plan_fails():
    deltas = [1e-10 / 10 ** (k / 4) for k in range(5)]
    points = [kicked(f"rise_old-{k}", "old", -delta, 0.0, delta=delta)
              for k, delta in enumerate(deltas)]
    outcome = _outcome(points, {"early": EARLY}, "fs_bare_latch/corner/sweep_rise_old")
    assert len(bare.sweep_points(outcome, deltas, "old")) == 5
    del outcome.points[2]
    with pytest.raises(JobError, match="is not number 2"):
        bare.sweep_points(outcome, deltas, "old")


def stop_of(job):
    match = re.search(r"^\s*tran \S+ (\S+)$", job.control, re.MULTILINE)
    return float(match.group(1))


@pytest.mark.parametrize("side, balance", [("new", -50e-12), ("new", 50e-12),
                                           ("old", -50e-12), ("old", 50e-12)])
def test_sweep_runs_past_its_largest_offset(bench, side, balance):
    deltas = [100e-12, 30e-12]
    sign = 1 if side == "new" else -1
    largest = max(abs(balance + sign * delta) for delta in deltas)
    for plan in (deltas, deltas[::-1]):
        job = bare.sweep_job(bench, "rise", balance, plan, TAU, FAR, side)
        assert stop_of(job) == arcs.stop_time(EARLY + largest + FAR + meta.WINDOW_TAUS * TAU)


@pytest.mark.parametrize("balance, largest", [(-50e-12, 50e-12), (50e-12, 60e-12)])
def test_window_runs_past_its_largest_offset(bench, balance, largest):
    job = bare.window_job(bench, "rise", balance, FAR, [5 * TAU], 1e-22, 10e-12, TAU)
    assert stop_of(job) == arcs.stop_time(EARLY + largest + FAR + meta.WINDOW_TAUS * TAU)


# ------------------------------------------------------------------------------
# Fixture in ngspice
# ------------------------------------------------------------------------------

def test_cell_is_a_symmetric_pair():
    _, lines = engine.subckt_table(NETLIST.read_text())["fs_bare_latch"]
    rows = {line.split()[0]: line.split()[1:] for line in lines}
    assert rows["X1"][:3] == ["B", "A", "VGND"] and rows["X3"][:3] == ["A", "B", "VGND"]
    assert rows["X2"][:3] == ["B", "A", "VPWR"] and rows["X4"][:3] == ["A", "B", "VPWR"]
    assert rows["X1"][4:] == rows["X3"][4:] and rows["X2"][4:] == rows["X4"][4:]

    # A and B are end diffusions, and each strip shares its supply node
    for words in rows.values():
        values = {key: float(value) for key, value in (word.split("=") for word in words[5:])}
        width = values["w"]
        assert (values["ad"], values["pd"]) == pytest.approx((0.26 * width, 2 * (width + 0.26)))
        assert (values["as"], values["ps"]) == pytest.approx((0.135 * width, width + 0.27))


def test_switch_holds_the_pair_until_its_release(bench, tmp_path):
    values = bare.fixture_values(bench, "rise")
    stop = arcs.stop_time(bare.kick_early(TAU) + bare.FAR_TAUS * TAU)
    control = DeckTemplate((BARE / "release.cir").read_text()).substitute({
        **values, "kick_held": spice_number(bare.RELEASE / 4), "kick_free": spice_number(EARLY),
        "step": spice_number(meta.STEP_FLOOR), "stop": spice_number(stop)})
    job = engine.Job("release", tmp_path / "release", control,
                     {"point.cir": engine.render("bare_kick_tb.cir", values),
                      "cell.spice": bench.netlist},
                     keys=["0"], columns=engine.parse_columns(control, BARE / "release.cir"))
    found = engine.run_job(job).points[0].values
    print(f"\nA - B at most {found['kicked'] / 1e-3:.3g} mV after A's kick, "
          f"{found['held'] / 1e-6:.3g} uV at the release, {found['final']:.4f} V at the end")

    # A's kick under the switch leaves no decision, and B's kick after the release sets B high
    assert found["kicked"] > 1e-3
    assert found["held"] < HELD_SHARE * found["kicked"]
    assert found["final"] <= -0.8 * bench.vdd


@pytest.mark.parametrize("direction", bare.DIRECTIONS)
def test_earlier_kick_decides_at_either_sign(bench, direction):
    outcome = engine.run_job(bare.far_job(bench, direction, TAU))
    statuses = {point.key: point.status for point in outcome.points}
    t_far = bare.far_value(outcome)
    print(f"\n{direction}: t_far {t_far / 1e-12:.2f} ps, {statuses}")
    assert statuses == {"far": "new", "mirror": "old"}
    assert 0 < t_far < bare.FAR_TAUS * TAU
