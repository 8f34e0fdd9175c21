# ==============================================================================
# latch.py : Liberty table jobs of the latches
# ==============================================================================

import math

from . import arcs, engine, liberty
from .arcs import (ARC_STEP, CONSTRAINT_LOAD, CTOQ_SETUP, DEGRADE, HALVINGS, NS, PF, PREFIX,
                   PREFIX_LEAD, RESOLUTION, SWEEP_TRANSITION, ramp, stop_time)
from .engine import Job, JobError, compose, parse_columns, render, spice_number

EDGES = ("rise", "fall")

# Q may move this fraction of VDD toward the new D value at a passing hold
# point, and toward the value it is about to take while the latch holds
EXCURSION_LIMIT = 0.10

# The bracket ends of a constraint search sit this far outside the overlap of
# the enable and data ramps, and the far setup point this far before the
# passing end, so that both ends are clear of the latch's window.
BRACKET_MARGIN = 0.5e-9
FAR_LEAD       = 1.0e-9

# Window after the last input ramp. The jam latch's Q pull-up (0.42 um) takes
# about 26 ns per pF from 20 to 80 percent, so Q at the larger loads reached 80
# percent after the flip-flops' window (arcs.settle_time) had closed.
SETTLE_BASE   = 1.0e-9
SETTLE_PER_PF = 48e-9

# Every transient caps its step just under ARC_STEP. With a cap of exactly
# 1 ps, the steps of a quiet stretch that starts at one ramp corner ended
# 1e-22 s short of a later corner, and ngspice 45 gave up there with
# "Timestep too small" (a hold point at 1.5 ns transitions).
MAX_STEP = ARC_STEP * (1 - 2.0 ** -20)

# enable waves in the local time of a point; the data arc keeps it high
ENABLE_WAVES = {
    "opening": "0 0 {tclk-ramp_enable/2} 0 {tclk+ramp_enable/2} %(vdd)s",
    "open":    "0 %(vdd)s 1 %(vdd)s",
    "closing": "0 %(vdd)s {tclk-ramp_enable/2} %(vdd)s {tclk+ramp_enable/2} 0",
}


# ------------------------------------------------------------------------------
# Common deck values
# ------------------------------------------------------------------------------

def settle_time(load):
    return SETTLE_BASE + SETTLE_PER_PF * load / PF


def _values(bench, **extra):
    return bench.deck_values(max_step=spice_number(MAX_STEP), **extra)


def _enable_wave(bench, shape):
    return ENABLE_WAVES[shape] % {"vdd": f"{bench.vdd:g}"}


def prefix_deck(bench, data_old, stays_open):
    """Prefix deck: the enable writes data_old, then closes unless the points need it open."""
    times = {key: spice_number(value) for key, value in PREFIX.items()}
    vdd = f"{bench.vdd:g}"
    wave = f"0 0 {times['t_clock_start']} 0 {times['t_clock_high']} {vdd}"
    if not stays_open:
        wave += f" {times['t_clock_fall']} {vdd} {times['t_clock_low']} 0"
    values = _values(bench, data_old=f"{data_old * bench.vdd:g}",
                     prefix_load=spice_number(CONSTRAINT_LOAD), enable_wave=wave)
    return render("latch_prefix.cir", values)


def _point(bench, data_old, data_new, shape):
    values = _values(bench, data_old=f"{data_old * bench.vdd:g}",
                     data_new=f"{data_new * bench.vdd:g}", enable_wave=_enable_wave(bench, shape))
    return render("latch_point.cir", values)


def _level_test(bench, high):
    half = f"{0.5 * bench.vdd:g}"
    return f"qend gt {half}" if high else f"qend lt {half}"


def _job(bench, group, control, deck, prefix, point, keys, results=(), cost=0.0):
    return Job(f"{bench.cell.name}/{bench.corner.name}/{group}", bench.run / group, control,
               files={"prefix.cir": prefix, "point.cir": point, "cell.spice": bench.netlist},
               keys=keys, results=list(results), columns=parse_columns(control, f"decks/{deck}"),
               cost=cost)


def _value(point, name, where):
    try:
        return point.values[name]
    except KeyError:
        raise JobError(f"{where}: point {point.key} has no {name}") from None


# ------------------------------------------------------------------------------
# Enable-to-Q and D-to-Q grids
# ------------------------------------------------------------------------------

def delay_points(grid):
    """Both output edges over the transition and load grid."""
    return arcs.edge_grid(grid.transition, grid.load, NS, PF)


def delay_job(bench, arc, edge, grid, probe=False):
    """One session per arc and output edge: the 7 x 7 grid of delay and transition,
    or with probe its two probe points.

    The enable arc holds the old value with the latch closed, moves D, then
    opens the latch. The data arc keeps the latch open and moves D.
    """
    if arc not in ("enable", "data"):
        raise JobError(f"unknown latch delay arc {arc!r}")
    data_old = 0 if edge == "rise" else 1
    points = [point for point in (arcs.probe_points(grid) if probe else delay_points(grid))
              if point[0] == edge]
    columns = {name: [] for name in ("p_sclk", "p_sdata", "p_cload", "p_tclk", "p_tdata",
                                     "p_tquiet", "p_tstop")}
    for _, _, _, transition, load in points:
        if arc == "enable":
            enable, data = transition, SWEEP_TRANSITION
            data_time = PREFIX_LEAD + ramp(data) / 2
            enable_time = data_time + ramp(data) / 2 + CTOQ_SETUP + ramp(enable) / 2
            quiet = enable_time - ramp(enable) / 2
            end = enable_time + ramp(enable) / 2
        else:
            enable, data = SWEEP_TRANSITION, transition
            data_time = PREFIX_LEAD + ramp(data) / 2
            enable_time = 0.0
            quiet = PREFIX_LEAD
            end = data_time + ramp(data) / 2
        for name, value in (("p_sclk", enable), ("p_sdata", data), ("p_cload", load),
                            ("p_tclk", enable_time), ("p_tdata", data_time), ("p_tquiet", quiet),
                            ("p_tstop", stop_time(end + bench.window(edge, load, settle_time)))):
            columns[name].append(value)

    vectors = "\n".join(compose(name, values) for name, values in columns.items())
    prefix = prefix_deck(bench, data_old, stays_open=arc == "data")
    point = _point(bench, data_old, 1 - data_old, "opening" if arc == "enable" else "open")
    control = render("latch_delay.cir", _values(bench,
        vectors=vectors, prefix_stop=spice_number(stop_time(PREFIX["stop"])),
        write_prefix=bench.write_prefix(prefix), indices=" ".join(map(str, range(len(points)))),
        new_test=_level_test(bench, data_old == 0),
        settled_test=arcs.ctoq_tests(bench.vdd, edge)[1], quiet="max" if edge == "rise" else "min",
        trigger="clk" if arc == "enable" else "d", trigger_edge="rise" if arc == "enable" else edge,
        q_edge=edge, extensions=str(arcs.extensions(probe))))
    group = f"{'probe_' if probe else ''}{arc}_{edge}"
    job = _job(bench, group, control, "latch_delay.cir", prefix, point,
               cost=sum(columns["p_tstop"]),
               keys=[str(number) for number in range(len(points))])
    return job, points


def delay_tables(outcome, points, vdd, rows, columns):
    """Delay and 20 to 80 percent transition of every point, in seconds."""
    return arcs.grid_tables(outcome, points, rows, columns, _delay_check(outcome, vdd))


def _delay_check(outcome, vdd):
    name = outcome.job.name

    # Q must hold the old value until the timed input moves
    def check(point, edge):
        quiet = _value(point, "qquiet", name)
        moved = quiet if edge == "rise" else vdd - quiet
        if moved > EXCURSION_LIMIT * vdd:
            raise JobError(f"{name}: point {point.key}: Q moved {moved:.3g} V toward the new value "
                           "before the timed input")
        if point.status != "new":
            raise JobError(f"{name}: point {point.key} did not take the new value ({point.status})")

    return check


def probe_plan(bench, grid):
    """The probe sessions of the latch, one per arc and output edge."""
    return {(f"probe_{arc}", edge): delay_job(bench, arc, edge, grid, probe=True)
            for arc in ("enable", "data") for edge in EDGES}


def probe_windows_of(bench, grid, plan, outcomes):
    """The windows of both arcs' probes, the larger at each edge and load."""
    return arcs.plan_windows(grid, plan, outcomes, bench.cell.name, "tdelay",
                             lambda outcome: _delay_check(outcome, bench.vdd))


# ------------------------------------------------------------------------------
# Setup and hold searches
# ------------------------------------------------------------------------------

def constraint_cases(grid):
    """Both data edges over the enable transition (index 1) and data transition (index 2)."""
    return arcs.edge_grid(grid.constraint_clock, grid.constraint, NS, NS)


def bracket(enable, data):
    """Failing and passing ends of a search, clear of both ramps."""
    span = ramp(enable) / 2 + ramp(data) / 2 + BRACKET_MARGIN
    return -span, span


def constraint_job(bench, kind, edge, grid, cases=None, seeds=None, label=None):
    """One session per constraint and data edge: the searches over the grid, or
    over cases with the setup brackets centred on seeds (arcs.constraint_job).

    The latch is open from the prefix on and closes at each point's enable
    edge. A setup point moves D to the captured value offset before the close,
    and a hold point moves D away from it offset after the close.
    """
    if kind not in ("setup", "hold"):
        raise JobError(f"unknown latch constraint {kind!r}")

    # the edge names D's move in both searches: to the captured value for
    # setup, away from it for hold
    data_new = 1 if edge == "rise" else 0
    data_old = 1 - data_new
    if cases is None:
        cases = [case for case in constraint_cases(grid) if case[0] == edge]
    if not cases or any(case[0] != edge for case in cases):
        raise JobError(f"{bench.cell.name} {kind} {edge}: no cases, or cases of the other edge")
    columns = {name: [] for name in ("p_sclk", "p_sdata", "p_tclk", "p_tstop", "p_lo", "p_hi")}
    far = []
    # Q moves on the edge when D's new value gets through: a setup that passes,
    # a hold that fails
    window = bench.window(edge, CONSTRAINT_LOAD, settle_time)
    for _, _, _, enable, data in cases:
        low, high = bracket(enable, data)
        if kind == "setup":
            far.append(high + FAR_LEAD)
            enable_time = PREFIX_LEAD + ramp(data) / 2 + far[-1]
            last_data = enable_time - low
        else:
            enable_time = PREFIX_LEAD + ramp(data) / 2 - low
            last_data = enable_time + high
        end = max(enable_time + ramp(enable) / 2, last_data + ramp(data) / 2)
        for name, value in (("p_sclk", enable), ("p_sdata", data), ("p_tclk", enable_time),
                            ("p_tstop", stop_time(end + window)),
                            ("p_lo", low), ("p_hi", high)):
            columns[name].append(value)
    if far:
        columns["p_far"] = far
        # the passing end may climb to the far offset, which captures
        columns["p_top"] = far

    vectors = "\n".join(compose(name, values) for name, values in columns.items())
    prefix = prefix_deck(bench, data_old, stays_open=True)
    point = _point(bench, data_old, data_new, "closing")
    values = _values(bench,
        vectors=vectors, prefix_stop=spice_number(stop_time(PREFIX["stop"])),
        write_prefix=bench.write_prefix(prefix), cases=" ".join(map(str, range(len(cases)))),
        load=spice_number(CONSTRAINT_LOAD), resolution=spice_number(RESOLUTION),
        new_test=_level_test(bench, data_new))
    deck = f"latch_{kind}.cir"
    if kind == "setup":
        # the growth of D to Q has a value on both sides, so setup takes the
        # seeded secant search; hold passes or fails and keeps its bisection
        fragment = render("latch_setup_point.cir", {**values, "q_edge": edge,
                                                    "degrade": f"{DEGRADE:g}"})
        values["vectors"] += "\n" + arcs.seed_vectors(cases, seeds)
        values["search"] = arcs.search_block(
            cases, arcs.CASE_VALUES % spice_number(CONSTRAINT_LOAD), fragment)
        cost = arcs.SEARCH_POINTS * sum(columns["p_tstop"])
    else:
        excursion = "vecmax(v(q)) - v(q)[0]" if data_new else "v(q)[0] - vecmin(v(q))"
        values.update(excursion=excursion, limit=str(HALVINGS + 2),
                      excursion_limit=spice_number(EXCURSION_LIMIT * bench.vdd))

        # a bisection takes both ends and its halvings
        cost = sum((2 + math.ceil(math.log2((high - low) / RESOLUTION))) * stop
                   for low, high, stop in zip(columns["p_lo"], columns["p_hi"],
                                              columns["p_tstop"]))
    control = render(deck, values)
    group = f"{label}_{kind}_{edge}" if label else f"{kind}_{edge}"
    job = _job(bench, group, control, deck, prefix, point, keys=None,
               results=[f"c{number}" for number in range(len(cases))], cost=cost)
    return job, cases


def _cases(outcome, count):
    by_case = {}
    for point in outcome.points:
        case, _, label = point.key.partition("-")
        if not case.isdigit() or int(case) >= count or not label:
            raise JobError(f"{outcome.job.name}: point {point.key} is not one of the job's cases")
        if label in by_case.setdefault(int(case), {}):
            raise JobError(f"{outcome.job.name}: point {point.key} appears twice")
        by_case[int(case)][label] = point
    return by_case


def _search(outcome, number, points, passes):
    """The least passing offset of one case, after the bracket and halving checks."""
    where = f"{outcome.job.name} case {number}"
    for label in ("hi", "lo"):
        if label not in points:
            raise JobError(f"{where}: no point at the bracket's {label} end")
    if not passes(points["hi"]):
        raise JobError(f"{where}: bracket does not straddle, its passing end fails")
    if passes(points["lo"]):
        raise JobError(f"{where}: bracket does not straddle, its failing end passes")
    halvings = [point for label, point in points.items() if label.isdigit()]
    passing = [_value(p, "offset", where) for p in halvings + [points["hi"]] if passes(p)]
    failing = [_value(p, "offset", where) for p in halvings + [points["lo"]] if not passes(p)]
    best, worst = min(passing), max(failing)
    if best <= worst:
        raise JobError(f"{where}: a failing offset {worst:.6g} s lies at or above a passing "
                       f"offset {best:.6g} s")
    if best - worst > 1.5 * RESOLUTION:
        raise JobError(f"{where}: search stopped {best - worst:.3g} s wide after "
                       f"{len(halvings)} halvings")
    result = outcome.results.get(f"c{number}")
    if result is None:
        raise JobError(f"{where}: the session wrote no result")
    if abs(best - result) > 1e-18:
        raise JobError(f"{where}: session result differs from its points")
    return best


def setup_values(outcome, cases):
    """Setup time of every case: the least offset at which the D-to-Q delay stays
    within DEGRADE of the far point's."""
    return arcs.constraint_values(outcome, cases, delay="tdq")


def hold_values(outcome, cases, vdd):
    """Hold time of every case: the least offset at which Q keeps the captured value
    and moves at most EXCURSION_LIMIT of VDD toward the new one."""
    by_case = _cases(outcome, len(cases))
    limit = EXCURSION_LIMIT * vdd
    values = []
    for number in range(len(cases)):
        where = f"{outcome.job.name} case {number}"

        def passes(point, where=where):
            return point.status == "old" and _value(point, "excursion", where) <= limit

        values.append(_search(outcome, number, by_case.get(number, {}), passes))
    return values


# ------------------------------------------------------------------------------
# Pin capacitance
# ------------------------------------------------------------------------------

# edge start times of the pin capacitance run; the enable opens again at
# data_open, so that D is measured with the latch transparent
PINCAP_EDGES = {"clock_store": 0.2e-9, "clock_rise": 1.5e-9, "clock_fall": 3.0e-9,
                "data_open": 4.3e-9, "data_rise": 5.0e-9, "data_fall": 6.5e-9}


def pincap_job(bench):
    """One session: enable and D, each edge, charge over swing."""
    full = ramp(arcs.PINCAP_TRANSITION)
    vdd = bench.vdd
    edges = PINCAP_EDGES
    store = edges["clock_store"]
    clock = [(0, 0), (store, 0), (store + full, vdd),
             (store + 0.4e-9, vdd), (store + 0.4e-9 + full, 0),
             (edges["clock_rise"], 0), (edges["clock_rise"] + full, vdd),
             (edges["clock_fall"], vdd), (edges["clock_fall"] + full, 0),
             (edges["data_open"], 0), (edges["data_open"] + full, vdd)]
    data = [(0, 0), (edges["data_rise"], 0), (edges["data_rise"] + full, vdd),
            (edges["data_fall"], vdd), (edges["data_fall"] + full, 0)]
    windows = {}
    for name in ("clock_rise", "clock_fall", "data_rise", "data_fall"):
        windows[f"{name}_from"] = spice_number(edges[name])
        windows[f"{name}_to"] = spice_number(edges[name] + full + arcs.PINCAP_WINDOW)
    stop = stop_time(edges["data_fall"] + full + arcs.PINCAP_WINDOW + 0.1e-9)
    testbench = render("latch_pincap_tb.cir", _values(bench,
        clock_wave=arcs.pwl(clock), data_wave=arcs.pwl(data), load=spice_number(CONSTRAINT_LOAD)))
    control = render("latch_pincap.cir", _values(bench, stop=spice_number(stop), **windows))
    return Job(f"{bench.cell.name}/{bench.corner.name}/pincap", bench.run / "pincap", control,
               files={"point.cir": testbench, "cell.spice": bench.netlist}, keys=["0"],
               columns=parse_columns(control, "decks/latch_pincap.cir"))


# ------------------------------------------------------------------------------
# Plan and record
# ------------------------------------------------------------------------------

def arc_plan(bench, grid):
    """Every job of one latch at one corner, by key, with the points or cases of each."""
    plan = {}
    for edge in EDGES:
        for arc in ("enable", "data"):
            plan[(arc, edge)] = delay_job(bench, arc, edge, grid)
        for kind in ("setup", "hold"):
            plan[(kind, edge)] = constraint_job(bench, kind, edge, grid)
    plan[("pincap", None)] = (pincap_job(bench), None)
    return plan


def _outcome(plan, key, outcomes):
    if key not in plan:
        raise JobError(f"the plan has no {key[0]} job{f' for {key[1]}' if key[1] else ''}")
    job, info = plan[key]
    if job.name not in outcomes:
        raise JobError(f"{job.name}: no outcome")
    return outcomes[job.name], info


def arc_record(bench, grid, plan, outcomes, run):
    """The latch's Liberty tables in ns and pF, as a JSON-ready record."""
    cell, vdd = bench.cell, bench.vdd
    record = {"cell": cell.name, "corner": bench.corner.name, "run": run,
              **arcs.record_axes(grid)}
    for arc in ("enable", "data"):
        for edge in EDGES:
            outcome, points = _outcome(plan, (arc, edge), outcomes)
            delay, slew = delay_tables(outcome, points, vdd, len(grid.transition), len(grid.load))
            record[f"{arc}_cell_{edge}"] = [[value / NS for value in row] for row in delay]
            record[f"{arc}_{edge}_transition"] = [[value / NS for value in row] for row in slew]
    for kind in ("setup", "hold"):
        for edge in EDGES:
            outcome, cases = _outcome(plan, (kind, edge), outcomes)
            if kind == "setup":
                values = setup_values(outcome, cases)
            else:
                values = hold_values(outcome, cases, vdd)
            record[f"{kind}_{edge}_constraint"] = arcs.constraint_table(cases, values, grid)
    outcome, _ = _outcome(plan, ("pincap", None), outcomes)
    caps = arcs.pincap_values(outcome, vdd)
    record["capacitance_pf"] = {f"{pin}_{edge}": value / PF for (pin, edge), value in caps.items()}
    return record


# ------------------------------------------------------------------------------
# Liberty cell
# ------------------------------------------------------------------------------

def liberty_cell(cell, record, area, where):
    """The latch's Liberty cell from its arc record; where names the record in errors."""
    transition, load, clock, data = liberty.record_axes(record, cell.name, where)

    delays = {arc: {name: liberty.record_table(record, f"{arc}_{name}", transition, load, where)
                    for name in liberty.DELAY_TABLES}
              for arc in ("enable", "data")}
    checks = {kind: {f"{edge}_constraint": liberty.record_table(
                         record, f"{kind}_{edge}_constraint", clock, data, where)
                     for edge in EDGES}
              for kind in ("setup", "hold")}
    caps = record.get("capacitance_pf")
    if not isinstance(caps, dict):
        raise liberty.LibertyError(where, None, "no capacitance_pf")
    for key in ("clock_rise", "clock_fall", "data_rise", "data_fall"):
        if not liberty.finite_number(caps.get(key)) or not caps[key] > 0:
            raise liberty.LibertyError(where, None, f"capacitance {key} is missing or not positive")

    pins = [
        liberty.Pin(cell.clock, "input", rise_capacitance=caps["clock_rise"],
                    fall_capacitance=caps["clock_fall"], clock=True),
        liberty.Pin(cell.data, "input", rise_capacitance=caps["data_rise"],
                    fall_capacitance=caps["data_fall"],
                    timings=[liberty.Timing(cell.clock, "setup_falling", None, checks["setup"]),
                             liberty.Timing(cell.clock, "hold_falling", None, checks["hold"])]),
        liberty.Pin(cell.output, "output", function="IQ", timings=[
            liberty.Timing(cell.clock, "rising_edge", "non_unate", delays["enable"]),
            liberty.Timing(cell.data, "combinational", "positive_unate", delays["data"])]),
    ]
    return liberty.Cell(cell.name, area, pins, latch=("IQ", "IQ_N", cell.clock, cell.data))
