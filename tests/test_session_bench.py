# ==============================================================================
# test_session_bench.py : timing figures and aims of the session benchmark
# ==============================================================================

import math
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from flopsettle import arcs, engine, performance
from flopsettle.engine import Outcome, Point
from flopsettle.performance import PerformanceError

TIME_LINE = "Transient analysis time = {}"
PROCESS_LOG = """
Circuit: * flopsettle clock-to-q point from time zero on the full kit library
  Measurements for Transient Analysis

tcq                 =  2.001325e-10 targ=  2.597321e-09 trig=  2.397188e-09
qend                =  {qend}

Transient analysis time = 0.399038
ngspice-45 done
"""


# These tests read text only and start no ngspice, so the check for the
# simulator on PATH is replaced here.
@pytest.fixture(scope="session")
def tools_present():
    pass


# ------------------------------------------------------------------------------
# Analysis time
# ------------------------------------------------------------------------------

def test_analysis_times_of_every_point():
    text = "\n".join(["Circuit: * point", TIME_LINE.format(0.53), "tcq = 1e-10",
                      TIME_LINE.format(0.547898)])
    assert performance.analysis_times(text, 2, "log") == [0.53, 0.547898]


def test_missing_analysis_time_fails():
    text = "\n".join([TIME_LINE.format(0.53), "tcq = 1e-10"])
    with pytest.raises(PerformanceError, match="1 analysis time lines, expected 2"):
        performance.analysis_times(text, 2, "log")


@pytest.mark.parametrize("line", ["Transient analysis time = 0.5s1", "Transient analysis time =",
                                  "Transient analysis time: 0.53", "Transient analysis time = nan",
                                  "Transient analysis time = 0"])
def test_garbled_analysis_time_fails(line):
    with pytest.raises(PerformanceError):
        performance.analysis_times("\n".join([TIME_LINE.format(0.53), line]), 2, "log")


# ------------------------------------------------------------------------------
# Results of the two forms
# ------------------------------------------------------------------------------

def test_process_result():
    tcq, analysis = performance.process_result(PROCESS_LOG.format(qend="1.8"), 0, "log", 1.8, "rise")
    assert (tcq, analysis) == (2.001325e-10, 0.399038)


@pytest.mark.parametrize("qend, edge", [("0.85", "rise"), ("0.95", "fall")])
def test_process_without_the_new_value_fails(qend, edge):
    with pytest.raises(PerformanceError, match="not captured"):
        performance.process_result(PROCESS_LOG.format(qend=qend), 0, "log", 1.8, edge)


@pytest.mark.parametrize("text, code", [
    (PROCESS_LOG.format(qend="1.8"), 1),
    (PROCESS_LOG.format(qend="1.8") + "Error: measure  qend  find(AT) : out of interval\n", 0),
    (PROCESS_LOG.format(qend="failed"), 0),
    (PROCESS_LOG.format(qend="1.8").replace("tcq", "tcx"), 0),
    (PROCESS_LOG.format(qend="1.8") + "tcq = 2e-10\n", 0),
    (PROCESS_LOG.format(qend="1.8").replace("Transient analysis time = 0.399038\n", ""), 0),
])
def test_broken_process_log_fails(text, code):
    with pytest.raises(PerformanceError):
        performance.process_result(text, code, "log", 1.8, "rise")


def _outcome(statuses):
    points = [Point(str(key), status, {"tcq": 2e-10 + key * 1e-12} if status == "new" else {})
              for key, status in enumerate(statuses)]
    return Outcome(engine.Job("cell/corner/ctoq_rise", ".", ""), points, {}, 30.0, 0.0, 0)


def test_session_result():
    log = "\n".join(TIME_LINE.format(value) for value in (0.5, 0.25))
    delays, timing = performance.session_result(_outcome(["new", "new"]), log, 2, "log")
    assert delays == {"0": 2e-10, "1": 2.01e-10}
    assert timing == performance.Timing(30.0, 0.75, 2)


@pytest.mark.parametrize("statuses, count", [(["new", "old"], 2), (["new"], 2)])
def test_session_without_every_capture_fails(statuses, count):
    log = "\n".join(TIME_LINE.format(0.5) for _ in range(count))
    with pytest.raises(PerformanceError):
        performance.session_result(_outcome(statuses), log, count, "log")


# ------------------------------------------------------------------------------
# Aims
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("process, session, met", [([100.0], [10.0], True),
                                                   ([99.9], [10.0], False),
                                                   ([120.0, 99.9, 90.0], [10.0] * 3, False),
                                                   ([95.0, 100.0, 130.0], [10.0] * 3, True)])
def test_ratio_aim_at_and_just_past_the_limit(process, session, met):
    assert performance.RATIO_AIM == 10.0
    assert performance.ratio_aim(process, session).met is met


@pytest.mark.parametrize("wall, analysis, met", [([12.0], [10.0], True),
                                                 ([12.001], [10.0], False),
                                                 ([11.0, 12.5, 13.0], [10.0] * 3, False)])
def test_overhead_aim_at_and_just_past_the_limit(wall, analysis, met):
    assert performance.OVERHEAD_AIM == 1.2
    assert performance.overhead_aim(wall, analysis).met is met


@pytest.mark.parametrize("first, second", [([100.0], [0.0]), ([100.0], [-1.0]),
                                           ([math.nan], [10.0]), ([100.0, 90.0], [10.0]),
                                           ([], [])])
def test_aim_without_usable_times_fails(first, second):
    with pytest.raises(PerformanceError):
        performance.ratio_aim(first, second)


def test_spread():
    assert performance.spread([3.0, 1.0, 2.0], "x") == performance.Spread(2.0, 1.0, 3.0)
    with pytest.raises(PerformanceError):
        performance.spread([1.0, math.inf], "x")


# ------------------------------------------------------------------------------
# Clock-to-Q comparison
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values, key, difference", [
    ({"0": 1.0, "1": 5.0, "2": -2.0}, "1", 5.0),
    ({"0": 5.0, "1": 1.0, "2": -2.0}, "0", 5.0),
    ({"0": 1.0, "1": -6.0, "2": 5.0}, "1", -6.0),
    ({"0": 5.0, "1": 1.0, "2": -6.0}, "2", -6.0),
])
def test_largest_difference_in_either_order(values, key, difference):
    zeros = {name: 0.0 for name in values}
    assert performance.largest_difference(values, zeros) == (key, difference)
    assert performance.largest_difference(zeros, values) == (key, -difference)


@pytest.mark.parametrize("first, second", [({"0": 1.0}, {"1": 1.0}), ({}, {}),
                                           ({"0": 1.0, "1": 2.0}, {"0": 1.0}),
                                           ({"0": math.nan}, {"0": 1.0})])
def test_largest_difference_of_unlike_points_fails(first, second):
    with pytest.raises(PerformanceError):
        performance.largest_difference(first, second)


# ------------------------------------------------------------------------------
# Job and deck
# ------------------------------------------------------------------------------

def _job(control):
    return engine.Job("cell/corner/ctoq_rise", ".", control, keys=["0", "1", "2"])


def test_cut_job_keeps_the_first_points():
    job = performance.cut_job(_job("setplot const\nforeach i 0 1 2\n  tran\nend\n"), 2)
    assert "foreach i 0 1\n" in job.control
    assert job.keys == ["0", "1"]


@pytest.mark.parametrize("control, count", [("foreach i 0 1 2\n", 4), ("foreach i 0 1 2\n", 0),
                                            ("foreach i 0 1\n", 2), ("no loop\n", 2)])
def test_cut_job_that_cannot_be_cut_fails(control, count):
    with pytest.raises(PerformanceError):
        performance.cut_job(_job(control), count)


def _bench():
    cell = SimpleNamespace(name="fs_tg_dff_1", clock="CLK", data="D", output="Q", pair=("m1", "m2"),
                           ports=("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"))
    corner = SimpleNamespace(name="tt_025C_1v80", vdd=1.8, temp=25.0)
    options = SimpleNamespace(spice=lambda: ".option method=trap")
    return arcs.Bench(cell, corner, options, Path("models.spice"), "", {}, Path("."))


def _pwl_times(deck, source):
    line = re.search(rf"^{source} .*?\)", deck, re.MULTILINE | re.DOTALL).group(0)
    numbers = [float(word) for word in line.replace("\n+", " ").split("pwl(")[1][:-1].split()]
    return numbers[0::2], numbers[1::2]


@pytest.mark.parametrize("edge, old", [("rise", 0.0), ("fall", 1.8)])
def test_standalone_deck_follows_the_prefix(edge, old):
    transition, load = 0.122474e-9, 0.00900162e-12
    deck = performance.standalone_deck(_bench(), (edge, 3, 3, transition, load),
                                       "/kit/sky130.lib.spice", "tt")
    shift = arcs.stop_time(arcs.PREFIX["stop"])
    data_edge, clock, stop = arcs.ctoq_times(transition, load)

    times, levels = _pwl_times(deck, "vclk")
    assert times[-2:] == pytest.approx([shift + clock - arcs.ramp(transition) / 2,
                                        shift + clock + arcs.ramp(transition) / 2], rel=1e-15)
    assert levels == [0, 0, 1.8, 1.8, 0, 0, 1.8]
    times, levels = _pwl_times(deck, "vd")
    half = arcs.ramp(arcs.SWEEP_TRANSITION) / 2
    assert times[1:] == pytest.approx([shift + data_edge - half, shift + data_edge + half],
                                      rel=1e-15)
    assert levels == [old, old, 1.8 - old]
    assert re.search(r"^\.lib /kit/sky130\.lib\.spice tt$", deck, re.MULTILINE)
    assert f".tran {engine.spice_number(arcs.ARC_STEP)} {engine.spice_number(shift + stop)}" in deck
    assert f"targ v(q) val=0.9 {edge}=last" in deck
