# ==============================================================================
# arcs.py : Liberty table jobs of the flip-flops
# ==============================================================================

import math
from dataclasses import dataclass
from pathlib import Path

from . import config, engine
from .engine import Job, compose, parse_columns, render, spice_number

# arcs jobs run before tau is known, at h = 1 ps outside the clock-to-Q points
ARC_STEP = 1e-12

NS, PF, PS = 1e-9, 1e-12, 1e-12

# prefix segment: one clock cycle that stores the old value, then quiet
PREFIX = {"t_clock_start": 0.1e-9, "t_clock_high": 0.2e-9, "t_clock_fall": 0.6e-9,
          "t_clock_low": 0.7e-9, "stop": 1.0e-9}

# the first data edge starts at least this long after the prefix stops
PREFIX_LEAD = 0.3e-9

# data settles this long before the clock ramp starts in a clock-to-Q point
CTOQ_SETUP = 1.0e-9

# output load of the constraint searches and pin capacitance runs
CONSTRAINT_LOAD = config.SWEEP_LOAD_PF * PF

# data transition of the clock-to-Q and pin capacitance runs, and the
# metastability sweep's clock and data transition, a grid point at every corner
SWEEP_TRANSITION = config.SWEEP_TRANSITION_NS * NS


def settle_time(load):
    """Window after the clock ramp ends, long enough for the slowest output edge."""
    return 1.0e-9 + 12e-9 * load / PF


def stop_time(value):
    """Round up to 10 ps and move off the step grid (engine.STOP_GUARD_S)."""
    return math.ceil(round(value / 1e-11, 6)) * 1e-11 + engine.STOP_GUARD_S


# ------------------------------------------------------------------------------
# Common deck values
# ------------------------------------------------------------------------------

@dataclass
class Bench:
    cell: object
    corner: object
    options: object
    models: Path
    netlist: str
    subckts: dict
    run: Path
    # the windows that the arcs stage's probe points measured, or None before
    windows: object = None
    # the metastability jobs' breakpoint step (flopsettle.meta.BURST_SPACING)
    breakpoints: bool = False

    @property
    def vdd(self):
        return self.corner.vdd

    def window(self, edge, load, first_guess):
        """Window after a point's last input ramp, for the output edge and load:
        from the probe points where the arcs stage has run them, else
        first_guess(load), the cell kind's guess that the probe points start from."""
        if self.windows is None:
            return first_guess(load)
        return self.windows.after(edge, load)

    def instance(self):
        """The cell's instance line; the testbench names its clock, data and output
        nets clk, d and q whatever the cell calls the pins."""
        nets = {"VGND": "vgnd", "VNB": "vgnd", "VPB": "vpwr", "VPWR": "vpwr"}
        for port, net in ((self.cell.clock, "clk"), (self.cell.data, "d"), (self.cell.output, "q")):
            if port:
                nets[port.upper()] = net
        ports = [nets.get(port.upper(), port.lower()) for port in self.cell.ports]
        return "xdut " + " ".join(ports) + " " + self.cell.name

    def deck_values(self, **extra):
        values = {
            "models": str(self.models.resolve()),
            "temp": f"{self.corner.temp:g}",
            "options": self.options.spice(),
            "vdd": f"{self.vdd:g}",
            "instance": self.instance()[5:],
            "half": f"{0.5 * self.vdd:g}",
            "low": f"{0.2 * self.vdd:g}",
            "high": f"{0.8 * self.vdd:g}",
            "band": f"{0.1 * self.vdd:g}",
            # a combinational cell has no storage pair
            "pair_a": f"xdut.{self.cell.pair[0]}".lower() if self.cell.pair else "",
            "pair_b": f"xdut.{self.cell.pair[1]}".lower() if self.cell.pair else "",
            "step": spice_number(ARC_STEP),
        }
        values.update(extra)
        return values

    def prefix_values(self, data_old):
        return self.deck_values(
            data_old=f"{data_old * self.vdd:g}",
            prefix_load=spice_number(CONSTRAINT_LOAD),
            **{key: spice_number(value) for key, value in PREFIX.items() if key != "stop"})

    def point_values(self, data_old, clock_fall="", burst=""):
        """Point testbench values; clock_fall holds pwl pairs of a falling clock edge,
        and burst the breakpoint sources of a metastability point."""
        return self.deck_values(data_old=f"{data_old * self.vdd:g}",
                                data_new=f"{(1 - data_old) * self.vdd:g}", clock_fall=clock_fall,
                                burst=burst)

    def write_prefix(self, prefix_text):
        nodes = engine.circuit_nodes(prefix_text, self.subckts)
        return engine.prefix_writer(nodes)


def store_prefix(bench, data_old):
    """The prefix deck that stores data_old, and its stop time."""
    return render("ff_prefix.cir", bench.prefix_values(data_old)), stop_time(PREFIX["stop"])


def ramp(transition):
    """Full-swing duration of a straight ramp with this 20 to 80 percent transition."""
    return transition / 0.6


# ------------------------------------------------------------------------------
# Clock-to-Q grid
# ------------------------------------------------------------------------------

def edge_grid(first, second, first_unit, second_unit):
    """Both edges over two index lists, as (edge, i, j, first, second) in SI units."""
    return [(edge, i, j, a * first_unit, b * second_unit)
            for edge in ("rise", "fall")
            for i, a in enumerate(first)
            for j, b in enumerate(second)]


def record_axes(grid):
    """The index lists of an arc record: transitions and loads of the delay tables,
    and the data (constraint_ns, index 2) and clock (constraint_clock_ns, index 1)
    transitions of the constraint tables."""
    return {"transition_ns": list(grid.transition), "load_pf": list(grid.load),
            "constraint_ns": list(grid.constraint),
            "constraint_clock_ns": list(grid.constraint_clock)}


def ctoq_points(grid):
    """Both output edges over the transition and load grid."""
    return edge_grid(grid.transition, grid.load, NS, PF)


# ------------------------------------------------------------------------------
# Windows from the probe points
# ------------------------------------------------------------------------------

# A probe point whose output has not passed 80% of its swing runs again with
# its window doubled, at most this many times, so that the first guess serves
# from the fastest corner to the slowest; a grid point runs once more at most.
PROBE_EXTENSIONS = 3
GRID_EXTENSIONS = 1


def extensions(probe):
    return PROBE_EXTENSIONS if probe else GRID_EXTENSIONS


def probe_points(grid):
    """The largest transition at the grid's least and greatest load, both edges."""
    last, loads = len(grid.transition) - 1, (0, len(grid.load) - 1)
    return [point for point in edge_grid(grid.transition, grid.load, NS, PF)
            if point[1] == last and point[2] in loads]


@dataclass(frozen=True)
class Windows:
    """Window after a point's last input ramp, by output edge, straight in the load
    between the probe points' two loads.

    At a probe point the window is its delay plus its 20 to 80 percent
    transition. Q passes 80% about half a transition after its delay, which
    runs from the input's midpoint, and the window starts at the input ramp's
    end, so the window ends half a transition and half a ramp past that. A
    point of smaller input transition has a smaller delay. A negative delay,
    an output that crosses before its input at a slow input into a small load,
    counts as zero.
    """
    loads: tuple        # the least and the greatest load, F
    spans: dict         # edge: (window at the least load, at the greatest), s

    def after(self, edge, load):
        if edge not in self.spans:
            raise engine.JobError(f"no probe window for output edge {edge!r}")
        low, high = self.loads
        if not low * (1 - 1e-9) <= load <= high * (1 + 1e-9):
            raise engine.JobError(f"load {load / PF:g} pF lies outside the probe points' "
                                  f"{low / PF:g} to {high / PF:g} pF")
        near, far = self.spans[edge]
        if high == low:
            return max(near, far)
        return near + (far - near) * (load - low) / (high - low)

    def record(self):
        """The windows in ns by edge, and the loads in pF, as a JSON-ready record."""
        return {"load_pf": [load / PF for load in self.loads],
                **{f"{edge}_ns": [value / NS for value in span] for edge, span in self.spans.items()}}


def probe_windows(grid, figures, where):
    """The windows from (edge, load, delay, transition) of every probe point, in SI
    units; of two probes at one edge and load, a latch's two arcs, the larger
    window stands."""
    loads = (grid.load[0] * PF, grid.load[-1] * PF)
    windows = {}
    for edge, load, delay, slew in figures:
        if not (math.isfinite(delay) and math.isfinite(slew) and slew > 0):
            raise engine.JobError(f"{where}: probe at {edge} {load / PF:g} pF has delay "
                                  f"{delay:.4g} s and transition {slew:.4g} s")
        which = [k for k, value in enumerate(loads) if math.isclose(load, value, rel_tol=1e-9)]
        if edge not in ("rise", "fall") or not which:
            raise engine.JobError(f"{where}: probe at {edge} {load / PF:g} pF is not a probe point")
        # a grid of one load has one probe point an edge, at both ends
        for k in which:
            windows[(edge, k)] = max(windows.get((edge, k), 0.0), max(delay, 0.0) + slew)
    spans = {}
    for edge in ("rise", "fall"):
        missing = [loads[k] for k in (0, 1) if (edge, k) not in windows]
        if missing:
            raise engine.JobError(f"{where}: no probe at {edge} {missing[0] / PF:g} pF")
        spans[edge] = (windows[(edge, 0)], windows[(edge, 1)])
    return Windows(loads, spans)


def probe_figures(outcome, points, delay="tcq", check=None):
    """(edge, load, delay, 20 to 80 percent transition) of every probe point of a
    session, in SI units. check(point, edge), where given, fails a point first;
    else a point must have taken the new value."""
    name = outcome.job.name
    figures, seen = [], set()
    for point in outcome.points:
        try:
            edge, _, _, _, load = points[int(point.key)]
        except (ValueError, IndexError):
            raise engine.JobError(f"{name}: point {point.key} is not one of the job's "
                                  "points") from None
        if point.key in seen:
            raise engine.JobError(f"{name}: point {point.key} appears twice")
        seen.add(point.key)
        if check:
            check(point, edge)
        elif point.status != "new":
            raise engine.JobError(f"{name}: probe point {point.key} did not take the new value "
                                  f"({point.status})")
        missing = [key for key in (delay, "tq20", "tq80") if key not in point.values]
        if missing:
            raise engine.JobError(f"{name}: probe point {point.key} has no {missing[0]}; its "
                                  f"output had not settled after {PROBE_EXTENSIONS} doublings "
                                  "of its window")
        values = point.values
        figures.append((edge, load, values[delay], abs(values["tq80"] - values["tq20"])))
    if len(seen) != len(points):
        raise engine.JobError(f"{name}: {len(points) - len(seen)} of its {len(points)} probe "
                              "points have no result")
    return figures


def probe_plan(bench, grid):
    """The probe sessions of a flip-flop, one per output edge."""
    return {("probe", edge): ctoq_job(bench, edge, grid, probe=True) for edge in ("rise", "fall")}


def plan_windows(grid, plan, outcomes, where, delay="tcq", check_of=None):
    """The windows from the outcomes of a probe plan; check_of(outcome), where
    given, makes each session's point check (probe_figures)."""
    figures = []
    for job, points in plan.values():
        if job.name not in outcomes:
            raise engine.JobError(f"{job.name}: no outcome")
        outcome = outcomes[job.name]
        figures += probe_figures(outcome, points, delay, check_of and check_of(outcome))
    return probe_windows(grid, figures, where)


def probe_windows_of(bench, grid, plan, outcomes):
    """A flip-flop's windows from its probe sessions."""
    return plan_windows(grid, plan, outcomes, bench.cell.name)


@dataclass(frozen=True)
class StepRule:
    """Maximum step of a clock-to-Q point, scale x clock transition within [floor, ceiling]."""
    scale: float
    floor: float
    ceiling: float

    @classmethod
    def fixed(cls, step):
        return cls(0.0, step, step)

    def __call__(self, transition, load):
        return min(max(self.scale * transition, self.floor), self.ceiling)

    @property
    def name(self):
        if self.scale == 0 and self.floor == self.ceiling:
            return f"{self.floor / PS:g} ps"
        return (f"clamp({self.scale:g} x transition, {self.floor / PS:g} ps, "
                f"{self.ceiling / PS:g} ps)")


# cheapest within 0.2 ps of 0.25 ps ("Clock-to-Q step at tt_025C_1v80 and ff_n40C_1v95", section 4)
CTOQ_STEP = StepRule.fixed(2e-12)

# within 0.2 ps of 0.25 ps over the setup and hold grid ("Setup and hold step at
# tt_025C_1v80 and ff_n40C_1v95")
CONSTRAINT_STEP = 2e-12


def point_steps(step, points):
    """The step rule at every point, as a vector of positive steps."""
    steps = []
    for _, i, j, transition, load in points:
        value = step(transition, load)
        if not (isinstance(value, float) and math.isfinite(value) and value > 0):
            raise engine.JobError(f"step rule {step!r} gives {value!r} at point ({i}, {j})")
        steps.append(value)
    return steps


def ctoq_times(transition, load, data_transition=SWEEP_TRANSITION, window=None):
    """Data edge, clock edge and stop time of one clock-to-Q point, in local time.

    window is the time after the clock ramp's end, settle_time(load) unless given.
    """
    data_edge = PREFIX_LEAD + ramp(data_transition) / 2
    clock = data_edge + ramp(data_transition) / 2 + CTOQ_SETUP + ramp(transition) / 2
    if window is None:
        window = settle_time(load)
    return data_edge, clock, stop_time(clock + ramp(transition) / 2 + window)


def grid_tables(outcome, points, rows, columns, check=None):
    """Delay and 20 to 80 percent transition of every point of a delay grid, in seconds.

    points gives (edge, i, j, ...) by point key, and check(point, edge), where
    given, fails a point before its values are read.
    """
    name = outcome.job.name
    delay = [[None] * columns for _ in range(rows)]
    slew = [[None] * columns for _ in range(rows)]
    for point in outcome.points:
        try:
            edge, i, j, _, _ = points[int(point.key)]
        except (ValueError, IndexError):
            raise engine.JobError(f"{name}: point {point.key} is not one of the job's "
                                  "points") from None
        if delay[i][j] is not None:
            raise engine.JobError(f"{name}: point {point.key} appears twice")
        if check:
            check(point, edge)
        missing = [key for key in ("tdelay", "tq20", "tq80") if key not in point.values]
        if missing:
            raise engine.JobError(f"{name}: point {point.key} has no {missing[0]}")
        delay[i][j] = point.values["tdelay"]
        slew[i][j] = abs(point.values["tq80"] - point.values["tq20"])
    for i in range(rows):
        for j in range(columns):
            if delay[i][j] is None:
                raise engine.JobError(f"{name}: no point at row {i}, column {j}")
    return delay, slew


def ctoq_tests(vdd, edge):
    """The clock-to-Q deck's tests of Q's end value: past half its swing (captured) and
    past the 80% point that tq80 and tq20 measure (settled)."""
    if edge == "rise":
        return f"qend gt {0.5 * vdd:g}", f"qend gt {0.8 * vdd:g}"
    return f"qend lt {0.5 * vdd:g}", f"qend lt {0.2 * vdd:g}"


def ctoq_job(bench, edge, grid, data_transition=SWEEP_TRANSITION, step=CTOQ_STEP,
             probe=False):
    """One session per output edge: the 7 x 7 grid of delay and transition, or
    with probe its two probe points.

    step(transition, load) gives each point's maximum step in seconds. The
    prefix segment keeps ARC_STEP.
    """
    data_old = 0 if edge == "rise" else 1
    points = [p for p in (probe_points(grid) if probe else ctoq_points(grid)) if p[0] == edge]
    tclk, tdata1, tdata2, tstop = [], [], [], []
    for _, _, _, transition, load in points:
        window = bench.window(edge, load, settle_time)
        data_edge, clock, stop = ctoq_times(transition, load, data_transition, window)
        tdata1.append(data_edge)
        tdata2.append(1.0)
        tclk.append(clock)
        tstop.append(stop)

    vectors = "\n".join([
        compose("p_sclk", [p[3] for p in points]),
        compose("p_sdata", [data_transition] * len(points)),
        compose("p_cload", [p[4] for p in points]),
        compose("p_tclk", tclk),
        compose("p_tdata1", tdata1),
        compose("p_tdata2", tdata2),
        compose("p_tstop", tstop),
        compose("p_tstep", point_steps(step, points)),
    ])
    prefix, prefix_stop = store_prefix(bench, data_old)
    point = render("ff_point.cir", bench.point_values(data_old))
    new_test, settled = ctoq_tests(bench.vdd, edge)
    control = render("ff_ctoq.cir", bench.deck_values(
        vectors=vectors, prefix_stop=spice_number(prefix_stop),
        write_prefix=bench.write_prefix(prefix), indices=" ".join(map(str, range(len(points)))),
        t_shift=spice_number(prefix_stop), new_test=new_test, settled_test=settled,
        q_edge=edge, extensions=str(extensions(probe))))
    group = f"{'probe' if probe else 'ctoq'}_{edge}"
    name = f"{bench.cell.name}/{bench.corner.name}/{group}"
    return Job(name, bench.run / group, control,
               files={"prefix.cir": prefix, "point.cir": point, "cell.spice": bench.netlist},
               keys=[str(k) for k in range(len(points))],
               columns=parse_columns(control, "decks/ff_ctoq.cir"), cost=sum(tstop)), points


# ------------------------------------------------------------------------------
# Setup and hold searches
# ------------------------------------------------------------------------------

# clock-to-Q may grow this much at the constraint, as violation_delay_degrade_pct
DEGRADE = 1.10

# search resolution, and the count limit of one case's points
RESOLUTION = 0.1e-12
HALVINGS = 60

# brackets of the offset, failing end first
BRACKET = {"setup": (-0.5e-9, 1.0e-9), "hold": (-1.0e-9, 0.5e-9)}

# width of a seeded bracket, doubled each time it is widened
SEED_WIDTH = 20e-12

# points of one case, far point included, for the session's cost estimate
SEARCH_POINTS = 11

# shortest data pulse of a hold point between its two ramps
HOLD_PULSE = 0.5e-9

# The cell stays quiet from the prefix until its first data edge, so a setup
# point's clock follows its offset and only the far point keeps the whole
# bracket ahead of its clock, but the clock comes no earlier than this after
# the prefix's lead. A hold point's clock stays where the data has settled for
# the whole bracket, because dfxtp_1's hold at ss_n40C_1v60 moved by 3.8 ps
# when the data settled 1 ns before the clock instead.
CLOCK_LEAD = 0.5e-9


def constraint_cases(grid):
    """Both data edges over the clock (index 1) and data transitions (index 2)."""
    return edge_grid(grid.constraint_clock, grid.constraint, NS, NS)


def seed_terms(cases):
    """How each case's bracket is seeded from the cases solved before it.

    Returns one list of (case number, weight) pairs a case, empty for a case
    that searches its whole bracket. A case inside the grid takes its row
    neighbour plus its column neighbour's step along the row, and a case on
    the first row or column takes its one neighbour.
    """
    number = {(case[1], case[2]): k for k, case in enumerate(cases)}
    if len(number) != len(cases):
        raise engine.JobError("constraint cases repeat a grid point")
    terms, solved = [], set()
    for k, (_, i, j, _, _) in enumerate(cases):

        def known(*points):
            return all(point in number and number[point] in solved for point in points)

        if known((i, j - 1), (i - 1, j), (i - 1, j - 1)):
            found = [(number[(i, j - 1)], 1.0), (number[(i - 1, j)], 1.0),
                     (number[(i - 1, j - 1)], -1.0)]
        elif known((i, j - 1)):
            found = [(number[(i, j - 1)], 1.0)]
        elif known((i - 1, j)):
            found = [(number[(i - 1, j)], 1.0)]
        else:
            found = []
        terms.append(found)
        solved.add(k)
    return terms


def seed_vectors(cases, seeds=None):
    """Control-language vectors of the seed terms: a flag, a fixed offset, three
    indices and three weights.

    seeds, one offset in seconds a case, centres every case's bracket on a
    value known before the session, in place of its solved neighbours.
    """
    if seeds is None:
        terms = seed_terms(cases)
        fixed = [0.0] * len(cases)
    else:
        if len(seeds) != len(cases) or not all(math.isfinite(seed) for seed in seeds):
            raise engine.JobError(f"{len(cases)} cases need as many finite seeds, not {seeds}")
        terms = [[] for _ in cases]
        fixed = list(seeds)
    if any(len(found) > 3 for found in terms):
        raise engine.JobError("a seed has more than three terms")
    padded = [found + [(0, 0.0)] * (3 - len(found)) for found in terms]
    flags = [1 if found else 0 for found in terms] if seeds is None else [1] * len(cases)
    lines = [compose("p_seeded", flags), compose("p_kz", fixed)]
    for slot, letter in enumerate("abc"):
        lines.append(compose(f"p_i{letter}", [row[slot][0] for row in padded]))
        lines.append(compose(f"p_k{letter}", [row[slot][1] for row in padded]))
    return "\n".join(lines)


def search_block(cases, case_values, point):
    """The seeded secant search over every case, around one point fragment."""
    return render("constraint_search.cir", {
        "count": str(max(len(cases), 2)), "cases": " ".join(map(str, range(len(cases)))),
        "case_values": case_values, "width": spice_number(SEED_WIDTH),
        "limit": str(HALVINGS + 3), "resolution": spice_number(RESOLUTION), "point": point})


CASE_VALUES = """\
  let sclk = p_sclk[$c]
  let sdata = p_sdata[$c]
  let cload = %s
  let tclk = p_tclk[$c]
  let tstop = p_tstop[$c]"""


def constraint_job(bench, kind, edge, grid, timed="q", prefix=store_prefix, cases=None,
                   seeds=None, label=None, step=CONSTRAINT_STEP):
    """One session per constraint and data edge: the searches over the grid.

    timed is the node whose clock-to-output delay the search watches, and
    prefix(bench, data_old) gives the prefix deck and its stop time. cases
    replaces the grid's cases of the edge, seeds (seed_vectors) centres
    their brackets, and step is the maximum step of each point's transient,
    while the prefix keeps ARC_STEP.
    """

    # a hold edge is the data pin's trailing edge, so it captures the value it leaves
    captured = 1 if (kind == "setup") == (edge == "rise") else 0
    data_old = 1 - captured
    if cases is None:
        cases = [case for case in constraint_cases(grid) if case[0] == edge]
    if not cases or any(case[0] != edge for case in cases):
        raise engine.JobError(f"{bench.cell.name} {kind} {edge}: no cases, or cases of the "
                              "other edge")
    low, high = BRACKET[kind]
    names = ("p_tfirst", "p_tclkmin", "p_tailclk") if kind == "setup" else (
        "p_tfirst", "p_tailclk", "p_taildata")
    layout = {name: [] for name in names}
    tclk, tstop, far = [], [], []
    window = bench.window("rise" if captured else "fall", CONSTRAINT_LOAD, settle_time)
    for _, _, _, clock, data in cases:
        first_edge = PREFIX_LEAD + ramp(data) / 2
        tail_clock = ramp(clock) / 2 + window
        tail_data = ramp(data) / 2 + window
        if kind == "setup":
            clock_time = first_edge + max(high, CTOQ_SETUP + ramp(clock) / 2 + ramp(data) / 2)
            far.append(clock_time - first_edge)
            end = clock_time + tail_clock
        else:
            # the data pulse lasts at least HOLD_PULSE at the bracket's failing end
            clock_time = first_edge + ramp(data) + HOLD_PULSE - low
            far.append(1.0)
            end = clock_time + max(tail_clock, high + tail_data)
        values = {"p_tfirst": first_edge, "p_tailclk": tail_clock, "p_taildata": tail_data,
                  "p_tclkmin": PREFIX_LEAD + CLOCK_LEAD + ramp(clock) / 2}
        for name in names:
            layout[name].append(values[name])
        tclk.append(clock_time)
        tstop.append(stop_time(end))

    vectors = "\n".join([
        compose("p_sclk", [case[3] for case in cases]),
        compose("p_sdata", [case[4] for case in cases]),
        compose("p_tclk", tclk),
        compose("p_tstop", tstop),
        *(compose(name, values) for name, values in layout.items()),
        compose("p_far", far),
        compose("p_lo", [low] * len(cases)),
        compose("p_hi", [high] * len(cases)),
        # a setup's passing end may climb to the far offset, which captures;
        # a hold's stays within the window
        compose("p_top", far if kind == "setup" else [high] * len(cases)),
        seed_vectors(cases, seeds),
    ])
    data_times = render(f"ff_{kind}_times.cir", {"guard": spice_number(engine.STOP_GUARD_S)})
    prefix_text, prefix_stop = prefix(bench, data_old)
    point = render("ff_point.cir", bench.point_values(data_old))
    half = f"{0.5 * bench.vdd:g}"
    new_test = f"qend gt {half}" if captured else f"qend lt {half}"
    q_edge = "rise" if captured else "fall"
    fragment = render("ff_constraint_point.cir", bench.deck_values(
        data_times=data_times, t_shift=spice_number(prefix_stop), new_test=new_test,
        q_edge=q_edge, degrade=f"{DEGRADE:g}", timed=timed, step=spice_number(step)))
    search = search_block(cases, CASE_VALUES % spice_number(CONSTRAINT_LOAD), fragment)
    control = render("ff_constraint.cir", bench.deck_values(
        vectors=vectors, prefix_stop=spice_number(prefix_stop),
        write_prefix=bench.write_prefix(prefix_text), search=search))
    group = f"{label}_{kind}_{edge}" if label else f"{kind}_{edge}"
    name = f"{bench.cell.name}/{bench.corner.name}/{group}"
    job = Job(name, bench.run / group, control,
              files={"prefix.cir": prefix_text, "point.cir": point, "cell.spice": bench.netlist},
              keys=None, results=[f"c{k}" for k in range(len(cases))],
              columns=parse_columns(control, "decks/ff_constraint.cir"),
              cost=SEARCH_POINTS * sum(tstop))
    return job, cases


def constraint_table(cases, values, grid):
    """The table in ns of the cases' constraints in seconds, one row per clock
    transition (index 1) and one column per data transition (index 2)."""
    table = [[None] * len(grid.constraint) for _ in grid.constraint_clock]
    for (_, i, j, _, _), value in zip(cases, values, strict=True):
        table[i][j] = value / NS
    return table


def constraint_values(outcome, cases, delay="tcq"):
    """The constraint of every case: the least passing offset of its search.

    delay names the timed delay's column. Every failing point must lie below
    every passing one, and the two closest must be within the search's
    resolution.
    """
    by_case = {}
    for point in outcome.points:
        case, _, label = point.key.partition("-")
        if not case.isdigit() or not (label == "far" or label.isdigit()):
            raise engine.JobError(f"{outcome.job.name}: point key {point.key!r} is not "
                                  "CASE-far or CASE-COUNT")
        if int(case) >= len(cases):
            raise engine.JobError(f"{outcome.job.name}: point {point.key} is not one of the "
                                  f"job's {len(cases)} cases")
        if label in by_case.setdefault(int(case), {}):
            raise engine.JobError(f"{outcome.job.name}: point {point.key} appears twice")
        by_case[int(case)][label] = point
    values = []
    for number in range(len(cases)):
        points = by_case.get(number, {})
        where = f"{outcome.job.name} case {number}"
        far = points.get("far")
        if far is None or far.status != "new":
            raise engine.JobError(f"{where}: the far point did not capture")
        if delay not in far.values:
            raise engine.JobError(f"{where}: the far point has no {delay}")
        far_delay = far.values[delay]

        def passes(point):
            if point.status == "new" and delay not in point.values:
                raise engine.JobError(f"{where}: point {point.key} captured but has no {delay}")
            return point.status == "new" and point.values[delay] <= DEGRADE * far_delay

        search = [point for label, point in points.items() if label != "far"]
        passing = [point.values["offset"] for point in search if passes(point)]
        failing = [point.values["offset"] for point in search if not passes(point)]
        if not passing:
            raise engine.JobError(f"{where}: bracket does not straddle, its passing end fails")
        if not failing:
            raise engine.JobError(f"{where}: bracket does not straddle, its failing end passes")
        best, worst = min(passing), max(failing)
        if worst >= best:
            raise engine.JobError(f"{where}: a failing offset {worst:.6g} s lies above the "
                                  f"passing offset {best:.6g} s")
        if best - worst > 1.5 * RESOLUTION:
            raise engine.JobError(f"{where}: search stopped {best - worst:.3g} s wide after "
                                  f"{len(search)} points")
        if abs(best - outcome.results[f"c{number}"]) > 1e-18:
            raise engine.JobError(f"{where}: session result differs from its points")
        values.append(best)
    return values


# ------------------------------------------------------------------------------
# Pin capacitance
# ------------------------------------------------------------------------------

PINCAP_TRANSITION = SWEEP_TRANSITION

# edge start times of the pin capacitance run and the charge window after each
PINCAP_EDGES = {"clock_store": 0.2e-9, "clock_rise": 1.5e-9, "clock_fall": 3.0e-9,
                "data_rise": 4.5e-9, "data_fall": 6.0e-9}
PINCAP_WINDOW = 1.0e-9

# every further stage adds a store pulse this much later and moves the
# measured edges by as much
PINCAP_STORE_PERIOD = 1.0e-9


def pwl(points):
    return " ".join(f"{spice_number(t)} {spice_number(v)}" for t, v in points)


def pincap_job(bench, stages=1):
    """One session: CLK and D, each edge, charge over swing.

    A cell of several stages in series gets one store pulse per stage, so
    that every stage holds D = 0 before the first measured edge.
    """
    if not isinstance(stages, int) or stages < 1:
        raise engine.JobError(f"{bench.cell.name}: pin capacitance needs one stage or more, "
                              f"not {stages!r}")
    full = ramp(PINCAP_TRANSITION)
    vdd = bench.vdd
    shift = (stages - 1) * PINCAP_STORE_PERIOD
    edges = {name: start if name == "clock_store" else start + shift
             for name, start in PINCAP_EDGES.items()}
    clock = [(0, 0)]
    for stage in range(stages):
        store = edges["clock_store"] + stage * PINCAP_STORE_PERIOD
        clock += [(store, 0), (store + full, vdd), (store + 0.4e-9, vdd), (store + 0.4e-9 + full, 0)]
    clock += [(edges["clock_rise"], 0), (edges["clock_rise"] + full, vdd),
              (edges["clock_fall"], vdd), (edges["clock_fall"] + full, 0)]
    data = [(0, 0), (edges["data_rise"], 0), (edges["data_rise"] + full, vdd),
            (edges["data_fall"], vdd), (edges["data_fall"] + full, 0)]
    windows = {}
    for name in ("clock_rise", "clock_fall", "data_rise", "data_fall"):
        windows[f"{name}_from"] = spice_number(edges[name])
        windows[f"{name}_to"] = spice_number(edges[name] + full + PINCAP_WINDOW)
    stop = stop_time(edges["data_fall"] + full + PINCAP_WINDOW + 0.1e-9)
    testbench = render("ff_pincap_tb.cir", bench.deck_values(
        clock_wave=pwl(clock), data_wave=pwl(data), load=spice_number(CONSTRAINT_LOAD)))
    control = render("ff_pincap.cir", bench.deck_values(stop=spice_number(stop), **windows))
    name = f"{bench.cell.name}/{bench.corner.name}/pincap"
    return Job(name, bench.run / "pincap", control,
               files={"point.cir": testbench, "cell.spice": bench.netlist}, keys=["0"],
               columns=parse_columns(control, "decks/ff_pincap.cir"), cost=stop)


def pincap_values(outcome, vdd):
    """Rise and fall capacitance of CLK and D in farads."""
    if len(outcome.points) != 1:
        raise engine.JobError(f"{outcome.job.name}: {len(outcome.points)} points, not one")
    values = outcome.points[0].values
    missing = [name for name in ("qclkrise", "qclkfall", "qdatarise", "qdatafall")
               if name not in values]
    if missing:
        raise engine.JobError(f"{outcome.job.name}: no {missing[0]}")
    caps = {
        ("clock", "rise"): -values["qclkrise"] / vdd,
        ("clock", "fall"): values["qclkfall"] / vdd,
        ("data", "rise"): -values["qdatarise"] / vdd,
        ("data", "fall"): values["qdatafall"] / vdd,
    }
    for key, cap in caps.items():
        if not 0 < cap < 1e-12:
            raise engine.JobError(f"{outcome.job.name}: {key[0]} {key[1]} capacitance {cap:.3g} F "
                                  "is not a plausible pin load")
    return caps
