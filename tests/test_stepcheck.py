# ==============================================================================
# test_stepcheck.py : the breakpoint step of a slow corner
# ==============================================================================

import dataclasses
import json
import math
import re

import pytest

from flopsettle import config, flow, meta, stepcheck
from flopsettle.engine import Point
from flopsettle.stepcheck import LIMIT_TAU, StepCheckError

from conftest import ROOT

TAU = 2.1e-9
DELTAS = stepcheck.compared_deltas(TAU)


def points(delays, statuses=None):
    """Sweep points in order, each with its delay in seconds."""
    statuses = statuses or ["new"] * len(delays)
    return [Point(f"rise-{k}", status, {"offset": 0.0, "delay": delay, "peak": 1.8,
                                        "delta": DELTAS[k]})
            for k, (delay, status) in enumerate(zip(delays, statuses))]


def reference():
    # a clean line of 2.1 ns slope against ln(delta), every delay different
    return [3e-9 - TAU * math.log(delta / DELTAS[0]) for delta in DELTAS]


def judged(candidate, statuses=None, count=len(DELTAS)):
    return stepcheck.compare("cell", "rise", TAU, DELTAS[:count], points(reference()[:count]),
                             points(candidate[:count], statuses))


def test_compared_deltas_run_from_the_sweeps_top_to_the_bottom():
    assert len(DELTAS) == stepcheck.POINTS >= stepcheck.MIN_POINTS
    assert DELTAS[0] == pytest.approx(2 * TAU) and DELTAS[-1] == pytest.approx(1e-16)
    ratios = [b / a for a, b in zip(DELTAS, DELTAS[1:])]
    assert ratios == pytest.approx([ratios[0]] * len(ratios), rel=1e-9)
    assert stepcheck.compared_deltas(10e-12)[0] == pytest.approx(100e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_difference_just_inside_keeps_and_just_past_does_not(sign):
    delays = reference()
    delays[5] += sign * 0.99 * LIMIT_TAU * TAU
    assert judged(delays).kept
    delays[5] = reference()[5] + sign * 1.01 * LIMIT_TAU * TAU
    result = judged(delays)
    assert not result.kept
    assert result.worst.delta == DELTAS[5]
    assert result.worst.difference == pytest.approx(sign * 1.01 * LIMIT_TAU * TAU, rel=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_largest_difference_in_both_orders(order):
    delays = reference()
    first, second = (3, 8)[::order]
    delays[first] += 0.5 * LIMIT_TAU * TAU
    delays[second] -= 0.7 * LIMIT_TAU * TAU
    result = judged(delays)
    assert result.worst.delta == DELTAS[second]
    assert result.kept


@pytest.mark.parametrize("status", ["old", "unresolved"])
def test_erratic_point_is_not_kept(status):
    statuses = ["new"] * len(DELTAS)
    statuses[7] = status
    result = judged(reference(), statuses)
    assert not result.kept and [pair.delta for pair in result.erratic] == [DELTAS[7]]


def test_point_that_the_session_did_not_reach_is_erratic():
    result = stepcheck.compare("cell", "rise", TAU, DELTAS, points(reference()),
                               points(reference()[:-2]))
    assert not result.kept
    assert [pair.candidate for pair in result.erratic] == ["missing", "missing"]


def test_at_least_ten_points():
    assert judged(reference(), count=stepcheck.MIN_POINTS).kept
    assert not judged(reference(), count=stepcheck.MIN_POINTS - 1).kept


@pytest.mark.parametrize("change, message", [
    (lambda p: p[2].values.__setitem__("delay", 0.0), "captured with no delay"),
    (lambda p: p.append(Point("rise-99", "new", {"delay": 1e-9})), "13 points for 12 deltas"),
])
def test_garbled_session_fails(change, message):
    garbled = points(reference())
    change(garbled)
    with pytest.raises(StepCheckError, match=message):
        stepcheck.compare("cell", "rise", TAU, DELTAS, points(reference()), garbled)


def test_tau_not_above_zero_fails():
    with pytest.raises(StepCheckError, match="tau 0.0 is not positive"):
        stepcheck.compare("cell", "rise", 0.0, DELTAS, points(reference()), points(reference()))


def test_corner_keeps_it_only_where_every_direction_does():
    clean = judged(reference())
    delays = reference()
    delays[0] += 2 * LIMIT_TAU * TAU
    assert stepcheck.corner_kept([clean, clean])
    assert not stepcheck.corner_kept([clean, judged(delays)])
    assert not stepcheck.corner_kept([judged(delays), clean])
    assert not stepcheck.corner_kept([])


# ------------------------------------------------------------------------------
# The committed comparison and the corner's step
# ------------------------------------------------------------------------------

def record(candidate):
    item = judged(candidate)
    return {"corner": "ss_n40C_1v60", "run": "run-test", "cells": {"cell": {
        "tau_ic": TAU, "directions": {"rise": {
            "balance": {"fixed": 1e-10, "breakpoint": 1e-10}, "kept": True,
            "pairs": [dataclasses.asdict(pair) for pair in item.pairs]}}}}}


def project(tmp_path, candidate, listed=True):
    """A copy of the project's tables with ss_n40C_1v60 on the breakpoint step and
    the committed comparison made from candidate."""
    root = tmp_path / "project"
    (root / "cells").mkdir(parents=True)
    (root / "reports").mkdir()
    text = (ROOT / "corners.toml").read_text()
    if listed:
        text += '\n[meta_step]\nbreakpoint = ["ss_n40C_1v60"]\n'
    (root / "corners.toml").write_text(text)
    (root / "cells" / "cells.toml").write_text((ROOT / "cells" / "cells.toml").read_text())
    if candidate is not None:
        (root / "reports" / "meta_step_ss_n40C_1v60.json").write_text(json.dumps(
            record(candidate)))
    return config.load(root)


def test_clean_comparison_keeps_the_breakpoint_step(tmp_path):
    setup = project(tmp_path, reference())
    assert setup.breakpoint_corners == ("ss_n40C_1v60",)
    stepcheck.require_kept(setup, setup.corners["ss_n40C_1v60"])


def test_sweep_whose_breakpoint_run_is_not_clean_keeps_half_a_picosecond(tmp_path):
    delays = reference()
    delays[4] += 1.01 * LIMIT_TAU * TAU
    setup = project(tmp_path, delays)
    with pytest.raises(StepCheckError, match="ss_n40C_1v60 keeps the 0.5 ps step"):
        stepcheck.require_kept(setup, setup.corners["ss_n40C_1v60"])
    # and stage 5 stops before any session starts
    with pytest.raises(flow.StageError, match="keeps the 0.5 ps step"):
        flow.stage_meta(setup, setup.corners["ss_n40C_1v60"], [])


def test_breakpoint_corner_without_its_comparison_fails(tmp_path):
    setup = project(tmp_path, None)
    with pytest.raises(StepCheckError, match="no comparison of the breakpoint step"):
        stepcheck.require_kept(setup, setup.corners["ss_n40C_1v60"])


def test_comparison_record_with_a_new_point_without_delay_fails(tmp_path):
    setup = project(tmp_path, reference())
    path = stepcheck.committed_path(setup, "ss_n40C_1v60")
    garbled = json.loads(path.read_text())
    garbled["cells"]["cell"]["directions"]["rise"]["pairs"][3]["candidate_delay"] = None
    path.write_text(json.dumps(garbled))
    with pytest.raises(StepCheckError, match="has no delay"):
        stepcheck.require_kept(setup, setup.corners["ss_n40C_1v60"])


@pytest.mark.parametrize("table, message", [
    ('breakpoint = ["nokit_025C_1v80"]', "names 'nokit_025C_1v80', which is not a corner"),
    ('breakpoint = ["ss_n40C_1v60", "ss_n40C_1v60"]', "or is named twice"),
    ('breakpoint = ["ss_n40C_1v60", "tt_025C_1v80", "tt_025C_1v80"]',
     "names 'tt_025C_1v80', which is not a corner or is named twice"),
    ('fixed = ["ss_n40C_1v60"]', "unknown key 'fixed'"),
])
def test_bad_step_table_fails(tmp_path, table, message):
    root = tmp_path / "project"
    (root / "cells").mkdir(parents=True)
    (root / "corners.toml").write_text((ROOT / "corners.toml").read_text()
                                       + f"\n[meta_step]\n{table}\n")
    (root / "cells" / "cells.toml").write_text((ROOT / "cells" / "cells.toml").read_text())
    with pytest.raises(config.ConfigError, match=re.escape(message)):
        config.load(root)


# ------------------------------------------------------------------------------
# The decks of both steps
# ------------------------------------------------------------------------------

def bench_of(setup, tt_models, tmp_path, breakpoints):
    cell = setup.cells["fs_tg_dff_1"]
    netlist = config.cell_netlist(setup, cell)
    from flopsettle import arcs, engine
    return arcs.Bench(cell, setup.corners["ss_n40C_1v60"], setup.options["nominal"], tt_models,
                      netlist, engine.subckt_table(netlist), tmp_path / "run",
                      breakpoints=breakpoints)


def tran_lines(control):
    """Step, stop and cap of every tran line of a deck, cap None where absent."""
    lines = re.findall(r"^\s*tran (\S+) (\S+)(?: 0 (\S+))?( uic)?$", control, re.MULTILINE)
    return [(float(step), float(stop), float(cap) if cap else None) for step, stop, cap, _ in lines]


def test_fixed_step_decks_carry_no_burst_and_no_cap(setup, tt_models, tmp_path):
    bench = bench_of(setup, tt_models, tmp_path, False)
    job = meta.sweep_job(bench, "rise", 50e-12, [1e-12, 1e-13], TAU, 2e-9, clock_high=3 * TAU)
    assert "pulse(" not in job.files["point.cir"]
    trans = tran_lines(job.control)
    assert len(trans) == 2          # the prefix and the point
    assert all(step == pytest.approx(0.5e-12) and cap is None for step, _, cap in trans)


def test_breakpoint_decks_burst_across_both_clock_edges(setup, tt_models, tmp_path):
    bench = bench_of(setup, tt_models, tmp_path, True)
    job = meta.sweep_job(bench, "rise", 50e-12, [1e-12, 1e-13], TAU, 2e-9, clock_high=3 * TAU)
    point = job.files["point.cir"]
    # tau/100 elsewhere, in the prefix and in the point
    trans = tran_lines(job.control)
    assert len(trans) == 2
    assert all(cap == pytest.approx(TAU / 100) for _, _, cap in trans)
    # period 1 ps: breakpoints at its start and 0.5 ps later
    bursts = re.findall(r"^vburst\d \S+ 0 pulse\(0 1 (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)\)$",
                        point, re.MULTILINE)
    assert len(bursts) == 2
    for _, rise, fall, width, period, _ in bursts:
        assert float(rise) == pytest.approx(0.5e-12) and float(period) == pytest.approx(1e-12)
        assert float(fall) + float(width) == pytest.approx(0.5e-12)
    # the first burst runs from 50 ps before the point's first edge to 50 ps
    # past the far delay after the capture edge
    assert re.search(r"min\(tdata1-ramp_data/2, tclk-ramp_clock/2\) - 5\.0+\d*e-11", point)
    assert re.search(r"max\(tdata1\+ramp_data/2, tclk\+2\.0+\d*e-09\) \+ 5\.0+\d*e-11", point)
    # the second from 50 ps before the falling edge's ramp to 50 ps past the far
    # delay after it
    clock = float(re.search(r"^let tclk = (\S+)$", job.control, re.MULTILINE).group(1))
    ramp = meta.ramp(meta.TRANSITION)
    start = float(bursts[1][0])
    assert start == pytest.approx(clock + 3 * TAU - ramp / 2 - 50e-12, abs=1e-16)
    end = start + int(bursts[1][5]) * 1e-12
    assert clock + 3 * TAU + 2e-9 + 50e-12 <= end < clock + 3 * TAU + 2e-9 + 50e-12 + 1e-12
