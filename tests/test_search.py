# ==============================================================================
# test_search.py : the seeded secant constraint search on table-driven curves
# ==============================================================================

import math

import pytest

from flopsettle import arcs, engine
from flopsettle.engine import JobError, compose

from conftest import CASES

PS = 1e-12
FAR_DELAY = 200 * PS

# bracket and far point of every case, in the flip-flop setup search's places
FLOOR, CEILING = arcs.BRACKET["setup"]
FAR_OFFSET = 1.0167e-9


def regeneration(balance=50 * PS, knee=10 * PS, tau=50 * PS):
    """Rows (offset, delay, captures) of a delay that grows as the data nears balance."""
    rows = [(-2e-9, FAR_DELAY, 0)]
    for distance in [1e-3 * 1.25 ** n * PS for n in range(80)]:
        offset = balance + distance
        if offset > 3e-9:
            break
        rows.append((offset, FAR_DELAY + tau * math.log1p(knee / distance), 1))
    rows.append((3.5e-9, FAR_DELAY, 1))
    return sorted(rows)


def splice(rows, low, high, replacement):
    """rows with every row between low and high replaced."""
    return sorted([row for row in rows if not low <= row[0] <= high] + replacement)


def delay_at(rows, offset):
    """The table's status and delay at an offset, as the point fragment reads it."""
    k = 0
    while k < len(rows) - 2 and offset >= rows[k + 1][0]:
        k += 1
    (x0, y0, captured), (x1, y1, _) = rows[k], rows[k + 1]
    return captured, y0 + (offset - x0) * (y1 - y0) / (x1 - x0)


def crossing(rows, shift):
    """The least offset above which every point passes, for a case moved by shift."""
    limit = arcs.DEGRADE * delay_at(rows, FAR_OFFSET - shift)[1]

    def passes(offset):
        captured, delay = delay_at(rows, offset - shift)
        return captured and delay <= limit

    low, high = FLOOR, CEILING
    assert passes(high) and not passes(low)
    while high - low > 1e-19:
        middle = (low + high) / 2
        if passes(middle):
            high = middle
        else:
            low = middle
    return high


def run(tmp_path, rows, shifts, top=CEILING, seeds=None):
    """One session over a case a shift, each on the rows moved by its shift; the passing
    end may climb to top, and seeds centres the brackets."""
    cases = [("rise", number // 2, number % 2, 0.0, 0.0) for number in range(len(shifts))]
    vectors = "\n".join([
        compose("tx", [row[0] for row in rows]),
        compose("ty", [row[1] for row in rows]),
        compose("tc", [row[2] for row in rows]),
        compose("p_shift", shifts),
        compose("p_far", [FAR_OFFSET] * len(cases)),
        compose("p_lo", [FLOOR] * len(cases)),
        compose("p_hi", [CEILING] * len(cases)),
        compose("p_top", [top] * len(cases)),
        arcs.seed_vectors(cases, seeds),
    ])
    point = engine.DeckTemplate((CASES / "search" / "table_point.cir").read_text()).substitute(
        degrade=f"{arcs.DEGRADE:g}")
    search = arcs.search_block(cases, "", point)
    control = engine.DeckTemplate((CASES / "search" / "table_search.cir").read_text()).substitute(
        vectors=vectors, search=search)
    job = engine.Job("table/search", tmp_path / "search", control, keys=None,
                     results=[f"c{k}" for k in range(len(cases))],
                     columns=engine.parse_columns(control, "table_search.cir"))
    outcome = engine.run_job(job)
    return outcome, arcs.constraint_values(outcome, cases)


def per_case(outcome):
    counts = {}
    for point in outcome.points:
        case = int(point.key.partition("-")[0])
        counts[case] = counts.get(case, 0) + 1
    return counts


# ------------------------------------------------------------------------------
# Curves that end inside the bracket
# ------------------------------------------------------------------------------

SHIFTS = [0.0, 150 * PS, -40 * PS, 113 * PS]

CURVES = {
    "plain": regeneration(),

    # a stretch that passes with almost no margin, right above the crossing
    "flat": splice(regeneration(), 71 * PS, 130 * PS,
                   [(71 * PS, 219.99 * PS, 1), (130 * PS, 219.99 * PS, 1)]),

    # the delay jumps past the limit at 80 ps
    "step": splice(regeneration(), 79 * PS, 90 * PS,
                   [(79 * PS, 240 * PS, 1), (80 * PS, 240 * PS, 1), (80.0001 * PS, 205 * PS, 1),
                    (90 * PS, 204 * PS, 1)]),

    # a stretch of the failing side that does not capture
    "hole": splice(regeneration(), 55 * PS, 66 * PS,
                   [(55 * PS, 260 * PS, 0), (66 * PS, 228 * PS, 1)]),
}


@pytest.mark.parametrize("name", CURVES)
def test_search_ends_inside_the_resolution(tmp_path, name):
    rows = CURVES[name]
    outcome, values = run(tmp_path, rows, SHIFTS)

    # ngspice and Python interpolate the table with different rounding
    for shift, value in zip(SHIFTS, values):
        assert -1e-18 <= value - crossing(rows, shift) < arcs.RESOLUTION
    assert all(count <= arcs.HALVINGS + 3 for count in per_case(outcome).values())


def test_seeded_cases_take_fewer_points_than_bisection(tmp_path):
    outcome, _ = run(tmp_path, CURVES["plain"], SHIFTS)
    counts = per_case(outcome)

    # a bisection of the whole bracket takes the far point, both ends and 14 halvings
    bisection = 3 + math.ceil(math.log2((CEILING - FLOOR) / arcs.RESOLUTION))
    assert counts[3] < bisection / 2
    assert sum(counts.values()) < 0.75 * bisection * len(counts)


@pytest.mark.parametrize("miss", [0.0, 3 * PS, -70 * PS, 400 * PS])
def test_fixed_seeds_centre_every_bracket(tmp_path, miss):
    # each seed lies miss from its case's crossing, as a table value does
    # from the search that checks it
    rows = CURVES["plain"]
    seeds = [crossing(rows, shift) + miss for shift in SHIFTS]
    outcome, values = run(tmp_path, rows, SHIFTS, seeds=seeds)
    for shift, value in zip(SHIFTS, values):
        assert -1e-18 <= value - crossing(rows, shift) < arcs.RESOLUTION

    # the first case, unseeded among grid cases, is seeded here too
    bisection = 3 + math.ceil(math.log2((CEILING - FLOOR) / arcs.RESOLUTION))
    if abs(miss) < 5 * PS:
        assert per_case(outcome)[0] < bisection / 2


def test_seeds_of_another_count_or_not_finite_fail():
    cases = [("rise", 0, k, 0.0, 0.0) for k in range(3)]
    with pytest.raises(JobError, match="finite seeds"):
        arcs.seed_vectors(cases, [0.0, 1e-12])
    with pytest.raises(JobError, match="finite seeds"):
        arcs.seed_vectors(cases, [0.0, math.nan, 1e-12])


# ------------------------------------------------------------------------------
# Curves that must fail
# ------------------------------------------------------------------------------

def test_bracket_that_never_fails(tmp_path):
    rows = [(-2e-9, FAR_DELAY, 1), (3.5e-9, FAR_DELAY, 1)]
    with pytest.raises(JobError, match="failing end passes"):
        run(tmp_path, rows, [0.0])


def test_bracket_that_never_passes(tmp_path):
    rows = [(-2e-9, 260 * PS, 1), (1.01e-9, 260 * PS, 1), (1.0101e-9, FAR_DELAY, 1),
            (3.5e-9, FAR_DELAY, 1)]
    with pytest.raises(JobError, match="passing end fails"):
        run(tmp_path, rows, [0.0])


@pytest.mark.parametrize("top, passed", [(FAR_OFFSET, True), (1.0100e-9, False)])
def test_setup_beyond_the_bracket_is_found_up_to_the_far_offset(tmp_path, top, passed):
    # the curve passes from 1.0101 ns on, past the bracket's 1 ns: a slow
    # corner's setup at a 1.5 ns clock transition lay there (ss_n40C_1v60)
    rows = [(-2e-9, 260 * PS, 1), (1.01e-9, 260 * PS, 1), (1.0101e-9, FAR_DELAY, 1),
            (3.5e-9, FAR_DELAY, 1)]
    if not passed:
        with pytest.raises(JobError, match="passing end fails"):
            run(tmp_path, rows, [0.0], top)
        return
    _, [value] = run(tmp_path, rows, [0.0], top)
    assert 1.0100e-9 < value <= 1.0101e-9 + arcs.RESOLUTION


def test_far_point_that_does_not_capture(tmp_path):
    rows = [(-2e-9, FAR_DELAY, 0), (3.5e-9, FAR_DELAY, 0)]
    with pytest.raises(JobError, match="far point did not capture"):
        run(tmp_path, rows, [0.0])
