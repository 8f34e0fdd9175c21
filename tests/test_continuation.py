# ==============================================================================
# test_continuation.py : stitched run against an unbroken run
# ==============================================================================

from dataclasses import dataclass
from pathlib import Path

import numpy
import pytest

from flopsettle import arcs, config, engine
from flopsettle.engine import DeckTemplate, JobError, spice_number

from conftest import CASES, PENDING, ROOT, judge, pending_keys

CELL       = "sky130_fd_sc_hd__dfxtp_1"
CORNER     = "tt_025C_1v80"
DATA_OLD   = 0
TRANSITION = 0.0531329 * arcs.NS

# The prefix segment drives this load too, and the unbroken run keeps one load
# across both segments.
LOAD = arcs.CONSTRAINT_LOAD

# offsets, data 50 percent to clock 50 percent
FAR     = 1.0e-9
BESIDE  = {"1ps": 1.0e-12, "1fs": 1.0e-15}
OLD_END = -0.2e-9
NEW_END = 0.3e-9

# balance search
RESOLUTION    = 1.0e-16
HALVING_LIMIT = 70
COUNT_LIMIT   = 80

# Every point runs this long after the clock ramp. The slowest points of the
# search cross about 0.7 ns after the clock, and the compared points need 1 ns
# of samples past their crossing.
WINDOW = 2.0e-9

# comparison
SAMPLES      = 10
SAMPLE_TAIL  = 1.0e-9
DELAY_LIMIT  = 0.01
SAMPLE_LIMIT = 0.01

FORMS    = ("unbroken", "uic", "held")
COMPARED = ("uic", "held")
OFFSETS  = ("far",) + tuple(BESIDE)
KEY_ROOT = "bench:continuation"


# ------------------------------------------------------------------------------
# Sessions
# ------------------------------------------------------------------------------

@dataclass
class Timing:
    shift: float
    clock: float
    local_stop: float
    unbroken_stop: float

    @property
    def clock_crossing(self):
        return self.shift + self.clock


def timing():
    shift = arcs.stop_time(arcs.PREFIX["stop"])

    # the far point's data edge starts PREFIX_LEAD after the prefix stop
    clock = arcs.PREFIX_LEAD + arcs.ramp(TRANSITION) / 2 + FAR
    end = clock + arcs.ramp(TRANSITION) / 2 + WINDOW
    return Timing(shift, clock, arcs.stop_time(end), arcs.stop_time(shift + end))


def render_case(name, values):
    path = CASES / "continuation" / name
    try:
        return DeckTemplate(path.read_text()).substitute(values)
    except KeyError as error:
        raise JobError(f"{path}: no value for %{{{error.args[0]}}}") from None


def search_job(bench, form, times, folder):
    stitched = form != "unbroken"
    prefix = engine.render("ff_prefix.cir", bench.prefix_values(DATA_OLD))
    control = render_case("search.cir", bench.deck_values(
        stitched="1" if stitched else "0",
        write_prefix=bench.write_prefix(prefix),
        prefix_stop=spice_number(times.shift),
        t_shift=spice_number(times.shift),
        sclk=spice_number(TRANSITION),
        sdata=spice_number(TRANSITION),
        cload=spice_number(LOAD),
        tclk=spice_number(times.clock),
        bracket_old=spice_number(OLD_END),
        bracket_new=spice_number(NEW_END),
        far=spice_number(FAR),
        near=spice_number(BESIDE["1ps"]),
        nearest=spice_number(BESIDE["1fs"]),
        resolution=spice_number(RESOLUTION),
        halving_limit=str(HALVING_LIMIT),
        count_limit=str(COUNT_LIMIT),
        stop=spice_number(times.local_stop if stitched else times.unbroken_stop),
        uic=" uic" if form == "uic" else "",
        clock_rise="1" if stitched else "2"))

    if stitched:
        files = {"prefix.cir": prefix,
                 "point.cir": engine.render("ff_point.cir", bench.point_values(DATA_OLD))}
    else:
        values = {**bench.prefix_values(DATA_OLD), **bench.point_values(DATA_OLD),
                  "t_shift": spice_number(times.shift)}
        files = {"point.cir": render_case("unbroken_tb.cir", values)}
    files["cell.spice"] = bench.netlist
    return engine.Job(form, folder / form, control, files, keys=None,
                      results=["lo", "hi", "halvings"],
                      columns=engine.parse_columns(control, "tests/cases/continuation/search.cir"))


@dataclass
class Form:
    name: str
    folder: Path
    points: dict
    old_end: float
    new_end: float
    halvings: int
    analysis_s: float
    transients: int

    @property
    def balance(self):
        return (self.old_end + self.new_end) / 2

    def wave(self, offset):
        """Time and v(q) of a compared point, in absolute time."""
        path = self.folder / f"wave_{offset}.txt"
        try:
            table = numpy.loadtxt(path, ndmin=2)
        except (OSError, ValueError) as error:
            pytest.fail(f"{path}: waveform not readable ({error})")
        if table.shape[1] != 2 or len(table) < 2 or not numpy.all(numpy.isfinite(table)):
            pytest.fail(f"{path}: expected finite time and v(q) columns")
        if numpy.any(numpy.diff(table[:, 0]) <= 0):
            pytest.fail(f"{path}: time does not increase")
        return table[:, 0], table[:, 1]


@pytest.fixture(scope="module")
def sessions(setup, tt_models, tmp_path_factory):
    cell = setup.cells[CELL]
    corner = setup.corners[CORNER]
    netlist = config.cell_netlist(setup, cell)
    folder = tmp_path_factory.mktemp("continuation")
    bench = arcs.Bench(cell, corner, setup.options["nominal"], tt_models, netlist,
                       engine.subckt_table(netlist), folder)
    times = timing()

    # at most three ngspice processes on the shared machine
    jobs = [search_job(bench, form, times, folder) for form in FORMS]
    try:
        outcomes = engine.run_jobs(jobs, workers=3)
    except JobError as error:
        pytest.fail(f"continuation sessions failed:\n{error}")

    forms = {}
    for name in FORMS:
        outcome = outcomes[name]

        # only the uic form may skip the operating point
        log = (folder / name / "ngspice.log").read_text()
        skipped = log.count("Operating point simulation skipped by 'uic'")
        expected = len(outcome.points) if name == "uic" else 0
        if skipped != expected:
            pytest.fail(f"{name}: {skipped} of {len(outcome.points)} points skipped the operating point")

        forms[name] = Form(name, folder / name, {point.key: point for point in outcome.points},
                           outcome.results["lo"], outcome.results["hi"],
                           int(outcome.results["halvings"]), outcome.analysis_s, outcome.transients)

    print(f"\nngspice time {sum(f.analysis_s for f in forms.values()):.1f} s over "
          f"{sum(f.transients for f in forms.values())} transients")
    return forms, times, corner.vdd


# ------------------------------------------------------------------------------
# Balance search
# ------------------------------------------------------------------------------

def test_balance_search_straddles_and_converges(sessions):
    forms, _, _ = sessions
    print("\nbalance offsets (the new value is captured above the new end)")
    print(f"  {'form':<9} {'old end (ps)':>14} {'new end (ps)':>14} {'halvings':>9} "
          f"{'unresolved':>11} {'from unbroken (fs)':>19}")
    for form in forms.values():
        moved = (form.balance - forms["unbroken"].balance) / 1e-15
        unresolved = sum(point.status == "unresolved" for point in form.points.values())
        print(f"  {form.name:<9} {form.old_end / 1e-12:14.6f} {form.new_end / 1e-12:14.6f} "
              f"{form.halvings:9d} {unresolved:11d} {moved:19.4f}")

    for form in forms.values():
        points = form.points
        for key, status in (("far", "new"), ("hi", "new"), ("lo", "old")):
            if key not in points or points[key].status != status:
                got = points[key].status if key in points else "no point"
                pytest.fail(f"{form.name}: bracket does not straddle, {key} end is {got}")

        assert form.halvings <= HALVING_LIMIT, form.name
        assert 0 < form.new_end - form.old_end <= RESOLUTION, \
            f"{form.name}: search stopped {form.new_end - form.old_end:.3g} s wide"

        # the session's bracket must agree with its own points
        halved = [point for key, point in points.items() if key[0] == "h" and key[1:].isdigit()]
        assert len(halved) == form.halvings, form.name
        captured = [p.values["offset"] for p in halved if p.status == "new"] + [NEW_END]
        missed = [p.values["offset"] for p in halved if p.status != "new"] + [OLD_END]
        assert min(captured) == form.new_end and max(missed) == form.old_end, form.name


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

@dataclass
class Figure:
    delay: float | None
    delay_error: float
    worst_sample: float
    worst_time: float


def delay_of(form, offset):
    point = form.points.get(offset)
    if point is None:
        pytest.fail(f"{form.name}: no {offset} point")
    return point.values["tcq"] if point.status == "new" else None


def sample_times(forms, waves, times, offset):
    """Ten times from the clock crossing to 1 ns past the unbroken run's Q crossing."""
    reference = delay_of(forms["unbroken"], offset)
    if reference is None:
        pytest.fail(f"unbroken run did not capture the new value at the {offset} point")
    start = times.clock_crossing
    end = start + reference + SAMPLE_TAIL
    for name, (wave_times, _) in waves.items():
        if not (wave_times[0] <= start and end <= wave_times[-1]):
            pytest.fail(f"{name} {offset}: samples run to {end:.4g} s, past the window")
    return numpy.linspace(start, end, SAMPLES)


@pytest.fixture(scope="module")
def figures(sessions):
    forms, times, vdd = sessions
    table = {}
    print(f"\ncontinuation figures, {CELL} {CORNER}, rising D")
    print(f"  {'offset':<6} {'form':<9} {'delay (ps)':>12} {'error (%)':>10} "
          f"{'worst sample (mV)':>18} {'at (ns)':>9}")
    for offset in OFFSETS:
        waves = {name: form.wave(offset) for name, form in forms.items()}
        samples = sample_times(forms, waves, times, offset)
        reference_delay = delay_of(forms["unbroken"], offset)
        reference = numpy.interp(samples, *waves["unbroken"])
        for name, form in forms.items():
            delay = delay_of(form, offset)
            error = abs(delay - reference_delay) / reference_delay if delay is not None else float("inf")
            gaps = numpy.abs(numpy.interp(samples, *waves[name]) - reference)
            worst = int(numpy.argmax(gaps))
            figure = Figure(delay, error, float(gaps[worst]), float(samples[worst]))
            table[(name, offset)] = figure
            shown = f"{delay / 1e-12:12.4f}" if delay is not None else f"{'old':>12}"
            print(f"  {offset:<6} {name:<9} {shown} {100 * error:10.4f} "
                  f"{1e3 * figure.worst_sample:18.4f} {figure.worst_time / 1e-9:9.4f}")
    return table, vdd


@pytest.mark.parametrize("offset", OFFSETS)
@pytest.mark.parametrize("form", COMPARED)
def test_continuation_meets_limits(figures, form, offset):
    table, vdd = figures
    figure = table[(form, offset)]
    misses = []
    if figure.delay is None:
        misses.append("the new value was not captured")
    elif figure.delay_error > DELAY_LIMIT:
        misses.append(f"delay differs by {100 * figure.delay_error:.3f} %")
    if figure.worst_sample > SAMPLE_LIMIT * vdd:
        misses.append(f"v(q) differs by {1e3 * figure.worst_sample:.1f} mV "
                      f"at {figure.worst_time / 1e-9:.4f} ns")
    judge(f"{KEY_ROOT}:{form}:{offset}", misses)


def test_pending_rows_name_known_figures():
    known = {f"{KEY_ROOT}:{form}:{offset}" for form in COMPARED for offset in OFFSETS}
    stale = [key for key in pending_keys() if key.startswith(KEY_ROOT + ":") and key not in known]
    assert not stale, f"{PENDING} lists figures this test does not measure: {stale}"
