# ==============================================================================
# sync.py : Liberty table jobs of the two-flop synchronizer
# ==============================================================================

import math

from . import arcs, engine, liberty
from .engine import Job, compose, parse_columns, render, spice_number

EDGES = ("rise", "fall")
CONSTRAINTS = ("setup", "hold")

# stage instances inside the cell, and the first stage's output in a testbench
FIRST_STAGE  = "x1"
SECOND_STAGE = "x2"
FIRST_OUTPUT = "xdut.q1"

# Liberty state names of the two stages
FIRST_STATE  = "IQ1"
SECOND_STATE = "IQ2"

# prefix segment: two clock cycles with the data edge between them, then quiet
PREFIX = {"t_first_start":  0.1e-9, "t_first_high":  0.2e-9,
          "t_first_fall":   0.6e-9, "t_first_low":   0.7e-9,
          "t_data_start":   0.9e-9, "t_data_end":    1.0e-9,
          "t_second_start": 1.3e-9, "t_second_high": 1.4e-9,
          "t_second_fall":  1.8e-9, "t_second_low":  1.9e-9,
          "stop":           2.2e-9}

# D stays at one level through a clock-to-Q point, so its two pwl edges are
# placed far past every stop time
STEADY_DATA_EDGES = (1.0, 2.0)

# maximum step of the clock-to-Q points
CTOQ_STEP = arcs.StepRule.fixed(arcs.ARC_STEP)


# ------------------------------------------------------------------------------
# Prefix and nodes
# ------------------------------------------------------------------------------

def prefix_segment(bench, data_first, data_second):
    """The two-cycle prefix deck and its stop time."""
    values = bench.deck_values(
        data_first=f"{data_first * bench.vdd:g}", data_second=f"{data_second * bench.vdd:g}",
        prefix_load=spice_number(arcs.CONSTRAINT_LOAD),
        **{key: spice_number(value) for key, value in PREFIX.items() if key != "stop"})
    return render("sync_prefix.cir", values), arcs.stop_time(PREFIX["stop"])


def held_prefix(bench, data_old):
    """Both stages left at data_old, the prefix of the constraint searches."""
    return prefix_segment(bench, data_old, data_old)


def second_pair(cell):
    """Testbench names of the second stage's pair, from the first stage's pair."""
    nodes = []
    for node in cell.pair:
        stage, _, inner = node.lower().partition(".")
        if stage != FIRST_STAGE or not inner:
            raise engine.JobError(f"cell {cell.name}: pair node {node} is not inside "
                                  f"stage {FIRST_STAGE}")
        nodes.append(f"xdut.{SECOND_STAGE}.{inner}")
    return nodes


def check_nodes(bench):
    nodes = set(engine.circuit_nodes(bench.instance(), bench.subckts))
    for node in [FIRST_OUTPUT] + second_pair(bench.cell):
        if node not in nodes:
            raise engine.JobError(f"cell {bench.cell.name}: {node} is not a node of its netlist")


# ------------------------------------------------------------------------------
# Clock-to-Q grid
# ------------------------------------------------------------------------------

def ctoq_job(bench, edge, grid, step=CTOQ_STEP, probe=False):
    """One session per output edge: the 7 x 7 grid of delay and transition, or
    with probe its two probe points.

    The prefix leaves the first stage at the new value and Q at the old one,
    and each point's clock edge moves the new value to Q with D steady.
    step(transition, load) gives each point's maximum step.
    """
    data_old = 0 if edge == "rise" else 1
    data_new = 1 - data_old
    points = [p for p in (arcs.probe_points(grid) if probe else arcs.ctoq_points(grid))
              if p[0] == edge]
    tclk, tstop = [], []
    for _, _, _, transition, load in points:
        clock = arcs.PREFIX_LEAD + arcs.CTOQ_SETUP + arcs.ramp(transition) / 2
        tclk.append(clock)
        window = bench.window(edge, load, arcs.settle_time)
        tstop.append(arcs.stop_time(clock + arcs.ramp(transition) / 2 + window))

    vectors = "\n".join([
        compose("p_sclk", [p[3] for p in points]),
        compose("p_sdata", [arcs.SWEEP_TRANSITION] * len(points)),
        compose("p_cload", [p[4] for p in points]),
        compose("p_tclk", tclk),
        compose("p_tdata1", [STEADY_DATA_EDGES[0]] * len(points)),
        compose("p_tdata2", [STEADY_DATA_EDGES[1]] * len(points)),
        compose("p_tstop", tstop),
        compose("p_tstep", arcs.point_steps(step, points)),
    ])
    prefix, prefix_stop = prefix_segment(bench, data_old, data_new)
    level = f"{data_new * bench.vdd:g}"
    point = render("ff_point.cir", bench.deck_values(data_old=level, data_new=level, clock_fall="",
                                                     burst=""))
    new_test, settled = arcs.ctoq_tests(bench.vdd, edge)
    pair_a, pair_b = second_pair(bench.cell)
    control = render("ff_ctoq.cir", bench.deck_values(
        vectors=vectors, prefix_stop=spice_number(prefix_stop),
        write_prefix=bench.write_prefix(prefix), indices=" ".join(map(str, range(len(points)))),
        t_shift=spice_number(prefix_stop), new_test=new_test, settled_test=settled, q_edge=edge,
        pair_a=pair_a, pair_b=pair_b, extensions=str(arcs.extensions(probe))))
    group = f"{'probe' if probe else 'ctoq'}_{edge}"
    name = f"{bench.cell.name}/{bench.corner.name}/{group}"
    return Job(name, bench.run / group, control,
               files={"prefix.cir": prefix, "point.cir": point, "cell.spice": bench.netlist},
               keys=[str(k) for k in range(len(points))],
               columns=parse_columns(control, "decks/ff_ctoq.cir"), cost=sum(tstop)), points


def ctoq_values(outcome, points, grid):
    """Delay and output transition tables of one edge in ns, transition by load."""
    name = outcome.job.name
    delay = [[None] * len(grid.load) for _ in grid.transition]
    slew = [[None] * len(grid.load) for _ in grid.transition]
    for point in outcome.points:
        try:
            number = int(point.key)
        except ValueError:
            number = -1
        if not 0 <= number < len(points):
            raise engine.JobError(f"{name}: point {point.key!r} is not a point of the job")
        _, i, j, _, _ = points[number]
        if point.status != "new":
            raise engine.JobError(f"{name}: point {point.key} did not move Q ({point.status})")
        if delay[i][j] is not None:
            raise engine.JobError(f"{name}: point {point.key} is written twice")
        try:
            tcq, tq20, tq80 = (point.values[key] for key in ("tcq", "tq20", "tq80"))
        except KeyError as error:
            raise engine.JobError(f"{name}: point {point.key} has no {error.args[0]}") from None
        if not tcq > 0:
            raise engine.JobError(f"{name}: point {point.key}: Q crossed {tcq:.4g} s after the "
                                  "clock edge, not later")
        if not abs(tq80 - tq20) > 0:
            raise engine.JobError(f"{name}: point {point.key}: Q transition is zero")
        delay[i][j] = tcq / arcs.NS
        slew[i][j] = abs(tq80 - tq20) / arcs.NS
    missing = sum(value is None for row in delay for value in row)
    if missing:
        raise engine.JobError(f"{name}: {missing} grid points have no result")
    return delay, slew


# ------------------------------------------------------------------------------
# Plan and record
# ------------------------------------------------------------------------------

def arc_plan(bench, grid):
    """Every Liberty table job of the synchronizer, keyed as a flip-flop's plan."""
    if bench.cell.kind != "sync":
        raise engine.JobError(f"cell {bench.cell.name} is of kind {bench.cell.kind}, not sync")
    check_nodes(bench)
    plan = {}
    for edge in EDGES:
        plan[("ctoq", edge)] = ctoq_job(bench, edge, grid)
        for kind in CONSTRAINTS:
            plan[(kind, edge)] = arcs.constraint_job(bench, kind, edge, grid, timed=FIRST_OUTPUT,
                                                     prefix=held_prefix, step=arcs.ARC_STEP)
    plan[("pincap", None)] = (arcs.pincap_job(bench, stages=2), None)
    return plan


def probe_plan(bench, grid):
    """The probe sessions of the synchronizer, one per output edge."""
    return {("probe", edge): ctoq_job(bench, edge, grid, probe=True) for edge in EDGES}


def probe_windows_of(bench, grid, plan, outcomes):
    return arcs.plan_windows(grid, plan, outcomes, bench.cell.name)


def _planned(plan, outcomes, key):
    if key not in plan:
        raise engine.JobError(f"plan has no {key[0]} job{' of ' + key[1] if key[1] else ''}")
    job, info = plan[key]
    if job.name not in outcomes:
        raise engine.JobError(f"{job.name}: no outcome")
    return outcomes[job.name], info


def arc_record(bench, grid, plan, outcomes, run):
    """The arc results in a flip-flop's record form; a failed point raises JobError."""
    record = {"cell": bench.cell.name, "corner": bench.corner.name, "run": run,
              **arcs.record_axes(grid)}
    for edge in EDGES:
        outcome, points = _planned(plan, outcomes, ("ctoq", edge))
        record[f"cell_{edge}"], record[f"{edge}_transition"] = ctoq_values(outcome, points, grid)
        for kind in CONSTRAINTS:
            outcome, cases = _planned(plan, outcomes, (kind, edge))
            values = arcs.constraint_values(outcome, cases)
            record[f"{kind}_{edge}_constraint"] = arcs.constraint_table(cases, values, grid)
    outcome, _ = _planned(plan, outcomes, ("pincap", None))
    caps = arcs.pincap_values(outcome, bench.vdd)
    record["capacitance_pf"] = {f"{pin}_{edge}": value / arcs.PF for (pin, edge), value in caps.items()}
    return record


# ------------------------------------------------------------------------------
# Liberty cell
# ------------------------------------------------------------------------------

def liberty_cell(cell, record, area, where):
    """The synchronizer's Liberty cell: two ff groups in series, Q on the second."""
    transition, load, clock, data = liberty.record_axes(record, cell.name, where)
    delays = {name: liberty.record_table(record, name, transition, load, where)
              for name in liberty.DELAY_TABLES}
    checks = {}
    for kind in CONSTRAINTS:
        checks[kind] = {f"{edge}_constraint": liberty.record_table(record, f"{kind}_{edge}_constraint",
                                                     clock, data, where)
                        for edge in EDGES}

    caps = record.get("capacitance_pf")
    names = [f"{pin}_{edge}" for pin in ("clock", "data") for edge in EDGES]
    if not isinstance(caps, dict) or not all(liberty.finite_number(caps.get(key)) and caps[key] > 0
                                             for key in names):
        raise liberty.LibertyError(where, None, "capacitance_pf needs a positive "
                                                f"{', '.join(names)}")

    pins = [
        liberty.Pin(cell.clock, "input", rise_capacitance=caps["clock_rise"],
                    fall_capacitance=caps["clock_fall"], clock=True),
        liberty.Pin(cell.data, "input", rise_capacitance=caps["data_rise"],
                    fall_capacitance=caps["data_fall"],
                    timings=[liberty.Timing(cell.clock, "setup_rising", None, checks["setup"]),
                             liberty.Timing(cell.clock, "hold_rising", None, checks["hold"])]),
        liberty.Pin(cell.output, "output", function=SECOND_STATE,
                    timings=[liberty.Timing(cell.clock, "rising_edge", "non_unate", delays)]),
    ]
    groups = [(FIRST_STATE, f"{FIRST_STATE}_N", cell.clock, cell.data),
              (SECOND_STATE, f"{SECOND_STATE}_N", cell.clock, FIRST_STATE)]
    return liberty.Cell(cell.name, area, pins, ff=groups)
